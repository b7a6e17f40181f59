node impedances of the column buffer with the feedback opened for ac only
.include corner.sp
.include cell.sp
.include case.sp

vdd vdd 0 3.3
ibias bias 0 {ibias}
vin in 0 {vin}
xb in fb sdrv out vdd 0 bias buffer halves={halves} kx={kx} kc={kc} mr={mr} rz={rz} cz={cz} cm={cm} wp={wp} wn={wn} rs={rs} cs={cs} kit={kit} cl={cl} fl={fl} wd={wd} ld={ld} form={form} kl={kl} cw={cw} mw={mw} ml={ml} aid={aid} aidratio={aidratio} aidsense={aidsense} aidswitch={aidswitch} aidreset={aidreset} aidclamp={aidclamp} aidkick={aidkick} wlp={wlp} wln={wln} ll={ll} w2p={w2p} w2n={w2n} l2={l2} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} rect={rect} boost={boost} tail2={tail2} share={share} clamp={clamp} lo={lo} rm={rm} shiftp={shiftp} shiftn={shiftn} tilt={tilt} ret={ret} retcopy={retcopy} rethold={rethold} retsense={retsense} retlevel={retlevel} cut={cut} wleast={wleast} stages={stages} tailm={tailm} wmp={wmp} wmn={wmn} lm={lm} w3p={w3p} w3n={w3n} gatechop={gatechop} phase={phase} base={base} onecopy={onecopy} split={split} rc={rc} rckind={rckind} ilimit={ilimit} inchop={inchop} fingers={fingers} w1p={w1p} w1n={w1n} track={track}
iload 0 out {iload}
xl out far ladder rsec={rsec} csec={csec}

* the feedback keeps its dc path through lopen, and copen grounds it above a millihertz
lopen sdrv fb 1meg
copen fb 0 1

igaten 0 xb.gn dc 0 ac {iload > 0 ? 1 : 0}
igatep 0 xb.gp dc 0 ac {iload > 0 ? 0 : 1}
ilinea 0 xb.xp.la dc 0 ac 0
ilineb xb.xp.lb 0 dc 0 ac 0

.control
set num_threads=1
op
ac dec 20 1 100meg
alter @igaten[acmag]=0
alter @igatep[acmag]=0
alter @ilinea[acmag]=1
alter @ilineb[acmag]=1
ac dec 20 1 100meg
let zgaten = ac1.v(xb.gn)
let zgatep = ac1.v(xb.gp)
let zline = ac2.v(xb.xp.la)-ac2.v(xb.xp.lb)
wrdata nodes.dat zgaten zgatep zline
.endc
.end
