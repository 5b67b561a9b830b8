rw_mirror block bench: cascoded NMOS 1:1 subtraction mirror
* cells: rw_mirror
* ------------------------------------------------------------------------------------------------
* in takes an ideal current (I6 stands-in), out is held at N's 0.6 V by an ideal source; vbnc comes
* from an ideal I0 through the contract's unit cascode diode (w=1u l=1u) above an ideal 0.35 V (the
* unit sink's lower drain level). I0 follows the corner: 1 uA typ, 0.75 uA slow_cold, 1.53 uA fast_hot.
* Prints: ratio error over 0.15-3 uA (worst, and worst within 0.2-1.8 I0 of the corner), at I0;
* output conductance at 0.6 V at I0 (relative, %/V); in's voltage; the mirror's pole at 0.15 uA and
* at 0.2 I0; the output devices' lower-drain level.
* The pole is read on the output current: in is not the mirror's gate node (g is fed from in
* through MP), and V(in) rises above its low-frequency value before it falls.
* ------------------------------------------------------------------------------------------------
.param i0 = {vdd < 3.15 ? 0.75u : (vdd > 3.45 ? 1.53u : 1u)}
Vdd vdd 0 {vdd}
Vncs ncs 0 0.35
Ibnc vdd vbnc {i0}
Xbnc vbnc vbnc ncs 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
xmir 0 in out vbnc g g rw_mirror
Iin vdd in DC {i0} AC 0
Vout out 0 0.6
.options gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
let nerr = 0
op
let i0v = @Iin[dc]
set i0s = $&i0v
let vin0 = v(in)
let xb0 = v(xmir.xb)
let xa0 = v(xmir.xa)
echo "i0_ua = $&i0v"
echo "vin_at_i0_v = $&vin0"
echo "xa_at_i0_v = $&xa0"
echo "xb_at_i0_v = $&xb0"
* ratio error over 0.15 to 3 uA
dc Iin 0.15u 3.0001u 0.05u
let i0v = $i0s
let iin = vector(length(v(in)))*0.05u + 0.15u
let err = 100*(-i(Vout)/iin - 1)
let emax = maximum(abs(err))
let vinmax = maximum(v(in))
let xbmin = minimum(v(xmir.xb))
let xbmax = maximum(v(xmir.xb))
let xamin = minimum(v(xmir.xa))
* within the corner's own range 0.2..1.8 I0
let inr = (iin >= 0.2*i0v) & (iin <= 1.8*i0v)
let ecorner = maximum(abs(err)*inr)
echo "ratio_err_max_pct = $&emax"
echo "ratio_err_max_in_range_pct = $&ecorner"
echo "vin_max_v = $&vinmax"
echo "xa_min_v = $&xamin"
echo "xb_min_v = $&xbmin"
echo "xb_max_v = $&xbmax"
if (emax >= 0) & (emax < 1e3)
  echo "ratio sweep ran"
else
  echo "ERROR: ratio sweep gave no number"
  let nerr = nerr + 1
end
* output conductance at 0.6 V, at I0
alter Iin dc = $&i0v
dc Vout 0.5 0.7 0.01
let iout = -i(Vout)
let gout = (iout[12] - iout[8])/0.04
let gout_rel = 100*gout/iout[10]
let gout_ns = gout*1e9
echo "gout_ns = $&gout_ns"
echo "gout_rel_pct_per_v = $&gout_rel"
if (gout_ns > -1e6) & (gout_ns < 1e6)
  echo "gout ran"
else
  echo "ERROR: gout gave no number"
  let nerr = nerr + 1
end
* pole of the output current at 0.15 uA and at 0.2 I0
alter @Iin[acmag] = 1
let fa = -1
alter Iin dc = 0.15u
ac dec 40 1e3 1e9
let h = abs(i(Vout))
let t = h[0]/sqrt(2)
meas ac fa when h=$&t fall=1
let pole_015_khz = fa/1e3
echo "pole_at_0p15ua_khz = $&pole_015_khz"
let i0v = $i0s
let ilo = 0.2*i0v
alter Iin dc = $&ilo
let fb = -1
ac dec 40 1e3 1e9
let h = abs(i(Vout))
let t = h[0]/sqrt(2)
meas ac fb when h=$&t fall=1
let pole_lo_khz = fb/1e3
echo "pole_at_0p2i0_khz = $&pole_lo_khz"
if (fa < 0) | (fb < 0)
  echo "ERROR: mirror pole not measured"
  let nerr = nerr + 1
end
if nerr > 0
  echo "ERROR: $&nerr failed checks in the mirror bench"
  quit 1
end
quit 0
.endc
.end
