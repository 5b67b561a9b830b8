* ================================================================================================
* rhowatt.spice: power-sense multiplier, top level
* ================================================================================================
.subckt rhowatt vdd vss isp isn vsp vsn vref out pd

* ---- I0 generator and bias lines
xi0   vdd vss vref pd pdb i3 i5 n vbp vbpc vbn vbnc vbp live           rw_i0gen

* ---- transconductors
* Unused outputs go to vdd, so both sides of each GM load their X nodes alike. GM_V's op copy
* (I0 - i2) is pulled from the core's s3, so that the core's shunt carries the same current at every y.
xgmi  vdd vss isp isn i1 vdd vdd vbp vbpc vbn vbnc gia gia gib gib     rw_gm lr=84.45u
xgmv  vdd vss vsp vsn s3 i2 n vbp vbpc vbn vbnc gva gva gvb gvb        rw_gm lr=169.0u

* ---- translinear core and subtraction mirror
xcore vdd vss i1 i2 i3 i5 n o6 vbp vbpc vbn vbnc pd pdb i3 s3          rw_core
xmir  vdd vss o6 n vbp vbpc vbn vbnc mg mg                              rw_mirror

* ---- transimpedance output stage
xtia  vdd vss n vref out vbp vbpc vbn vbnc pd pdb out live             rw_tia
.ends rhowatt
