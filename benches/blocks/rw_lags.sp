rw_lags block bench (lags): lags of the currents that cancel at N
* cells: rw_core rw_mirror
* ================================================================================================
* rw_lags.sp: core and mirror output lags from I1 and I2
* ================================================================================================

* I0: 0.6 V across R0 as in rw_i0gen
Vi0 r0t 0 0.6
Vi0m r0t r0a 0
XR0 r0a 0 0 rhigh w=1e-6 l=405.1u m=1 b=0

Vdd vdd 0 {vdd}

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

* core and mirror as in the channel, N held at 0.6 V by two ammeters
xcore vdd 0 i1 i2 i3 i5 o4 o6 vbp vbpc vbn vbnc 0 vdd s3g s3 rw_core
xp_s3 i3 s3g loop_short
xmir vdd 0 o6 om vbp vbpc vbn vbnc mg mg rw_mirror
Vo4 o4 0 0.6
Vom om 0 0.6

* inputs I1, I2
Ii1 i1 0 DC 1u AC 0
Ii2 i2 i2m DC 1u AC 0
Vi2m i2m 0 0

* GM_V's complementary copy 2 I0 - I2 out of s3, as its op output in the channel
Bi2c s3 0 I = 2*i(Vi0m) - i(Vi2m)

* I3, I5 under the copies' cascode
Xs3c i3 vbnc s3n 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Fs3 s3n 0 Vi0m 1
Xs5c i5 vbnc s5n 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Fs5 s5n 0 Vi0m 1

.subckt loop_short a b
vs a b 0
.ends loop_short

.options gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i0v = i(vi0m)
set i0s = $&i0v
echo "i0_ua = $&i0v"

* every pair of I1, I2 at 0.2, 0.36, 1, 1.64 and 1.8 I0, in units of I0; a file per pair and drive
set levels = ( 0.2 0.36 1 1.64 1.8 )
foreach l1 $levels
  foreach l2 $levels
    let a = $l1*$i0s
    let b = $l2*$i0s
    alter Ii1 dc = $&a
    alter Ii2 dc = $&b
    alter @Ii1[acmag] = 1
    alter @Ii2[acmag] = 0
    ac dec 10 1e3 1e8
    let r4 = real(i(Vo4))
    let x4 = imag(i(Vo4))
    let rm = real(i(Vom))
    let xm = imag(i(Vom))
    let rg = real(v(xcore.g1))
    let xg = imag(v(xcore.g1))
    wrdata lags_i1_{$l1}_{$l2}.dat r4 x4 rm xm rg xg
    alter @Ii1[acmag] = 0
    alter @Ii2[acmag] = 1
    ac dec 10 1e3 1e8
    let r4 = real(i(Vo4))
    let x4 = imag(i(Vo4))
    let rm = real(i(Vom))
    let xm = imag(i(Vom))
    let rg = real(v(xcore.g2))
    let xg = imag(v(xcore.g2))
    wrdata lags_i2_{$l1}_{$l2}.dat r4 x4 rm xm rg xg
    echo "lag_point = $l1 $l2"
  end
end
quit 0
.endc
.end
