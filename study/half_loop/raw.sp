raw offset of the front end of one half of the two-stage preamp, between the choppers
.include corner.sp
.include case.sp

.param lref={share == 2 ? 8u : 4u}
.csparam pmos={level < 1.65 ? 1 : 0}

* bias and reference as in the buffer, without mismatch
vdd vdd 0 3.3
ibias bias 0 {ibias}
xbias bias bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 mm_ok=0
xref nref bias vdd vdd sg13_hv_pmos w=2u l={lref} ng=1 mm_ok=0
xrefd nref nref 0 0 sg13_hv_nmos w=1u l={lref} ng=1 mm_ok=0

* input common mode at the level, the difference swept
vcm cm 0 {level}
vdiff diff 0 0
ein in cm diff 0 0.5
efb fb cm diff 0 -0.5

* second-pair drains held at their nominal voltages, each source reading its branch
vda da 0 {vda}
vdb db 0 {vdb}

.if (level < 1.65)
xtail tail bias vdd vdd sg13_hv_pmos w=6u l=4u ng=3 mm_ok=0
xin la in tail vdd sg13_hv_pmos w={w1p} l=1u ng=4
xfb lb fb tail vdd sg13_hv_pmos w={w1p} l=1u ng=4
xloada la la 0 0 sg13_hv_nmos w={wlp} l={ll} ng=1
xloadb lb lb 0 0 sg13_hv_nmos w={wlp} l={ll} ng=1
xsa da la t2 0 sg13_hv_nmos w={w2p} l={l2} ng=1
xsb db lb t2 0 sg13_hv_nmos w={w2p} l={l2} ng=1
.if (tail2 == 0)
xtail2 t2 nref 0 0 sg13_hv_nmos w={base*1u} l=4u ng=1 mm_ok=0
.else
xtail2a t2 la 0 0 sg13_hv_nmos w={tail2*wlp < wleast ? wlp : tail2*wlp} l={tail2*wlp < wleast ? ll/tail2 : ll} ng=1 mm_ok=0
xtail2b t2 lb 0 0 sg13_hv_nmos w={tail2*wlp < wleast ? wlp : tail2*wlp} l={tail2*wlp < wleast ? ll/tail2 : ll} ng=1 mm_ok=0
.endif
.else
xtail tail nref 0 0 sg13_hv_nmos w=3u l=4u ng=3 mm_ok=0
xin la in tail 0 sg13_hv_nmos w={w1n} l=2u ng=4
xfb lb fb tail 0 sg13_hv_nmos w={w1n} l=2u ng=4
xloada la la vdd vdd sg13_hv_pmos w={wln} l={ll} ng=1
xloadb lb lb vdd vdd sg13_hv_pmos w={wln} l={ll} ng=1
xsa da la t2 vdd sg13_hv_pmos w={w2n} l={l2} ng=1
xsb db lb t2 vdd sg13_hv_pmos w={w2n} l={l2} ng=1
.if (tail2 == 0)
xtail2 t2 bias vdd vdd sg13_hv_pmos w={base*2u} l=4u ng=1 mm_ok=0
.else
xtail2a t2 la vdd vdd sg13_hv_pmos w={tail2*wln} l={ll} ng=1 mm_ok=0
xtail2b t2 lb vdd vdd sg13_hv_pmos w={tail2*wln} l={ll} ng=1 mm_ok=0
.endif
.endif

.control
set num_threads=1
op
if pmos = 1
let gm_xin = @n.xin.nsg13_hv_pmos[gm]
let ids_xin = @n.xin.nsg13_hv_pmos[ids]
let w_xin = @n.xin.nsg13_hv_pmos[w]
let l_xin = @n.xin.nsg13_hv_pmos[l]
let gm_xfb = @n.xfb.nsg13_hv_pmos[gm]
let ids_xfb = @n.xfb.nsg13_hv_pmos[ids]
let w_xfb = @n.xfb.nsg13_hv_pmos[w]
let l_xfb = @n.xfb.nsg13_hv_pmos[l]
let gm_xloada = @n.xloada.nsg13_hv_nmos[gm]
let ids_xloada = @n.xloada.nsg13_hv_nmos[ids]
let w_xloada = @n.xloada.nsg13_hv_nmos[w]
let l_xloada = @n.xloada.nsg13_hv_nmos[l]
let gm_xloadb = @n.xloadb.nsg13_hv_nmos[gm]
let ids_xloadb = @n.xloadb.nsg13_hv_nmos[ids]
let w_xloadb = @n.xloadb.nsg13_hv_nmos[w]
let l_xloadb = @n.xloadb.nsg13_hv_nmos[l]
let gm_xsa = @n.xsa.nsg13_hv_nmos[gm]
let ids_xsa = @n.xsa.nsg13_hv_nmos[ids]
let w_xsa = @n.xsa.nsg13_hv_nmos[w]
let l_xsa = @n.xsa.nsg13_hv_nmos[l]
let gm_xsb = @n.xsb.nsg13_hv_nmos[gm]
let ids_xsb = @n.xsb.nsg13_hv_nmos[ids]
let w_xsb = @n.xsb.nsg13_hv_nmos[w]
let l_xsb = @n.xsb.nsg13_hv_nmos[l]
else
let gm_xin = @n.xin.nsg13_hv_nmos[gm]
let ids_xin = @n.xin.nsg13_hv_nmos[ids]
let w_xin = @n.xin.nsg13_hv_nmos[w]
let l_xin = @n.xin.nsg13_hv_nmos[l]
let gm_xfb = @n.xfb.nsg13_hv_nmos[gm]
let ids_xfb = @n.xfb.nsg13_hv_nmos[ids]
let w_xfb = @n.xfb.nsg13_hv_nmos[w]
let l_xfb = @n.xfb.nsg13_hv_nmos[l]
let gm_xloada = @n.xloada.nsg13_hv_pmos[gm]
let ids_xloada = @n.xloada.nsg13_hv_pmos[ids]
let w_xloada = @n.xloada.nsg13_hv_pmos[w]
let l_xloada = @n.xloada.nsg13_hv_pmos[l]
let gm_xloadb = @n.xloadb.nsg13_hv_pmos[gm]
let ids_xloadb = @n.xloadb.nsg13_hv_pmos[ids]
let w_xloadb = @n.xloadb.nsg13_hv_pmos[w]
let l_xloadb = @n.xloadb.nsg13_hv_pmos[l]
let gm_xsa = @n.xsa.nsg13_hv_pmos[gm]
let ids_xsa = @n.xsa.nsg13_hv_pmos[ids]
let w_xsa = @n.xsa.nsg13_hv_pmos[w]
let l_xsa = @n.xsa.nsg13_hv_pmos[l]
let gm_xsb = @n.xsb.nsg13_hv_pmos[gm]
let ids_xsb = @n.xsb.nsg13_hv_pmos[ids]
let w_xsb = @n.xsb.nsg13_hv_pmos[w]
let l_xsb = @n.xsb.nsg13_hv_pmos[l]
end
wrdata rawop.dat gm_xin ids_xin w_xin l_xin gm_xfb ids_xfb w_xfb l_xfb gm_xloada ids_xloada w_xloada l_xloada gm_xloadb ids_xloadb w_xloadb l_xloadb gm_xsa ids_xsa w_xsa l_xsa gm_xsb ids_xsb w_xsb l_xsb
dc vdiff -40m 40m 0.1m
let branch_a = i(vda)
let branch_b = i(vdb)
wrdata raw.dat branch_a branch_b
.endc
.end
