rw_core block bench (core): bare translinear core with ideal input currents
* cells: rw_core
* ================================================================================================
* rw_core.sp: bare core, ideal input currents
* ================================================================================================

* I0: 0.6 V across R0 as in rw_i0gen
Vi0 r0t 0 0.6
Vi0m r0t r0a 0
XR0 r0a 0 0 rhigh w=1e-6 l=405.1u m=1 b=0

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* bias lines: ideal I0 into the contract's unit diodes
Fbp vbp 0 Vi0m 1
Xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Vbpcs vdd pcs 0.35
Fbpc vbpc 0 Vi0m 1
Xbpc vbpc vbpc pcs pcs sg13_hv_pmos w=2u l=1u ng=1 m=1
Fbn vdd vbn Vi0m 1
Xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
Vbncs ncs 0 0.32
Fbnc vdd vbnc Vi0m 1
Xbnc vbnc vbnc ncs 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

* the core, s3 loop closed through the probe
xcore vddc 0 i1 i2 i3 i5 o4 o6 vbp vbpc vbn vbnc 0 vddc s3g s3 rw_core
xp_s3 i3 s3g loop_probe

* inputs I1, I2
* Bi2s adds the transient's step of I2 (0 to 2 I0) and carries nothing at DC; Vi2m reads the sum.
Ii1 i1 0 DC 1u AC 0
Ii2 i2 i2m DC 1u AC 0
Vi2step i2step 0 pwl(0 0 2u 0 2.1u 2 8u 2 8.1u 0)
Bi2s i2 i2m I = v(i2step)*i(Vi0m)
Vi2m i2m 0 0

* GM_V's complementary copy 2 I0 - I2 out of s3, as its op output in the channel
Bi2c s3 0 I = max(2*i(Vi0m) - i(Vi2m), 0)

* I3, I5: ideal I0 under the copies' cascode, so d3 and g5 see a cascoded sink
Xs3c i3 vbnc s3n 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Fs3 s3n 0 Vi0m 1
Xs5c i5 vbnc s5n 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Fs5 s5n 0 Vi0m 1

* outputs held: o4 at N, o6 at the mirror's input
Vo4 o4 0 0.6
Vo6 o6 0 1.0

* lone I3 sink of real units, drain swept, for its need
Fbs vdd vbs Vi0m 1
Xbs1 vbs vbs 0 0 sg13_hv_nmos w=8u l=12u ng=1 m=1
Xbs2 vbs vbs 0 0 sg13_hv_nmos w=8u l=12u ng=1 m=1
Vsk sk 0 1.5
Xskc sk vbnc skn 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Xsk1 skn vbs 0 0 sg13_hv_nmos w=8u l=12u ng=1 m=1
Xsk2 skn vbs 0 0 sg13_hv_nmos w=8u l=12u ng=1 m=1

.options gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set noaskquit
let nerr = 0

* ================= grid: I1 and I2 over I0 +- 0.64 I0 =================
op
let i0v = i(vi0m)
set i0s = $&i0v
alter Ii1 dc = $i0s
alter Ii2 dc = $i0s
op
let i0v = $i0s
set vdd_s = $&v(vdd)
let idd_core_ua = -i(Vddc)/1e-6
echo "idd_core_ua = $&idd_core_ua"
let lo = 0.36*i0v
let hi = 1.645*i0v
let st = 0.16*i0v
dc Ii1 $&lo $&hi $&st Ii2 $&lo $&hi $&st
let npts = length(i(Vo4))
if npts <> 81
  echo "ERROR: core grid has $&npts points, not 81"
  let nerr = nerr + 1
end

* u = I0 - I1, v = I2 - I0; Ii1 is the inner sweep
let i0v = $i0s
let idx = vector(81)
let jv = floor(idx/9 + 1e-9)
let ju = idx - 9*jv
let u = -(ju - 4)*0.16*i0v
let v = (jv - 4)*0.16*i0v
let iout = i(Vo4) - i(Vo6) - v

* On the symmetric grid the four fit functions are orthogonal, so the least-squares fit is four
* projections.
let uv = u*v
let k = mean(iout*uv)/mean(uv*uv)
let a = mean(iout*u)/mean(u*u)
let b = mean(iout*v)/mean(v*v)
let c0 = mean(iout)
let res = iout - (k*uv + a*u + b*v + c0)
let nl = 100*maximum(abs(res))/(0.64*i0v)
let kn = k*i0v
let d3min = minimum(v(i3))
let stack = $vdd_s - minimum(v(xcore.s1)) + maximum(v(xcore.s1) - v(xcore.g1))
* a NaN or a missing vector fails both comparisons
if (nl >= 0) & (nl < 1e3) & (kn > -10) & (kn < 10)
else
  echo "ERROR: the core fit gave no number (NaN or missing)"
  let nerr = nerr + 1
end
echo "nl_pct = $&nl"
echo "k_times_i0 = $&kn"
echo "d3_min_v = $&d3min"
echo "stack_vsg_max_v = $&stack"
set d3s = $&d3min

* ================= I3 sink's need: 1% below its current at 1.5 V =================
dc Vsk 1.5 0 -0.005
let isk = -i(Vsk)
let rsk = isk/isk[0]
meas dc vneed when rsk=0.99 fall=1
if length(vneed) = 0
  echo "ERROR: sink need not measured"
  let nerr = nerr + 1
end
let hd = $d3s - vneed
echo "d3_headroom_v = $&hd"

