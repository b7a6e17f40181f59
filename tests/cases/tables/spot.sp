direct operating points against the device tables
.lib cornerMOShv.lib mos_tt

vdn dn 0 0.1 ac 0
vgn gn 0 1.025 ac 0
vbn bn 0 -2.2
xn dn gn 0 bn sg13_hv_nmos w=5u l=2u ng=1

vdp dp 0 -0.6 ac 0
vgp gp 0 -0.875 ac 0
vbp bp 0 0.7
xp dp gp 0 bp sg13_hv_pmos w=5u l=1u ng=1

.control
set num_threads=1
op
echo "nmos id $&@n.xn.nsg13_hv_nmos[ids] gm $&@n.xn.nsg13_hv_nmos[gm] gds $&@n.xn.nsg13_hv_nmos[gds] vth $&@n.xn.nsg13_hv_nmos[vth] vdsat $&@n.xn.nsg13_hv_nmos[vdss]"
echo "pmos id $&@n.xp.nsg13_hv_pmos[ids] gm $&@n.xp.nsg13_hv_pmos[gm] gds $&@n.xp.nsg13_hv_pmos[gds] vth $&@n.xp.nsg13_hv_pmos[vth] vdsat $&@n.xp.nsg13_hv_pmos[vdss]"

* output conductance by a difference of 10 mV
alter vdn dc=0.105
alter vdp dc=-0.605
op
echo "nmos id_high $&@n.xn.nsg13_hv_nmos[ids]"
echo "pmos id_high $&@n.xp.nsg13_hv_pmos[ids]"
alter vdn dc=0.095
alter vdp dc=-0.595
op
echo "nmos id_low $&@n.xn.nsg13_hv_nmos[ids]"
echo "pmos id_low $&@n.xp.nsg13_hv_pmos[ids]"
alter vdn dc=0.1
alter vdp dc=-0.6

* gate capacitance and gate-drain capacitance by ac currents at 1 MHz
alter vgn ac=1
alter vgp ac=1
ac lin 1 1e6 1e6
let ncgg = -imag(i(vgn)) / (2 * pi * 1e6)
let pcgg = -imag(i(vgp)) / (2 * pi * 1e6)
echo "nmos cgg $&ncgg"
echo "pmos cgg $&pcgg"
alter vgn ac=0
alter vgp ac=0
alter vdn ac=1
alter vdp ac=1
ac lin 1 1e6 1e6
let ncgd = imag(i(vgn)) / (2 * pi * 1e6)
let pcgd = imag(i(vgp)) / (2 * pi * 1e6)
echo "nmos cgd $&ncgd"
echo "pmos cgd $&pcgd"
.endc
.end
