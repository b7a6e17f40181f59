operating point of the copies of both halves at a trip point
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
let gm_xp_xlink = @n.xb.xp.xlink.nsg13_hv_nmos[gm]
let ids_xp_xlink = @n.xb.xp.xlink.nsg13_hv_nmos[ids]
let w_xp_xlink = @n.xb.xp.xlink.nsg13_hv_nmos[w]
let l_xp_xlink = @n.xb.xp.xlink.nsg13_hv_nmos[l]
let gm_xp_xlinkd = @n.xb.xp.xlinkd.nsg13_hv_pmos[gm]
let ids_xp_xlinkd = @n.xb.xp.xlinkd.nsg13_hv_pmos[ids]
let w_xp_xlinkd = @n.xb.xp.xlinkd.nsg13_hv_pmos[w]
let l_xp_xlinkd = @n.xb.xp.xlinkd.nsg13_hv_pmos[l]
let gm_xp_xupp = @n.xb.xp.xupp.nsg13_hv_pmos[gm]
let ids_xp_xupp = @n.xb.xp.xupp.nsg13_hv_pmos[ids]
let w_xp_xupp = @n.xb.xp.xupp.nsg13_hv_pmos[w]
let l_xp_xupp = @n.xb.xp.xupp.nsg13_hv_pmos[l]
let gm_xp_xupn = @n.xb.xp.xupn.nsg13_hv_pmos[gm]
let ids_xp_xupn = @n.xb.xp.xupn.nsg13_hv_pmos[ids]
let w_xp_xupn = @n.xb.xp.xupn.nsg13_hv_pmos[w]
let l_xp_xupn = @n.xb.xp.xupn.nsg13_hv_pmos[l]
let gm_xp_xdownp = @n.xb.xp.xdownp.nsg13_hv_nmos[gm]
let ids_xp_xdownp = @n.xb.xp.xdownp.nsg13_hv_nmos[ids]
let w_xp_xdownp = @n.xb.xp.xdownp.nsg13_hv_nmos[w]
let l_xp_xdownp = @n.xb.xp.xdownp.nsg13_hv_nmos[l]
let gm_xp_xdownn = @n.xb.xp.xdownn.nsg13_hv_nmos[gm]
let ids_xp_xdownn = @n.xb.xp.xdownn.nsg13_hv_nmos[ids]
let w_xp_xdownn = @n.xb.xp.xdownn.nsg13_hv_nmos[w]
let l_xp_xdownn = @n.xb.xp.xdownn.nsg13_hv_nmos[l]
let gm_xp_xin = @n.xb.xp.xin.nsg13_hv_pmos[gm]
let ids_xp_xin = @n.xb.xp.xin.nsg13_hv_pmos[ids]
let w_xp_xin = @n.xb.xp.xin.nsg13_hv_pmos[w]
let l_xp_xin = @n.xb.xp.xin.nsg13_hv_pmos[l]
let gm_xp_xfb = @n.xb.xp.xfb.nsg13_hv_pmos[gm]
let ids_xp_xfb = @n.xb.xp.xfb.nsg13_hv_pmos[ids]
let w_xp_xfb = @n.xb.xp.xfb.nsg13_hv_pmos[w]
let l_xp_xfb = @n.xb.xp.xfb.nsg13_hv_pmos[l]
let gm_xn_xlink = @n.xb.xn.xlink.nsg13_hv_pmos[gm]
let ids_xn_xlink = @n.xb.xn.xlink.nsg13_hv_pmos[ids]
let w_xn_xlink = @n.xb.xn.xlink.nsg13_hv_pmos[w]
let l_xn_xlink = @n.xb.xn.xlink.nsg13_hv_pmos[l]
let gm_xn_xlinkd = @n.xb.xn.xlinkd.nsg13_hv_nmos[gm]
let ids_xn_xlinkd = @n.xb.xn.xlinkd.nsg13_hv_nmos[ids]
let w_xn_xlinkd = @n.xb.xn.xlinkd.nsg13_hv_nmos[w]
let l_xn_xlinkd = @n.xb.xn.xlinkd.nsg13_hv_nmos[l]
let gm_xn_xupp = @n.xb.xn.xupp.nsg13_hv_pmos[gm]
let ids_xn_xupp = @n.xb.xn.xupp.nsg13_hv_pmos[ids]
let w_xn_xupp = @n.xb.xn.xupp.nsg13_hv_pmos[w]
let l_xn_xupp = @n.xb.xn.xupp.nsg13_hv_pmos[l]
let gm_xn_xupn = @n.xb.xn.xupn.nsg13_hv_pmos[gm]
let ids_xn_xupn = @n.xb.xn.xupn.nsg13_hv_pmos[ids]
let w_xn_xupn = @n.xb.xn.xupn.nsg13_hv_pmos[w]
let l_xn_xupn = @n.xb.xn.xupn.nsg13_hv_pmos[l]
let gm_xn_xdownp = @n.xb.xn.xdownp.nsg13_hv_nmos[gm]
let ids_xn_xdownp = @n.xb.xn.xdownp.nsg13_hv_nmos[ids]
let w_xn_xdownp = @n.xb.xn.xdownp.nsg13_hv_nmos[w]
let l_xn_xdownp = @n.xb.xn.xdownp.nsg13_hv_nmos[l]
let gm_xn_xdownn = @n.xb.xn.xdownn.nsg13_hv_nmos[gm]
let ids_xn_xdownn = @n.xb.xn.xdownn.nsg13_hv_nmos[ids]
let w_xn_xdownn = @n.xb.xn.xdownn.nsg13_hv_nmos[w]
let l_xn_xdownn = @n.xb.xn.xdownn.nsg13_hv_nmos[l]
let gm_xn_xin = @n.xb.xn.xin.nsg13_hv_nmos[gm]
let ids_xn_xin = @n.xb.xn.xin.nsg13_hv_nmos[ids]
let w_xn_xin = @n.xb.xn.xin.nsg13_hv_nmos[w]
let l_xn_xin = @n.xb.xn.xin.nsg13_hv_nmos[l]
let gm_xn_xfb = @n.xb.xn.xfb.nsg13_hv_nmos[gm]
let ids_xn_xfb = @n.xb.xn.xfb.nsg13_hv_nmos[ids]
let w_xn_xfb = @n.xb.xn.xfb.nsg13_hv_nmos[w]
let l_xn_xfb = @n.xb.xn.xfb.nsg13_hv_nmos[l]
wrdata sigma.dat gm_xp_xlink ids_xp_xlink w_xp_xlink l_xp_xlink gm_xp_xlinkd ids_xp_xlinkd w_xp_xlinkd l_xp_xlinkd gm_xp_xupp ids_xp_xupp w_xp_xupp l_xp_xupp gm_xp_xupn ids_xp_xupn w_xp_xupn l_xp_xupn gm_xp_xdownp ids_xp_xdownp w_xp_xdownp l_xp_xdownp gm_xp_xdownn ids_xp_xdownn w_xp_xdownn l_xp_xdownn gm_xp_xin ids_xp_xin w_xp_xin l_xp_xin gm_xp_xfb ids_xp_xfb w_xp_xfb l_xp_xfb gm_xn_xlink ids_xn_xlink w_xn_xlink l_xn_xlink gm_xn_xlinkd ids_xn_xlinkd w_xn_xlinkd l_xn_xlinkd gm_xn_xupp ids_xn_xupp w_xn_xupp l_xn_xupp gm_xn_xupn ids_xn_xupn w_xn_xupn l_xn_xupn gm_xn_xdownp ids_xn_xdownp w_xn_xdownp l_xn_xdownp gm_xn_xdownn ids_xn_xdownn w_xn_xdownn l_xn_xdownn gm_xn_xin ids_xn_xin w_xn_xin l_xn_xin gm_xn_xfb ids_xn_xfb w_xn_xfb l_xn_xfb
.endc
.end
