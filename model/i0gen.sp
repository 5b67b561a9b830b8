* ======================================================================================================
* i0gen.sp: rw_i0gen output currents at the channel's node voltages
* ======================================================================================================
.include @HEADER@
.include @NETLIST@

Vsup vdd 0 {vdd}
Vpd pd 0 0
Vref vref_s 0 0.6
Rref vref_s vref 1k
xi0 vdd 0 vref pd pdb i3 i5 i0p vbp vbpc vbn vbnc vbp live rw_i0gen

* outputs held where the core and N hold them
Vh3 i3 0 @V_D3@
Vh5 i5 0 @V_I5@
Vh0 i0p 0 @V_N@

.option gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ci3 = -i(vh3)
let ci5 = -i(vh5)
let ci0p = i(vh0)
let vbp = v(vbp)
let vbpc = v(vbpc)
let vbn = v(vbn)
let vbnc = v(vbnc)
wrdata i0gen.dat ci3 ci5 ci0p vbp vbpc vbn vbnc
.endc
.end
