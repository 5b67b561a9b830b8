* wireload_top.spice: top level of the wire-load test, two cells
* xa joins xp on n1; fa and fb are a port pair of the undrawn xa (net fab), g and gd one of the drawn
* xp (net pg); the pins inp, bias and out each reach one cell.
.subckt rhowatt vdd vss inp out bias
xa vdd vss inp n1 bias fab fab tw_amp lr=1u
xp vss n1 out pg pg tw_pair
.ends rhowatt
