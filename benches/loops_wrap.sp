* ------------------------------------------------------------------------------------------------
* loops_wrap.sp: channel frame with its feedback loops opened
* ------------------------------------------------------------------------------------------------
* rhowatt_loops is rhowatt (rhowatt.spice) built from the same leaf cells, except that each loop's port
* pair sits on two nets joined by a loop_probe (benches/loopgain.inc), + on the driving side:
*   i0    OTA output vo      -> pass-device gate vbp      (rw_i0gen)
*   gm??  input drain da/db  -> shunt gate ga/gb          (rw_gm, four loops)
*   s3    M3's drain d3 (i3) -> shunt gate s3g            (rw_core)
*   tia   second stage lbd   -> out                       (rw_tia)
*   mir   gate drive gd      -> pair gate g               (rw_mirror)
* The wire loads, sources, impedances and load are benches/application.sp, which frame.sp includes too;
* tests/test_loops.py holds the subcircuit to rhowatt.spice. A joined net's wire load sits on one side
* of its probe, which leaves the loop gain as it is.

.subckt rhowatt_loops vdd vss isp isn vsp vsn vref out pd
xi0 vdd vss vref pd pdb i3 i5 n vbp vbpc vbn vbnc i0_vo live rw_i0gen
xgmi vdd vss isp isn i1 vdd vdd vbp vbpc vbn vbnc gia_d gia gib_d gib rw_gm lr=84.45u
xgmv vdd vss vsp vsn s3 i2 n vbp vbpc vbn vbnc gva_d gva gvb_d gvb rw_gm lr=169.0u
xcore vdd vss i1 i2 i3 i5 n o6 vbp vbpc vbn vbnc pd pdb s3g s3 rw_core
xmir vdd vss o6 n vbp vbpc vbn vbnc mg mg_d rw_mirror
xtia vdd vss n vref out vbp vbpc vbn vbnc pd pdb tia_lbd live rw_tia

* probes
xp_i0 i0_vo vbp loop_probe
xp_gmia gia_d gia loop_probe
xp_gmib gib_d gib loop_probe
xp_gmva gva_d gva loop_probe
xp_gmvb gvb_d gvb loop_probe
xp_s3 i3 s3g loop_probe
xp_tia tia_lbd out loop_probe
xp_mir mg_d mg loop_probe
.ends rhowatt_loops

* frame: the application of benches/frame.sp around the opened channel
.include application.sp
xdut vdd 0 isp isn vsp vsn vref out pd rhowatt_loops
