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

* pmos-input half of the two-stage preamp: diode line loads in strong inversion, a second pair in weak
* inversion with an adaptive tail, and the comparator copies on its diode nodes da and db
.subckt ptwo in fb gp gn vdd vss bias nref rup rdn psense psensep nsense nsensen chop chopb da db u1 u2 params: wl=0.5u ll=10u w2=4u l2=1u wcp=0.8u lcp=5u wcn=0.4u lcn=10u mr=0.85 rect=0.5 boost=1.2 tail2=0 share=0 ret=0 rethold=2 wleast=0 stages=2 tailm=1 wm=0.5u lm=10u w3=4u gatechop=0 base=1 w1=24u
xtail tail bias vdd vdd sg13_hv_pmos w=6u l=4u ng=3
xin la in tail vdd sg13_hv_pmos w={w1} l=1u ng=4 mm_ok=0
xfb lb fb tail vdd sg13_hv_pmos w={w1} l=1u ng=4 mm_ok=0
xloada la la vss vss sg13_hv_nmos w={wl} l={ll} ng=1 mm_ok=0
xloadb lb lb vss vss sg13_hv_nmos w={wl} l={ll} ng=1 mm_ok=0
.if (stages == 2)
xsa da la t2 vss sg13_hv_nmos w={w2} l={l2} ng=1 mm_ok=0
xsb db lb t2 vss sg13_hv_nmos w={w2} l={l2} ng=1 mm_ok=0
.else
xsa ma la tm vss sg13_hv_nmos w={w2} l={l2} ng=1 mm_ok=0
xsb mb lb tm vss sg13_hv_nmos w={w2} l={l2} ng=1 mm_ok=0
xtailm tm nref vss vss sg13_hv_nmos w={tailm*1u} l=4u ng=1
xmloada ma ma vdd vdd sg13_hv_pmos w={wm} l={lm} ng=1 mm_ok=0
xmloadb mb mb vdd vdd sg13_hv_pmos w={wm} l={lm} ng=1 mm_ok=0
xta db ma t2 vss sg13_hv_nmos w={w3} l={l2} ng=1 mm_ok=0
xtb da mb t2 vss sg13_hv_nmos w={w3} l={l2} ng=1 mm_ok=0
.endif

* second-pair tail from the reference, or copies of both lines, which carry the first pair's current
.if (tail2 == 0)
xtail2 t2 nref vss vss sg13_hv_nmos w={base*1u} l=4u ng=1
.else
xtail2a t2 la vss vss sg13_hv_nmos w={tail2*wl < wleast ? wl : tail2*wl} l={tail2*wl < wleast ? ll/tail2 : ll} ng=1
xtail2b t2 lb vss vss sg13_hv_nmos w={tail2*wl < wleast ? wl : tail2*wl} l={tail2*wl < wleast ? ll/tail2 : ll} ng=1
.endif
.if (share == 0)
xref nref bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=4u ng=1
.endif

* diode nodes and the up copies
xda da da vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1 mm_ok={1-gatechop}
xdb db db vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1 mm_ok={1-gatechop}
xupp gp ca vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1
xupn gn ca vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1

* output chopper at the gates of the copies and of the link, so that the diode devices lie between the
* choppers; without it both gate lines are the diode nodes themselves
.if (gatechop == 0)
vca ca da 0
vcb cb db 0
.else
xs1n ca chopb da vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs1p ca chop da vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xs2n cb chopb db vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs2p cb chop db vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xs3n ca chop db vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs3p ca chopb db vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xs4n cb chop da vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs4p cb chopb da vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
.endif

* link from db and the down copies, m to gp and 1/m to gn
xlink dn cb vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1
xdn dn dn vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1
xdownp gp dn vss vss sg13_hv_nmos w={mr*wcn < wleast ? wcn : mr*wcn} l={mr*wcn < wleast ? lcn/mr : lcn} ng=1
xdownn gn dn vss vss sg13_hv_nmos w={wcn/mr} l={lcn} ng=1

