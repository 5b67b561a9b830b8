zero: zero-input feedthrough
* ================================================================================================
* zero.sp: output at the five zero-product points
* ================================================================================================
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
