dead zone of the column buffer with out held by a source
.include corner.sp
.include cell.sp
.include case.sp

vdd vdd 0 3.3
ibias bias 0 {ibias}
vin in 0 {level}
xb in fb fb out vdd 0 bias buffer halves={halves} kx={kx} kc={kc} mr={mr} rz={rz} cz={cz} cm={cm} wp={wp} wn={wn} rs={rs} cs={cs} kit={kit} cl={cl} fl={fl} wd={wd} ld={ld} form={form} kl={kl} cw={cw} mw={mw} ml={ml} aid={aid} aidratio={aidratio} aidsense={aidsense} aidswitch={aidswitch} aidreset={aidreset} aidclamp={aidclamp} aidkick={aidkick} wlp={wlp} wln={wln} ll={ll} w2p={w2p} w2n={w2n} l2={l2} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} rect={rect} boost={boost} tail2={tail2} share={share} clamp={clamp} lo={lo} rm={rm} shiftp={shiftp} shiftn={shiftn} tilt={tilt} ret={ret} retcopy={retcopy} rethold={rethold} retsense={retsense} retlevel={retlevel} cut={cut} wleast={wleast} stages={stages} tailm={tailm} wmp={wmp} wmn={wmn} lm={lm} w3p={w3p} w3n={w3n} gatechop={gatechop} phase={phase} base={base} onecopy={onecopy} split={split} rc={rc} rckind={rckind} ilimit={ilimit} inchop={inchop} fingers={fingers} w1p={w1p} w1n={w1n} track={track}
vforce out 0 {level}
.dc vin {level-0.03} {level+0.03} 0.1m

.control
set num_threads=1
run
let offset = v(in)-v(out)
let current = i(vforce)
let ioutp = i(v.xb.xo.vsensep)+i(v.xb.xo.vsmallp)
let ioutn = i(v.xb.xo.vsensen)+i(v.xb.xo.vsmalln)
let drop = v(fb)-v(out)
wrdata deadzone.dat offset current ioutp ioutn drop
wrdata gates.dat v(xb.gp) v(xb.gn)
.endc
.end