* rectifiers: u1 carries the excess of da over db, u2 that of db over da, both copied into the tail
ximage dna ca vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1
xdna dna dna vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1
xr1p u1 ca vdd vdd sg13_hv_pmos w={rect*wcp} l={lcp} ng=1
xr1n u1 dn vss vss sg13_hv_nmos w={rect*wcn < wleast ? wcn : rect*wcn} l={rect*wcn < wleast ? lcn/rect : lcn} ng=1
xu1 u1 u1 vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1
xr2p u2 cb vdd vdd sg13_hv_pmos w={rect*wcp} l={lcp} ng=1
xr2n u2 dna vss vss sg13_hv_nmos w={rect*wcn < wleast ? wcn : rect*wcn} l={rect*wcn < wleast ? lcn/rect : lcn} ng=1
xu2 u2 u2 vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1
xboost1 t2 u1 vss vss sg13_hv_nmos w={boost*wcn} l={lcn} ng=1
xboost2 t2 u2 vss vss sg13_hv_nmos w={boost*wcn} l={lcn} ng=1

* gate return: u1 (out above in) copied into rup, which pulls gp up, and u2 into rdn, which pulls gn down
.if (ret > 0)
xrup rup u1 vss vss sg13_hv_nmos w={wcn/4 < wleast ? wcn : wcn/4} l={wcn/4 < wleast ? lcn : lcn/4} ng=1
xcopyu2 ru2 u2 vss vss sg13_hv_nmos w={wcn/4 < wleast ? wcn : wcn/4} l={wcn/4 < wleast ? lcn : lcn/4} ng=1
xdiodeu2 ru2 ru2 vdd vdd sg13_hv_pmos w={wcp/2} l={lcp/2} ng=1
xrdn rdn ru2 vdd vdd sg13_hv_pmos w={wcp/2} l={lcp/2} ng=1
.endif

* held boost: up to rethold times the bias added to the tail while either output device conducts
.if (ret == 2)
xholdp t2 psense hold vss sg13_hv_nmos w=4u l=1u ng=1
xholdn t2 nsensen hold vss sg13_hv_nmos w=4u l=1u ng=1
xhold hold nref vss vss sg13_hv_nmos w={rethold*0.25u} l=1u ng=1
.endif
.ends

* nmos-input half of the two-stage preamp, the mirror image of ptwo
.subckt ntwo in fb gp gn vdd vss bias nref rup rdn psense psensep nsense nsensen chop chopb params: wl=2.5u ll=10u w2=8u l2=1u wcp=0.8u lcp=5u wcn=0.4u lcn=10u mr=0.85 rect=0.5 boost=1.2 tail2=0 share=0 ret=0 rethold=2 wleast=0 stages=2 tailm=1 wm=0.5u lm=10u w3=4u gatechop=0 base=1 w1=28u
xtail tail nref vss vss sg13_hv_nmos w=3u l=4u ng=3
xin la in tail vss sg13_hv_nmos w={w1} l=2u ng=4 mm_ok=0
xfb lb fb tail vss sg13_hv_nmos w={w1} l=2u ng=4 mm_ok=0
xloada la la vdd vdd sg13_hv_pmos w={wl} l={ll} ng=1 mm_ok=0
xloadb lb lb vdd vdd sg13_hv_pmos w={wl} l={ll} ng=1 mm_ok=0
.if (stages == 2)
xsa da la t2 vdd sg13_hv_pmos w={w2} l={l2} ng=1 mm_ok=0
xsb db lb t2 vdd sg13_hv_pmos w={w2} l={l2} ng=1 mm_ok=0
.else
xsa ma la tm vdd sg13_hv_pmos w={w2} l={l2} ng=1 mm_ok=0
xsb mb lb tm vdd sg13_hv_pmos w={w2} l={l2} ng=1 mm_ok=0
xtailm tm bias vdd vdd sg13_hv_pmos w={tailm*2u} l=4u ng=1
xmloada ma ma vss vss sg13_hv_nmos w={wm} l={lm} ng=1 mm_ok=0
xmloadb mb mb vss vss sg13_hv_nmos w={wm} l={lm} ng=1 mm_ok=0
xta db ma t2 vdd sg13_hv_pmos w={w3} l={l2} ng=1 mm_ok=0
xtb da mb t2 vdd sg13_hv_pmos w={w3} l={l2} ng=1 mm_ok=0
.endif
.if (tail2 == 0)
xtail2 t2 bias vdd vdd sg13_hv_pmos w={base*2u} l=4u ng=1
.else
xtail2a t2 la vdd vdd sg13_hv_pmos w={tail2*wl} l={ll} ng=1
xtail2b t2 lb vdd vdd sg13_hv_pmos w={tail2*wl} l={ll} ng=1
.endif
.if (share == 0)
xref nref bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=4u ng=1
.endif

