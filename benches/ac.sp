* ac: small-signal bandwidth and peaking. From the current-sense input x with the voltage sense y held
* at +80% and at -80% of full scale (+-160 mV), and from y with x at +-80 mV. Each -3 dB point is taken
* against the same sweep's 100 Hz gain; bw_i_khz and bw_v_khz are the lower of each pair. Locked rows
* bandwidth_*. Peaking is the largest gain above the 1 kHz gain in those four sweeps and at the four
* grid corners, from either input (peaking.inc).
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 dc 0 ac 0 portnum 1 z0 50
Vy yin 0 dc 0 ac 0 portnum 2 z0 50

* output port of the sp analyses, behind a probe that loads nothing
Eprobe probe 0 out vref 1
Rprobe probe port 50
Vport port 0 dc 0 ac 0 portnum 3 z0 50
.control
set num_threads=1
alter Vx ac = 1
alter Vy dc = 0.16
ac dec 40 100 100meg
let g = vdb(out)
let thr = g[0] - 3
meas ac bw_ip when vdb(out)=$&thr fall=1
alter Vy dc = -0.16
ac dec 40 100 100meg
let g = vdb(out)
let thr = g[0] - 3
meas ac bw_in when vdb(out)=$&thr fall=1
alter Vx ac = 0
alter Vy ac = 1
alter Vy dc = 0
alter Vx dc = 0.08
ac dec 40 100 100meg
let g = vdb(out)
let thr = g[0] - 3
meas ac bw_vp when vdb(out)=$&thr fall=1
alter Vx dc = -0.08
ac dec 40 100 100meg
let g = vdb(out)
let thr = g[0] - 3
meas ac bw_vn when vdb(out)=$&thr fall=1
let bwi = 1e-3*min(ac1.bw_ip, ac2.bw_in)
let bwv = 1e-3*min(ac3.bw_vp, ac4.bw_vn)
let g_i = 10^(ac1.g[0]/20)
let g_v = 10^(ac3.g[0]/20)
let k1 = 1e-3*ac1.bw_ip
let k2 = 1e-3*ac2.bw_in
let k3 = 1e-3*ac3.bw_vp
let k4 = 1e-3*ac4.bw_vn
echo "bw_ip_khz = $&k1"
echo "bw_in_khz = $&k2"
echo "bw_vp_khz = $&k3"
echo "bw_vn_khz = $&k4"
echo "bw_i_khz = $&bwi"
echo "bw_v_khz = $&bwv"
echo "gain_i_lf = $&g_i"
echo "gain_v_lf = $&g_v"

* responses for the datasheet plots
set wr_singlescale
set wr_vecnames
let db_x_yp = ac1.g
let db_x_yn = ac2.g
let db_y_xp = ac3.g
let db_y_xn = ac4.g
wrdata ac.dat db_x_yp db_x_yn db_y_xp db_y_xn
.endc
.include peaking.inc
.end
