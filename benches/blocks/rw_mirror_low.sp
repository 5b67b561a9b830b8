rw_mirror_low block bench: mirror ratio with out at its lowest level
* cells: rw_mirror
* ------------------------------------------------------------------------------------------------
* rw_mirror_low.sp: mirror ratio and headroom at out = 0.58 V
* ------------------------------------------------------------------------------------------------
* out is held at 0.58 V, the lowest level N reaches in the channel: vref (0.6 V) less the TIA's
* offset and a margin. I0 is made as the channel makes it, 0.6 V across R0 (rhigh w=1u l=405.1u)
* at the run's corner, and in takes 0.2 to 1.8 I0 of it. vbnc is built as rw_i0gen builds it: I0
* into a w=1u l=1u diode over Rc (rhigh, l = lrc).
* Headroom (VDS - VDSAT, for the PMOS VSD - |VDSAT|) is read on replica devices that copy each
* mirror device's terminal voltages through ideal sources, so the figure needs no device name
* inside the cell and reads the same on the schematic and on the extracted netlist. MCC, the
* accumulation capacitor from in to gd, carries no DC current and has no replica, and neither has
* MD, the clamp diode from in to gd, which is off over this range.

* sizes copied from rw_i0gen (Rc) and rw_mirror (replicas)
.param lrc    = 216.1u
.param wpair  = 64u    lpair = 10.5u
.param wcasc  = 25u    lcasc = 1u     ngcasc = 5
.param wshift = 26u    lshift = 1u    ngshift = 4
.param wdiode = 10u    wsink = 1.6u
.param wfol   = 0.5u   lfol  = 4u
.param vlow   = 0.58

Vdd vdd 0 {vdd}

* I0 reference: 0.6 V across R0, read by Vam
Vr0 r0 0 0.6
XR0 r0 r0b 0 rhigh w=1e-6 l=405.1u m=1 b=0
Vam r0b 0 0

* vbnc: I0 through the cascode diode over Rc
Fbnc vdd vbnc Vam 1
Xbnc vbnc vbnc qc 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
XRc qc 0 0 rhigh w=1e-6 l={lrc} m=1 b=0

* device under test
Vk kk 0 1
Bin vdd in I = v(kk)*i(Vam)
xmir 0 in out vbnc g g rw_mirror
Vout out 0 {vlow}

* replica terminals
Exa nxa 0 xmir.xa 0 1
Exb nxb 0 xmir.xb 0 1
Eg  ng  0 g 0 1
Er  nr  0 xmir.r 0 1
Ein nin 0 in 0 1
Eout nout 0 out 0 1

* replicas: drain gate source bulk as in the cell
Xrma  nxa  ng   0   0    sg13_hv_nmos w={wpair} l={lpair} ng=1 m=1
Xrmb  nxb  ng   0   0    sg13_hv_nmos w={wpair} l={lpair} ng=1 m=1
Xrmca nin  nin  nxa 0    sg13_hv_nmos w={wcasc} l={lcasc} ng={ngcasc} m=1
Xrmcb nout nin  nxb 0    sg13_hv_nmos w={wcasc} l={lcasc} ng={ngcasc} m=1
Xrmp  ng   nr   nin nin  sg13_hv_pmos w={wshift} l={lshift} ng={ngshift} m=1
Xrms  ng   ng   0   0    sg13_hv_nmos w={wdiode} l={lpair} ng=1 m=1
Xrmb2 nout ng   0   0    sg13_hv_nmos w={wdiode} l={lpair} ng=1 m=1
Xrmnf nin  vbnc nr  0    sg13_hv_nmos w={wfol} l={lfol} ng=1 m=1
Xrmsr nr   ng   0   0    sg13_hv_nmos w={wsink} l={lpair} ng=1 m=1
Xrmb3 nout ng   0   0    sg13_hv_nmos w={wsink} l={lpair} ng=1 m=1

.options gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
let nerr = 0

* ratio over 0.2 to 1.8 I0
dc Vk 0.2 1.8001 0.05
let iin = v(kk)*i(Vam)
let err = 100*(-i(Vout)/iin - 1)
let emax = maximum(abs(err))
let i0_ua = i(Vam)[0]*1e6
let vbnc_v = v(vbnc)[0]
let xa_min = minimum(v(xmir.xa))
let xa_max = maximum(v(xmir.xa))
let in_max = maximum(v(in))
echo "i0_ua = $&i0_ua"
echo "vbnc_v = $&vbnc_v"
echo "xa_min_v = $&xa_min"
echo "xa_max_v = $&xa_max"
echo "in_max_v = $&in_max"
echo "ratio_err_pct = $&emax"
if (emax >= 0) & (emax < 1e3)
  echo "ratio sweep ran"
else
  echo "ERROR: ratio sweep gave no number"
  let nerr = nerr + 1
end

