* the pair, the load and the floor devices lie between the choppers, which cancel their offset,
* so mm_ok=0 keeps them out of the mismatch runs
* pmos-input half
.subckt phalf in fb gp gn vdd vss bias params: kx=0.8 kc=1 mr=0.8 wd=5u ld=4.5u cl=4.5u rs=0 cs=0 fl=0
xbias bias bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xtail tail bias vdd vdd sg13_hv_pmos w=6u l=4u ng=3
xin la in tail vdd sg13_hv_pmos w=24u l=1u ng=4 mm_ok=0
xfb lb fb tail vdd sg13_hv_pmos w=24u l=1u ng=4 mm_ok=0
xloada la la vss vss sg13_hv_nmos w={wd} l={ld} ng=1 mm_ok=0
xloadb lb lb vss vss sg13_hv_nmos w={wd} l={ld} ng=1 mm_ok=0
xcrossa la lb vss vss sg13_hv_nmos w={kx*wd} l={ld} ng=1 mm_ok=0
xcrossb lb la vss vss sg13_hv_nmos w={kx*wd} l={ld} ng=1 mm_ok=0
xlink link la vss vss sg13_hv_nmos w={kc*(1+kx)*wd*cl/ld} l={cl} ng=1
xlinkd link link vdd vdd sg13_hv_pmos w=3u l=4u ng=1
xupp gp link vdd vdd sg13_hv_pmos w=3u l=4u ng=1
xupn gn link vdd vdd sg13_hv_pmos w=3u l=4u ng=1
xdownp gp lb vss vss sg13_hv_nmos w={mr*kc*(1+kx)*wd*cl/ld} l={cl} ng=1
xdownn gn lb vss vss sg13_hv_nmos w={kc*(1+kx)*wd/mr*cl/ld} l={cl} ng=1
* floor current fl times the bias into each load line keeps the copies of an idle half defined
.if (fl > 0)
xfloora la bias vdd vdd sg13_hv_pmos w={fl*10u} l=20u ng=1 mm_ok=0
xfloorb lb bias vdd vdd sg13_hv_pmos w={fl*10u} l=20u ng=1 mm_ok=0
.endif
.if (rs > 0)
rshunt la shunt {rs}
cshunt shunt lb {cs}
.endif
.ends

* nmos-input half, the mirror image of phalf
.subckt nhalf in fb gp gn vdd vss bias params: kx=0.8 kc=1 mr=0.8 wd=5u ld=4.5u cl=4.5u rs=0 cs=0 fl=0
xref nref bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=4u ng=1
xtail tail nref vss vss sg13_hv_nmos w=3u l=4u ng=3
xin la in tail vss sg13_hv_nmos w=28u l=2u ng=4 mm_ok=0
xfb lb fb tail vss sg13_hv_nmos w=28u l=2u ng=4 mm_ok=0
xloada la la vdd vdd sg13_hv_pmos w={wd} l={ld} ng=1 mm_ok=0
xloadb lb lb vdd vdd sg13_hv_pmos w={wd} l={ld} ng=1 mm_ok=0
xcrossa la lb vdd vdd sg13_hv_pmos w={kx*wd} l={ld} ng=1 mm_ok=0
xcrossb lb la vdd vdd sg13_hv_pmos w={kx*wd} l={ld} ng=1 mm_ok=0
xlink link la vdd vdd sg13_hv_pmos w={kc*(1+kx)*wd*cl/ld} l={cl} ng=1
xlinkd link link vss vss sg13_hv_nmos w=1.5u l=4u ng=1
xdownn gn link vss vss sg13_hv_nmos w=1.5u l=4u ng=1
xdownp gp link vss vss sg13_hv_nmos w=1.5u l=4u ng=1
xupn gn lb vdd vdd sg13_hv_pmos w={mr*kc*(1+kx)*wd*cl/ld} l={cl} ng=1
xupp gp lb vdd vdd sg13_hv_pmos w={kc*(1+kx)*wd/mr*cl/ld} l={cl} ng=1
.if (fl > 0)
xfloora la nref vss vss sg13_hv_nmos w={fl*5u} l=20u ng=1 mm_ok=0
xfloorb lb nref vss vss sg13_hv_nmos w={fl*5u} l=20u ng=1 mm_ok=0
.endif
.if (rs > 0)
rshunt la shunt {rs}
cshunt shunt lb {cs}
.endif
.ends

