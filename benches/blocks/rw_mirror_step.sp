rw_mirror_step block bench: mirror output current on steps of its input
* cells: rw_mirror
* ================================================================================================
* rw_mirror_step.sp: in steps 0 -> 1.8 I0 -> 0, out held at 0.6 V
* ================================================================================================

.param lrc = 216.1u

Vdd vdd 0 {vdd}

* I0: 0.6 V across R0, read by Vam
Vr0 r0 0 0.6
XR0 r0 r0b 0 rhigh w=1e-6 l=405.1u m=1 b=0
Vam r0b 0 0

* bias lines: vbnc as rw_i0gen makes it, vbp, vbpc and vbn on the contract's unit devices
Fbnc vdd vbnc Vam 1
Xbnc vbnc vbnc qc 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XRc qc 0 0 rhigh w=1e-6 l={lrc} m=1 b=0
Fbp vbp 0 Vam 1
Xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
Vbpcs vdd pcs 0.35
Fbpc vbpc 0 Vam 1
Xbpc vbpc vbpc pcs pcs sg13_hv_pmos w=2u l=1u ng=1 m=1
Fbn vdd vbn Vam 1
Xbn vbn vbn 0 0 sg13_hv_nmos w=4u l=16u ng=1 m=1

* in takes k*I0: 0 until 5 us, 1.8 I0 from 5.1 us, 0 again from 15.1 us (0.1 us edges). Cin stands for
* the core output's drain and wiring on o6 (MC6's drain and the route), which the extraction reads.
Vk kk 0 PWL(0 0 5u 0 5.1u 1.8 15u 1.8 15.1u 0)
Bin vdd in I = v(kk)*i(Vam)
Cin in 0 0.3p
xmir vdd 0 in out vbp vbpc vbn vbnc g g rw_mirror
Vout out 0 0.6

.options gmin=1e-15 reltol=1e-4 abstol=1e-14 method=gear
.control
set num_threads=1
let nerr = 0
tran 2n 25u

* output current in units of I0; settling: from each edge's start until it stays within 1 % of the step
let iout = -i(Vout)/i(Vam)
meas tran i_high find iout at=14.9u
meas tran i_low find iout at=24.9u
let band = 0.01*(i_high - i_low)
let err_up = abs(iout - i_high) - band
let err_down = abs(iout - i_low) - band
meas tran t_up when err_up=0 cross=last from=5u to=15u
meas tran t_down when err_down=0 cross=last from=15u to=25u
let settle_up = 1e6*(t_up - 5u)
let settle_down = 1e6*(t_down - 15u)
echo "i_high = $&i_high"
echo "i_low = $&i_low"
echo "settle_up_us = $&settle_up"
echo "settle_down_us = $&settle_down"

* the gate itself: from each edge's start until g stays within 2 mV of its final level
meas tran g_high find v(g) at=14.9u
meas tran g_low find v(g) at=24.9u
let gerr_up = abs(v(g) - g_high) - 2m
let gerr_down = abs(v(g) - g_low) - 2m
meas tran tg_up when gerr_up=0 cross=last from=5u to=15u
meas tran tg_down when gerr_down=0 cross=last from=15u to=25u
let gate_up = 1e6*(tg_up - 5u)
let gate_down = 1e6*(tg_down - 15u)
echo "gate_up_us = $&gate_up"
echo "gate_down_us = $&gate_down"
if (settle_up > 0) & (settle_up < 10) & (settle_down > 0) & (settle_down < 10)
else
  echo "ERROR: a settling time was not measured"
  let nerr = nerr + 1
end
if (abs(i_high - 1.8) < 0.01) & (abs(i_low) < 0.01)
else
  echo "ERROR: the output did not reach its final levels"
  let nerr = nerr + 1
end
if nerr > 0
  quit 1
end
quit 0
.endc
.end
