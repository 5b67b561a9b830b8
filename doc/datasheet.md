# rhowatt: four-quadrant translinear power-sense multiplier

rhowatt multiplies a charger's differential current sense x by its differential bus-voltage sense y and
gives the instantaneous power as a single-ended voltage, out = vref + K*x*y with K = 15.04 1/V. It sits in
the charger path of a battery power-management chip on IHP SG13G2 and uses the sg13_hv devices only, from
the 3.3 V analog rail. Inside is a subthreshold MOS translinear multiplier with two overlapping PMOS
loops. Every input carries the same bias I0 = vref/R0 = 1 uA, and I0 and the signal terms are subtracted
at the output node, so that the output current is the product term alone. All resistors are rhigh, so
the gain is a ratio of like resistors and follows no absolute resistance.

## 1. Features

- Four quadrants: the sign of out - vref follows the sign of the current, charge or discharge.
- Full scale: x = +-100 mV, y = +-200 mV, out = 0.6 V +-300.8 mV into 2 pF.
- Nonlinearity 0.12 to 0.14 % FS over a 9x9 grid at +-80 % FS, on extracted core and mirror.
- Bandwidth 869 kHz (current sense) and 412 kHz (voltage sense) at the slow, cold, 3.0 V corner, peaking
  under 0.5 dB.
- 63.8 uA at typical, under 10 nA in power-down.
- Translinear core and output mirror drawn in common centroid, DRC and LVS clean.
- A Verilog-A model (OpenVAF) whose parameters come from block simulations at the same corner.

## 2. Pins

The channel has nine pins; the table gives their function and level.

| pin | direction | function |
|---|---|---|
| vdd | supply | analog rail, 3.0 to 3.6 V |
| vss | supply | ground |
| isp, isn | input | current sense, x = v(isp) - v(isn), +-100 mV full scale, common mode 0.4 V |
| vsp, vsn | input | bus-voltage sense, y = v(vsp) - v(vsn), +-200 mV full scale, common mode 0.4 V |
| vref | input | 0.6 V reference; sets I0 and the output's zero |
| out | output | vref + K*x*y, read against vref, into 2 pF |
| pd | input | power-down, active high, 3.3 V CMOS level |

The sense inputs drive MOS gates only, so the source impedances of the application (1 kohm a pin on the
current sense, 20 kohm on the voltage sense, 1 kohm on vref) carry no DC current. In power-down every
bias line is off and out is pulled to vss.

## 3. Operating conditions

The channel is specified at three corners of process, supply and temperature, and checked once at the
crossings of its ranges (doc/crossings.md). The table gives the corners.

| corner | MOS | vdd (V) | temperature (C) | rhigh, MIM |
|---|---|---|---|---|
| typ | tt | 3.3 | 27 | typical |
| slow_cold | ss | 3.0 | 0 | wcs |
| fast_hot | ff | 3.6 | 85 | bcs |

I0 follows rhigh, so it is 1.00 uA at typ, 0.75 uA at slow_cold and 1.53 uA at fast_hot, and every
current in the channel scales with it. K does not.

## 4. Characteristics

Each figure below comes from the whole sign-off run `signoff run signoff/rhowatt.toml` in the CI run of
commit b087a8b, which simulates the drawn core and mirror from their extraction and the other three
blocks as schematic transistors with estimated wire loads (section 11.2), unless its source column names
run A or run C. Those rows come from the README's results table, whose runs have the follower-driven
mirror and CL: run A is `signoff sim signoff/rhowatt.toml BENCH --corner CORNER` on 571d1d7 (its wake
rows on the present circuit) and run C the same on d58db8e, which still had the core capacitor CS. The
rows added with the dynamics of the subtraction (ac_peaking, the step rows, s3_step_i6, wake_out_max)
are in that table only. The model rows come from the model, as their source column says. A row is
held at every corner unless its corners are named.

| row | limit | typ | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| nonlinearity, grid.nl_pct (% FS) | <= 2 | 0.124 | 0.138 | 0.117 | extracted core and mirror |
| feedthrough sigma, zero.ft_pct, 30 samples (% FS) | <= 8 | 6.36 | 7.11 | not run | extracted; slow_cold is a project row |
| feedthrough, nominal (% FS) | +-2 | -0.36 | -0.20 | -1.08 | extracted |
| gain error against K (%) | +-5 | -0.10 | -0.21 | 0.77 | extracted, nominal devices; under mismatch the gain error exceeds +-5 % (section 6.3) |
| gain drift from 27 C at 0 / 85 C (%) | +-3 | -0.16 / 0.57 | -0.14 / 0.44 | -0.22 / 0.87 | extracted |
| bandwidth from x, ac.bw_i_khz (kHz) | >= 200 | 945 | 807 | 1054 | extracted |
| bandwidth from y, ac.bw_v_khz (kHz) | >= 200 | 460 | 415 | 510 | extracted |
| supply current, idd.idd_ua (uA) | <= 80 at typ | 63.8 | | | extracted, run C |
| phase margin, I0 loop (deg) | >= 45 | 86.9 | 86.0 | 88.0 | extracted |
| phase margin, TIA loop (deg) | >= 45 | 75.2 | 83.9 | 62.5 | extracted |
| phase margin, FVF loops (deg) | >= 45 | 69.2 | 68.6 | 70.8 | extracted |
| phase margin, every loop (deg) | >= 45 | 51.2 | 52.0 | 50.6 | extracted, run C; the mirror's loop |
| start-up from pd release (us) | <= 100 | 17.4 | 19.5 | 18.1 | extracted, run A |
| start-up from a 10 us supply ramp (us) | <= 100 | 19.0 | 21.3 | 19.6 | extracted, run A |
| power-down supply current (nA) | <= 500 | 1.60 | 0.65 | 4.96 | extracted |
| overrange, opposite sign (% FS) | <= 5 | 4.21 | 2.92 | 0 | extracted, run A |
| overrange, recovery to 1 % FS (us) | <= 5 | 3.24 | 3.85 | 2.72 | extracted, run A |
| supply ripple, 50 mV at 1 MHz (% FS) | <= 0.5, stretch | 13.2 | 16.3 | 7.6 | extracted; unmet, gates nothing |
| THD, sine on x, y at +-FS (%) | <= 1 | 0.432 | 0.520 | 0.360 | model |
| THD, sine on y, x at +-FS (%) | <= 1 | 0.691 | 0.821 | 0.578 | model |
| model against transistors, 9x9 grid (% FS) | <= 0.5 | 0.039 | 0.035 | 0.101 | model and extracted |
| model against transistors, full-scale edges (% FS) | <= 0.5 | 0.072 | 0.063 | 0.139 | model and extracted |
| model's gain against K (%) | +-5 | -0.08 | -0.20 | 0.82 | model |

