* ------------------------------------------------------------------------------------------------
* peaking.inc: gain peaking of the ac bench
* ------------------------------------------------------------------------------------------------
* Included after the ac bench's own .control block, which leaves the sweeps ac1 to ac4 (from x at
* y = +-160 mV, from y at x = +-80 mV, the driven input at zero), each with its gain g in dB, 100 Hz
* to 100 MHz at 40 points a decade. At the four grid corners (x, y = +-100 mV, +-200 mV) one sp
* analysis each, 1 kHz to 100 MHz at 20 points a decade, gives the responses from x (s_3_1) and from
* y (s_3_2) at one operating point; the deck holds the ports (Vx 1, Vy 2, the output probe 3).
* peaking_<case>_db: the largest gain at or above 1 kHz less the gain at 1 kHz, for x_yp, x_yn,
* y_xp, y_xn and x or y at each corner pp, pn, np, nn (x sign first); peaking_db: the largest.
* A sweep or analysis without its points or its 1 kHz point prints an ERROR line and no peaking_db,
* and the run ends with exit status 1.

.control

* peaking at the grid corners: one sp analysis each gives the responses from x (s_3_1) and from y
* (s_3_2) at one operating point. ngspice numbers the sp plots on from the ac plots, so each is named
* by the plot it made.
alter Vx ac = 0
alter Vy ac = 0
alter Vx dc = 0.1
alter Vy dc = 0.2
sp dec 20 1k 100meg
set plot_pp = $curplot
alter Vy dc = -0.2
sp dec 20 1k 100meg
set plot_pn = $curplot
alter Vx dc = -0.1
alter Vy dc = 0.2
sp dec 20 1k 100meg
set plot_np = $curplot
alter Vy dc = -0.2
sp dec 20 1k 100meg
set plot_nn = $curplot
setplot ac4

* peaking above the 1 kHz gain: point 40 of each ac sweep, point 0 of each sp analysis. A failed
* let keeps its old value, so each vector is cleared first and its length checked.
let pkmax = -1e3
let f = 0
let gain = 0
let f = real(ac1.frequency)
let gain = ac1.g
let n = length(gain)
let nf = length(f)
if (n ne 241) | (nf ne 241) | (abs(f[40] - 1e3) gt 1e-3)
  echo ERROR ac: sweep ac1 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[40,240]) - gain[40]
echo "peaking_x_yp_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real(ac2.frequency)
let gain = ac2.g
let n = length(gain)
let nf = length(f)
if (n ne 241) | (nf ne 241) | (abs(f[40] - 1e3) gt 1e-3)
  echo ERROR ac: sweep ac2 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[40,240]) - gain[40]
echo "peaking_x_yn_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real(ac3.frequency)
let gain = ac3.g
let n = length(gain)
let nf = length(f)
if (n ne 241) | (nf ne 241) | (abs(f[40] - 1e3) gt 1e-3)
  echo ERROR ac: sweep ac3 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[40,240]) - gain[40]
echo "peaking_y_xp_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real(ac4.frequency)
let gain = ac4.g
let n = length(gain)
let nf = length(f)
if (n ne 241) | (nf ne 241) | (abs(f[40] - 1e3) gt 1e-3)
  echo ERROR ac: sweep ac4 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[40,240]) - gain[40]
echo "peaking_y_xn_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_pp}.frequency)
let gain = db({$plot_pp}.s_3_1)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at pp s_3_1 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_x_pp_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_pp}.frequency)
let gain = db({$plot_pp}.s_3_2)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at pp s_3_2 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_y_pp_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_pn}.frequency)
let gain = db({$plot_pn}.s_3_1)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at pn s_3_1 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_x_pn_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_pn}.frequency)
let gain = db({$plot_pn}.s_3_2)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at pn s_3_2 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_y_pn_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_np}.frequency)
let gain = db({$plot_np}.s_3_1)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at np s_3_1 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_x_np_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_np}.frequency)
let gain = db({$plot_np}.s_3_2)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at np s_3_2 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_y_np_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_nn}.frequency)
let gain = db({$plot_nn}.s_3_1)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at nn s_3_1 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_x_nn_db = $&pk"
let pkmax = max(pkmax, pk)
let f = 0
let gain = 0
let f = real({$plot_nn}.frequency)
let gain = db({$plot_nn}.s_3_2)
let n = length(gain)
let nf = length(f)
if (n ne 101) | (nf ne 101) | (abs(f[0] - 1e3) gt 1e-3)
  echo ERROR ac: the sp analysis at nn s_3_2 has $&n points and no 1 kHz point
  quit 1
end
let pk = maximum(gain[0,100]) - gain[0]
echo "peaking_y_nn_db = $&pk"
let pkmax = max(pkmax, pk)
echo "peaking_db = $&pkmax"
.endc
