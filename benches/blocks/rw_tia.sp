rw_tia block bench: DC transfer, closed-loop bandwidth, TIA loop, supply
* cells: rw_tia
* ================================================================================================
* rw_tia.sp: transimpedance stage alone on ideal bias lines
* ================================================================================================
Vdd vdd 0 {vdd}

* I0: 0.6 V across R0 as in rw_i0gen
Vi0 r0t 0 0.6
Vi0m r0t r0a 0
XR0 r0a 0 0 rhigh w=1e-6 l=405.1u m=1 b=0
Bi0 ni0 0 V = i(Vi0m)

* bias lines
Vpcs vdd pcs 0.55
Xbpc vbpc vbpc pcs pcs sg13_hv_pmos w=2u l=1u ng=1 m=1
Fbpc vbpc 0 Vi0m 1
Xbp pu2 vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Xbpk vbp vbpc pu2 pu2 sg13_hv_pmos w=2u l=1u ng=1 m=1
Fbp vbp 0 Vi0m 1
Vqc qc 0 0.38
Fbnc vdd vbnc Vi0m 1
Xbnc vbnc vbnc qc 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
Fbn vdd vbn Vi0m 1
Xbnk vbn vbnc nl2 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
Xbn nl2 vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* the cell, on its own supply
Vddt vddt 0 {vdd}
Vr0 vr0 0 0.6
Rr vr0 ref 1k
Vpd0 pd0 0 0
Vpdb0 pdb0 0 {vdd}
Iin 0 nin dc 0 ac 0
Vmi nin n 0
Cn n 0 0.1p
Cl out 0 2p
xt vddt 0 n ref out vbp vbpc vbn vbnc pd0 pdb0 lbdt pdb0 rw_tia
xp_tia lbdt out loop_probe

* unpowered copy: the only path from ra to rb is Rf || Cf, so its DC current gives Rf at the corner
Vra ra 0 0.65
Vrb rb 0 0.55
xref 0 0 ra 0 rb 0 0 0 0 0 0 lbdref 0 rw_tia

.options reltol=1e-4 method=gear
* Newton alone wandered off from the default start
.nodeset v(n)=0.6 v(out)=0.6 v(lbdt)=0.6 v(xt.cz)=0.6 v(xt.d1)=0.65 v(xt.a)=0.7 v(xt.tl)=1.2
.control
set num_threads=1
set noaskquit
set nerr = 0

* ================= operating point =================
op
let fs = 0.64*v(ni0)
let rref = 0.1/(-i(vra))
let vos = 1e3*(v(n) - v(ref))
let idd = -1e6*i(vddt)
echo vos_mv = $&vos
echo idd_ua = $&idd
set fss = "$&fs"
set rrefs = "$&rref"

* ================= DC transfer =================
* Every node gets 1e12 ohm to ground from here on: the sweep into clipping at slow_cold otherwise
* met a singular matrix at RZ's inner node during gmin stepping.
option rshunt=1e12
dc iin -1.1u 1.1u 0.01u
let x = i(vmi)
let y = v(out)
let fsv = $fss
let w = abs(x) le (fsv*1.0001)
let nw = mean(w)*length(w)
if nw lt 20
  echo ERROR: fewer than 20 sweep points within +-FS
  let tmp = $nerr + 1
  set nerr = "$&tmp"
end
let mx = mean(w*x)/mean(w)
let my = mean(w*y)/mean(w)
let sl = mean(w*(x - mx)*(y - my))/mean(w*(x - mx)*(x - mx))
let rt = -sl/1e3
let rr = $rrefs
let gerr = (-sl/rr - 1)*100
let res = abs(y - my - sl*(x - mx))
let nl = vecmax(w*res)/(fsv*rr)*100
let ok = res le (0.01*fsv*rr)
let olo = vecmin(y + (1 - ok)*10)
let ohi = vecmax(y - (1 - ok)*10)
let omax = vecmax(y)
echo rt_kohm = $&rt
echo gain_err_pct = $&gerr
echo nl_pct = $&nl
echo out_lin_lo_v = $&olo
echo out_lin_hi_v = $&ohi
echo out_max_v = $&omax
if rt lt 100
  echo ERROR: transresistance not found (rt_kohm < 100)
  let tmp = $nerr + 1
  set nerr = "$&tmp"
end

* ================= closed loop, 0.5 pF on n =================
alter iin ac = 1
alter @cn[capacitance] = 0.5p
ac dec 40 1 1g
alter iin ac = 0
let zdb = db(mag(v(out)))
let lvl = zdb[0] - 3.0103
let f3 = -1
meas ac f3 when zdb=lvl fall=1
let bw = f3/1e3
echo bw_cl_khz_cn0p5 = $&bw
if f3 lt 0
  echo ERROR: closed-loop -3 dB point not found
  let tmp = $nerr + 1
  set nerr = "$&tmp"
end

* ================= TIA loop, cn 0.1 and 0.5 pF, Iout 0 and +-FS =================
let fsn = -$fss
set fsns = "$&fsn"
set loops = ( tia )
set loop_at = ""
alter @cn[capacitance] = 0.1p
alter iin dc = 0
set loop_tag = _cn0p1_zero
.endc
.include ../loopgain.inc
.control
alter iin dc = $fss
set loop_tag = _cn0p1_pfs
.endc
.include ../loopgain.inc
.control
alter iin dc = $fsns
set loop_tag = _cn0p1_mfs
.endc
.include ../loopgain.inc
.control
alter @cn[capacitance] = 0.5p
alter iin dc = 0
set loop_tag = _cn0p5_zero
.endc
.include ../loopgain.inc
.control
alter iin dc = $fss
set loop_tag = _cn0p5_pfs
.endc
.include ../loopgain.inc
.control
alter iin dc = $fsns
set loop_tag = _cn0p5_mfs
.endc
.include ../loopgain.inc
.control

* least margin of the six
set least = 1e6
foreach x $loop_pm_tia_cn0p1_zero $loop_pm_tia_cn0p1_pfs $loop_pm_tia_cn0p1_mfs
+ $loop_pm_tia_cn0p5_zero $loop_pm_tia_cn0p5_pfs $loop_pm_tia_cn0p5_mfs
  if $x lt $least
    set least = $x
  end
end
echo pm_min_deg = $least

if $nerr gt 0
  echo ERROR: $nerr failed checks in the rw_tia bench
  quit 1
end
quit 0
.endc
.end