* ================= poles at the least currents, I1 = I2 = 0.36 I0 =================
let lo = 0.36*$i0s
alter Ii1 dc = $&lo
alter Ii2 dc = $&lo
alter @Ii1[acmag] = 1
ac dec 40 100 1e9
let fg1 = -1
let fx = -1
let hg1 = abs(v(i1))
let t = hg1[0]/sqrt(2)
meas ac fg1 when hg1=$&t fall=1
let hx = abs(i(Vo4) - i(Vo6))
let t = hx[0]/sqrt(2)
meas ac fx when hx=$&t fall=1
let pole_g1_khz = fg1/1e3
let bw_x_khz = fx/1e3
echo "pole_g1_khz = $&pole_g1_khz"
echo "bw_x_khz = $&bw_x_khz"
if (fg1 < 0) | (fx < 0)
  echo "ERROR: a measure from I1 did not run"
  let nerr = nerr + 1
end
alter @Ii1[acmag] = 0
alter @Ii2[acmag] = 1
ac dec 40 100 1e9
let fg2 = -1
let fy = -1
let hg2 = abs(v(i2))
let t = hg2[0]/sqrt(2)
meas ac fg2 when hg2=$&t fall=1
let hy = abs(i(Vo4) - i(Vo6))
let t = hy[0]/sqrt(2)
meas ac fy when hy=$&t fall=1
let pole_g2_khz = fg2/1e3
let bw_y_khz = fy/1e3
echo "pole_g2_khz = $&pole_g2_khz"
echo "bw_y_khz = $&bw_y_khz"
if (fg2 < 0) | (fy < 0)
  echo "ERROR: a measure from I2 did not run"
  let nerr = nerr + 1
end
alter @Ii2[acmag] = 0

* ================= I2 stepped by 2 I0, I1 at 0.2 and 1.8 I0 =================
* I6 should not move; its largest departure from the value it settles to after each edge, in I0
alter Ii2 dc = 0
set i6w = -1
set s3w = -1
set i1tag = ( lo hi )
foreach f1 0.2 1.8
  let a1 = $f1*$i0s
  alter Ii1 dc = $&a1
  tran 5n 14u 0 20n
  let i6 = i(Vo6)/$i0s
  let s3v = v(s3)
  meas tran i6up find i6 at=7.9u
  meas tran i6dn find i6 at=13.9u
  meas tran s3up find s3v at=7.9u
  meas tran s3dn find s3v at=13.9u
  meas tran i6upmax max i6 from=2u to=8u
  meas tran i6upmin min i6 from=2u to=8u
  meas tran i6dnmax max i6 from=8u to=14u
  meas tran i6dnmin min i6 from=8u to=14u
  meas tran s3upmax max s3v from=2u to=8u
  meas tran s3upmin min s3v from=2u to=8u
  meas tran s3dnmax max s3v from=8u to=14u
  meas tran s3dnmin min s3v from=8u to=14u
  if (length(i6up) = 0) | (length(i6dn) = 0) | (length(s3up) = 0) | (length(s3dn) = 0) | (length(i6upmax) = 0) | (length(i6upmin) = 0) | (length(i6dnmax) = 0) | (length(i6dnmin) = 0) | (length(s3upmax) = 0) | (length(s3upmin) = 0) | (length(s3dnmax) = 0) | (length(s3dnmin) = 0)
    echo "ERROR: a step measure did not run at I1 = $f1 I0"
    let nerr = nerr + 1
  else
    let dup = i6upmax - i6up
    let dup = (dup + i6up - i6upmin + abs(dup - i6up + i6upmin))/2
    let ddn = i6dnmax - i6dn
    let ddn = (ddn + i6dn - i6dnmin + abs(ddn - i6dn + i6dnmin))/2
    let sup = s3upmax - s3up
    let sup = 1000*(sup + s3up - s3upmin + abs(sup - s3up + s3upmin))/2
    let sdn = s3dnmax - s3dn
    let sdn = 1000*(sdn + s3dn - s3dnmin + abs(sdn - s3dn + s3dnmin))/2
    echo "i6_step_up_i0_$i1tag[1] = $&dup"
    echo "i6_step_down_i0_$i1tag[1] = $&ddn"
    echo "s3_step_up_mv_$i1tag[1] = $&sup"
    echo "s3_step_down_mv_$i1tag[1] = $&sdn"
    if (dup >= 0) & (dup < 1e3) & (ddn >= 0) & (ddn < 1e3)
    else
      echo "ERROR: the I6 step figure gave no number at I1 = $f1 I0"
      let nerr = nerr + 1
    end
    let w = $i6w
    let w = (w + dup + abs(w - dup))/2
    let w = (w + ddn + abs(w - ddn))/2
    set i6w = $&w
    let w = $s3w
    let w = (w + sup + abs(w - sup))/2
    let w = (w + sdn + abs(w - sdn))/2
    set s3w = $&w
  end
  shift i1tag
end
echo "i6_step_dev_i0 = $i6w"
echo "s3_step_mv = $s3w"
let lo = 0.36*$i0s
alter Ii2 dc = $&lo
alter Ii1 dc = $&lo

* ================= s3 loop at the least currents =================
set loops = ( s3 )
set loop_at = ""
set nerrs = $&nerr
.endc
.include ../loopgain.inc
.control
if $nerrs > 0
  echo "ERROR: $nerrs failed checks in the core bench"
  quit 1
end
quit 0
.endc
.end
