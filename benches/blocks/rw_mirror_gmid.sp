rw_mirror_gmid block bench: inversion level of the mirror's pair over its current
* cells:
* ================================================================================================
* rw_mirror_gmid.sp: gm/Id of MA (= MB) over 0.2 to 2 I0
* ================================================================================================
* One device of the pair's geometry (the netlist's sizes, written by make), its drain at xa's level
* (0.33 V) and its gate swept; gm/Id is read where it carries k*I0. Prints gmid_<k>_per_v for k = 0.2,
* 0.5, 1, 1.5, 1.8 and 2, and vgs_1_v and vgs_1p8_v.

.include ../../build/spice/rw_mirror_sizes.inc
.param vxa = 0.33

* I0: 0.6 V across R0, read by Vam
Vr0 r0 0 0.6
XR0 r0 r0b 0 rhigh w=1e-6 l=405.1u m=1 b=0
Vam r0b 0 0

Vd dd 0 {vxa}
Vg gg 0 0.5
Xma dd gg 0 0 sg13_hv_nmos w={w_ma} l={l_ma} ng={ng_ma} m=1

.options gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
let nerr = 0
dc Vg 0.2 1.0 0.5m
let i0 = i(vam)[0]
let id = -i(vd)
let gm = deriv(id)
let gmid = gm/id
foreach k 0.2 0.5 1 1.5 1.8 2
  let target = $k*i0
  meas dc vgs_at when id=$&target
  meas dc gmid_at find gmid when id=$&target
  if (gmid_at > 0) & (gmid_at < 100)
    echo "gmid_{$k}_per_v = $&gmid_at"
  else
    echo "ERROR: gm/Id at $k I0 was not read"
    let nerr = nerr + 1
  end
  strcmp is1 $k 1
  if $is1 eq 0
    echo "vgs_1_v = $&vgs_at"
  end
  strcmp is18 $k 1.8
  if $is18 eq 0
    echo "vgs_1p8_v = $&vgs_at"
  end
end
let i0u = 1e6*i0
echo "i0_ua = $&i0u"
if nerr > 0
  quit 1
end
quit 0
.endc
.end
