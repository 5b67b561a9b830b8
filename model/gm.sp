* ======================================================================================================
* gm.sp: GM_I and GM_V output currents and poles
* ======================================================================================================
.include @HEADER@
.include @NETLIST@

* supply and bias lines
Vsup vdd 0 {vdd}
Vpd pd 0 0
Vref vref_s 0 0.6
Rref vref_s vref 1k
xi0 vdd 0 vref pd pdb i3 i5 i0p vbp vbpc vbn vbnc vbp live rw_i0gen
Vh3 i3 0 @V_D3@
Vh5 i5 0 @V_I5@
Vh0 i0p 0 @V_N@

* inputs: u is the share of full scale, through the application's source impedances
Vu u 0 0 AC 0
Bisp isp_s 0 V = 0.4 + @XFS@*v(u)/2
Bisn isn_s 0 V = 0.4 - @XFS@*v(u)/2
Risp isp_s isp 1k
Risn isn_s isn 1k
Bvsp vsp_s 0 V = 0.4 + @YFS@*v(u)/2
Bvsn vsn_s 0 V = 0.4 - @YFS@*v(u)/2
Rvsp vsp_s vsp 20k
Rvsn vsn_s vsn 20k

* the two transconductors, outputs held at the core's inputs and at N
xgmi vdd 0 isp isn i1 vdd vdd vbp vbpc vbn vbnc gia gia gib gib rw_gm lr=@LR_I@
xgmv vdd 0 vsp vsn vdd i2 i2p vbp vbpc vbn vbnc gva gva gvb gvb rw_gm lr=@LR_V@
Vh1 i1 0 @V_I1@
Vh2 i2 0 @V_I2@
Vh2p i2p 0 @V_N@

.option gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vu -@SPAN@ @SPAN_END@ @STEP@
let u = v(u)
let ci1 = -i(vh1)
let ci2 = -i(vh2)
let ci2p = -i(vh2p)
wrdata gm.dat u ci1 ci2 ci2p

* poles at u = 0 and u = +-@POLE_U@
alter @Vu[acmag] = 1
@RUNS@
.endc
.end
