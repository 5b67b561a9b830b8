ripple: supply rejection at 1 MHz
* ================================================================================================
* ripple.sp: output error under 50 mV of supply ripple
* ================================================================================================
.include frame.sp
Vsup vdd 0 dc {vdd} sin({vdd} 0.05 1meg)
Vpd pd 0 0
Vx xin 0 0.08
Vy yin 0 0.16
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let v0 = v(out) - v(vref)
tran 10n 15u
let d = abs(v(out) - v(vref) - op1.v0)
meas tran e1 max d from=5u to=15u
alter Vx dc = 0
alter Vy dc = 0
op
let v0 = v(out) - v(vref)
tran 10n 15u
let d = abs(v(out) - v(vref) - op2.v0)
meas tran e2 max d from=5u to=15u
let rerr = 100*tran1.e1/0.3008
if tran2.e2 > tran1.e1
  let rerr = 100*tran2.e2/0.3008
end
echo "err_pct = $&rerr"
.endc
.end
