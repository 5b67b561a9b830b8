* ======================================================================================================
* mirror.sp: rw_mirror ratio and poles against its input current
* ======================================================================================================
.include @HEADER@
.include @NETLIST@

Vsup vdd 0 {vdd}
Vpd pd 0 0
Vref vref_s 0 0.6
Rref vref_s vref 1k
xi0 vdd 0 vref pd pdb i3 i5 i0p vbp vbpc vbn vbnc vbp live rw_i0gen
Vh3 i3 0 @V_D3@
Vh5 i5 0 @V_I5@
Vh0 i0p 0 @V_N@

* I6 into in, out held at N
Ii6 vdd ins DC @I0@ AC 0
Vm6 ins in 0
xmir vdd 0 in mo vbp vbpc vbn vbnc mg mg rw_mirror
Vmo mo 0 @V_N@

.option gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Ii6 @LO@ @HI@ @STEP@
let ci6 = i(vm6)
let cmo = -i(vmo)
let vin = v(in)
wrdata mirror.dat ci6 cmo vin

* poles at I0 and I0 +- @POLE_SHARE@ I0
alter @Ii6[acmag] = 1
@RUNS@
.endc
.end