* diode nodes and the down copies
xda da da vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1 mm_ok={1-gatechop}
xdb db db vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1 mm_ok={1-gatechop}
xdownn gn ca vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1
xdownp gp ca vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1

* output chopper at the gates of the copies and of the link, so that the diode devices lie between the
* choppers; without it both gate lines are the diode nodes themselves
.if (gatechop == 0)
vca ca da 0
vcb cb db 0
.else
xs1n ca chopb da vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs1p ca chop da vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xs2n cb chopb db vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs2p cb chop db vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xs3n ca chop db vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs3p ca chopb db vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xs4n cb chop da vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xs4p cb chopb da vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
.endif

* link from db and the up copies, m to gn and 1/m to gp
xlink dp cb vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1
xdp dp dp vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1
xupn gn dp vdd vdd sg13_hv_pmos w={mr*wcp < wleast ? wcp : mr*wcp} l={mr*wcp < wleast ? lcp/mr : lcp} ng=1
xupp gp dp vdd vdd sg13_hv_pmos w={wcp/mr} l={lcp} ng=1

* rectifiers
ximage dpa ca vss vss sg13_hv_nmos w={wcn} l={lcn} ng=1
xdpa dpa dpa vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1
xr1n u1 ca vss vss sg13_hv_nmos w={rect*wcn < wleast ? wcn : rect*wcn} l={rect*wcn < wleast ? lcn/rect : lcn} ng=1
xr1p u1 dp vdd vdd sg13_hv_pmos w={rect*wcp} l={lcp} ng=1
xu1 u1 u1 vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1
xr2n u2 cb vss vss sg13_hv_nmos w={rect*wcn < wleast ? wcn : rect*wcn} l={rect*wcn < wleast ? lcn/rect : lcn} ng=1
xr2p u2 dpa vdd vdd sg13_hv_pmos w={rect*wcp} l={lcp} ng=1
xu2 u2 u2 vdd vdd sg13_hv_pmos w={wcp} l={lcp} ng=1
xboost1 t2 u1 vdd vdd sg13_hv_pmos w={boost*wcp} l={lcp} ng=1
xboost2 t2 u2 vdd vdd sg13_hv_pmos w={boost*wcp} l={lcp} ng=1

* gate return and held boost
.if (ret > 0)
xrdn rdn u1 vdd vdd sg13_hv_pmos w={wcp/2} l={lcp/2} ng=1
xcopyu2 ru2 u2 vdd vdd sg13_hv_pmos w={wcp/2} l={lcp/2} ng=1
xdiodeu2 ru2 ru2 vss vss sg13_hv_nmos w={wcn/2 < wleast ? wcn : wcn/2} l={wcn/2 < wleast ? lcn : lcn/2} ng=1
xrup rup ru2 vss vss sg13_hv_nmos w={wcn/2 < wleast ? wcn : wcn/2} l={wcn/2 < wleast ? lcn : lcn/2} ng=1
.endif
.if (ret == 2)
xholdp t2 psensep hold vdd sg13_hv_pmos w=8u l=1u ng=1
xholdn t2 nsense hold vdd sg13_hv_pmos w=8u l=1u ng=1
xhold hold bias vdd vdd sg13_hv_pmos w={rethold*0.5u} l=1u ng=1
.endif
.ends

