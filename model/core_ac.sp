* ======================================================================================================
* core_ac.sp: rw_core poles at several input currents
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

* input sinks
Vm1 i1 i1s 0
Vm2 i2 i2s 0
Ii1 i1s 0 DC 1u AC 0
Ii2 i2s 0 DC 1u AC 0

* Each operating point starts from the static run's centre: without these the kit's MOS need gmin
* stepping, some 6 s a run.
.nodeset @NODESET@

.option gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
