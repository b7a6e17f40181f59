.subckt pair_p inp inn bias da db vdd vss
*.PININFO inp:I inn:I bias:I da:O db:O vdd:B vss:B
Xinput_a1 da inp tail vdd sg13_hv_pmos w=12u l=1u ng=2 m=1
Xinput_b1 db inn tail vdd sg13_hv_pmos w=12u l=1u ng=2 m=1
Xinput_a2 da inp tail vdd sg13_hv_pmos w=12u l=1u ng=2 m=1
Xinput_b2 db inn tail vdd sg13_hv_pmos w=12u l=1u ng=2 m=1
Xdummy_left vdd vdd vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xdummy_right vdd vdd vdd vdd sg13_hv_pmos w=6u l=1u ng=1 m=1
Xtail tail bias vdd vdd sg13_hv_pmos w=6u l=6u ng=2 m=1
.ends