* nmos-input half without copies of its own: an nmos second pair, whose tail copies the first pair's current,
* sums its drain currents into the diode nodes of the pmos-input half and takes its boost from that half's rectifiers
.subckt nshared in fb da db u1 u2 vdd vss bias nref psense nsensen params: wl=2.5u ll=10u w2=8u l2=1u wcn=0.4u lcn=10u boost=1.2 tail2=0.2 ret=0 rethold=2
xtail tail nref vss vss sg13_hv_nmos w=3u l=4u ng=3
xin la in tail vss sg13_hv_nmos w=28u l=2u ng=4 mm_ok=0
xfb lb fb tail vss sg13_hv_nmos w=28u l=2u ng=4 mm_ok=0
xloada la la vdd vdd sg13_hv_pmos w={wl} l={ll} ng=1 mm_ok=0
xloadb lb lb vdd vdd sg13_hv_pmos w={wl} l={ll} ng=1 mm_ok=0
xsa da la t2 vss sg13_hv_nmos w={w2} l={l2} ng=1 mm_ok=0
xsb db lb t2 vss sg13_hv_nmos w={w2} l={l2} ng=1 mm_ok=0

* second-pair tail
xtail2a tc la vdd vdd sg13_hv_pmos w={tail2*wl} l={ll} ng=1
xtail2b tc lb vdd vdd sg13_hv_pmos w={tail2*wl} l={ll} ng=1
xtc tc tc vss vss sg13_hv_nmos w=1u l=4u ng=1
xtail2 t2 tc vss vss sg13_hv_nmos w=1u l=4u ng=1

* boost and held boost
xboost1 t2 u1 vss vss sg13_hv_nmos w={boost*wcn} l={lcn} ng=1
xboost2 t2 u2 vss vss sg13_hv_nmos w={boost*wcn} l={lcn} ng=1
.if (ret == 2)
xholdp t2 psense hold vss sg13_hv_nmos w=4u l=1u ng=1
xholdn t2 nsensen hold vss sg13_hv_nmos w=4u l=1u ng=1
xhold hold nref vss vss sg13_hv_nmos w={rethold*0.25u} l=1u ng=1
.endif
.ends

* replica clamps that hold each gate short of its output device's threshold at balance
.subckt clamps gp gn vdd vss bias nref params: wp=8u wn=3.2u lo=0.5u share=0
.if (share == 0)
xref nref bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=4u ng=1
.endif
xsink refp nref vss vss sg13_hv_nmos w=0.1u l=4u ng=1
xsource refn bias vdd vdd sg13_hv_pmos w=0.2u l=4u ng=1
xrepp rp rp vdd vdd sg13_hv_pmos w={wp} l={lo} ng=1
xshiftp refp refp rp rp sg13_hv_pmos w=4u l={lo} ng=1
xclampp vss refp gp gp sg13_hv_pmos w=1u l={lo} ng=1
xrepn rn rn vss vss sg13_hv_nmos w={wn} l={lo} ng=1
xshiftn refn refn rn vss sg13_hv_nmos w=2u l={lo} ng=1
xclampn vdd refn gn vss sg13_hv_nmos w=0.5u l={lo} ng=1
.ends

* replica clamps held at the output devices' largest drain voltage, with a level shift wider than the clamp
* each replica loop keeps its 0.25 pF on rp or rn, because without it the loop oscillates
.subckt heldclamps in gp gn vdd vss bias nref params: wp=8u wn=3.2u lo=0.5u share=0 shiftp=8 shiftn=8 tilt=0
.if (share == 0)
xref nref bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=4u ng=1
.endif

* pmos replica, its drain on the diode yp near vss
xrepp yp rp vdd vdd sg13_hv_pmos w={wp/4} l={lo} ng=1
xdiodp yp yp vss vss sg13_hv_nmos w=1u l=4u ng=1
xturnp tp yp vss vss sg13_hv_nmos w=1u l=4u ng=1
xloadp tp tp vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xpushp rp tp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xshiftp refp refp rp rp sg13_hv_pmos w={shiftp*1u} l=2u ng=1
xsinkp refp nref vss vss sg13_hv_nmos w=0.5u l=20u ng=1
xclampp vss refp gp gp sg13_hv_pmos w=1u l=2u ng=1
xcapp rp vdd cap_cmim w=13u l=13u

