narrow diode-connected fingers against the width table, at 27 C
.lib cornerMOShv.lib mos_tt
.temp 27
x1 d1 d1 0 0 sg13_hv_nmos w=0.34u l=10u ng=1
i1 0 d1 0.408u
x2 d2 d2 vdd vdd sg13_hv_pmos w=0.8u l=5u ng=1
i2 d2 0 0.1u
vdd vdd 0 3.3
.control
set num_threads=1
op
print v(d1) v(d2)
.endc
.end