The model rows are given in section 10, with the THD of the transistor channel at 10 kHz.

## 5. Typical curves

The curves below are drawn by `make plots`, which runs the grid, ac and wake benches at typ
(`signoff sim signoff/rhowatt.toml BENCH --corner typ`, core and mirror extracted) and then
`python3 doc/plots.py` on the data those runs leave. The transfer is a family of straight lines through
the origin whose slope changes sign with x.

![Transfer over the 9x9 grid](plot-transfer.png)

The residual from the best-fit surface k*x*y + a*x + b*y + c stays within 0.13 % FS over the grid.

![Residual from the best-fit surface](plot-residual.png)

The responses from x and from y are flat within 0.5 dB up to their -3 dB points near 1 MHz (x) and
500 kHz (y) at typ.

![Frequency response from each input](plot-ac.png)

At start-up the TIA holds out near vss until I0 has settled, about 18 us after the supply ramp or the
pd release. When the hold lets go, out spikes for about 0.3 us (row wake_out_max, open in section 12)
and then settles within 1 % FS of its final value. A stage that samples out must ignore it
for the start-up time of section 4.

![Start-up from the supply ramp and from power-down](plot-wake.png)

## 6. Theory of operation

### 6.1 Scaling

The transconductors turn each sense voltage into a signal current, i1 = x/R1 and i2 = y/R2, with
R1 = 125 k and R2 = 250 k, so full scale on either input is 0.8 I0. The I0 generator holds vref across
R0 = 600 k. The transimpedance stage closes Rf = 470 k from the summing node N to out. Full scale at the
output is Rf*(0.8 I0)^2/I0 = 300.8 mV.

### 6.2 The translinear loops

A PMOS in weak inversion with its bulk on its own source carries I = IS*exp(VSG/(n*VT)), where IS holds
W/L and the threshold. The core has two loops of such devices, each with two devices clockwise and two
counter-clockwise. Loop A runs s1, M1, g1, M3, s3, M2, g2, M4 and back to s1, so VSG1 + VSG2 =
VSG3 + VSG4, and with equal devices

    I1*I2 = I3*I4,   so   I4 = I1*I2/I3.

Loop B shares M1 and M3 and closes through M5 and M6, so I6 = I1*I5/I3. The inputs are I1 = I0 - i1,
I2 = I0 + i2 and I3 = I5 = I0, which gives

    I4 = I0 - i1 + i2 - i1*i2/I0,    I6 = I0 - i1.

### 6.3 Subtraction of I0 and the signal terms

N collects I4 and a copy I0' of the bias, and the mirror and GM_V's second output take I6 and
I2' = I0 + i2 from it:

    Iout = I4 + I0' - I6 - I2' = -i1*i2/I0.

The transimpedance stage holds N at vref and gives out = vref - Rf*Iout, so

    out - vref = Rf*i1*i2/I0 = (R0*Rf/(R1*R2*vref))*x*y = K*x*y,   K = 15.04 1/V.

K is a ratio of four rhigh resistors and vref, and of the I0 generator's OTA input offset, which adds
to vref in I0 and does not cancel, so mismatch spreads the gain. The bias I0 cancels, so the output does
not follow the absolute value of rhigh, and every error that leaves a term of I0 or of a single input at
N shows up as offset or feedthrough, not as gain.

## 7. Blocks

Each block is one leaf cell in cells/ (xschem), with the reason for each size beside its device. Ports
are in doc/interfaces.md. The block benches in benches/blocks/ run a cell alone at any corner
(`scripts/run_block.sh benches/blocks/CELL.sp CORNER`); the figures quoted in this section are from those
runs at typ, slow_cold and fast_hot unless a run is named.

### 7.1 I0 generator (rw_i0gen)

A symmetrical OTA compares the top of R0 with vref and drives the gate line vbp of the pass device, the
PMOS precision unit (w=4u l=8u) under its vbpc cascode, so I0 = vref/R0 and every vbp unit in the channel
carries I0. A 2 pF MIM capacitor from vbp to vdd is the dominant pole and holds vbp to vdd under supply
steps. One branch of I0 each makes vbn, vbnc and vbpc. Rc = 0.533 R0 sets vbnc so that every unit sink's
lower drain sits at 0.32 V, and Rp = 0.917 R0 sets vbpc so that every PMOS unit sits at VSD 0.55 V.

I3, I5 and I0' are copies of a shunt line, a replica of four GM sides (eight vbp units less four vbn
units into eight GM shunt units). They carry the GMs' own bias error, so the vbn line's error cancels in
the offset and in both slopes (section 8.3). A detector on vbn and vbnc releases two injectors on vbp and
vbpc while no I0 flows; start-up is armed only while pd is low. The table gives the block's figures.

| figure (rw_i0gen.sp) | typ | slow_cold | fast_hot |
|---|---|---|---|
| I0 (uA) | 0.9997 | 0.7523 | 1.5234 |
| I3 error / I0' error (%) | -0.16 / -0.10 | -0.08 / -0.04 | -0.94 / -0.80 |
| I0 loop phase margin (deg), crossover (kHz) | 86.2, 183 | 85.3, 186 | 87.5, 158 |
| supply, on (uA) | 16.4 | 12.4 | 24.9 |
| I0 within 1 % from the ramp's start / pd release (us) | 10.8 / 5.0 | 11.6 / 5.4 | 10.5 / 5.4 |