* with tilt > 0 a second sink doubles the pmos shift current once the input passes about 0.5 V, where the
* nmos-input half adds its excess to gp, so that the pmos rests near the same current at 0.1 V and 3.2 V
.if (tilt > 0)
xtiltp refp in tilt vss sg13_hv_nmos w=1u l=1u ng=1
xsinktp tilt nref vss vss sg13_hv_nmos w=0.5u l=20u ng=1
.endif

* nmos replica, its drain on the diode yn near vdd
xrepn yn rn vss vss sg13_hv_nmos w={wn/2} l={lo} ng=1
xdiodn yn yn vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xturnn tn yn vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xloadn tn tn vss vss sg13_hv_nmos w=1u l=4u ng=1
xpulln rn tn vss vss sg13_hv_nmos w=2u l=4u ng=1
xshiftn refn refn rn vss sg13_hv_nmos w={shiftn*1u} l=2u ng=1
xsourcen refn bias vdd vdd sg13_hv_pmos w=1u l=20u ng=1
xclampn vdd refn gn vss sg13_hv_nmos w=1u l=2u ng=1
xcapn rn vss cap_cmim w=13u l=13u
.ends

* vsensep and vsensen read the currents of the output devices, vsmallp and vsmalln those of the small stage
.subckt outstage gp gn drv sdrv vdd vss bias params: wp=2.5u wn=1u lo=0.5u cut=1 split=0 ilimit=0 fingers=1
vsensep vdd sp 0
vsensen sn vss 0
vsmallp vdd ssp 0
vsmalln ssn vss 0
.if (split == 0)
xoutp drv gp sp vdd sg13_hv_pmos w={wp/cut} l={lo} ng=1
xoutn drv gn sn vss sg13_hv_nmos w={wn} l={lo} ng=1
.else

* big stage of split fingers, each wp/split wide, which cut narrows alone; fingers=0 draws it as one finger
xoutp drv gp sp vdd sg13_hv_pmos w={wp/cut} l={lo} ng={fingers == 1 ? split : 1}
xoutn drv gn sn vss sg13_hv_nmos w={wn} l={lo} ng={fingers == 1 ? split : 1}

* small stage, one finger of each on the same gates, draining into sdrv
.if (ilimit == 0)
xsmallp sdrv gp ssp vdd sg13_hv_pmos w={wp/split} l={lo} ng=1
xsmalln sdrv gn ssn vss sg13_hv_nmos w={wn/split} l={lo} ng=1
.else

* series limiters, copies of the bias at ilimit over 0.2 uA (pmos on bias, nmos on a 0.1 uA diode)
xsmallp sdrv gp lp vdd sg13_hv_pmos w={wp/split} l={lo} ng=1
xlimitp lp bias ssp vdd sg13_hv_pmos w={ilimit/0.2u*2u} l=4u ng=1
xsmalln sdrv gn ln vss sg13_hv_nmos w={wn/split} l={lo} ng=1
xlimitn ln nlimit ssn vss sg13_hv_nmos w={ilimit/0.1u*0.5u} l=4u ng=1
xlimitref nlimit bias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xlimitd nlimit nlimit vss vss sg13_hv_nmos w=0.5u l=4u ng=1
.endif
.endif
.ends

* r_c from the small stage's drain sdrv to drv: ideal (rckind 0), rhigh (1), rppd (2), a triode pair (3), or the
* tracking pair (4)
* each kit resistor is 1 um wide, its length from the typical resistance at 27 C, 1478 ohm/um of rhigh and
* 256.9 ohm/um of rppd, less both heads (160 and 70 ohm)
.subckt compres sdrv drv gp gn vdd vss bias params: rc=4k rckind=0 track=0 wp=2.5u wn=1u split=1 lo=0.5u
.if (rckind == 0)
rc sdrv drv {rc}
.endif
.if (rckind == 1)
xrc sdrv drv vss rhigh w=1u l={(rc-160)/1478*1u}
.endif
.if (rckind == 2)
xrc sdrv drv vss rppd w=1u l={(rc-70)/256.9*1u}
.endif

