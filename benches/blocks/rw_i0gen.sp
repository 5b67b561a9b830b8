rw_i0gen block bench: I0, copies, I0 loop, start-up, power-down
* cells: rw_i0gen
* ================================================================================================
* rw_i0gen.sp: I0 generator alone, two copies
* ================================================================================================
.param vrefv=0.6
.option method=gear reltol=1e-4 noinit

* xb: pd released at 20 us
vddb vddb 0 dc {vdd}
vpd_in pd_in 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
vrb vrb0 0 {vrefv}
rrb vrb0 vrefb 1k
v3b i3b 0 0.6
v5b i5b 0 0.6
vpb i0pb 0 0.6
xb vddb 0 vrefb pd_in pdbb i3b i5b i0pb vbpb vbpcb vbnb vbncb vob liveb rw_i0gen
xp_i0 vob vbpb loop_probe

* xa: supply ramped from 1 us to 11 us
vdda vdda 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
vpda pda 0 0
vra vra0 0 {vrefv}
rra vra0 vrefa 1k
v3a i3a 0 0.6
v5a i5a 0 0.6
vpa i0pa 0 0.6
xa vdda 0 vrefa pda pdba i3a i5a i0pa vbpa vbpca vbna vbnca vbpa livea rw_i0gen

.control
set num_threads=1
set noaskquit

* ================= operating point =================
op
let i0 = abs(@n.xb.xmp0.nsg13_hv_pmos[ids])
let i0_ua = i0*1e6
let e3 = 100*(-i(v3b)/i0 - 1)
let e0p = 100*(i(vpb)/i0 - 1)
let vsd_margin = v(vddb) - v(xb.pa0) - @n.xb.xmp0.nsg13_hv_pmos[vdss]
let vds_sink_margin = v(xb.ls3) - @n.xb.xms3a.nsg13_hv_nmos[vdss]
let vds_casc_margin = v(i3b) - v(xb.ls3) - @n.xb.xms3c.nsg13_hv_nmos[vdss]
print i0_ua e3 e0p vds_sink_margin vds_casc_margin vsd_margin

* ================= I0 loop =================
set loops = ( i0 )
set loop_at = ""
.endc
.include ../loopgain.inc
.control
echo pm_i0loop = $loop_pm_i0

* ================= start-up and pd release =================
save @n.xa.xmp0.nsg13_hv_pmos[ids] @n.xb.xmp0.nsg13_hv_pmos[ids] i(vddb)
tran 20n 120u 0 50n
let ia = abs(@n.xa.xmp0.nsg13_hv_pmos[ids])
let ib = abs(@n.xb.xmp0.nsg13_hv_pmos[ids])
meas tran i0a_fin avg ia from=110u to=120u
meas tran i0b_fin avg ib from=110u to=120u
let erra = abs(ia - i0a_fin)/i0a_fin
let errb = abs(ib - i0b_fin)/i0b_fin
let ta_last = -1
let tb_last = -1
meas tran ta_last when erra=0.01 cross=last
meas tran tb_last when errb=0.01 cross=last
let vdd_settle_us = (ta_last - 1u)*1e6
let pd_settle_us = (tb_last - 20.1u)*1e6
let iddb = -i(vddb)
meas tran idd_on avg iddb from=110u to=120u
let idd_on_ua = idd_on*1e6
print vdd_settle_us pd_settle_us idd_on_ua
if (ta_last lt 0) | (tb_last lt 0)
  echo ERROR: I0 did not settle within 1%
  quit 1
end
quit 0
.endc
.end