* pmos-input half with the comparator copies on the diode nodes of a link mirror
.subckt phalf2 in fb gp gn vdd vss bias params: kx=0.8 kc=1 mr=0.8 wd=5u ld=4.5u cl=4.5u fl=0 kl=1 cw=5.5u mw=3u ml=4u
xbias bias bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xtail tail bias vdd vdd sg13_hv_pmos w=6u l=4u ng=3
xin la in tail vdd sg13_hv_pmos w=24u l=1u ng=4 mm_ok=0
xfb lb fb tail vdd sg13_hv_pmos w=24u l=1u ng=4 mm_ok=0
xloada la la vss vss sg13_hv_nmos w={wd} l={ld} ng=1 mm_ok=0
xloadb lb lb vss vss sg13_hv_nmos w={wd} l={ld} ng=1 mm_ok=0
xcrossa la lb vss vss sg13_hv_nmos w={kx*wd} l={ld} ng=1 mm_ok=0
xcrossb lb la vss vss sg13_hv_nmos w={kx*wd} l={ld} ng=1 mm_ok=0

* link devices, inside the choppers, which swap their drains
xlinka da la vss vss sg13_hv_nmos w={kl*(1+kx)*wd} l={ld} ng=1 mm_ok=0
xlinkb db lb vss vss sg13_hv_nmos w={kl*(1+kx)*wd} l={ld} ng=1 mm_ok=0

* pull-ups from da
xdioda da da vdd vdd sg13_hv_pmos w={kl*mw} l={ml} ng=1
xupp gp da vdd vdd sg13_hv_pmos w={kc*mw} l={ml} ng=1
xupn gn da vdd vdd sg13_hv_pmos w={kc*mw} l={ml} ng=1

* pull-downs from db through nb
xdiodb db db vdd vdd sg13_hv_pmos w={kl*mw} l={ml} ng=1
xturn nb db vdd vdd sg13_hv_pmos w={kl*mw} l={ml} ng=1
xdiodnb nb nb vss vss sg13_hv_nmos w={kl*cw} l={cl} ng=1
xdownp gp nb vss vss sg13_hv_nmos w={mr*kc*cw} l={cl} ng=1
xdownn gn nb vss vss sg13_hv_nmos w={kc*cw/mr} l={cl} ng=1
.if (fl > 0)
xfloora la bias vdd vdd sg13_hv_pmos w={fl*10u} l=20u ng=1 mm_ok=0
xfloorb lb bias vdd vdd sg13_hv_pmos w={fl*10u} l=20u ng=1 mm_ok=0
.endif
.ends

* nmos-input half with the link mirror, the mirror image of phalf2
.subckt nhalf2 in fb gp gn vdd vss bias params: kx=0.8 kc=1 mr=0.8 wd=5u ld=4.5u cl=4.5u fl=0 kl=1 cw=5.5u mw=3u ml=4u
xref nref bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=4u ng=1
xtail tail nref vss vss sg13_hv_nmos w=3u l=4u ng=3
xin la in tail vss sg13_hv_nmos w=28u l=2u ng=4 mm_ok=0
xfb lb fb tail vss sg13_hv_nmos w=28u l=2u ng=4 mm_ok=0
xloada la la vdd vdd sg13_hv_pmos w={wd} l={ld} ng=1 mm_ok=0
xloadb lb lb vdd vdd sg13_hv_pmos w={wd} l={ld} ng=1 mm_ok=0
xcrossa la lb vdd vdd sg13_hv_pmos w={kx*wd} l={ld} ng=1 mm_ok=0
xcrossb lb la vdd vdd sg13_hv_pmos w={kx*wd} l={ld} ng=1 mm_ok=0

* link devices, inside the choppers, which swap their drains
xlinka da la vdd vdd sg13_hv_pmos w={kl*(1+kx)*wd} l={ld} ng=1 mm_ok=0
xlinkb db lb vdd vdd sg13_hv_pmos w={kl*(1+kx)*wd} l={ld} ng=1 mm_ok=0

* pull-downs from da
xdioda da da vss vss sg13_hv_nmos w={kl*mw/2} l={ml} ng=1
xdownn gn da vss vss sg13_hv_nmos w={kc*mw/2} l={ml} ng=1
xdownp gp da vss vss sg13_hv_nmos w={kc*mw/2} l={ml} ng=1

