* mirror_sizes test case: two devices of rw_mirror and one of another cell
.subckt other a b vss
XMX a b vss vss sg13_hv_nmos w=9u l=9u ng=1 m=1
.ends
.subckt rw_mirror vss in out g
XMA xa g vss vss sg13_hv_nmos w=64u l=10.5u ng=1 m=1
XMCB out in xb vss sg13_hv_nmos w=25u l=1u ng=5 m=1
.ends
