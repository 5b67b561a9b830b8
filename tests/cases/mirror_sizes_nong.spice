* mirror_sizes test case: a device without ng, which the script must refuse
.subckt rw_mirror vss in out g
XMA xa g vss vss sg13_hv_nmos w=64u l=10.5u m=1
.ends
