# The preamp of the structure study's chosen point,
# joined_ret2_wln3p5_cm0p4_rm600_kit1_m0p8_sp2_sn1p5_wleast0p3_rect0p75_chop1 of
# make ratio_1 in study/half_loop, as the engine's sizes. Widths and lengths in
# um, tails and bases in multiples of the bias.
supply 3.3
bias 2e-07
m 0.8
rectifier 0.75
boost 1.2
output_length 0.5
clamp_distance 0.15
reference_pmos {device sg13_hv_pmos w 2 l 4 nf 1}
reference_nmos {device sg13_hv_nmos w 1 l 4 nf 1}
half_p {
    tail_ratio 3
    base_ratio 1
    tail {device sg13_hv_pmos w 6 l 4 nf 3}
    pair {device sg13_hv_pmos w 24 l 1 nf 4}
    load {device sg13_hv_nmos w 0.5 l 10 nf 1}
    second {device sg13_hv_nmos w 4 l 1 nf 1}
    base {device sg13_hv_nmos w 1 l 4 nf 1}
}
half_n {
    tail_ratio 3
    base_ratio 1
    tail {device sg13_hv_nmos w 3 l 4 nf 3}
    pair {device sg13_hv_nmos w 28 l 2 nf 4}
    load {device sg13_hv_pmos w 3.5 l 10 nf 1}
    second {device sg13_hv_pmos w 8 l 1 nf 1}
    base {device sg13_hv_pmos w 2 l 4 nf 1}
}
copy_pmos {device sg13_hv_pmos w 0.8 l 5 nf 1}
copy_nmos {device sg13_hv_nmos w 0.4 l 10 nf 1}
