.subckt pair_n inp inn bias da db vdd vss
*.PININFO inp:I inn:I bias:I da:O db:O vdd:B vss:B
Xinput_a1 da inp tail vss sg13_hv_nmos w=14u l=2u ng=2 m=1
Xinput_b1 db inn tail vss sg13_hv_nmos w=14u l=2u ng=2 m=1
Xinput_a2 da inp tail vss sg13_hv_nmos w=14u l=2u ng=2 m=1
Xinput_b2 db inn tail vss sg13_hv_nmos w=14u l=2u ng=2 m=1
Xdummy_left vss vss vss vss sg13_hv_nmos w=7u l=2u ng=1 m=1
Xdummy_right vss vss vss vss sg13_hv_nmos w=7u l=2u ng=1 m=1
Xtail tail bias vss vss sg13_hv_nmos w=6u l=6u ng=2 m=1
.ends