* headroom at both ends of the range (plots op1 and op2), in mV
alter Vk dc = 0.2
op
let hma  = 1e3*(v(nxa) - @n.xrma.nsg13_hv_nmos[vdss])
let hmb  = 1e3*(v(nxb) - @n.xrmb.nsg13_hv_nmos[vdss])
let hmca = 1e3*(v(nin) - v(nxa) - @n.xrmca.nsg13_hv_nmos[vdss])
let hmcb = 1e3*(v(nout) - v(nxb) - @n.xrmcb.nsg13_hv_nmos[vdss])
let hmp  = 1e3*(v(nin) - v(ng) - abs(@n.xrmp.nsg13_hv_pmos[vdss]))
let hms  = 1e3*(v(ng) - @n.xrms.nsg13_hv_nmos[vdss])
let hmb2 = 1e3*(v(nout) - @n.xrmb2.nsg13_hv_nmos[vdss])
let hmnf = 1e3*(v(nin) - v(nr) - @n.xrmnf.nsg13_hv_nmos[vdss])
let hmsr = 1e3*(v(nr) - @n.xrmsr.nsg13_hv_nmos[vdss])
let hmb3 = 1e3*(v(nout) - @n.xrmb3.nsg13_hv_nmos[vdss])
echo "at 0.2 I0, vds - vdsat (mV): MA $&hma MB $&hmb MCA $&hmca MCB $&hmcb MP $&hmp"
echo "at 0.2 I0, vds - vdsat (mV): MS $&hms MB2 $&hmb2 MNF $&hmnf MSR $&hmsr MB3 $&hmb3"
let vin_lo = v(in)
let g_lo = v(g)
let r_lo = v(xmir.r)
let xa_lo = v(xmir.xa)
let xb_lo = v(xmir.xb)
echo "at 0.2 I0: in $&vin_lo g $&g_lo r $&r_lo xa $&xa_lo xb $&xb_lo V"
alter Vk dc = 1.8
op
let hma  = 1e3*(v(nxa) - @n.xrma.nsg13_hv_nmos[vdss])
let hmb  = 1e3*(v(nxb) - @n.xrmb.nsg13_hv_nmos[vdss])
let hmca = 1e3*(v(nin) - v(nxa) - @n.xrmca.nsg13_hv_nmos[vdss])
let hmcb = 1e3*(v(nout) - v(nxb) - @n.xrmcb.nsg13_hv_nmos[vdss])
let hmp  = 1e3*(v(nin) - v(ng) - abs(@n.xrmp.nsg13_hv_pmos[vdss]))
let hms  = 1e3*(v(ng) - @n.xrms.nsg13_hv_nmos[vdss])
let hmb2 = 1e3*(v(nout) - @n.xrmb2.nsg13_hv_nmos[vdss])
let hmnf = 1e3*(v(nin) - v(nr) - @n.xrmnf.nsg13_hv_nmos[vdss])
let hmsr = 1e3*(v(nr) - @n.xrmsr.nsg13_hv_nmos[vdss])
let hmb3 = 1e3*(v(nout) - @n.xrmb3.nsg13_hv_nmos[vdss])
echo "at 1.8 I0, vds - vdsat (mV): MA $&hma MB $&hmb MCA $&hmca MCB $&hmcb MP $&hmp"
echo "at 1.8 I0, vds - vdsat (mV): MS $&hms MB2 $&hmb2 MNF $&hmnf MSR $&hmsr MB3 $&hmb3"
let vin_hi = v(in)
let g_hi = v(g)
let r_hi = v(xmir.r)
let xa_hi = v(xmir.xa)
let xb_hi = v(xmir.xb)
echo "at 1.8 I0: in $&vin_hi g $&g_hi r $&r_hi xa $&xa_hi xb $&xb_hi V"

* the lower of the two ends, per device
let low = vector(20)
let low[0] = op1.hma
let low[1] = hma
let low[2] = op1.hmb
let low[3] = hmb
let low[4] = op1.hmca
let low[5] = hmca
let low[6] = op1.hmcb
let low[7] = hmcb
let low[8] = op1.hmp
let low[9] = hmp
let low[10] = op1.hms
let low[11] = hms
let low[12] = op1.hmb2
let low[13] = hmb2
let low[14] = op1.hmnf
let low[15] = hmnf
let low[16] = op1.hmsr
let low[17] = hmsr
let low[18] = op1.hmb3
let low[19] = hmb3
let hma_min = minimum(low[0,1])
let hmb_min = minimum(low[2,3])
let hmca_min = minimum(low[4,5])
let hmcb_min = minimum(low[6,7])
let hmp_min = minimum(low[8,9])
let hms_min = minimum(low[10,11])
let hmb2_min = minimum(low[12,13])
let hmnf_min = minimum(low[14,15])
let hmsr_min = minimum(low[16,17])
let hmb3_min = minimum(low[18,19])
echo "headroom_ma_mv = $&hma_min"
echo "headroom_mb_mv = $&hmb_min"
echo "headroom_mca_mv = $&hmca_min"
echo "headroom_mcb_mv = $&hmcb_min"
echo "headroom_mp_mv = $&hmp_min"
echo "headroom_ms_mv = $&hms_min"
echo "headroom_mb2_mv = $&hmb2_min"
echo "headroom_mnf_mv = $&hmnf_min"
echo "headroom_msr_mv = $&hmsr_min"
echo "headroom_mb3_mv = $&hmb3_min"
let hmin = minimum(low)
echo "headroom_min_mv = $&hmin"
if (hmin > -1e4) & (hmin < 1e4)
  echo "headroom ran"
else
  echo "ERROR: headroom gave no number"
  let nerr = nerr + 1
end

if nerr > 0
  echo "ERROR: $&nerr failed checks in the low-level mirror bench"
  quit 1
end
quit 0
.endc
.end
