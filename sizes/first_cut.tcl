pair_p {
    device pmos
    input {w 6.0 l 1.0 nf 2 units 2}
    dummy {w 6.0 l 1.0 nf 1}
    tail {w 3.0 l 6.0 nf 2}
    spacing 0.60
}
pair_n {
    device nmos
    input {w 7.0 l 2.0 nf 2 units 2}
    dummy {w 7.0 l 2.0 nf 1}
    tail {w 3.0 l 6.0 nf 2}
    spacing 0.60
}
