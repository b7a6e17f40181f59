loop gain of the column buffer by double injection at out
.include corner.sp
.include cell.sp
.include case.sp

vdd vdd 0 3.3
ibias bias 0 {ibias}
vin in 0 {vin}
xb in out sdrv drv vdd 0 bias buffer halves={halves} kx={kx} kc={kc} mr={mr} rz={rz} cz={cz} cm={cm} wp={wp} wn={wn} rs={rs} cs={cs} kit={kit} cl={cl} fl={fl} wd={wd} ld={ld} form={form} kl={kl} cw={cw} mw={mw} ml={ml} aid={aid} aidratio={aidratio} aidsense={aidsense} aidswitch={aidswitch} aidreset={aidreset} aidclamp={aidclamp} aidkick={aidkick} wlp={wlp} wln={wln} ll={ll} w2p={w2p} w2n={w2n} l2={l2} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} rect={rect} boost={boost} tail2={tail2} share={share} clamp={clamp} lo={lo} rm={rm} shiftp={shiftp} shiftn={shiftn} tilt={tilt} ret={ret} retcopy={retcopy} rethold={rethold} retsense={retsense} retlevel={retlevel} cut={cut} wleast={wleast} stages={stages} tailm={tailm} wmp={wmp} wmn={wmn} lm={lm} w3p={w3p} w3n={w3n} gatechop={gatechop} phase={phase} base={base} onecopy={onecopy} split={split} rc={rc} rckind={rckind} ilimit={ilimit} inchop={inchop} fingers={fingers} w1p={w1p} w1n={w1n} track={track}
vprobe out drv dc 0 ac 1
iprobe 0 drv dc 0 ac 0
iload 0 out {iload}
xl out far ladder rsec={rsec} csec={csec}

.control
set num_threads=1
op
let iq = -i(vdd)
print v(out) v(xb.gp) v(xb.gn) iq
wrdata op.dat v(out) v(xb.gp) v(xb.gn) iq

* run 1 injects voltage, run 2 injects current
ac dec 40 10 1g
alter @iprobe[acmag]=1
alter @vprobe[acmag]=0
ac dec 40 10 1g
let tv = -ac1.v(drv)/(ac1.v(drv)+1)
let ti = (1+ac2.i(vprobe))/(-ac2.i(vprobe))
let t = (tv*ti-1)/(tv+ti+2)
let plines = (ac1.v(xb.xp.la)-ac1.v(xb.xp.lb))/ac1.v(out)
let gn = ac1.v(xb.gn)/ac1.v(out)
let gp = ac1.v(xb.gp)/ac1.v(out)
let zout = ac1.v(out)/(-ac1.i(vprobe))
wrdata loop.dat t plines gn gp zout
.endc
.end
