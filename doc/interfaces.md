# rhowatt: block interfaces

The contract between the leaf cells, fixed before any of them was sized. Names and equations follow the
plan of record (rhowatt architecture, Function and scaling; Block diagram). Every device is sg13_hv
(3.3 V); every resistor is rhigh; every MOS has its bulk on its own source (VSB = 0), NMOS bulks on vss.

## Supply, corners and currents
- vdd 3.0 to 3.6 V, vss = 0. Corners: typ (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, rhigh wcs),
  fast_hot (ff, 3.6 V, 85 C, rhigh bcs).
- I0 = vref/R0 = 0.6 V / 600 k = 1 uA at typ; it follows rhigh: about 0.75 uA (slow_cold) to 1.53 uA
  (fast_hot). Signal currents: i1 = x/R1 (R1 = 125 k), i2 = y/R2 (R2 = 250 k), each up to 0.8 I0 at full
  scale.

## Bias lines (made by rw_i0gen, used by every block)
| line | what it drives | unit device that carries I0 at this line |
|---|---|---|
| vbp | PMOS current-source gates | sg13_hv_pmos w=4u l=8u, source and bulk on vdd (precision unit); w=2u l=4u in the TIA and the core's s3 feed, whose currents need no precision |
| vbpc | PMOS cascode gates | sg13_hv_pmos w=2u l=1u, in series below the vbp unit |
| vbn | NMOS current-sink gates | sg13_hv_nmos w=4u l=16u, source on vss |
| vbnc | NMOS cascode gates | sg13_hv_nmos w=1u l=1u, in series above the vbn unit |

The precision units are 4 and 16 times the first cut's 2/4 and 1/4 at the same W/L, so every bias
voltage stays where it was; their area is what the mismatch budget buys (datasheet, section 8.2).

Inside rw_i0gen a fifth line, vbs (the shunt line), carries a GM side's bias: a replica of four GM sides
(eight vbp units less four vbn units) drives eight GM shunt units (w=8u l=12u) at I0/2 each. I3, I5
and I0' are copies of that line (two shunt units each, cascoded on vbnc; I0' through a PMOS mirror of
four w=4u l=8u units a side), so they carry the GMs' own bias error and the vbn line's error cancels
in the offset and both slopes.

- A current k*I0 is k separate unit instances (an xschem instance array, M[k-1:0]), never m=k: the kit
  draws mismatch per instance.
- vbnc puts a unit sink's lower drain at 0.32 V (I0 through Rc = 0.533 R0); every NMOS cascode in the channel that copies a
  current (GM shunt and its copies, the I0 sinks) shares that level (review R5).
- vbpc leaves a unit source's upper drain at least 0.15 V out of triode.
- Power-down: pd high (3.3 V CMOS level) is off. rw_i0gen makes pdb (its inverse, a buffered CMOS level),
  pulls vbp and vbpc to vdd and vbn and vbnc to vss, and so turns off every block that hangs on them.
  Start-up is armed only by pdb and is off once I0 flows (review R7).

## Cells and ports (port order is the symbol's, cells/CELL.sym)
| cell | ports | currents at the ports |
|---|---|---|
| rw_i0gen | vdd vss vref pd pdb i3 i5 i0p vbp vbpc vbn vbnc vo live | i3, i5: cascoded NMOS sinks of I0 (compliance down to 0.6 V); i0p: cascoded PMOS source of I0 into N at 0.6 V; pdb an output; live an output, low while the start-up injects and high once I0 flows (and in pd) |
| rw_gm (param lr) | vdd vss inp inn op on on2 vbp vbpc vbn vbnc da ga db gb | op sinks I0 - i (copy of the inp-side shunt), on and on2 sink I0 + i (copies of the inn-side shunt), i = (inp - inn)/R, R = rhigh of length lr; outputs are cascoded, compliance down to 0.5 V |
| rw_core | vdd vss i1 i2 i3 i5 o4 o6 vbp vbpc vbn vbnc pd pdb s3g s3 | i1, i2, i5: nodes that the sinks I1, I2, I5 pull from, the drains of the level-shift diodes under the loop diodes g1, g2, g5 (at least 1.07 V at slow_cold); i3: d3, which I3 pulls from; o4 sources I4 = I1*I2/I3 into N (0.6 V); o6 sources I6 = I1*I5/I3 into the mirror's input; pd, pdb clamp the loop gates and d3 off in power-down; s3: the node of M3, M2 and M5 (2.2 to 3.0 V), from which GM_V's op copy pulls 2 I0 - I2, so that the shunt MN carries 2 I0 at every y |
| rw_mirror | vdd vss in out vbp vbpc vbn vbnc g gd | in takes I6 (0 to 3 uA); out sinks the same current from N at 0.6 V; in sits one follower VGS above g (1.2 to 1.6 V); g: the pair's gates, gd: their drive (the follower MF's source); vbp and vbpc bias the keep-alive sources (I0/2 into in and the same into out) and vbp the cascode bias (I0/2), vbn the follower's sink (10 I0); vbnc drives nothing inside |
| rw_tia | vdd vss n ref out vbp vbpc vbn vbnc pd pdb lbd live | n: summing node (inverting input); ref: vref pin (non-inverting input); Rf = 470 k from n to out with Cf; out into 2 pF; pulled to vss in pd; live (from rw_i0gen) starts a hold of about 10 us that keeps out low while the bias settles after pd release or the supply ramp |

## Top level (rhowatt.spice)
    xi0   vdd vss vref pd pdb i3 i5 n vbp vbpc vbn vbnc vbp live            rw_i0gen  (i0p -> N; vo joined to vbp)
    xgmi  vdd vss isp isn i1 vdd vdd vbp vbpc vbn vbnc gia gia gib gib      rw_gm lr=84.45u (R1 = 125 k)
    xgmv  vdd vss vsp vsn s3 i2 n vbp vbpc vbn vbnc gva gva gvb gvb         rw_gm lr=169.0u (R2 = 250 k; on2 = I2' from N; op = I0 - i2 from s3)
    xcore vdd vss i1 i2 i3 i5 n o6 vbp vbpc vbn vbnc pd pdb i3 s3           rw_core   (o4 -> N; s3g joined to i3)
    xmir  vdd vss o6 n vbp vbpc vbn vbnc mg mg                              rw_mirror (gd joined to g)
    xtia  vdd vss n vref out vbp vbpc vbn vbnc pd pdb out live              rw_tia    (lbd joined to out)
The unused GM outputs are tied to vdd so that both sides of each GM load their X nodes alike. GM_V's op
copy (I0 - i2) is pulled from the core's s3: with it, the current that leaves s3 through M2 and the copy
is 2 I0 at every y, so the s3 loop no longer has to swing its shunt on a y step.
N collects Iout = I4 + I0' - I6 - I2' = -i1*i2/I0 and out = vref - Rf*Iout = vref + K*x*y.

## Loop-break points (for the loops bench)
No cell holds an ideal element. Each feedback loop leaves its cell as a pair of ports that rhowatt.spice
joins into one net: rw_i0gen vo (the OTA output) and vbp; rw_gm da and ga, db and gb (each input
device's drain and its shunt's gate); rw_core i3 (d3) and s3g (the shunt's gate); rw_tia lbd (the
second stage's drain) and out; rw_mirror gd (the follower MF's source) and g (the gates of MA
and MB). The loops bench (benches/loops_wrap.sp) builds the same top level from
the same leaf cells with a probe in each pair, its + side on the driving port.
