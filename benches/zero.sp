* zero: zero-input feedthrough at (0,0), (+-FS,0), (0,+-FS); FS = 100 mV for x, 200 mV for y.
* ft_pct is the signed output error (out - vref; ideally zero at these points) largest in magnitude, in %
* of the output full scale, 300.8 mV. The locked row feedthrough_sigma takes its sigma over 30 mismatch
* samples (before trim); the project row holds the nominal value within +-2% FS (review R9).
.include frame.sp
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vx xin 0 0
Vy yin 0 0
.control
set num_threads=1
op
let ferr = 100*(v(out) - v(vref))/0.3008
alter Vx dc = 0.1
op
let ferr = 100*(v(out) - v(vref))/0.3008
alter Vx dc = -0.1
op
let ferr = 100*(v(out) - v(vref))/0.3008
alter Vx dc = 0
alter Vy dc = 0.2
op
let ferr = 100*(v(out) - v(vref))/0.3008
alter Vy dc = -0.2
op
let ferr = 100*(v(out) - v(vref))/0.3008
let w = op1.ferr
if abs(op2.ferr) > abs(w)
  let w = op2.ferr
end
if abs(op3.ferr) > abs(w)
  let w = op3.ferr
end
if abs(op4.ferr) > abs(w)
  let w = op4.ferr
end
if abs(op5.ferr) > abs(w)
  let w = op5.ferr
end
echo "ft00_pct = $&op1.ferr"
echo "ftxp_pct = $&op2.ferr"
echo "ftxn_pct = $&op3.ferr"
echo "ftyp_pct = $&op4.ferr"
echo "ftyn_pct = $&op5.ferr"
echo "ft_pct = $&w"
.endc
.end