* the triode pair: each device is gated by a 20 nA replica diode hung from drv, so its overdrive follows
* drv; the replica currents cancel where both conduct, and near a rail one device and its replica drop out;
* each device alone is about 2 rc at tt (the nmos at 0.1 V, the pmos at 3.2 V), and the pair 0.8 rc at 1.65 V
.if (rckind == 3)
xrepn gtn gtn drv vss sg13_hv_nmos w=0.5u l=20u ng=1
xfeedn gtn bias vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
xrcn sdrv gtn drv vss sg13_hv_nmos w=1u l={rc*29.6p} ng=1
xrepp gtp gtp drv vdd sg13_hv_pmos w=0.5u l=20u ng=1
xdrainp gtp ntri vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xtriref ntri bias vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
xtrid ntri ntri vss vss sg13_hv_nmos w=0.5u l=10u ng=1
xrcp sdrv gtp drv vdd sg13_hv_pmos w=1u l={rc*28.2p} ng=1
.endif

* the tracking pair: rc in rhigh sets r_c at rest, and two switches in parallel conduct in proportion to the
* current of both output devices, so that r_s falls as their transconductance rises. Each switch is gated by a
* diode hung from drv and fed by copies on gp and gn. The nmos diode is fed from vdd and the pmos diode drains
* towards vss, so their currents into drv cancel where both conduct.
.if (rckind == 4)
xrc sdrv drv vss rhigh w=1u l={(rc-160)/1478*1u}
xtsn sdrv tgn drv vss sg13_hv_nmos w={track*1u} l=1u ng=1
xtdn tgn tgn drv vss sg13_hv_nmos w=0.5u l=1u ng=1
xtpn tgn gp vdd vdd sg13_hv_pmos w={wp/split/3} l={lo} ng=1
xtnn tmn gn vss vss sg13_hv_nmos w={wn/split/3} l={lo} ng=1
xtmn tmn tmn vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xtmn2 tgn tmn vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xtsp sdrv tgp drv vdd sg13_hv_pmos w={track*1u} l=1u ng=1
xtdp tgp tgp drv vdd sg13_hv_pmos w=0.5u l=1u ng=1
xtnp tgp gn vss vss sg13_hv_nmos w={wn/split/3} l={lo} ng=1
xtpp tmp gp vdd vdd sg13_hv_pmos w={wp/split/3} l={lo} ng=1
xtmp tmp tmp vss vss sg13_hv_nmos w=1u l=1u ng=1
xtmp2 tgp tmp vss vss sg13_hv_nmos w=1u l=1u ng=1
.endif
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

* gate return: the rectifier currents of both halves on rup and rdn, less level times the bias, pull gp up and gn
* down copy times over, so that a gate is brought back while the boost that turns its device off is on
.subckt gatereturn gp gn rup rdn vdd vss bias nref params: level=0.35 copy=4
xdiodeup rup rup vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xlevelup rup bias vdd vdd sg13_hv_pmos w={level*2u} l=4u ng=1
xreturnp gp rup vdd vdd sg13_hv_pmos w={copy*1u} l=1u ng=1
xdiodedn rdn rdn vss vss sg13_hv_nmos w=0.5u l=1u ng=1
xleveldn rdn nref vss vss sg13_hv_nmos w={level*1u} l=4u ng=1
xreturnn gn rdn vss vss sg13_hv_nmos w={copy*0.5u} l=1u ng=1
.ends

