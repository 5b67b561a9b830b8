* ------------------------------------------------------------------------------------------------
* overrange.inc: output sign and recovery arithmetic of the overrange bench
* ------------------------------------------------------------------------------------------------
* Included after the deck's own .control block, which runs the transient and keeps v(out), v(vref),
* v(xin) and v(yin). The record holds four cases of 60 us in the order x_yp, x_yn, y_xp, y_xn, each
* with the driven input at +50% FS until 10 us, +2FS until 20 us, -2FS until 30 us and +50% FS from
* 30.1 us on. From 240 us eight returns from 2FS to 50% FS of the same sign follow, 15 us apart from
* 245 us, each held 10 us: same_x_yp_neg, same_x_yp_pos, same_x_yn_pos, same_x_yn_neg, same_y_xp_neg,
* same_y_xp_pos, same_y_xn_pos, same_y_xn_neg.
* wrong_sign_pct: the worst excursion of out - vref against the sign of the true product x*y, in % of
* the output FS (300.8 mV), counted from the moment the output first has the right sign after the
* product changed sign (the lag of a sign change is recover_us's business), and over the whole stretch
* where it never gets there; 0 if none. A same-sign return does not change the product's sign, so
* every excursion after it counts.
* recover_us: the worst time from the input's return to 50% FS, of the first four cases and the eight
* returns, until out stays within 1% FS of its final value (mean of the last 1 us of the case or
* return); one still outside in its last 2 us reads 1e6.
* Also printed per case, with the clip levels of out - vref in the +-2FS holds and final_shift_pct,
* the final value against the value before the pulse; and per return, its recovery and its worst
* excursion against the product's sign.
* A missing vector or a record too sparse or too short for any window prints an ERROR line and no
* figures, and the run ends with exit status 1.

.control

* record
let np = 0
let np = length(time)
if np lt 1000
  echo ERROR overrange: the transient has $&np points
  quit 1
end
foreach vec out vref xin yin
  let nv = 0
  let nv = length(v($vec))
  if nv ne np
    echo ERROR overrange: vector v($vec) has $&nv of the $&np points of the transient
    quit 1
  end
end
let fs = 0.3008
let vo = v(out) - v(vref)
let pr = v(xin)*v(yin)
let tt = time

* windows of each case, all checked before any figure is printed
let icase = 0
foreach cs x_yp x_yn y_xp y_xn
  let t0 = icase*60e-6
  let tr = t0 + 30.1e-6
  let te = t0 + 60e-6
  let inpre_{$cs} = (tt ge t0 + 8e-6) & (tt le t0 + 10e-6)
  let inend_{$cs} = (tt ge te - 1e-6) & (tt le te)
  let inrec_{$cs} = (tt ge tr) & (tt le te)
  let inclip_{$cs} = ((tt ge t0 + 15e-6) & (tt le t0 + 20e-6)) | ((tt ge t0 + 25e-6) & (tt le t0 + 30e-6))
  let npre = mean(inpre_{$cs})*np
  let nend = mean(inend_{$cs})*np
  let nrec = mean(inrec_{$cs})*np
  let nclip = mean(inclip_{$cs})*np
  if (npre lt 5) | (nend lt 5) | (nrec lt 100) | (nclip lt 10)
    echo ERROR overrange: case $cs has too few points ($&npre $&nend $&nrec $&nclip)
    quit 1
  end
  let icase = icase + 1
end
let ret = 0
foreach ev same_x_yp_neg same_x_yp_pos same_x_yn_pos same_x_yn_neg same_y_xp_neg same_y_xp_pos same_y_xn_pos same_y_xn_neg
  let ts = 245e-6 + ret*15e-6
  let te = ts + 10e-6
  let inret_{$ev} = (tt ge ts) & (tt le te)
  let inend_{$ev} = (tt ge te - 1e-6) & (tt le te)
  let inrec_{$ev} = (tt ge ts + 0.1e-6) & (tt le te)
  let nend = mean(inend_{$ev})*np
  let nrec = mean(inrec_{$ev})*np
  if (nend lt 5) | (nrec lt 100)
    echo ERROR overrange: return $ev has too few points ($&nend $&nrec)
    quit 1
  end
  let ret = ret + 1
end

* wrong sign: walk the record, a new stretch at every sign change of the product
let sg = (pr gt 0) - (pr lt 0)
let wr = -sg*vo
let worst = 0
let seg = 0
let sgnow = 0
let reached = 0
let k = 0
while k lt np
  let sp = sg[k]
  if sp <> sgnow
    if reached eq 0
      let worst = max(worst, seg)
    end
    let sgnow = sp
    let reached = 0
    let seg = 0
  end
  let excess = wr[k]
  if excess le 0
    let reached = 1
  end
  if reached eq 1
    let worst = max(worst, excess)
  else
    let seg = max(seg, excess)
  end
  let k = k + 1
end
if reached eq 0
  let worst = max(worst, seg)
end
let wrong = 100*worst/fs
echo wrong_sign_pct = $&wrong

* recovery and clip levels, case by case
let rworst = 0
let sworst = 0
let icase = 0
foreach cs x_yp x_yn y_xp y_xn
  let tr = icase*60e-6 + 30.1e-6
  let te = icase*60e-6 + 60e-6
  let inpre = inpre_{$cs}
  let inend = inend_{$cs}
  let inrec = inrec_{$cs}
  let inclip = inclip_{$cs}
  let npre = mean(inpre)*np
  let nend = mean(inend)*np
  let pre = mean(inpre*vo)*np/npre
  let fin = mean(inend*vo)*np/nend
  let tol = 0.01*fs
  let outside = inrec*(abs(vo - fin) gt tol)
  let tlast = maximum(outside*tt)
  if tlast ge te - 2e-6
    let rec = 1e6
  else
    let rec = 1e6*max(tlast - tr, 0)
  end
  let chi = 1e3*maximum(inclip*vo - 10*(1 - inclip))
  let clo = 1e3*minimum(inclip*vo + 10*(1 - inclip))
  let shift = 100*(fin - pre)/fs
  echo recover_{$cs}_us = $&rec
  echo clip_{$cs}_hi_mv = $&chi
  echo clip_{$cs}_lo_mv = $&clo
  echo final_shift_{$cs}_pct = $&shift
  let rworst = max(rworst, rec)
  let sworst = max(sworst, abs(shift))
  let icase = icase + 1
end

* same-sign returns
let ret = 0
foreach ev same_x_yp_neg same_x_yp_pos same_x_yn_pos same_x_yn_neg same_y_xp_neg same_y_xp_pos same_y_xn_pos same_y_xn_neg
  let tr = 245.1e-6 + ret*15e-6
  let te = tr + 9.9e-6
  let inend = inend_{$ev}
  let inrec = inrec_{$ev}
  let nend = mean(inend)*np
  let fin = mean(inend*vo)*np/nend
  let outside = inrec*(abs(vo - fin) gt tol)
  let tlast = maximum(outside*tt)
  if tlast ge te - 2e-6
    let rec = 1e6
  else
    let rec = 1e6*max(tlast - tr, 0)
  end
  let wev = 100*maximum(inret_{$ev}*wr + 0)/fs
  echo recover_{$ev}_us = $&rec
  echo wrong_{$ev}_pct = $&wev
  let rworst = max(rworst, rec)
  let ret = ret + 1
end
echo recover_us = $&rworst
echo final_shift_pct = $&sworst
.endc
