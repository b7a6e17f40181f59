loop gain of the column buffer by double injection on the feedback wire ahead of both halves
.include corner.sp
.include cell.sp
.include case.sp

vdd vdd 0 3.3
ibias bias 0 {ibias}
vin in 0 {vin}
xb in fbin fb out vdd 0 bias buffer halves={halves} kx={kx} kc={kc} mr={mr} rz={rz} cz={cz} cm={cm} wp={wp} wn={wn} rs={rs} cs={cs} kit={kit} cl={cl} fl={fl} wd={wd} ld={ld} form={form} kl={kl} cw={cw} mw={mw} ml={ml} aid={aid} aidratio={aidratio} aidsense={aidsense} aidswitch={aidswitch} aidreset={aidreset} aidclamp={aidclamp} aidkick={aidkick} wlp={wlp} wln={wln} ll={ll} w2p={w2p} w2n={w2n} l2={l2} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} rect={rect} boost={boost} tail2={tail2} share={share} clamp={clamp} lo={lo} rm={rm} shiftp={shiftp} shiftn={shiftn} tilt={tilt} ret={ret} retcopy={retcopy} rethold={rethold} retsense={retsense} retlevel={retlevel} cut={cut} wleast={wleast} stages={stages} tailm={tailm} wmp={wmp} wmn={wmn} lm={lm} w3p={w3p} w3n={w3n} gatechop={gatechop} phase={phase} base={base} onecopy={onecopy} split={split} rc={rc} rckind={rckind} ilimit={ilimit} inchop={inchop} fingers={fingers} w1p={w1p} w1n={w1n} track={track}
vprobe fbin fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0
iload 0 out {iload}
xl out far ladder rsec={rsec} csec={csec}

.control
set num_threads=1
op
let iq = -i(vdd)
let ibigp = i(v.xb.xo.vsensep)
let ibign = i(v.xb.xo.vsensen)
let ismallp = i(v.xb.xo.vsmallp)
let ismalln = i(v.xb.xo.vsmalln)
print v(out) v(fb) v(xb.gp) v(xb.gn) iq
wrdata op.dat v(out) v(xb.gp) v(xb.gn) iq ibigp ibign ismallp ismalln v(fb)

* run 1 injects voltage, run 2 injects current, both on the wire from fb to the halves
ac dec 40 10 1g
alter @iprobe[acmag]=1
alter @vprobe[acmag]=0
ac dec 40 10 1g
let tv = -ac1.v(fb)/(ac1.v(fb)+1)
let ti = (1+ac2.i(vprobe))/(-ac2.i(vprobe))
let t = (tv*ti-1)/(tv+ti+2)
let plines = (ac1.v(xb.xp.la)-ac1.v(xb.xp.lb))/ac1.v(fbin)
let gn = ac1.v(xb.gn)/ac1.v(fbin)
let gp = ac1.v(xb.gp)/ac1.v(fbin)
wrdata fbloop.dat t plines gn gp
.endc
.end
