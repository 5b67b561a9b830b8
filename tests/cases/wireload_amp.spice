* wireload_amp.spice: undrawn cell of the wire-load test
* terminals: tail 3 (M1 s, M2 s, M3 d), mid 5 (M1 d, M4 d and g, M6 g, R1), inp 2, out 3, bias 1, fa 1,
* fb 1; M1 and M2 sit in the floating well tail, M3 on vdd
.subckt tw_amp vdd vss inp out bias fa fb lr=1u
XM1 mid inp tail tail sg13_hv_pmos w=4u l=1u ng=2 m=1
XM2 out inp tail tail sg13_hv_pmos w=4u l=1u ng=1 m=1
XM3 tail bias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XM4 mid mid vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM5 out fb vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM6 fa mid vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 mid out vss rhigh w=0.5e-6 l={lr} m=1 b=0
.ends
