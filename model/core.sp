* ======================================================================================================
* core.sp: rw_core static surfaces, mirror as load
* ======================================================================================================
.include @HEADER@
.include @NETLIST@

* supply and bias lines
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vref vref_s 0 0.6
Rref vref_s vref 1k
xi0 vdd 0 vref pd pdb i3g i5g i0p vbp vbpc vbn vbnc vbp live rw_i0gen
Vh0 i0p 0 0.6

* core, wired as in the channel
Vm3 i3 i3g 0
Vm5 i5 i5g 0
xcore vdd 0 i1 i2 i3 i5 o4 o6c vbp vbpc vbn vbnc pd pdb i3 s3 rw_core
* GM_V's op copy out of s3, as in the channel
Bi2c s3 0 I = max(2*i(Vm3) - i(Vm2), 0)
Vo4 o4 0 0.6
Vm6 o6c o6 0
xmir vdd 0 o6 mo vbp vbpc vbn vbnc mg mg rw_mirror
Vmo mo 0 0.6

* input sinks, set from I3 once it is read
Vm1 i1 i1s 0
Vm2 i2 i2s 0
Ii1 i1s 0 DC 1u AC 0
Ii2 i2s 0 DC 1u AC 0

.option gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i0v = i(vm3)
set i0s = $&i0v
alter Ii1 dc = $i0s
alter Ii2 dc = $i0s
op
let i0v = $i0s
let vi1 = v(i1)
let vi2 = v(i2)
let vd3 = v(i3)
let vi5 = v(i5)
let vo6 = v(o6)
let ci3 = i(vm3)
let ci5 = i(vm5)
let ci4 = i(vo4)
let ci6 = i(vm6)
wrdata core_op.dat ci3 ci5 ci4 ci6 vi1 vi2 vd3 vi5 vo6

* node voltages: the pole runs start from them
set filetype=ascii
write core_nodes.raw
set filetype=binary

* surfaces: I1 and I2 each over I0 +- @SPAN@ I0
let lo = (1 - @SPAN@)*i0v
let st = 2*@SPAN@*i0v/(@POINTS@ - 1)
let hi = (1 + @SPAN@)*i0v + st/2
dc Ii1 $&lo $&hi $&st Ii2 $&lo $&hi $&st
let ci1 = i(vm1)
let ci2 = i(vm2)
let ci3 = i(vm3)
let ci5 = i(vm5)
let ci4 = i(vo4)
let ci6 = i(vm6)
wrdata core.dat ci1 ci2 ci3 ci5 ci4 ci6

.endc
.end
