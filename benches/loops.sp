* loops: loop gain and phase margin of every feedback loop of the channel, by Tian's method (a voltage
* injection and a current injection at one break point, combined), at the operating point x = +80 mV,
* y = -160 mV (the voltage sense's GM at its least shunt current on the vsn side, I2 at 0.36 I0).
* Each loop's break point is a 0 V source Vlb* drawn in its cell's schematic, + terminal on the driving
* node lbd*, - terminal toward the loop's input; it is part of the product netlist and carries no signal.
* T = -1/(1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)), V and I the node voltage at lbd* and the current in Vlb*
* in run 1 (voltage injection) and run 2 (current injection). Phase margin = 180 + phase(T) at |T| = 1.
* Prints pm_<loop>_deg and dc gain for each, pm_gm_deg (lowest of the four GM loops), pm_i0_deg,
* pm_tia_deg and pm_min_deg (lowest of all). Locked rows stability_*.
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 0.08
Vy yin 0 -0.16
Iinj_i0 0 xdut.xi0.lbd dc 0 ac 0
Iinj_tia 0 xdut.xtia.lbd dc 0 ac 0
Iinj_gmip 0 xdut.xgmi.lbdp dc 0 ac 0
Iinj_gmin 0 xdut.xgmi.lbdn dc 0 ac 0
Iinj_gmvp 0 xdut.xgmv.lbdp dc 0 ac 0
Iinj_gmvn 0 xdut.xgmv.lbdn dc 0 ac 0
Iinj_s3 0 xdut.i3 dc 0 ac 0
.control
set num_threads=1
* the I0 generator's regulation loop (OTA, pass device, R0)
alter v.xdut.xi0.vlb ac = 1
ac dec 40 10 1g
let vr = v(xdut.xi0.lbd)
let ir = i(v.xdut.xi0.vlb)
alter v.xdut.xi0.vlb ac = 0
alter Iinj_i0 ac = 1
ac dec 40 10 1g
alter Iinj_i0 ac = 0
let vr = v(xdut.xi0.lbd)
let ir = i(v.xdut.xi0.vlb)
let t = -1/(1 - 1/(2*(ac1.ir*vr - ac1.vr*ir) + ac1.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_i0 when tdb=0 fall=1
meas ac ph_i0 find tph at=ugf_i0
let pm_i0 = 180 + ph_i0 - 360*floor((180 + ph_i0)/360)
let dc_i0 = tdb[0]
echo "pm_i0_deg = $&pm_i0"
echo "t0_i0_db = $&dc_i0"
let ugfk = 1e-3*ugf_i0
echo "ugf_i0_khz = $&ugfk"
* the transimpedance loop (op-amp, Rf and Cf, N's capacitance, 2 pF)
alter v.xdut.xtia.vlb ac = 1
ac dec 40 10 1g
let vr = v(xdut.xtia.lbd)
let ir = i(v.xdut.xtia.vlb)
alter v.xdut.xtia.vlb ac = 0
alter Iinj_tia ac = 1
ac dec 40 10 1g
alter Iinj_tia ac = 0
let vr = v(xdut.xtia.lbd)
let ir = i(v.xdut.xtia.vlb)
let t = -1/(1 - 1/(2*(ac3.ir*vr - ac3.vr*ir) + ac3.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_tia when tdb=0 fall=1
meas ac ph_tia find tph at=ugf_tia
let pm_tia = 180 + ph_tia - 360*floor((180 + ph_tia)/360)
let dc_tia = tdb[0]
echo "pm_tia_deg = $&pm_tia"
echo "t0_tia_db = $&dc_tia"
let ugfk = 1e-3*ugf_tia
echo "ugf_tia_khz = $&ugfk"
* GM_I, isp-side flipped-voltage-follower loop
alter v.xdut.xgmi.vlbp ac = 1
ac dec 40 10 1g
let vr = v(xdut.xgmi.lbdp)
let ir = i(v.xdut.xgmi.vlbp)
alter v.xdut.xgmi.vlbp ac = 0
alter Iinj_gmip ac = 1
ac dec 40 10 1g
alter Iinj_gmip ac = 0
let vr = v(xdut.xgmi.lbdp)
let ir = i(v.xdut.xgmi.vlbp)
let t = -1/(1 - 1/(2*(ac5.ir*vr - ac5.vr*ir) + ac5.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_gmip when tdb=0 fall=1
meas ac ph_gmip find tph at=ugf_gmip
let pm_gmip = 180 + ph_gmip - 360*floor((180 + ph_gmip)/360)
let dc_gmip = tdb[0]
echo "pm_gmip_deg = $&pm_gmip"
echo "t0_gmip_db = $&dc_gmip"
let ugfk = 1e-3*ugf_gmip
echo "ugf_gmip_khz = $&ugfk"
* GM_I, isn-side flipped-voltage-follower loop
alter v.xdut.xgmi.vlbn ac = 1
ac dec 40 10 1g
let vr = v(xdut.xgmi.lbdn)
let ir = i(v.xdut.xgmi.vlbn)
alter v.xdut.xgmi.vlbn ac = 0
alter Iinj_gmin ac = 1
ac dec 40 10 1g
alter Iinj_gmin ac = 0
let vr = v(xdut.xgmi.lbdn)
let ir = i(v.xdut.xgmi.vlbn)
let t = -1/(1 - 1/(2*(ac7.ir*vr - ac7.vr*ir) + ac7.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_gmin when tdb=0 fall=1
meas ac ph_gmin find tph at=ugf_gmin
let pm_gmin = 180 + ph_gmin - 360*floor((180 + ph_gmin)/360)
let dc_gmin = tdb[0]
echo "pm_gmin_deg = $&pm_gmin"
echo "t0_gmin_db = $&dc_gmin"
let ugfk = 1e-3*ugf_gmin
echo "ugf_gmin_khz = $&ugfk"
* GM_V, vsp-side flipped-voltage-follower loop
alter v.xdut.xgmv.vlbp ac = 1
ac dec 40 10 1g
let vr = v(xdut.xgmv.lbdp)
let ir = i(v.xdut.xgmv.vlbp)
alter v.xdut.xgmv.vlbp ac = 0
alter Iinj_gmvp ac = 1
ac dec 40 10 1g
alter Iinj_gmvp ac = 0
let vr = v(xdut.xgmv.lbdp)
let ir = i(v.xdut.xgmv.vlbp)
let t = -1/(1 - 1/(2*(ac9.ir*vr - ac9.vr*ir) + ac9.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_gmvp when tdb=0 fall=1
meas ac ph_gmvp find tph at=ugf_gmvp
let pm_gmvp = 180 + ph_gmvp - 360*floor((180 + ph_gmvp)/360)
let dc_gmvp = tdb[0]
echo "pm_gmvp_deg = $&pm_gmvp"
echo "t0_gmvp_db = $&dc_gmvp"
let ugfk = 1e-3*ugf_gmvp
echo "ugf_gmvp_khz = $&ugfk"
* GM_V, vsn-side flipped-voltage-follower loop
alter v.xdut.xgmv.vlbn ac = 1
ac dec 40 10 1g
let vr = v(xdut.xgmv.lbdn)
let ir = i(v.xdut.xgmv.vlbn)
alter v.xdut.xgmv.vlbn ac = 0
alter Iinj_gmvn ac = 1
ac dec 40 10 1g
alter Iinj_gmvn ac = 0
let vr = v(xdut.xgmv.lbdn)
let ir = i(v.xdut.xgmv.vlbn)
let t = -1/(1 - 1/(2*(ac11.ir*vr - ac11.vr*ir) + ac11.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_gmvn when tdb=0 fall=1
meas ac ph_gmvn find tph at=ugf_gmvn
let pm_gmvn = 180 + ph_gmvn - 360*floor((180 + ph_gmvn)/360)
let dc_gmvn = tdb[0]
echo "pm_gmvn_deg = $&pm_gmvn"
echo "t0_gmvn_db = $&dc_gmvn"
let ugfk = 1e-3*ugf_gmvn
echo "ugf_gmvn_khz = $&ugfk"
* the core's s3 regulation loop (flipped-voltage follower from d3)
alter v.xdut.xcore.vlb ac = 1
ac dec 40 10 1g
let vr = v(xdut.i3)
let ir = i(v.xdut.xcore.vlb)
alter v.xdut.xcore.vlb ac = 0
alter Iinj_s3 ac = 1
ac dec 40 10 1g
alter Iinj_s3 ac = 0
let vr = v(xdut.i3)
let ir = i(v.xdut.xcore.vlb)
let t = -1/(1 - 1/(2*(ac13.ir*vr - ac13.vr*ir) + ac13.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_s3 when tdb=0 fall=1
meas ac ph_s3 find tph at=ugf_s3
let pm_s3 = 180 + ph_s3 - 360*floor((180 + ph_s3)/360)
let dc_s3 = tdb[0]
echo "pm_s3_deg = $&pm_s3"
echo "t0_s3_db = $&dc_s3"
let ugfk = 1e-3*ugf_s3
echo "ugf_s3_khz = $&ugfk"
let pm_gm = min(min(ac6.pm_gmip, ac8.pm_gmin), min(ac10.pm_gmvp, ac12.pm_gmvn))
let pm_all = min(min(min(ac2.pm_i0, ac4.pm_tia), pm_gm), ac14.pm_s3)
echo "pm_gm_deg = $&pm_gm"
echo "pm_min_deg = $&pm_all"
.endc
.end
