* ======================================================================================================
* tia.sp: rw_tia transfer from the current into N, and pole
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

* Iout into N; N's capacitance is an estimate of the blocks' outputs and wiring there
Iin 0 ns DC 0 AC 0
Vmn ns n 0
Cn n 0 @C_N@
xtia vdd 0 n vref out vbp vbpc vbn vbnc pd pdb out live rw_tia
Cload out 0 2p

.option gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Iin @LO@ @HI@ @STEP@
let ciout = i(vmn)
let vo = v(out) - v(vref)
let vn = v(n) - v(vref)
wrdata tia.dat ciout vo vn

alter Iin dc = 0
alter @Iin[acmag] = 1
ac dec 10 10k 100meg
let fr = real(frequency)
let mo = mag(v(out))
wrdata tia_ac.dat fr mo
.endc
.end