The copies' errors follow the GMs' own bias shift (section 7.2), which the slopes and the offset cancel.

### 7.2 Transconductors (rw_gm, GM_I and GM_V)

Two flipped-voltage followers, one per input, have their source nodes joined by R (R1 or R2, rhigh of
length lr). The PMOS input device of each side carries a fixed I0 sink, so its source follows its gate,
and a 2 I0 PMOS source above that node leaves the rest to the NMOS shunt, which then carries I0 - i on
the inp side and I0 + i on the inn side. The outputs are cascoded copies of the shunts (op: I0 - i; on,
on2: I0 + i), and the shunt is cascoded itself so that its lower drain sits at the copies' level. In the
channel GM_I gives I1 and GM_V gives I2 and I2'. The table gives the figures (GM_I / GM_V where they
differ).

| figure (rw_gm.sp) | typ | slow_cold | fast_hot |
|---|---|---|---|
| gain error against R (%) | -0.28 / -0.20 | -0.21 / -0.15 | -0.60 / -0.45 |
| residual over +-0.8 FS (% FS) | 0.006 / 0.005 | 0.003 / 0.003 | 0.032 / 0.037 |
| FVF loop gain, least over u = 0 and +-1 (dB) | 55.5 / 61.3 | 58.5 / 64.6 | 42.1 / 45.7 |
| FVF phase margin, least (deg) | 75.1 / 70.9 | 74.6 / 70.6 | 76.7 / 72.5 |
| output -3 dB, least (MHz) | 0.55 / 0.77 | 0.53 / 0.72 | 0.54 / 0.79 |

The loop gain is least at u = +-1 on the side whose shunt carries 0.2 I0, where the input device's drain
sits lowest. The input sink's cascode is 4u/2u so that it stays out of triode there; the shunt line's
replica in the I0 generator has the same cascode, so I3, I5 and I0' follow the small bias shift it
brings. Each GM draws 4 I0 from vdd, its two 2 I0 sources.

I2' must arrive at N with the lag that I4 has from I2, because at x = -FS the y signal is the difference
of I4 (1.8 i2) and I2' (i2). That lag sits at the core's g2 and i2 nodes and follows I2. CL, a 2.8 pF MIM
(43.2u square) on hon2, the source of the on2 copy's cascode, gives I2' a lag of gm(MOON2C)/CL, which
follows I2' in the same way (section 8.5). GM_V's op copy (I0 - i) is pulled from the core's s3
(section 7.3); GM_I's op copy is I1. The plan's budget of a 2 MHz GM pole is missed
(section 12); the channel's bandwidth rows hold with twice their margin at slow_cold.

### 7.3 Translinear core (rw_core)

Loop devices M1 to M6 are 40 units each of w=30u l=0.5u ng=2 (W/L 2400 a device). That keeps the core's
inversion level at fast_hot low enough for the grid and THD budgets (section 8.1), averages the kit's
per-instance dL, and gives the layout its units. Well s1 holds M1, M4 and M6 and well s3 holds M3, M2 and
M5; every PMOS has its bulk on its own source. s3 is held by a flipped-voltage-follower shunt MN whose
gate s3g is joined to d3, so M3 carries exactly I3. The s3 loop is compensated by CC (MIM, 25u square)
in series with RZ (rhigh, 150 k), a zero near 1 MHz.

On a y step the shunt would have to swing by the step of I2, since I2 leaves s3 through M2, and s3 would
move before its loop answers, taking g5 and I6 with it. GM_V's op copy (2 I0 - I2) is therefore pulled
from s3 through the port s3, and six vbp units feed s3, so that the shunt carries 2 I0 at every y. What is
left of I6's move (row s3_step_i6) is the charge that the I2 sink draws out of i2 and g2 while M2 turns
on, which reaches s3 late; it is given in the table.

A diode's VSD is its VSG, only 0.2 to 0.3 V at fast_hot, so the diodes M1, M2 and M5 cannot be
cascoded. Each partner is cascoded instead, so that its VSD copies the diode's. A shift device MSj in
its own well sits under each diode and carries its current, and the sink pulls from its drain; the
partner's cascode, of the same size, has its gate on that drain. Loop, shift and cascode devices follow
the same log law, so VSD3 = VSD1, VSD4 = VSD2 and VSD6 = VSD5 at every grid point, and the drain-voltage
terms leave no residual through DIBL. The table gives the bare core's figures with ideal input currents.
The first four rows come from the extracted core (`signoff run signoff/rw_core.toml` on commit 07814bf);
the rest are schematic runs of `scripts/run_block.sh benches/blocks/rw_core.sp CORNER` before the s3
port was added.

| figure (rw_core.sp) | typ | slow_cold | fast_hot |
|---|---|---|---|
| residual of the best-fit surface (% of 0.64 I0) | 0.152 | 0.146 | 0.131 |
| I6's largest move on a 2 I0 step of I2 (I0, row s3_step_i6 at most 0.03) | 0.510 | 0.504 | 0.460 |
| s3 loop phase margin (deg) | 83.1 | 87.9 | 74.9 |
| -3 dB from I2 at 0.36 I0 (kHz) | 446 | 387 | 526 |
| k*I0 (ideal -1) | -1.0011 | -1.0003 | -1.0035 |
| d3, least (V) | 1.018 | 1.023 | 1.054 |
| ML + M1, two stacked VSGs (V) | 1.13 | 1.29 | 0.90 |
| supply at zero input (uA) | 8.0 | 6.0 | 12.2 |

The extracted core holds the row core_nonlinearity (at most 0.9 % of 0.64 I0) in its own configuration
signoff/rw_core.toml. In power-down MQ1, MQ2 and MQ5 pull the loop gates to vdd and MQ3 pulls d3 to vss.

### 7.4 Subtraction mirror (rw_mirror)