* pull-ups from db through nb
xdiodb db db vss vss sg13_hv_nmos w={kl*mw/2} l={ml} ng=1
xturn nb db vss vss sg13_hv_nmos w={kl*mw/2} l={ml} ng=1
xdiodnb nb nb vdd vdd sg13_hv_pmos w={kl*cw} l={cl} ng=1
xupn gn nb vdd vdd sg13_hv_pmos w={mr*kc*cw} l={cl} ng=1
xupp gp nb vdd vdd sg13_hv_pmos w={kc*cw/mr} l={cl} ng=1
.if (fl > 0)
xfloora la nref vss vss sg13_hv_nmos w={fl*5u} l=20u ng=1 mm_ok=0
xfloorb lb nref vss vss sg13_hv_nmos w={fl*5u} l=20u ng=1 mm_ok=0
.endif
.ends

* vsensep and vsensen read the currents of the output devices for the turn-off delay
.subckt outstage gp gn drv vdd vss params: wp=2.5u wn=1u lo=0.5u
vsensep vdd sp 0
vsensen sn vss 0
xoutp drv gp sp vdd sg13_hv_pmos w={wp} l={lo} ng=1
xoutn drv gn sn vss sg13_hv_nmos w={wn} l={lo} ng=1
.ends

.subckt ladder near far params: rsec=2k csec=10p
r1 near n1 {rsec}
c1 n1 0 {csec}
r2 n1 n2 {rsec}
c2 n2 0 {csec}
r3 n2 n3 {rsec}
c3 n3 0 {csec}
r4 n3 n4 {rsec}
c4 n4 0 {csec}
r5 n4 far {rsec}
c5 far 0 {csec}
.ends

* turn-off aid, pulling gp and zp to vdd when comparator N trips and gn and zn to vss when comparator P trips
.subckt offaid gp gn zp zn vdd vss bias params: mode=1 ratio=4 sense=1u switch=1u reset=0.5u clamp=0 kick=30f
xref nref bias vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=0.5u l=4u ng=1

* mode 1 reads the comparator current in rz, so that a gate held at its rail never hides a trip
.if (mode == 1)
xtailn ntail bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xgn nmirror gn ntail vdd sg13_hv_pmos w=1u l=1u ng=1
xzn nout zn ntail vdd sg13_hv_pmos w=1u l=1u ng=1
xmirrorn nmirror nmirror vss vss sg13_hv_nmos w=1u l=4u ng=1
xcopyn nout nmirror vss vss sg13_hv_nmos w={ratio*1u} l=4u ng=1
xdriven offp nout vss vss sg13_hv_nmos w=1u l=1u ng=1
xloadn offp bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xtailp ptail nref vss vss sg13_hv_nmos w=2u l=4u ng=1
xgp pmirror gp ptail vss sg13_hv_nmos w=1u l=1u ng=1
xzp pout zp ptail vss sg13_hv_nmos w=1u l=1u ng=1
xmirrorp pmirror pmirror vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xcopyp pout pmirror vdd vdd sg13_hv_pmos w={ratio*1u} l=4u ng=1
xdrivep offn pout vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xloadp offn nref vss vss sg13_hv_nmos w=2u l=4u ng=1
.endif

* mode 2 reads the gate voltage against the threshold of a sense device
.if (mode == 2)
xsensen offp gn vss vss sg13_hv_nmos w={sense} l=1u ng=1
xloadn offp bias vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1
xsensep offn gp vdd vdd sg13_hv_pmos w={sense} l=1u ng=1
xloadp offn nref vss vss sg13_hv_nmos w=0.5u l=4u ng=1
.endif

* mode 3 passes only the edge of the gate sense, through a kick capacitor
.if (mode == 3)
xsensen nsense gn vss vss sg13_hv_nmos w={sense} l=1u ng=1
xloadn nsense bias vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1
xsensep psense gp vdd vdd sg13_hv_pmos w={sense} l=1u ng=1
xloadp psense nref vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xkickn nsense offp cap_cmim w={14u*sqrt(kick/0.296p)} l={14u*sqrt(kick/0.296p)}
xrestoren offp bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xkickp psense offn cap_cmim w={14u*sqrt(kick/0.296p)} l={14u*sqrt(kick/0.296p)}
xrestorep offn nref vss vss sg13_hv_nmos w=2u l=4u ng=1
.endif

