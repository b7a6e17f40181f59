diode nodes of the link mirrors with the feedback opened for ac only
.include corner.sp
.include cell.sp
.include case.sp

vdd vdd 0 3.3
ibias bias 0 {ibias}
vin in 0 {vin}
xb in fb sdrv out vdd 0 bias buffer halves={halves} kx={kx} kc={kc} mr={mr} rz={rz} cz={cz} cm={cm} wp={wp} wn={wn} rs={rs} cs={cs} kit={kit} cl={cl} fl={fl} wd={wd} ld={ld} form={form} kl={kl} cw={cw} mw={mw} ml={ml} aid={aid} aidratio={aidratio} aidsense={aidsense} aidswitch={aidswitch} aidreset={aidreset} aidclamp={aidclamp} aidkick={aidkick} wlp={wlp} wln={wln} ll={ll} w2p={w2p} w2n={w2n} l2={l2} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} rect={rect} boost={boost} tail2={tail2} share={share} clamp={clamp} lo={lo} rm={rm} shiftp={shiftp} shiftn={shiftn} tilt={tilt} ret={ret} retcopy={retcopy} rethold={rethold} retsense={retsense} retlevel={retlevel} cut={cut} wleast={wleast} stages={stages} tailm={tailm} wmp={wmp} wmn={wmn} lm={lm} w3p={w3p} w3n={w3n} gatechop={gatechop} phase={phase} base={base} onecopy={onecopy} split={split} rc={rc} rckind={rckind} ilimit={ilimit} inchop={inchop} fingers={fingers} w1p={w1p} w1n={w1n} track={track}
iload 0 out {iload}
xl out far ladder rsec={rsec} csec={csec}
lopen sdrv fb 1meg
copen fb 0 1

ipda 0 xb.xp.da dc 0 ac 1
ipdb 0 xb.xp.db dc 0 ac 0
ipnb 0 xb.xp.nb dc 0 ac 0
inda 0 xb.xn.da dc 0 ac 0
indb 0 xb.xn.db dc 0 ac 0
innb 0 xb.xn.nb dc 0 ac 0

.control
set num_threads=1
op
ac dec 20 1 100meg
alter @ipda[acmag]=0
alter @ipdb[acmag]=1
ac dec 20 1 100meg
alter @ipdb[acmag]=0
alter @ipnb[acmag]=1
ac dec 20 1 100meg
alter @ipnb[acmag]=0
alter @inda[acmag]=1
ac dec 20 1 100meg
alter @inda[acmag]=0
alter @indb[acmag]=1
ac dec 20 1 100meg
alter @indb[acmag]=0
alter @innb[acmag]=1
ac dec 20 1 100meg
let zpda = ac1.v(xb.xp.da)
let zpdb = ac2.v(xb.xp.db)
let zpnb = ac3.v(xb.xp.nb)
let znda = ac4.v(xb.xn.da)
let zndb = ac5.v(xb.xn.db)
let znnb = ac6.v(xb.xn.nb)
wrdata diodes.dat zpda zpdb zpnb znda zndb znnb
.endc
.end
