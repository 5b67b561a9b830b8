rw_mirror_low block bench: mirror ratio with out at its lowest level
* cells: rw_mirror
* ================================================================================================
* rw_mirror_low.sp: mirror ratio and headroom, out at 0.58 V
* ================================================================================================

* replica sizes: the netlist's own, written by make (scripts/mirror_sizes.py); Rc from rw_i0gen
.include ../../build/spice/rw_mirror_sizes.inc
.param lrc  = 216.1u
.param vlow = 0.58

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

* device under test, in takes k*I0
Vk kk 0 1
Bin vdd in I = v(kk)*i(Vam)
xmir vdd 0 in out vbp vbpc vbn vbnc g g rw_mirror
Vout out 0 {vlow}

* Headroom is read on replicas that copy each device's terminal voltages, so that it needs no device
* name inside the cell and reads the same on the extracted netlist. The signal path is the pair, its
* cascodes, the follower MF and its sink MSB. The keep-alive sources carry a fixed I0/2 and no signal;
* their margin is printed apart (the vbp unit's own, set by vbpc).
Exa  nxa  0 xmir.xa 0 1
Exb  nxb  0 xmir.xb 0 1
Eka  nka  0 xmir.ka 0 1
Ekb  nkb  0 xmir.kb 0 1
Eg   ng   0 g 0 1
Ein  nin  0 in 0 1
Eout nout 0 out 0 1
Evc  nvc  0 xmir.vc 0 1
Xrma   nxa  ng   0    0    sg13_hv_nmos w={w_ma}   l={l_ma}   ng={ng_ma}   m=1
Xrmb   nxb  ng   0    0    sg13_hv_nmos w={w_mb}   l={l_mb}   ng={ng_mb}   m=1
Xrmca  nin  nvc  nxa  0    sg13_hv_nmos w={w_mca}  l={l_mca}  ng={ng_mca}  m=1
Xrmcb  nout nvc  nxb  0    sg13_hv_nmos w={w_mcb}  l={l_mcb}  ng={ng_mcb}  m=1
Xrmf   vdd  nin  ng   0    sg13_hv_nmos w={w_mf}   l={l_mf}   ng={ng_mf}   m=1
Xrmsb  ng   vbn  0    0    sg13_hv_nmos w={w_msb}  l={l_msb}  ng={ng_msb}  m=1
Xrmka  nka  vbp  vdd  vdd  sg13_hv_pmos w={w_mka}  l={l_mka}  ng={ng_mka}  m=1
Xrmkac nin  vbpc nka  nka  sg13_hv_pmos w={w_mkac} l={l_mkac} ng={ng_mkac} m=1
Xrmkb  nkb  vbp  vdd  vdd  sg13_hv_pmos w={w_mkb}  l={l_mkb}  ng={ng_mkb}  m=1
Xrmkbc nout vbpc nkb  nkb  sg13_hv_pmos w={w_mkbc} l={l_mkbc} ng={ng_mkbc} m=1

.options gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
let nerr = 0

* ================= ratio over 0.2 to 1.8 I0 =================
dc Vk 0.2 1.8001 0.05
let err = 100*(-i(Vout)/(v(kk)*i(Vam)) - 1)
let emax = maximum(abs(err))
let in_max = maximum(v(in))
echo "in_max_v = $&in_max"
echo "ratio_err_pct = $&emax"
if (emax >= 0) & (emax < 1e3)
else
  echo "ERROR: ratio sweep gave no number"
  let nerr = nerr + 1
end

* ================= VDS - VDSAT at 0.2 and 1.8 I0, mV =================
set pass = 0
foreach level 0.2 1.8
  alter Vk dc = $level
  op
  let h = vector(6)
  let h[0] = 1e3*(v(nxa) - @n.xrma.nsg13_hv_nmos[vdss])
  let h[1] = 1e3*(v(nxb) - @n.xrmb.nsg13_hv_nmos[vdss])
  let h[2] = 1e3*(v(nin) - v(nxa) - @n.xrmca.nsg13_hv_nmos[vdss])
  let h[3] = 1e3*(v(nout) - v(nxb) - @n.xrmcb.nsg13_hv_nmos[vdss])
  let h[4] = 1e3*(v(vdd) - v(ng) - @n.xrmf.nsg13_hv_nmos[vdss])
  let h[5] = 1e3*(v(ng) - @n.xrmsb.nsg13_hv_nmos[vdss])
  let hk = vector(4)
  let hk[0] = 1e3*(v(vdd) - v(nka) - abs(@n.xrmka.nsg13_hv_pmos[vdss]))
  let hk[1] = 1e3*(v(nka) - v(nin) - abs(@n.xrmkac.nsg13_hv_pmos[vdss]))
  let hk[2] = 1e3*(v(vdd) - v(nkb) - abs(@n.xrmkb.nsg13_hv_pmos[vdss]))
  let hk[3] = 1e3*(v(nkb) - v(nout) - abs(@n.xrmkbc.nsg13_hv_pmos[vdss]))
  if $pass eq 0
    set first = $curplot
  end
  set pass = 1
end
let low = {$first}.h
let least = low*(low le h) + h*(h lt low)
let lowk = {$first}.hk
let leastk = lowk*(lowk le hk) + hk*(hk lt lowk)
let hka_min = minimum(leastk)
let hma_min = least[0]
let hmb_min = least[1]
let hmca_min = least[2]
let hmcb_min = least[3]
let hmin = minimum(least)
echo "headroom_ma_mv = $&hma_min"
echo "headroom_mb_mv = $&hmb_min"
echo "headroom_mca_mv = $&hmca_min"
echo "headroom_mcb_mv = $&hmcb_min"
echo "headroom_min_mv = $&hmin"
echo "headroom_keepalive_mv = $&hka_min"
if (hmin > -1e4) & (hmin < 1e4)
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
