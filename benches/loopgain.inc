* ------------------------------------------------------------------------------------------------
* loopgain.inc: loop probe and Tian phase-margin arithmetic
* ------------------------------------------------------------------------------------------------
* A deck instantiates one loop_probe per loop, named xp_<loop>, from the loop's driving node to the node
* it drives, sets these variables in a .control block placed before this file's include, and gets
* pm_<loop>_deg, t0_<loop>_db and ugf_<loop>_khz for each loop and pm_min_deg over all of them:
*   loops        list of loop names
*   loop_at      hierarchical prefix of the probes, "xdut." or "" at the top level
*   loop_group   optional list of loops whose lowest margin is printed as pm_<loop_name>_deg
*   loop_name    name of that group
*   loop_fmin, loop_fmax, loop_ppd   optional sweep (default 1 Hz to 1 GHz, 40 points a decade)
*   loop_tag     optional suffix of every printed name and of the loop_pm, loop_t0 and loop_ugf
*                variables (pm_<loop><tag>_deg, pm_min<tag>_deg)
*   loop_carry   optional margin from earlier inclusions: pm_min<tag>_deg is then the least of it and
*                this inclusion's loops, and loop_worst holds that least at the end
* A deck that reads its loops at several operating points includes this file once for each, after a
* .control block that alters the circuit and sets loop_tag. ngspice warns that loop_probe is redefined
* at the second include and keeps the first definition.
* Tian's combination of run 1 (ac 1 on the probe) and run 2 (1 A ac into the driving node):
*   T = -1/(1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)), V the driving node's voltage, I the probe's current.
* The phase is unwrapped from the lowest frequency and only its offset there is taken out, so a margin
* past -180 deg stays negative. A loop whose gain there is not positive, or that never falls through 1,
* prints an ERROR line and no figures, and the run ends with exit status 1. Each margin, gain and
* crossing is also left in the variables loop_pm_<loop>, loop_t0_<loop> and loop_ugf_<loop>, and the
* last loop's T (tl, tm = |T|, tp = phase in deg, fr = frequency) in the current plot.

.subckt loop_probe drv rcv
vp drv rcv dc 0 ac 0
ip 0 drv dc 0 ac 0
* copy of the driving node, so that its voltage has one name inside every probe
ecopy vd 0 drv 0 1
.ends loop_probe

.control
if $?loops
else
  echo ERROR loopgain: no loops listed
  quit 1
end
if $?loop_at
else
  echo ERROR loopgain: no probe prefix (loop_at) set
  quit 1
end
if $?loop_fmin
else
  set loop_fmin = 1
end
if $?loop_fmax
else
  set loop_fmax = 1g
end
if $?loop_ppd
else
  set loop_ppd = 40
end
if $?loop_group
else
  set loop_group = ( )
end
if $?loop_tag
  set loop_suffix = "$loop_tag"
else
  set loop_suffix = ""
end
set loop_fail = 0
set loop_worst = 1e6
if $?loop_carry
  set loop_worst = "$loop_carry"
end
set group_worst = 1e6
set group_count = 0
set group_size = 0
foreach g $loop_group
  let nc = $group_size + 1
  set group_size = "$&nc"
end

foreach lp $loops

* run 1: voltage injection
  alter @v.{$loop_at}xp_{$lp}.vp[acmag] = 1
  ac dec $loop_ppd $loop_fmin $loop_fmax
  alter @v.{$loop_at}xp_{$lp}.vp[acmag] = 0
  set run1 = $curplot
  let lv = v({$loop_at}xp_{$lp}.vd)
  let li = i(v.{$loop_at}xp_{$lp}.vp)

* run 2: current injection
  alter @i.{$loop_at}xp_{$lp}.ip[acmag] = 1
  ac dec $loop_ppd $loop_fmin $loop_fmax
  alter @i.{$loop_at}xp_{$lp}.ip[acmag] = 0
  let lv = v({$loop_at}xp_{$lp}.vd)
  let li = i(v.{$loop_at}xp_{$lp}.vp)

* loop gain and unwrapped phase
  let tl = -1/(1 - 1/(2*({$run1}.li*lv - {$run1}.lv*li) + {$run1}.lv + li))
  let tm = mag(tl)
  let tp = 180/pi*cph(tl)
  let fr = real(frequency)
  let np = length(tm)
  let t0 = 20*log10(tm[0])
  let re0 = real(tl[0])
  let off = 360*floor((tp[0] + 180)/360)

* first fall through 1
  let kc = -1
  let k = 0
  while k lt np - 1
    if (tm[k] ge 1) & (tm[k+1] lt 1)
      let kc = k
      break
    end
    let k = k + 1
  end

  if re0 le 0
    let ph0 = tp[0]
    echo ERROR loopgain: the {$lp}{$loop_suffix} loop gain is not positive at the lowest frequency (T0 $&t0 dB, phase $&ph0 deg)
    let nf = $loop_fail + 1
    set loop_fail = "$&nf"
  else
    if kc lt 0
      echo ERROR loopgain: the {$lp}{$loop_suffix} loop gain never falls through 1 (T0 $&t0 dB)
      let nf = $loop_fail + 1
      set loop_fail = "$&nf"
    else

* crossing interpolated in log|T| against log f
      let ma = log10(tm[kc])
      let mb = log10(tm[kc+1])
      let w = ma/(ma - mb)
      let lf = log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc]))
      let ugf = exp(lf*ln(10))/1e3
      let phu = tp[kc] + w*(tp[kc+1] - tp[kc])
      let pm = 180 + phu - off
      echo pm_{$lp}{$loop_suffix}_deg = $&pm
      echo t0_{$lp}{$loop_suffix}_db = $&t0
      echo ugf_{$lp}{$loop_suffix}_khz = $&ugf
      set loop_pm_{$lp}{$loop_suffix} = "$&pm"
      set loop_t0_{$lp}{$loop_suffix} = "$&t0"
      set loop_ugf_{$lp}{$loop_suffix} = "$&ugf"
      if pm lt $loop_worst
        set loop_worst = "$&pm"
      end
      foreach g $loop_group
        strcmp same $g $lp
        if $same eq 0
          let nc = $group_count + 1
          set group_count = "$&nc"
          if pm lt $group_worst
            set group_worst = "$&pm"
          end
        end
      end
    end
  end
end

* summary: only when every loop gave a margin
if $loop_fail gt 0
  echo ERROR loopgain: $loop_fail loops gave no margin
  quit 1
end
echo pm_min{$loop_suffix}_deg = $loop_worst
if $?loop_name
  if $group_count eq $group_size
    echo pm_{$loop_name}{$loop_suffix}_deg = $group_worst
  else
    echo ERROR loopgain: $group_count of the $group_size loops of group {$loop_name}{$loop_suffix} were measured
    quit 1
  end
end
.endc