* switches
xpullgp gp offp vdd vdd sg13_hv_pmos w={switch} l=0.5u ng=1
xpullgn gn offn vss vss sg13_hv_nmos w={switch} l=0.5u ng=1
.if (clamp == 0)
xpullzp zp offp vdd vdd sg13_hv_pmos w={switch} l={reset} ng=1
xpullzn zn offn vss vss sg13_hv_nmos w={switch} l={reset} ng=1
.endif

* with clamp > 0 the capacitor nodes are reset to replicas of the output devices instead of the rails
.if (clamp > 0)
xclampp pclamp pclamp vdd vdd sg13_hv_pmos w={clamp} l=0.5u ng=1
xsinkp pclamp nref vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xclampn nclamp nclamp vss vss sg13_hv_nmos w={0.4*clamp} l=0.5u ng=1
xsourcen nclamp bias vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1
xpullzp zp offp pclamp vdd sg13_hv_pmos w={switch} l={reset} ng=1
xpullzn zn offn nclamp vss sg13_hv_nmos w={switch} l={reset} ng=1
.endif
.ends

* whole buffer, with the nmos-input half left out when halves=1 and the link-mirror halves when form=1
.subckt buffer in fb drv vdd vss bias params: halves=2 kx=0.8 kc=1 mr=0.8 rz=0 cz=0 cm=0 wp=2.5u wn=1u rs=0 cs=0 kit=0 cl=4.5u fl=0 wd=5u ld=4.5u form=0 kl=1 cw=5.5u mw=3u ml=4u aid=0 aidratio=4 aidsense=1u aidswitch=1u aidreset=0.5u aidclamp=0 aidkick=30f
.if (form == 1)
xp in fb gp gn vdd vss bias phalf2 kx={kx} kc={kc} mr={mr} cl={cl} fl={fl} wd={wd} ld={ld} kl={kl} cw={cw} mw={mw} ml={ml}
.if (halves == 2)
xn in fb gp gn vdd vss bias nhalf2 kx={kx} kc={kc} mr={mr} cl={cl} fl={fl} wd={wd} ld={ld} kl={kl} cw={cw} mw={mw} ml={ml}
.endif
.else
xp in fb gp gn vdd vss bias phalf kx={kx} kc={kc} mr={mr} rs={rs} cs={cs} cl={cl} fl={fl} wd={wd} ld={ld}
.if (halves == 2)
xn in fb gp gn vdd vss bias nhalf kx={kx} kc={kc} mr={mr} rs={rs} cs={cs} cl={cl} fl={fl} wd={wd} ld={ld}
.endif
.endif
xo gp gn drv vdd vss outstage wp={wp} wn={wn}
.if (rz > 0 && kit == 0)
rzn gn zn {rz}
czn zn vss {cz}
rzp gp zp {rz}
czp zp vdd {cz}
.endif
* rhigh of 0.5 um width gives 1 MOhm at 308 um, rppd at 1964 um, cap_cmim gives 0.296 pF at 14 um square
.if (rz > 0 && kit == 1)
xrzn gn zn vss rhigh w=0.5u l={308u*rz/1meg}
xczn zn vss cap_cmim w={14u*sqrt(cz/0.296p)} l={14u*sqrt(cz/0.296p)}
xrzp gp zp vss rhigh w=0.5u l={308u*rz/1meg}
xczp zp vdd cap_cmim w={14u*sqrt(cz/0.296p)} l={14u*sqrt(cz/0.296p)}
.endif
.if (rz > 0 && kit == 2)
xrzn gn zn vss rppd w=0.5u l={1964u*rz/1meg}
xczn zn vss cap_cmim w={14u*sqrt(cz/0.296p)} l={14u*sqrt(cz/0.296p)}
xrzp gp zp vss rppd w=0.5u l={1964u*rz/1meg}
xczp zp vdd cap_cmim w={14u*sqrt(cz/0.296p)} l={14u*sqrt(cz/0.296p)}
.endif
.if (aid > 0 && rz > 0)
xaid gp gn zp zn vdd vss bias offaid mode={aid} ratio={aidratio} sense={aidsense} switch={aidswitch} reset={aidreset} clamp={aidclamp} kick={aidkick}
.endif
.if (cm > 0)
cmn gn drv {cm}
cmp gp drv {cm}
.endif
.ends
