* wireload_pair.spice: drawn cell of the wire-load test
* terminals: a 3 (N1 d, P1 g and s), b 1, g 2, gd 3 (N3 d and g, P1 d); P1 sits in the floating well nw
.subckt tw_pair vss a b g gd
XN1 a g vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XN2 b g vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XN3 gd gd vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XP1 gd a a nw sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
