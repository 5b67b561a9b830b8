rw_gm block bench: DC transfer, FVF loops, output bandwidth
* cells: rw_gm
* ================================================================================================
* rw_gm.sp: both transconductors alone on ideal bias lines
* ================================================================================================
.param lr1 = 84.45u
.param lr2 = 169.0u
Vdd vdd 0 {vdd}

* I0: 0.6 V across R0 as in rw_i0gen
Vi0 r0t 0 0.6
Vi0m r0t r0a 0
XR0 r0a 0 0 rhigh w=1e-6 l=405.1u m=1 b=0
Bi0 ni0 0 V = i(Vi0m)

* bias lines, each unit at its contract drain level
Vpu vdd pu 0.45
Xbpc vbpc vbpc pu pu sg13_hv_pmos w=2u l=1u
Fbpc vbpc 0 Vi0m 1
Xbp pu2 vbp vdd vdd sg13_hv_pmos w=4u l=8u
Xbpk vbp vbpc pu2 pu2 sg13_hv_pmos w=2u l=1u
Fbp vbp 0 Vi0m 1
Vnl nl 0 0.32
Fbnc vdd vbnc Vi0m 1
Xbnc vbnc vbnc nl 0 sg13_hv_nmos w=1u l=1u
Fbn vdd vbn Vi0m 1
Xbnk vbn vbnc nl2 0 sg13_hv_nmos w=1u l=1u
Xbn nl2 vbn 0 0 sg13_hv_nmos w=4u l=16u

* inputs, u in full scales (x 100 mV, y 200 mV)
Vu uu 0 dc 0 ac 0
Bspi spi 0 V = 0.4 + 0.05*V(uu)
Bsni sni 0 V = 0.4 - 0.05*V(uu)
Rspi spi ipi 1k
Rsni sni ini 1k
Bspv spv 0 V = 0.4 + 0.1*V(uu)
Bsnv snv 0 V = 0.4 - 0.1*V(uu)
Rspv spv ipv 20k
Rsnv snv inv 20k

* GM_I and GM_V, outputs held at N
Xgi vdd 0 ipi ini opi oni on2i vbp vbpc vbn vbnc dai gai dbi gbi rw_gm lr={lr1}
Xgv vdd 0 ipv inv opv onv on2v vbp vbpc vbn vbnc dav gav dbv gbv rw_gm lr={lr2}
Vopi opi 0 0.6
Voni oni 0 0.6
Von2i on2i 0 0.6
Vopv opv 0 0.6
Vonv onv 0 0.6
Von2v on2v 0 0.6

* FVF loops, input drain to shunt gate
xp_gmia dai gai loop_probe
xp_gmib dbi gbi loop_probe
xp_gmva dav gav loop_probe
xp_gmvb dbv gbv loop_probe

* reference rhigh near the X level, for R at the corner
Vr1a r1a 0 1.25
Vr1b r1b 0 1.15
XRr1 r1a r1b 0 rhigh w=1u l={lr1} m=1 b=0
Vr2a r2a 0 1.25
Vr2b r2b 0 1.15
XRr2 r2a r2b 0 rhigh w=1u l={lr2} m=1 b=0

.options reltol=1e-4 method=gear
.control
set num_threads=1
set noaskquit
set nerr = 0