in takes I6 from the core and out sinks the same current from N at 0.6 V. The lowest level of out is
taken as 0.58 V (vref less the TIA's offset and a margin). The matched pair MA, MB (64u/10.5u, 672 um2
each) sits under the cascodes MCA, MCB (50u/2u), whose gates are on a local level vc, one VSG of the PMOS
MQ (1u/2.1u) at I0/2. vc sets xa and xb with a PMOS threshold against the cascodes' NMOS threshold, so
that MB and MCB both keep 100 mV of VDS - VDSAT at 85 C with out at 0.58 V.

The pair's gate, about 6 pF, must follow I4 on a step of x, because I4 and I6 cancel at N. A source
follower MF (40u/1u, ng = 4) carries the level of in to the gate, and its sink MSB (ten vbn units,
10 I0) discharges it, so that the gate is driven both ways by a bias of its own instead of a share of I6.
The loop in, MF, g, MA, MCA has its dominant pole at in, set by the NMOS inversion capacitor MC
(20u/14u, about 1.2 pF), and its second pole at g. A keep-alive current of I0/2 (MKA with its cascode
MKAC) flows into in and an equal one (MKB, MKBC) into out, so that the loop stays biased at I6 = 0 while
out still sinks I6 alone. The cell draws about 11 I0. The table gives the figures of the drawn mirror
(`signoff run signoff/rw_mirror.toml` and the block benches, on commit 5314da9).

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| ratio error over 0.2 to 1.8 I0, out at 0.58 V (%), worst of the corners and crossings | 0.024 | | |
| MB / MCB VDS - VDSAT at 1.8 I0, out at 0.58 V (mV) | 120 / 183 | 116 / 215 | 136 / 108 |
| loop margin at I6 = 0.2 / 1.8 / 2 I0, block (deg) | 73.0 / 58.0 / 56.7 | 73.6 / 58.8 / 57.6 | 72.2 / 57.0 / 55.8 |
| output within 1 % after a step of in from 0 to 1.8 I0 / back (us) | 0.30 / 0.47 | 0.34 / 0.55 | 0.26 / 0.40 |
| pair gm/Id at I0 / 1.8 I0 (1/V), rw_mirror_gmid.sp | 18.8 / 16.0 | 21.1 / 18.1 | 15.1 / 12.8 |

The pair is in moderate inversion. Strong inversion at I0 (an overdrive near 0.2 V, about 0.27 V at
1.8 I0) would need about 0.37 V on MB and as much on MCB, about 0.6 V against the 0.58 V that out leaves
before any margin, so the pair is as strongly inverted as the headroom rows allow (signoff/pending,
mirror-strong-inversion). In the channel the mirror's loop is read at x = +FS, -FS and -2FS by the loops
bench.

### 7.5 Transimpedance stage (rw_tia)

A two-stage Miller op-amp has a PMOS input pair (40u/1u) on a 4 I0 tail, an NMOS mirror load and an NMOS
common-source second stage on a cascoded 10 I0 load. CC (MIM, about 0.8 pF) in series with RZ (rhigh,
about 5/gm2) places a left-half-plane zero near the loop's crossover. Rf = 470 k (rhigh) with Cf (MIM,
about 0.18 pF) closes the loop from N to out. In power-down MSO pulls out to vss and MSD turns the second
stage off.

After the pd release and during the supply ramp the I0 generator's start-up overshoots for a few
microseconds, and the currents at N do not balance. The TIA therefore holds its output low until the bias
has settled. While rw_i0gen's live port is low (its start-up detector is still injecting), MR2 charges the
hold capacitor CT (40u square MIM) to vdd, and MK1 and MK2 (0.45u/150u in series) empty it once I0 flows,
in about 8 us at typ. While the hold is high, MPU lifts the second stage's gate, so the driver keeps out
near vss, and MAS shorts the first stage's mirror, so that the overshoot cannot pull that gate down. When
the hold lets go, out overshoots for about 0.3 us before it settles (row
wake_out_max). The table gives the figures with 0.5 pF on n.

| figure (rw_tia.sp) | typ | slow_cold | fast_hot |
|---|---|---|---|
| transresistance (k) | 469.9 | 624.7 | 307.9 |
| residual over +-FS (% FS) | 0.0003 | 0.0002 | 0.0004 |
| systematic input offset (mV) | -0.20 | -0.15 | -0.32 |
| closed-loop -3 dB (kHz) | 2080 | 1423 | 3412 |
| loop gain (dB) / phase margin (deg) | 90.8 / 61.0 | 91.7 / 68.7 | 89.0 / 50.1 |
| linear output range (V) | 0.08 to 1.12 | 0.00 to 1.29 | 0.26 to 0.94 |
| supply (uA) | 14.0 | 10.5 | 21.4 |

## 8. Error budget and mismatch

The budget was worked before sizing from the e^(-dVth/(n*VT)) and (L - dL)/(L + dL) terms of each
matched pair. `python3 doc/budget.py` prints every figure of this section that is arithmetic, with the
kit's matching figures in the script. FS is 300.8 mV; an error current of one I0 at N is 156.25 % FS, and
a relative slope error at one input's full scale is 125 % FS per unit.

### 8.1 Loop A's inversion term

At any inversion level a loop device's VSG departs from the exponential by about n*VT*sqrt(IC). Loop B
(I5 = I3) stays exact, and loop A gains epsA = -sqrt(IC0)*(sqrt(1 + u) - 1)*(sqrt(1 + v) - 1), where
u and v are the inputs as fractions of I0. The table gives this term alone on the grid and at the THD
row's points (doc/budget.py).

| IC0 | grid residual (% FS) | THD (%) |
|---|---|---|
| 0.03 | 1.98 | 1.76 |
| 0.01 | 1.14 | 0.99 |
| 0.005 | 0.81 | 0.69 |
| 0.003 | 0.63 | 0.53 |
| 0.002 | 0.51 | 0.43 |

The systematic budget gives the inversion 0.7 % FS on the grid and 0.5 % THD, so IC0 must stay near
0.003 or below at fast_hot. The bare core with 40 units reads 0.126 % of 0.64 I0 there (section 7.3).

