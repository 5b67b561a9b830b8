rw_tia block bench: DC transfer, transimpedance bandwidth, op-amp gain, TIA loop stability, supply, pd
* cells: rw_tia
.include header.inc
* Ideal bias lines: an ideal I0 (1 uA typ, 0.75 uA slow_cold, 1.53 uA fast_hot, picked by the corner's
* supply) through the contract's unit devices: vbp a PMOS 2/4 diode; vbpc a PMOS 2/1 diode whose source
* sits 0.55 V below vdd; vbn an NMOS 1/4 diode; vbnc an NMOS 1/1 diode whose source sits at 0.38 V
* (the levels rw_i0gen makes). N carries 1 pF (cn) besides the cell's own input and Cf; out drives 2 pF.
.param i0v = {vdd < 3.15 ? 0.75u : (vdd > 3.45 ? 1.53u : 1u)}
.param cn = 1p
.option method=gear reltol=1e-4 noinit
vdd vdd 0 dc {vdd}
xdp vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
ibp vbp 0 {i0v}
vpcs vdd pcs 0.55
xdpc vbpc vbpc pcs pcs sg13_hv_pmos w=2u l=1u ng=1 m=1
ibpc vbpc 0 {i0v}
xdn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
ibn vdd vbn {i0v}
vqc qc 0 0.38
xdnc vbnc vbnc qc 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
ibnc vdd vbnc {i0v}
* the TIA on its own supply source (its current alone), vref 0.6 V through 1 kohm
vddt vddt 0 dc {vdd}
vr vr0 0 0.6
rr vr0 ref 1k
vpd pd 0 0
vpdb pdb 0 {vdd}
cn n 0 {cn}
iin 0 nin dc 0 ac 0
vmi nin n 0
cl out 0 2p
iio 0 out dc 0 ac 0
xt vddt 0 n ref out vbp vbpc vbn vbnc pd pdb rw_tia
* power-down copy: pd high, bias lines where rw_i0gen puts them in pd, 0.64 uA pushed into n
vddq vddq 0 dc {vdd}
vpdq pdq 0 {vdd}
vpdbq pdbq 0 0
cnq nq 0 {cn}
iinq 0 nq 0.64u
clq outq 0 2p
xq vddq 0 nq ref outq vddq vddq 0 0 pdq pdbq rw_tia

.control
set num_threads=1
set noaskquit
echo "== operating point (iin = 0)"
op
let vout_v = v(out)
let vn_v = v(n)
let vos_mv = 1e3*(v(n) - v(ref))
let idd_ua = -1e6*i(vddt)
let out_pd_v = v(outq)
let idd_pd_ua = -1e6*i(vddq)
let cf_pf = 1e12*@c.xt.xcf.c1[capacitance]
let cc_pf = 1e12*@c.xt.xcc.c1[capacitance]
set opplot = $curplot
print vout_v vn_v vos_mv idd_ua out_pd_v idd_pd_ua cf_pf cc_pf
echo "== DC transfer, iin -0.64 .. +0.64 uA into n"
dc iin -0.64u 0.64u 0.01u
let x = i(vmi)
let y = v(out)
let mx = mean(x)
let my = mean(y)
let slope = (mean(x*y) - mx*my)/(mean(x*x) - mx*mx)
let rf_fit_kohm = -slope/1e3
let fit = my + slope*(x - mx)
let lin_err_pct = 100*vecmax(abs(y - fit))/0.3
let ideal = v(ref) - 470k*x
let err_ideal_pct = 100*vecmax(abs(y - ideal))/0.3
let out_min_v = vecmin(y)
let out_max_v = vecmax(y)
let f_rfcf_khz = 1/(2*pi*rf_fit_kohm*1e3*{$opplot}.cf_pf*1e-12)/1e3
print rf_fit_kohm f_rfcf_khz lin_err_pct err_ideal_pct out_min_v out_max_v
echo "== transimpedance and op-amp gain (ac current into n)"
alter @iin[acmag]=1
ac dec 40 1 1g
let zt_db = db(v(out))
let zt0_db = zt_db[0]
let zt0_kohm = mag(v(out))[0]/1e3
meas ac f3db_zt when zt_db=zt0_db-3 fall=1
let f3db_zt_khz = f3db_zt/1e3
let aol = -v(out)/v(n)
let aol_db = db(aol)
let aol0_db = aol_db[0]
meas ac ugf_opamp when aol_db=0 fall=1
let ugf_opamp_mhz = ugf_opamp/1e6
meas ac a100k find aol_db at=100k
let gbw_mhz = 0.1*10^(a100k/20)
print zt0_kohm f3db_zt_khz aol0_db ugf_opamp_mhz gbw_mhz
echo "== TIA loop gain: Middlebrook double injection at xt.Vlp (0 V source between op-amp output oa and out)"
alter @iin[acmag]=0
alter @v.xt.vlp[acmag]=1
ac dec 40 1 1g
let tv = -v(xt.oa)/v(out)
set tvplot = $curplot
alter @v.xt.vlp[acmag]=0
alter @iio[acmag]=1
ac dec 40 1 1g
let ti = -i(v.xt.vlp)/(1+i(v.xt.vlp))
let tl = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let loop0_db = tl_db[0]
meas ac fc_loop when tl_db=0 fall=1
meas ac ph_at_fc find tl_ph when tl_db=0 fall=1
let fc_loop_mhz = fc_loop/1e6
let pm_tia = 180 + ph_at_fc
meas ac fc_last when tl_db=0 cross=last
let n_cross_check = fc_last - fc_loop
meas ac f180 when tl_ph=-180 cross=1
meas ac gm_at_f180 find tl_db at=f180
let gain_margin_db = -gm_at_f180
print loop0_db fc_loop_mhz pm_tia gain_margin_db n_cross_check
quit
.endc
.end