* ================= DC transfer over +-FS =================
op
let ri = 0.1/(-i(vr1a))
let rv = 0.1/(-i(vr2a))
set r_i = "$&ri"
set r_v = "$&rv"
set i0s = "$&v(ni0)"
dc vu -1 1 0.05
let fs = 0.8*$i0s
foreach g i v
  strcmp other $g i
  if $other eq 0
    let vd = 0.1*v(uu)
    let rr = $r_i
  else
    let vd = 0.2*v(uu)
    let rr = $r_v
  end
  let iop = -i(vop{$g})
  let ion = -i(von{$g})
  let idf = (ion - iop)/2
  let mx = mean(vd)
  let my = mean(idf)
  let sl = mean((vd - mx)*(idf - my))/mean((vd - mx)*(vd - mx))
  let gerr = (rr*sl - 1)*100
  let res = idf - my - sl*(vd - mx)
  let nl = vecmax(abs(res))/fs*100
  let nl80 = vecmax(abs(res[4,36]))/fs*100
  let ir = (v(xg{$g}.xa) - v(xg{$g}.xb))/rr
  let cde = vecmax(abs(ion - iop - 2*ir))/(2*fs)*100
  let hmax = max(vecmax(v(xg{$g}.ha)), vecmax(v(xg{$g}.hb)))
  echo gm_{$g}_gain_err_pct = $&gerr
  echo gm_{$g}_nl_pct = $&nl
  echo gm_{$g}_nl80_pct = $&nl80
  echo gm_{$g}_copy_diff_err_pct = $&cde
  echo gm_{$g}_shunt_low_drain_max_v = $&hmax
  if (sl le 0) | (nl ge 100)
    echo ERROR: gm_{$g} transfer gave no slope
    let tmp = $nerr + 1
    set nerr = "$&tmp"
  end
end

* ================= FVF loops at u = 0, +1, -1 =================
set loops = ( gmia gmib gmva gmvb )
set loop_at = ""
alter vu dc = 0
set loop_tag = _zero
.endc
.include ../loopgain.inc
.control
alter vu dc = 1
set loop_tag = _pfs
.endc
.include ../loopgain.inc
.control
alter vu dc = -1
set loop_tag = _mfs
.endc
.include ../loopgain.inc
.control

* least gain and margin of each GM
set gain_i = ( $loop_t0_gmia_zero $loop_t0_gmib_zero $loop_t0_gmia_pfs
+ $loop_t0_gmib_pfs $loop_t0_gmia_mfs $loop_t0_gmib_mfs )
set gain_v = ( $loop_t0_gmva_zero $loop_t0_gmvb_zero $loop_t0_gmva_pfs
+ $loop_t0_gmvb_pfs $loop_t0_gmva_mfs $loop_t0_gmvb_mfs )
set pm_i = ( $loop_pm_gmia_zero $loop_pm_gmib_zero $loop_pm_gmia_pfs
+ $loop_pm_gmib_pfs $loop_pm_gmia_mfs $loop_pm_gmib_mfs )
set pm_v = ( $loop_pm_gmva_zero $loop_pm_gmvb_zero $loop_pm_gmva_pfs
+ $loop_pm_gmvb_pfs $loop_pm_gmva_mfs $loop_pm_gmvb_mfs )
set least = 1e6
foreach x $gain_i
  if $x lt $least
    set least = $x
  end
end
echo gm_i_loop_gain_db = $least
set least = 1e6
foreach x $gain_v
  if $x lt $least
    set least = $x
  end
end
echo gm_v_loop_gain_db = $least
set least = 1e6
foreach x $pm_i
  if $x lt $least
    set least = $x
  end
end
echo gm_i_pm_deg = $least
set least = 1e6
foreach x $pm_v
  if $x lt $least
    set least = $x
  end
end
echo gm_v_pm_deg = $least

* ================= output -3 dB at u = 0, +0.8, -0.8 =================
alter vu ac = 1
foreach g i v
  set low = 1e6
  set high = 0
  foreach level 0 0.8 -0.8
    alter vu dc = $level
    ac dec 20 100 1g
    foreach side op on
      let gain = mag(i(v{$side}{$g}))
      let ratio = gain/gain[0]
      let f3 = -1
      meas ac f3 when ratio=0.70710678 fall=1
      let f3m = f3/1e6
      if f3 lt 0
        echo ERROR: gm_{$g} {$side} at u = $level: no -3 dB point
        let tmp = $nerr + 1
        set nerr = "$&tmp"
      end
      if f3m lt $low
        set low = "$&f3m"
      end
      if f3m gt $high
        set high = "$&f3m"
      end
    end
  end
  echo gm_{$g}_bw_min_mhz = $low
  echo gm_{$g}_bw_max_mhz = $high
end

if $nerr gt 0
  echo ERROR: $nerr failed checks in the rw_gm bench
  quit 1
end
quit 0
.endc
.end