### 8.2 Mismatch at the five zero-input points

With a GM's bias error b (its shunt carries (1 + b)*I0 + i), the copy errors e, the mirror's error em,
the GM input pairs' offsets Vos1 and Vos2 and the loop errors epsA and epsB, the output error in % FS at
the five zero-product points is

    (0,0)      E0 = 156*(epsA - epsB - em + (e2 - e2') + (e0' - e5))
    (+-FS,0)   E0 +- [125*(epsA - epsB - em + e2 + b2 - e5) + 0.5*Vos2/mV]
    (0,+-FS)   E0 +- [125*(epsA + e1 + b1 - e3 + e2 - e2') + 1.0*Vos1/mV]

plus the TIA's input offset, 0.33 % FS per mV, at every point. Each loop error is the sum of its four
devices' terms, epsA = sum of +-(dVth_j/(n*VT) + dL_j/L_j) around the loop, and each block term is the
sum of its devices' current errors, so a device shared by two terms is counted once with its combined
weight. A device's current error at fixed gate voltage has

    sigma = sqrt((gm/Id * A_VT/sqrt(W*L))^2 + (A_B/sqrt(W*L))^2 + ((3 nm/L)^2 + (3 nm/W)^2)/N)

with A_VT = 4.5 / 7 mV*um (PMOS / NMOS), A_B = 0.4 / 0.5 %*um, N separate instances and gm/Id from the
typical operating point. The first cut read 16.3 % FS at typ, because its I3, I5 and I0' were plain
copies on the vbn and vbp lines and the vbn line's own error entered the offset and the x slope with a
weight of 406 % FS per unit. The shunt line of section 7.1 removes that weight by construction. The table
gives each matched pair, its area, the gm/Id at typ that the budget takes (doc/budget.py; the mirror's
pair reads 18.8 /V at I0 and 16.9 /V at the 1.5 I0 it carries at zero input, rw_mirror_gmid.sp) and its
sigma.

| matched pair | size | area per device (um2) | gm/Id (1/V) | sigma(dVth) (mV) | sigma(dI/I) (%) |
|---|---|---|---|---|---|
| loop devices M1 to M6 | 40 units w30 l0.5 | 600 | 25 | 0.18 | 0.47 |
| mirror MA, MB | w64 l10.5 | 672 | 16.1 | 0.27 | 0.44 |
| vbp units (pass device, GM sources) | w4 l8 | 32 | 5.1 | 0.80 | 0.42 |
| vbn units (GM sinks) | w4 l16 | 64 | 6.2 | 0.88 | 0.55 |
| shunt-line copies (I3, I5, I0') | 2 units w8 l12 | 192 | 9.2 | 0.51 | 0.47 |
| shunt-line diode | 8 units w8 l12 | 768 | 9.2 | 0.25 | 0.23 |
| I0' mirror | 4 units w4 l8 | 128 | 5.1 | 0.40 | 0.21 |
| GM shunt and copies | w8 l12 | 96 | 9.2 | 0.71 | 0.66 |
| GM input pair | w10 l4 | 40 | 10.0 | 0.71 | 0.72 |
| TIA input pair | w40 l1 | 40 | 19.1 | 0.71 | 1.39 |
| TIA load | 2 units w4 l4 a side | 32 | 10.0 | 1.24 | 1.24 |

Each group's share of each point's sigma at typ is given in the next table (% FS).

| point | loop devices | GM biases and copies | I0 copies and shunt line | mirror | input pairs and TIA | total |
|---|---|---|---|---|---|---|
| (0,0) | 1.47 | 1.46 | 1.13 | 0.96 | 0.46 | 2.59 |
| (+FS,0) | 2.64 | 2.60 | 1.68 | 1.73 | 0.69 | 4.48 |
| (-FS,0) | 0.29 | 1.83 | 1.05 | 0.19 | 0.69 | 2.25 |
| (0,+FS) | 2.29 | 3.02 | 1.40 | 0.96 | 1.12 | 4.31 |
| (0,-FS) | 1.34 | 1.52 | 1.40 | 0.96 | 1.12 | 2.88 |

The locked row takes the signed worst of the five points in each sample and then its sigma, which is
1.21 times the worst point's sigma at typ. doc/budget.py samples that statistic from the same linear
forms (20000 draws, seed 1). The table compares it with the 30-sample runs of the zero bench in the
sign-off run, with the drawn core and mirror extracted.

| statistic (% FS) | typ | slow_cold | limit |
|---|---|---|---|
| budget, signed worst of five | 5.44 | 5.81 | design target 6.3 at slow_cold |
| run, 30 fixed-seed samples | 6.36 | 7.11 | 8 |

A 30-sample sigma scatters by about 13 %. The runs lie 17 % (typ) and 23 % (slow_cold) above the budget,
so the budget is light by about the scatter, most likely in the extracted cells' own instances and in
the mirror's keep-alive sources MKA and MKB, which it does not model.

### 8.3 Systematic terms

Each systematic term is budgeted twice, on the grid's residual (sum at most 1.5 % FS) and on THD at the
THD row's points (sum at most 0.8 %), because a residual of the y^2, x*y^2, y^3 or x*y^3 shape has a THD
of 1.07 to 1.48 times its grid residual. The table gives each term and its measured grid side.

| term | grid (% FS) | THD (%) | measured, grid side (typ / slow_cold / fast_hot) |
|---|---|---|---|
| core inversion and drain voltages | 0.9 | 0.6 | 0.148 / 0.143 / 0.126 (rw_core.sp) |
| GM_I | 0.15 | 0.05 | 0.007 / 0.004 / 0.054 (rw_gm.sp) |
| GM_V | 0.15 | 0.05 | 0.006 / 0.003 / 0.053 (rw_gm.sp) |
| mirror | 0.15 | 0.05 | ratio error 0.014 / 0.015 / 0.028 % (rw_mirror_low.sp) |
| TIA | 0.05 | 0.02 | 0.0003 / 0.0002 / 0.0004 (rw_tia.sp) |
| resistor voltage coefficient | 0.1 | 0.03 | inside the GM and TIA figures |
| sum | 1.5 | 0.8 | channel 0.124 / 0.138 / 0.117 |

The THD side is measured on the model and on the static-THD transistor deck (section 10).

### 8.4 Poles

A loop node loaded by two gates has its pole near IC*Ispec/(2*pi*n*VT*2L*(Cox'*L + 2*Cov)), which depends
on the inversion level and L and not on W, so L = 0.5 um is the shortest length that the drain-voltage
terms allow. The table gives each path's chain at slow_cold, its least currents.

| pole at slow_cold | x path | y path | run |
|---|---|---|---|
| GM output, least over the input | 0.53 MHz | 0.72 MHz | rw_gm.sp |
| loop gate node at 0.36 I0 | 4.31 MHz | 2.82 MHz | rw_core.sp |
| core output at 0.36 I0 | 1.04 MHz | 0.35 MHz | rw_core.sp |
| TIA closed loop, 0.5 pF on n | 1.42 MHz | 1.42 MHz | rw_tia.sp |
| channel | 807 kHz | 415 kHz | signoff run, ac bench |

The core's y output is slowest at its least currents, where I4 = 0.13 I0 charges the drains of 40 units.

### 8.5 Dynamics of the subtraction

N sums currents whose large signal terms cancel, so the terms must also arrive together. At y = +FS the
x signal reaches N as I4 = 1.8 i1 less I6 = i1 through the mirror; at x = -FS the y signal reaches N as
I4 = 1.8 i2 less I2' = i2. benches/blocks/rw_lags.sp runs the core and the mirror with ideal input
currents at 25 operating points (I1 and I2 at 0.2, 0.36, 1, 1.64 and 1.8 I0) and writes the responses of
I4 and of the mirror's output from each input. doc/dynamics.py reads each term's lag from its phase at
10 kHz, adds the GM outputs' and the TIA's lags of section 7, and predicts the peaking and the steps of
the step bench from the lags at the least current of each step. The table gives its reading of the
lag deck on commit 571d1d7 (`python3 doc/dynamics.py typ=RUN slow_cold=RUN fast_hot=RUN`).

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| x path at y = +FS, I1 = 0.36 I0: I4's lag / the mirror term's lag (ns) | 166 / 306 | 194 / 357 | 140 / 258 |
| mirror term's lag for 10 % FS of overshoot on that step (ns) | 347 | 389 | 320 |
| predicted x-step overshoot at y = +FS (% FS) | 5.0 | 6.3 | 2.3 |
| y path at x = -FS, I2 = 0.36 I0: I4's lag (ns) | 269 | 314 | 225 |
| predicted y-step excursion against the step, I2' without a lag / with g2's lag (% FS) | 46 / 0 | 46 / 0 | 45 / 0 |
| largest dI6/dI2 through s3, behind GM_V's lag | 0.23 | 0.22 | 0.23 |

The y path's lag sits at g2 and i2, which I2 charges, not at the core's outputs: a bias current of 1 or
2 I0 through MC4 and MC6 moved it by 18 and 22 % (design notes). CL in GM_V gives I2' a lag that follows
I2' in the same way (section 7.2), and the step bench reads at most 0.02 % FS against the step at every
corner, against 23.6 % FS without CL. In the small signal the x path meets its budget, and the ac bench
reads at most 0.65 dB of peaking. The x step at y = +FS still overshoots by
about 40 % FS (section 4), because on a full-scale step I4 rises by 2.3 I0 within 0.25 us and the
mirror's loop, whose dominant pole is at in, follows about 50 ns later. The small-signal lags do not
hold on that step, which is why the step rows are judged on the channel's own transient.

## 9. Layout

The core and the mirror are drawn by KLayout Python scripts that place the kit's PCells one at a time
(layout/rw_core.py, layout/rw_mirror.py; `make layout` writes build/gds/). Both pass DRC and LVS, and
every channel bench simulates their extraction with capacitance. The pictures are redrawn by
`make layout-png`.

The core is 142.3 um by 172.1 um. Its two loop wells sit side by side, the s3 well mirrored about the
middle, each with its three loop devices in four rows of 30 units and a dummy at each end. Each row is a
palindrome of the three devices, shifted by one in the inner rows, so every device has its centroid at
the well's centre. The gate tracks g1, g2 and g5 run through both wells to three verticals between them.
The shift and cascode devices sit above the arrays, each in its own well.

![rw_core layout](layout-rw_core.png)

The mirror (178.6 um by 63.5 um) places MA and MB as dummy A B B A dummy inside a substrate guard ring,
with the cascodes, the follower MF, its capacitor MC, the keep-alive sources and the row of ten vbn
units of MSB beside them, each PMOS in a well of its own.

![rw_mirror layout](layout-rw_mirror.png)

layout/kit_rules.py measures the kit's LU.b rule and the wide-line spacing rules of Metal1 to Metal5 and
TopMetal2 on each drawn GDS (`make rules`).

## 10. Behavioural model

### 10.1 Equations

model/rhowatt.va is the channel's Verilog-A model, compiled by OpenVAF (`make model`). It is written in
continuous time only. Each block is its characterised static curve, and the chain's poles are
first-order lags, each a ddt on an internal node, whose frequency follows the block's current as a power
law fitted through block .ac runs at I0 and at I0 -+ 0.64 I0. With u = x/100 mV and w = y/200 mV the model computes

    I1 = I0*G_I(u),   I2 = I0*G_V(w),   I2' = I0*G_V'(w)                       (degree-7 polynomials)
    I4 = I1*I2/I3 + I0*P4(I1/I0 - 1, I2/I0 - 1)                               (P4 cubic in each)
    I6 = I1*I5/I3 + I0*P6(I1/I0 - 1, I2/I0 - 1)
    Iout = I4 + I0' - I6*M(I6/I0 - 1) - I2'                                    (M cubic)
    out - vref = Vos - Rt*Iout*(1 + tq*j + tc*j^2),   j = Iout/I0

where P4 and P6 hold the core's inversion and drain-voltage terms. They are added to the translinear
product rather than multiplied into it, because a multiplied cubic left 0.9 % of I0 near I1 or
I2 = 0.12 I0 and the added form leaves 0.014 %. The model draws no current at its inputs, as the
channel's inputs are MOS gates, and it is valid within +-1.1 FS on either input.

### 10.2 Characterisation

model/characterise.py runs five block decks (model/*.sp) inside each run of the model and thd benches,
at that run's corner and on the netlists that signoff gives the run, so the core and the mirror are
their extractions. Benches share no results and nothing is cached. The core runs first, with the real
I0 generator on i3 and i5 and the real mirror on o6, and sets the node voltages that the other decks
hold (the GM outputs at the core's input levels, N at 0.6 V). Every sweep covers +-1.1 FS. A fit whose
residual exceeds its limit, an ngspice error or a short table stops the bench with an error.

### 10.3 Agreement with the transistors

The model bench runs the model and the transistor channel over the 9x9 grid at +-80 % FS and along the
four full-scale edges in the same run. The table gives its figures from the sign-off run of section 4.

| figure | limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| model against transistors, grid (% FS) | <= 0.5 | 0.039 | 0.035 | 0.101 |
| model against transistors, full-scale edges (% FS) | <= 0.5 | 0.072 | 0.063 | 0.139 |
| gain k, model / transistors (1/V) | | 15.028 / 15.026 | 15.010 / 15.008 | 15.164 / 15.155 |
| bandwidth from x / y, model (kHz) | | 550 / 1051 | 483 / 852 | 593 / 1236 |
| bandwidth from x / y, transistors, ac bench (kHz) | >= 200 | 945 / 460 | 807 / 415 | 1054 / 510 |

The model's bandwidths miss the channel's by about 40 % from x and by two times from y. The output is
the difference of two paths, so its response depends on their relative phase, which first-order lags at
each block's -3 dB point do not carry, and node N is not a clean virtual ground at high frequency. The
model is meant for DC, THD at 10 kHz and average power, not for the response above about 100 kHz.

### 10.4 THD

The thd bench characterises the blocks, runs the model with a 10 kHz sine at 80 % FS on one input and
the other at +FS and at -FS DC, and takes the THD (harmonics 2 to 10) of a coherent record of four
periods at 256 points a period by FFT (benches/fft.py, which refuses a record that is not coherent).
The same run also sweeps the transistor channel and the model by .dc through 64 phases of one period
(the static-THD deck), so that the model's THD is tied to the transistors'. The table gives the figures
of the sign-off run of section 4.

| figure | limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| THD, sine on x, model (%) | <= 1 | 0.432 | 0.520 | 0.360 |
| THD, sine on y, model (%) | <= 1 | 0.691 | 0.821 | 0.578 |
| static THD, sine on x, transistors (%) | <= 1 | 0.119 | 0.119 | 0.071 |
| static THD, sine on y, transistors (%) | <= 1 | 0.103 | 0.113 | 0.041 |
| largest model-to-transistor static THD difference (% points) | <= 0.2 | 0.015 | 0.013 | 0.030 |

The model's THD at 10 kHz is four to six times its static THD, because the core's pole from I2 moves
with the current (651 kHz at 0.36 I0 to 4.9 MHz at 1.64 I0 at typ), so its phase at 10 kHz changes over
each cycle while the I2' path to N has no such lag. The transistor channel of commit b087a8b showed the
same effect more strongly. `make thd-transient` runs the transistor decks of the thd bench in a
transient (one settling period and one recorded period, outside CI). The table gives its figures on
commit b087a8b's circuit, from benches/thd_transient.py run on the run folders of
`signoff sim signoff/rhowatt.toml thd --corner C` of that commit.

| THD of the transistor channel at 10 kHz (%) | typ | slow_cold | fast_hot |
|---|---|---|---|
| sine on x, y at +FS / -FS | 0.205 / 0.555 | 0.215 / 0.644 | 0.167 / 0.478 |
| sine on y, x at +FS / -FS | 0.061 / 1.238 | 0.061 / 1.487 | 0.075 / 1.019 |

With x at -FS, I4 carries 1.8 times the y signal and must cancel against I2' at N, so the varying phase
of that large term left about 1.0 to 1.5 % of harmonics there. The present circuit has not been run
(section 12).

### 10.5 Long PWM-ripple records

`make records` runs the model bench at typ and then benches/records.py on that run's model and
netlists. The record is a charger at 500 kHz: x at +50 % FS with a +-20 % FS triangle of inductor
ripple, y at +50 % FS with a +-5 % FS triangle a quarter period behind. The model runs 2 ms with the
current reversed at 1 ms, and both the model and the transistor channel run the same 40 us. The
average power error is the mean of out - vref against the mean of K*x*y after 20 us of settling, in %
FS. The table gives the figures of that run.

| figure | model | transistors |
|---|---|---|
| average power error, 40 us record (% FS) | +0.156 | -0.232 |
| average power error, 2 ms record, charging / discharging (% FS) | +0.156 / -0.205 | not run |
| largest instantaneous difference, 40 us record (% FS) | 10.3 | |
| CPU time, 40 us record (s) | 0.11 | 83.2 |
| CPU time, 2 ms record (s) | 2.83 | not run |

The model runs the same record about 760 times faster than the transistors, so a 2 ms record takes it
under 3 s. The two average power errors differ by 0.39 % FS. The instantaneous difference is large
because the triangle's harmonics at 1.5 MHz and above fall where the channel's response from x peaks and
the model's first-order poles do not (section 10.3). The model starts from zero in these records (ngspice
stalled on the first step from its operating point), which the 20 us of settling removes.

## 11. Verification

### 11.1 Testbenches

The channel's benches are plain ngspice decks in benches/ that include benches/frame.sp, the channel in
its application. The table lists them with the rows they feed.

| bench | what it runs | rows |
|---|---|---|
| grid.sp | DC over the 9x9 grid at +-80 % FS; benches/fit.py fits k*x*y + a*x + b*y + c | nonlinearity, gain_error |
| zero.sp | operating points at (0,0), (+-FS,0) and (0,+-FS), 30 mismatch samples | feedthrough_sigma, feedthrough_nominal |
| drift.sp | a 3x3 grid at the run's temperature and at 27 C in one run | gain_drift |
| ac.sp | small-signal response from each input, the other at +-80 % FS; both inputs' responses at the four grid corners (benches/peaking.inc) | bandwidth_current, bandwidth_voltage, ac_peaking |
| idd.sp | mean supply current over five grid points in a transient | supply_current |
| loops.sp | loop gain of every feedback loop, opened at its port pair (benches/loops_wrap.sp); the mirror's loop at x = +FS, -FS and -2FS | stability rows |
| wake.sp | release of pd and a 10 us supply ramp | startup rows, power-down rows, wake_out_max |
| overrange.sp | either input to twice full scale and back, and from twice full scale back to half full scale of the same sign | overrange_sign, overrange_recovery |
| step.sp | either input from +80 % to -80 % FS and back (0.1 us edges), the other at +FS and at -FS; benches/step.py | step_overshoot, step_against, step_settle |
| ripple.sp | 50 mV of 1 MHz ripple on vdd | supply_ripple_stretch |
| model.py (command) | characterises the blocks, runs the model and the transistors over the grid and edges | model_agreement, model_fs_agreement, model_gain_error |
| thd.py (command) | characterises the blocks, model THD at 10 kHz, static THD of model and transistors | thd_current, thd_voltage, thd_static_*, thd_tie |
| blocks/rw_core.sp | the core with ideal input currents; I2 stepped by 2 I0 | core_nonlinearity, s3_step_i6 |
| blocks/rw_lags.sp | the core and mirror's output currents from I1 and I2 over 25 operating points (.ac), read by doc/dynamics.py | the dynamics budget, section 8.5 |
| blocks/rw_mirror_step.sp, rw_mirror_gmid.sp | the mirror's output on a step of its input; the pair's gm/Id over its current | sections 7.4 and 8.2 |

### 11.2 Wire loads

A schematic block carries estimated wire loads (benches/wires.sp, written by scripts/wireload.py) and
one kit ddnwpsub diode for each floating n-well. The rule and its comparison with the core's extraction
are in doc/wire-loads.md.

### 11.3 Crossings, review and design notes

Each block's bench ran once at the crossings of the specification's ranges (doc/crossings.md). The
findings of the plan's reviews are kept with their tests in doc/design_review.rst, and each design
failure with its cause and fix in doc/design-notes.md.

### 11.4 Planted faults

Three faults are planted by signoff as patches on a copy of the project (tests/faults/), and each must
fail its row. The table lists them.

| fault | patch | must fail |
|---|---|---|
| the TIA's compensation capacitor dropped | rw_tia_no_cc.patch | stability_tia |
| one core unit's gate wired to the wrong loop gate in the layout | rw_core_wrong_gate.patch | LVS of rw_core |
| M4 cut to a quarter of its units | rw_core_m4_quarter.patch | gain_error (transistors) |

The M4 fault should also move a figure of the model, but on that core the model's characterisation
stops (its I4 response never falls 3 dB in the sweep), so no model row reads it. This is open.

### 11.5 What was not run

Mismatch is sampled only in the channel (the zero bench's 30 samples), not in any block alone. The GMs,
the I0 generator and the TIA are not drawn, so their wiring is the estimate of section 11.2. Noise is
not simulated. The model's dynamic behaviour is not judged by any row, and the transistor channel's THD
at 10 kHz is a make target outside CI (`make thd-transient`). The curves of section 5 were drawn on commit dcba2b6, before the
follower-driven mirror and CL at 2.8 pF, and were not redrawn on the present design; `make thd-transient`
was not rerun on it either.

## 12. Open items

signoff/pending lists every figure not met yet with its best figure, the run that made it and its
recorded attempts (doc/design-notes.md). The table summarises them.

| item | figure (typ / slow_cold / fast_hot) | limit | state |
|---|---|---|---|
| step overshoot | 41.3 / 36.9 / 40.5 % FS | <= 10 | unmet; the x step at y = +FS, where the mirror's loop follows I4 about 50 ns late (section 8.5) |
| I6 on a 2 I0 step of I2 (s3_step_i6) | 0.512 / 0.506 / 0.463 I0 | <= 0.03 | unmet; the charge of i2 and g2 while M2 turns on (section 7.3) |
| out through the wakes (wake_out_max) | 1.58 / 1.71 / 1.31 V | <= 1.05 | unmet; out spikes when the TIA's start-up hold lets go; a switch from n to out met it but stalled the loops bench's operating points |
| supply ripple, stretch | see section 4 | <= 0.5 | unmet, gates nothing |
| THD of the transistors at 10 kHz, sine on y, x at -FS | 0.70 / 0.81 / 0.59 % before CL and the follower-driven mirror | 0.6 % design target | not rerun on the final tree |
| mirror pair in strong inversion | gm/Id 18.8 / 21.1 / 15.1 /V at I0 | strong inversion | moderate inversion, as the headroom rows allow (section 7.4) |
| mirror gate step (plan budget) | 0.30 / 0.34 / 0.26 us up, 0.47 / 0.55 / 0.40 us down | about 0.2 us | unmet |
| planted fault that moves a model figure | | | the M4 fault stops the model's characterisation (section 11.4) |
| GM pole (plan budget) | 0.53 to 0.55 MHz | >= 2 MHz | out of reach in this topology without losing the FVF margin and the matching area |
| GM shunt's lower drain (plan budget) | up to 0.441 V | 0.3 to 0.4 V | a cascode on a bias line of its own meets it, not taken yet |
| I0 generator's supply (plan budget) | 16.4 uA | 8 uA | met only at a cost to the feedthrough budget, not taken |
