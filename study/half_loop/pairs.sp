operating point of the input pairs of both halves at a trip point
.include corner.sp
.include cell.sp
.include case.sp

vdd vdd 0 3.3
ibias bias 0 {ibias}
vin in 0 {level+offset}
xb in fb fb out vdd 0 bias buffer halves={halves} kx={kx} kc={kc} mr={mr} rz={rz} cz={cz} cm={cm} wp={wp} wn={wn} rs={rs} cs={cs} kit={kit} cl={cl} fl={fl} wd={wd} ld={ld} form={form} kl={kl} cw={cw} mw={mw} ml={ml} aid={aid} aidratio={aidratio} aidsense={aidsense} aidswitch={aidswitch} aidreset={aidreset} aidclamp={aidclamp} aidkick={aidkick} wlp={wlp} wln={wln} ll={ll} w2p={w2p} w2n={w2n} l2={l2} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} rect={rect} boost={boost} tail2={tail2} share={share} clamp={clamp} lo={lo} rm={rm} shiftp={shiftp} shiftn={shiftn} tilt={tilt} ret={ret} retcopy={retcopy} rethold={rethold} retsense={retsense} retlevel={retlevel} cut={cut} wleast={wleast} stages={stages} tailm={tailm} wmp={wmp} wmn={wmn} lm={lm} w3p={w3p} w3n={w3n} gatechop={gatechop} phase={phase} base={base} onecopy={onecopy} split={split} rc={rc} rckind={rckind} ilimit={ilimit} inchop={inchop} fingers={fingers} w1p={w1p} w1n={w1n} track={track}
vforce out 0 {level}

.control
set num_threads=1
op
let gm_xp_xin = @n.xb.xp.xin.nsg13_hv_pmos[gm]
let ids_xp_xin = @n.xb.xp.xin.nsg13_hv_pmos[ids]
let gm_xp_xfb = @n.xb.xp.xfb.nsg13_hv_pmos[gm]
let ids_xp_xfb = @n.xb.xp.xfb.nsg13_hv_pmos[ids]
let gm_xn_xin = @n.xb.xn.xin.nsg13_hv_nmos[gm]
let ids_xn_xin = @n.xb.xn.xin.nsg13_hv_nmos[ids]
let gm_xn_xfb = @n.xb.xn.xfb.nsg13_hv_nmos[gm]
let ids_xn_xfb = @n.xb.xn.xfb.nsg13_hv_nmos[ids]
wrdata pairs.dat gm_xp_xin ids_xp_xin gm_xp_xfb ids_xp_xfb gm_xn_xin ids_xn_xin gm_xn_xfb ids_xn_xfb
.endc
.end
