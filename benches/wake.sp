* wake: start-up and power-down, at x = +80 mV and y = +160 mV (80% of full scale on both inputs), where
* the output must stand 193 mV above vref: a channel that never started, or whose I0 has not settled,
* cannot pass there (the start-up final-value case of the review table). The final value is a separate operating point at that input,
* itself checked against vref + K*x*y (final_err_pct).
* One transient: the supply ramps from 0 to vdd in 10 us with pd low (vdd_us is the time from the ramp's
* start to out within 1% FS of the final value, for good); at 200 us pd goes high; 280-300 us gives the
* powered-down supply current and output (pd_idd_ua, pd_out_mv); at 300 us pd is released (pd_us is the
* time from the release to out within 1% FS of the final value, for good).
* startup_residual_pct: the current left in the I0 generator's start-up path (its two pull-down devices
* Ms1, Ms2 on vbp and vbpc) over 590-600 us, after the pd release, in % of I0 (the pass device Mp0's current, which R0 carries) [R7].
* out_max_v: the highest out through both wakes (0-199 us from the supply ramp, 300-600 us from the pd
* release); out_max_supply_v and out_max_pd_v give each.
* A band never reached, or left again before the end, prints 1e6 us. Locked rows startup_pd, startup_supply.
.include frame.sp
Vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vpd pd 0 dc 0 pwl(0 0 200u 0 200.01u {vdd} 300u {vdd} 300.01u 0)
Vx xin 0 0.08
Vy yin 0 0.16
.option method=gear reltol=1e-4
.control
set num_threads=1
* the final value: an operating point at the full supply (the sources' dc values), pd low
let vfin = 0
op
let vfin = v(out)
let vref0 = v(vref)
let ferr = 100*(vfin - vref0 - 15.04*0.08*0.16)/0.3008
echo "final_out_v = $&vfin"
echo "final_err_pct = $&ferr"
* uic: the transient starts from every node at 0 V with the supply at 0 (its t=0 value); an operating
* point would start it from the live state at full supply and hide a channel that cannot start.
save v(out) v(vref) vsup#branch @n.xdut.xi0.xmp0.nsg13_hv_pmos[ids]
save @n.xdut.xi0.xms1.nsg13_hv_nmos[ids] @n.xdut.xi0.xms2.nsg13_hv_nmos[ids]
tran 0.1u 600u uic
let tol = 0.01*0.3008
let dev = abs(v(out) - op1.vfin)
* supply start: the last time dev crosses tol before pd goes high
meas tran vdd_last when dev=$&tol cross=LAST from=0 to=199u
meas tran dev_pre avg dev from=190u to=199u
meas tran pd_isup avg i(Vsup) from=280u to=300u
meas tran pd_out avg v(out) from=280u to=300u
meas tran pd_last when dev=$&tol cross=LAST from=300u to=600u
meas tran dev_end avg dev from=590u to=600u
let vdd_us = 1e6*vdd_last
if dev_pre > tol
  let vdd_us = 1e6
end
let pd_us = 1e6*(pd_last - 300u)
if dev_end > tol
  let pd_us = 1e6
end
let isu = abs(@n.xdut.xi0.xms1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xi0.xms2.nsg13_hv_nmos[ids])
meas tran isu_end avg isu from=590u to=600u
let i0 = abs(@n.xdut.xi0.xmp0.nsg13_hv_pmos[ids])
meas tran i0_end avg i0 from=590u to=600u
let su_res = 100*isu_end/i0_end

* highest output through each wake
let out_max_sup = -1
let out_max_pdr = -1
meas tran out_max_sup max v(out) from=0 to=199u
meas tran out_max_pdr max v(out) from=300u to=600u
if (out_max_sup < 0) | (out_max_pdr < 0)
  echo "ERROR: the output maximum was not measured"
  quit 1
end
let omax = out_max_sup
if out_max_pdr > omax
  let omax = out_max_pdr
end
echo "out_max_supply_v = $&out_max_sup"
echo "out_max_pd_v = $&out_max_pdr"
echo "out_max_v = $&omax"
echo "startup_residual_pct = $&su_res"
let pd_idd = -1e6*pd_isup
let pd_outmv = 1e3*pd_out
echo "vdd_us = $&vdd_us"
echo "pd_us = $&pd_us"
echo "pd_idd_ua = $&pd_idd"
echo "pd_out_mv = $&pd_outmv"

* record for the datasheet plots
set wr_singlescale
set wr_vecnames
let out_v = v(out)
let vref_v = v(vref)
let final_v = 0*time + op1.vfin
wrdata wake.dat out_v vref_v final_v
.endc
.end
