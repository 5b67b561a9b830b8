* loops: loop gain and phase margin of every feedback loop of the channel, at the operating point x = +80 mV,
* y = -160 mV (the voltage sense's GM at its least shunt current on the vsn side, I2 at 0.36 I0).
* Each loop is broken by a 0 V source drawn in its cell's schematic; it is part of the product netlist and
* carries no signal. Two runs per loop, one with ac 1 on that source (voltage injection), one with 1 A ac
* injected into a node beside it (current injection):
*  - I0 generator (xi0.vlp, + on the OTA output vo), TIA (xtia.vlb, + on its driving node lbd) and the core's
*    s3 regulation (xcore.vlb, + on d3 = port i3): Tian's combination with the current injected at the
*    + node: T = -1/(1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)), V and I the + node's voltage and the source's
*    current in run 1 and run 2;
*  - the four GM flipped-voltage-follower loops (xgm?.vlpa from the shunt gate ga to the input device's
*    drain da, vlpb likewise on side b): Middlebrook's combination with the current injected into the
*    shunt gate: Tv = -v(d)/v(g), Ti = iy/(1 - iy), iy the probe's current, T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Phase margin = 180 + phase(T) where |T| falls through 1. A loop whose gain never crosses 1 stops the
* deck with an error. Prints pm_<loop>_deg, t0_<loop>_db and ugf_<loop>_khz for each, pm_i0_deg,
* pm_tia_deg, pm_gm_deg (lowest of the four GM loops) and pm_min_deg (lowest of all). Locked rows
* stability_*.
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 0.08
Vy yin 0 -0.16
Iinj_i0 0 xdut.xi0.vo dc 0 ac 0
Iinj_tia 0 xdut.xtia.lbd dc 0 ac 0
Iinj_gmia 0 xdut.xgmi.ga dc 0 ac 0
Iinj_gmib 0 xdut.xgmi.gb dc 0 ac 0
Iinj_gmva 0 xdut.xgmv.ga dc 0 ac 0
Iinj_gmvb 0 xdut.xgmv.gb dc 0 ac 0
Iinj_s3 0 xdut.i3 dc 0 ac 0
.options reltol=1e-4 method=gear
.control
set num_threads=1
* the I0 generator's regulation loop (OTA, pass device, R0)
alter @v.xdut.xi0.vlp[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let vr = v(xdut.xi0.vo)
let ir = i(v.xdut.xi0.vlp)
alter @v.xdut.xi0.vlp[acmag] = 0
alter @iinj_i0[acmag] = 1
ac dec 40 10 1g
alter @iinj_i0[acmag] = 0
let vr = v(xdut.xi0.vo)
let ir = i(v.xdut.xi0.vlp)
let t = -1/(1 - 1/(2*({$pv}.ir*vr - {$pv}.vr*ir) + {$pv}.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf_i0 = -1
meas ac ugf_i0 when tdb=0 fall=1
if ugf_i0 < 0
  echo "ERROR loops: the i0 loop gain never falls through 0 dB"
  quit 1
end
meas ac ph_i0 find tph at=ugf_i0
let pm = 180 + ph_i0 - 360*floor((180 + ph_i0)/360)
let t0 = tdb[0]
let ugfk = 1e-3*ugf_i0
echo "pm_i0_deg = $&pm"
echo "t0_i0_db = $&t0"
echo "ugf_i0_khz = $&ugfk"
set pm_i0 = "$&pm"
* the transimpedance loop (two-stage op-amp, Rf and Cf, N's capacitance, 2 pF)
alter @v.xdut.xtia.vlb[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let vr = v(xdut.xtia.lbd)
let ir = i(v.xdut.xtia.vlb)
alter @v.xdut.xtia.vlb[acmag] = 0
alter @iinj_tia[acmag] = 1
ac dec 40 10 1g
alter @iinj_tia[acmag] = 0
let vr = v(xdut.xtia.lbd)
let ir = i(v.xdut.xtia.vlb)
let t = -1/(1 - 1/(2*({$pv}.ir*vr - {$pv}.vr*ir) + {$pv}.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf_tia = -1
meas ac ugf_tia when tdb=0 fall=1
if ugf_tia < 0
  echo "ERROR loops: the tia loop gain never falls through 0 dB"
  quit 1
end
meas ac ph_tia find tph at=ugf_tia
let pm = 180 + ph_tia - 360*floor((180 + ph_tia)/360)
let t0 = tdb[0]
let ugfk = 1e-3*ugf_tia
echo "pm_tia_deg = $&pm"
echo "t0_tia_db = $&t0"
echo "ugf_tia_khz = $&ugfk"
set pm_tia = "$&pm"
* GM_I, isp side flipped-voltage-follower loop
alter @v.xdut.xgmi.vlpa[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv = -v(xdut.xgmi.da)/v(xdut.xgmi.ga)
alter @v.xdut.xgmi.vlpa[acmag] = 0
alter @iinj_gmia[acmag] = 1
ac dec 40 10 1g
alter @iinj_gmia[acmag] = 0
let iy = i(v.xdut.xgmi.vlpa)
let ti = iy/(1 - iy)
let tvv = {$pv}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf_gmia = -1
meas ac ugf_gmia when tdb=0 fall=1
if ugf_gmia < 0
  echo "ERROR loops: the gmia loop gain never falls through 0 dB"
  quit 1
end
meas ac ph_gmia find tph at=ugf_gmia
let pm = 180 + ph_gmia - 360*floor((180 + ph_gmia)/360)
let t0 = tdb[0]
let ugfk = 1e-3*ugf_gmia
echo "pm_gmia_deg = $&pm"
echo "t0_gmia_db = $&t0"
echo "ugf_gmia_khz = $&ugfk"
set pm_gmia = "$&pm"
* GM_I, isn side flipped-voltage-follower loop
alter @v.xdut.xgmi.vlpb[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv = -v(xdut.xgmi.db)/v(xdut.xgmi.gb)
alter @v.xdut.xgmi.vlpb[acmag] = 0
alter @iinj_gmib[acmag] = 1
ac dec 40 10 1g
alter @iinj_gmib[acmag] = 0
let iy = i(v.xdut.xgmi.vlpb)
let ti = iy/(1 - iy)
let tvv = {$pv}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf_gmib = -1
meas ac ugf_gmib when tdb=0 fall=1
if ugf_gmib < 0
  echo "ERROR loops: the gmib loop gain never falls through 0 dB"
  quit 1
end
meas ac ph_gmib find tph at=ugf_gmib
let pm = 180 + ph_gmib - 360*floor((180 + ph_gmib)/360)
let t0 = tdb[0]
let ugfk = 1e-3*ugf_gmib
echo "pm_gmib_deg = $&pm"
echo "t0_gmib_db = $&t0"
echo "ugf_gmib_khz = $&ugfk"
set pm_gmib = "$&pm"
* GM_V, vsp side flipped-voltage-follower loop
alter @v.xdut.xgmv.vlpa[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv = -v(xdut.xgmv.da)/v(xdut.xgmv.ga)
alter @v.xdut.xgmv.vlpa[acmag] = 0
alter @iinj_gmva[acmag] = 1
ac dec 40 10 1g
alter @iinj_gmva[acmag] = 0
let iy = i(v.xdut.xgmv.vlpa)
let ti = iy/(1 - iy)
let tvv = {$pv}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf_gmva = -1
meas ac ugf_gmva when tdb=0 fall=1
if ugf_gmva < 0
  echo "ERROR loops: the gmva loop gain never falls through 0 dB"
  quit 1
end
meas ac ph_gmva find tph at=ugf_gmva
let pm = 180 + ph_gmva - 360*floor((180 + ph_gmva)/360)
let t0 = tdb[0]
let ugfk = 1e-3*ugf_gmva
echo "pm_gmva_deg = $&pm"
echo "t0_gmva_db = $&t0"
echo "ugf_gmva_khz = $&ugfk"
set pm_gmva = "$&pm"
* GM_V, vsn side flipped-voltage-follower loop
alter @v.xdut.xgmv.vlpb[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let tv = -v(xdut.xgmv.db)/v(xdut.xgmv.gb)
alter @v.xdut.xgmv.vlpb[acmag] = 0
alter @iinj_gmvb[acmag] = 1
ac dec 40 10 1g
alter @iinj_gmvb[acmag] = 0
let iy = i(v.xdut.xgmv.vlpb)
let ti = iy/(1 - iy)
let tvv = {$pv}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf_gmvb = -1
meas ac ugf_gmvb when tdb=0 fall=1
if ugf_gmvb < 0
  echo "ERROR loops: the gmvb loop gain never falls through 0 dB"
  quit 1
end
meas ac ph_gmvb find tph at=ugf_gmvb
let pm = 180 + ph_gmvb - 360*floor((180 + ph_gmvb)/360)
let t0 = tdb[0]
let ugfk = 1e-3*ugf_gmvb
echo "pm_gmvb_deg = $&pm"
echo "t0_gmvb_db = $&t0"
echo "ugf_gmvb_khz = $&ugfk"
set pm_gmvb = "$&pm"
* the core's s3 regulation loop (flipped-voltage follower from d3)
alter @v.xdut.xcore.vlb[acmag] = 1
ac dec 40 10 1g
set pv = $curplot
let vr = v(xdut.i3)
let ir = i(v.xdut.xcore.vlb)
alter @v.xdut.xcore.vlb[acmag] = 0
alter @iinj_s3[acmag] = 1
ac dec 40 10 1g
alter @iinj_s3[acmag] = 0
let vr = v(xdut.i3)
let ir = i(v.xdut.xcore.vlb)
let t = -1/(1 - 1/(2*({$pv}.ir*vr - {$pv}.vr*ir) + {$pv}.vr + ir))
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf_s3 = -1
meas ac ugf_s3 when tdb=0 fall=1
if ugf_s3 < 0
  echo "ERROR loops: the s3 loop gain never falls through 0 dB"
  quit 1
end
meas ac ph_s3 find tph at=ugf_s3
let pm = 180 + ph_s3 - 360*floor((180 + ph_s3)/360)
let t0 = tdb[0]
let ugfk = 1e-3*ugf_s3
echo "pm_s3_deg = $&pm"
echo "t0_s3_db = $&t0"
echo "ugf_s3_khz = $&ugfk"
set pm_s3 = "$&pm"
let pm_gm = min(min($pm_gmia, $pm_gmib), min($pm_gmva, $pm_gmvb))
let pm_all = min(min(min($pm_i0, $pm_tia), pm_gm), $pm_s3)
echo "pm_gm_deg = $&pm_gm"
echo "pm_min_deg = $&pm_all"
.endc
.end
