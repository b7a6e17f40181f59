copies of narrow units at 27 C: a pmos 1/m copy with its drain at a resting gate, and an nmos m copy drawn longer
.lib cornerMOShv.lib mos_tt
.temp 27
vdd vdd 0 3.3
xunitp dp dp vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1
iunitp dp 0 0.1u
xcopyp gp dp vdd vdd sg13_hv_pmos w=0.349u l=5u ng=1
vgp gp 0 2.83
xunitn dn dn 0 0 sg13_hv_nmos w=0.3u l=10u ng=1
iunitn vdd dn 0.1u
xcopyn gn dn 0 0 sg13_hv_nmos w=0.3u l=11.64u ng=1
vgn gn 0 0.45
.control
set num_threads=1
op
print i(vgp) i(vgn)
.endc
.end