* held-boost sense: a replica of each output device at a twentieth of its width, less sense/20, feeds psense (and
* its copy psensep) while the pmos conducts and nsense (and nsensen) while the nmos conducts
.subckt holdsense gp gn psense psensep nsense nsensen vdd vss bias nref params: wp=8u wn=3.2u lo=0.5u sense=10u wleast=0
xsensep psense gp vdd vdd sg13_hv_pmos w={max(wp/20,wleast)} l={lo} ng=1
xlevelp psense nref vss vss sg13_hv_nmos w={sense*max(wp/20,wleast)/wp/0.2u*1u} l=4u ng=1
xdiodep psense psense vss vss sg13_hv_nmos w=1u l=1u ng=1
xcopyp psensep psense vss vss sg13_hv_nmos w=1u l=1u ng=1
xdiodepp psensep psensep vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xsensen nsense gn vss vss sg13_hv_nmos w={max(wn/20,wleast)} l={lo} ng=1
xleveln nsense bias vdd vdd sg13_hv_pmos w={sense*max(wn/20,wleast)/wn/0.2u*2u} l=4u ng=1
xdioden nsense nsense vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xcopyn nsensen nsense vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xdiodenn nsensen nsensen vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends

* whole buffer, with the nmos-input half left out when halves=1 and the link-mirror halves when form=1
.subckt buffer in fb sdrv drv vdd vss bias params: halves=2 kx=0.8 kc=1 mr=0.8 rz=0 cz=0 cm=0 wp=2.5u wn=1u rs=0 cs=0 kit=0 cl=4.5u fl=0 wd=5u ld=4.5u form=0 kl=1 cw=5.5u mw=3u ml=4u aid=0 aidratio=4 aidsense=1u aidswitch=1u aidreset=0.5u aidclamp=0 aidkick=30f wlp=0.5u wln=2.5u ll=10u w2p=4u w2n=8u l2=1u wcp=0.8u lcp=5u wcn=0.4u lcn=10u rect=0.5 boost=1.2 tail2=0 share=0 clamp=0 lo=0.5u rm=0 shiftp=8 shiftn=8 tilt=0 ret=0 retcopy=4 rethold=2 retsense=10u retlevel=0.35 cut=1 wleast=0 stages=2 tailm=1 wmp=0.5u wmn=0.5u lm=10u w3p=4u w3n=8u gatechop=0 phase=0 base=1 onecopy=0 split=0 rc=4k rckind=0 ilimit=0 inchop=0 fingers=1 w1p=24u w1n=28u track=0
.if (form == 2)
xbias bias bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* the chop phase of the study is fixed, so its two logic inputs are held at the rails
vchop chop vss {3.3*phase}
vchopb chopb vss {3.3*(1-phase)}
.if (share == 1)
xref nref bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=4u ng=1
.endif

* share=2 runs the shared reference at half the bias current, at the same density
.if (share == 2)
xref nref bias vdd vdd sg13_hv_pmos w=2u l=8u ng=1
xrefd nref nref vss vss sg13_hv_nmos w=1u l=8u ng=1
.endif

* input chopper ahead of both halves: in to ia and fb to ib in phase 0, crossed in phase 1
.if (inchop == 0)
vina ia in 0
vinb ib fb 0
.else
xi1n ia chopb in vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi1p ia chop in vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xi2n ib chopb fb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi2p ib chop fb vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xi3n ia chop fb vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi3p ia chopb fb vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
xi4n ib chop in vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xi4p ib chopb in vdd sg13_hv_pmos w=0.5u l=0.5u ng=1
.endif
xp ia ib gp gn vdd vss bias nref rup rdn psense psensep nsense nsensen chop chopb sda sdb su1 su2 ptwo wl={wlp} ll={ll} w2={w2p} l2={l2} stages={stages} tailm={tailm} wm={wmp} lm={lm} w3={w3p} gatechop={gatechop} base={base} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} mr={mr} rect={rect} boost={boost} tail2={tail2} share={share} ret={ret} rethold={rethold} wleast={wleast} w1={w1p}
.if (onecopy == 0)
xn ia ib gp gn vdd vss bias nref rup rdn psense psensep nsense nsensen chop chopb ntwo wl={wln} ll={ll} w2={w2n} l2={l2} stages={stages} tailm={tailm} wm={wmn} lm={lm} w3={w3n} gatechop={gatechop} base={base} wcp={wcp} lcp={lcp} wcn={wcn} lcn={lcn} mr={mr} rect={rect} boost={boost} tail2={tail2} share={share} ret={ret} rethold={rethold} wleast={wleast} w1={w1n}
.else
xn ia ib sda sdb su1 su2 vdd vss bias nref psense nsensen nshared wl={wln} ll={ll} w2={w2n} l2={l2} wcn={wcn} lcn={lcn} boost={boost} tail2={tail2} ret={ret} rethold={rethold}
.endif
.if (clamp == 1)
xclamps gp gn vdd vss bias nref clamps wp={wp} wn={wn} lo={lo} share={share}
.endif
.if (clamp == 2)
xclamps in gp gn vdd vss bias nref heldclamps wp={wp} wn={wn} lo={lo} share={share} shiftp={shiftp} shiftn={shiftn} tilt={tilt}
.endif
.if (ret > 0)
xret gp gn rup rdn vdd vss bias nref gatereturn level={retlevel} copy={retcopy}
.endif
.if (ret == 2)
xsense gp gn psense psensep nsense nsensen vdd vss bias nref holdsense wp={wp} wn={wn} lo={lo} sense={retsense} wleast={wleast}
.endif
.elseif (form == 1)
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
xo gp gn drv sdrv vdd vss bias outstage wp={wp} wn={wn} lo={lo} cut={cut} split={split} ilimit={ilimit} fingers={fingers}

* without the split the small stage's drain is the output itself
.if (split == 0)
vsplit sdrv drv 0
.else
xrc sdrv drv gp gn vdd vss bias compres rc={rc} rckind={rckind} track={track} wp={wp} wn={wn} split={split} lo={lo}
.endif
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
.if (cm > 0 && form != 2)
cmn gn drv {cm}
cmp gp drv {cm}
.endif

* miller capacitor and nulling resistor from each gate to the output, through 0 V sources that read each branch
.if (form == 2)
vmn sn drv 0
vmp sp drv 0
.endif
.if (form == 2 && kit == 0)
rmn gn mn {rm}
cmn mn sn {cm}
rmp gp mp {rm}
cmp mp sp {cm}
.endif
.if (form == 2 && kit == 1)
xrmn gn mn vss rhigh w=0.5u l={308u*rm/1meg}
xrmp gp mp vss rhigh w=0.5u l={308u*rm/1meg}
.endif
.if (form == 2 && kit == 2)
xrmn gn mn vss rppd w=0.5u l={1964u*rm/1meg}
xrmp gp mp vss rppd w=0.5u l={1964u*rm/1meg}
.endif
* with kit 3 each nulling resistor is a triode device gated by a replica diode that hangs from the gate node
* itself, so that its overdrive holds while the gate swings, and a second copy returns the replica's current
.if (form == 2 && kit == 3)
xreplicap triodep triodep gp vdd sg13_hv_pmos w=0.5u l=70u ng=1
xsinkp triodep nref vss vss sg13_hv_nmos w=1u l=20u ng=1
xreturnp gp bias vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xrmp gp triodep mp vdd sg13_hv_pmos w=0.5u l={6.6u*rm/500k} ng=1
xreplican trioden trioden gn vss sg13_hv_nmos w=0.5u l=100u ng=1
xsourcen trioden bias vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xreturnn gn nref vss vss sg13_hv_nmos w=1u l=20u ng=1
xrmn gn trioden mn vss sg13_hv_nmos w=0.5u l={12.3u*rm/500k} ng=1
.endif
.if (form == 2 && kit > 0)
xcmn mn sn cap_cmim w={14u*sqrt(cm/0.296p)} l={14u*sqrt(cm/0.296p)}
xcmp mp sp cap_cmim w={14u*sqrt(cm/0.296p)} l={14u*sqrt(cm/0.296p)}
.endif
.ends
