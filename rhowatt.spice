* rhowatt: four-quadrant subthreshold MOS translinear power-sense multiplier (top level, hand-written).
* Pins: vdd vss isp isn vsp vsn vref out pd (pd high = powered down).
* out = vref + K*x*y, x = isp - isn, y = vsp - vsn, K = R0*Rf/(R1*R2*vref) = 15.04 1/V.
* Node N (n) collects Iout = I4 + I0' - I6 - I2' = -i1*i2/I0 (rhowatt architecture, Function and scaling);
* the TIA holds it at vref and gives out = vref - Rf*Iout. Block ports: doc/interfaces.md.
* Each feedback loop leaves its cell as a pair of ports that this level joins into one net (I0 loop: vo and
* vbp; FVF loops: da/ga, db/gb; s3 loop: i3 and s3g; TIA: lbd and out; mirror: gd and g); the loops bench
* splits them.
.subckt rhowatt vdd vss isp isn vsp vsn vref out pd
* I0 generator: I0 = vref/R0; I3, I5 sinks into the core; I0' sourced into N; bias lines; pd buffer.
xi0 vdd vss vref pd pdb i3 i5 n vbp vbpc vbn vbnc vbp rw_i0gen
* GM_I, R1 = 125 k: I1 = I0 - i1 is the copy of the isp-side shunt (review R1); other outputs to vdd.
xgmi vdd vss isp isn i1 vdd vdd vbp vbpc vbn vbnc gia gia gib gib rw_gm lr=84.45u
* GM_V, R2 = 250 k: I2 = I0 + i2 and I2' = I0 + i2 both copy the vsn-side shunt (review R1); I2' sinks from N.
xgmv vdd vss vsp vsn vdd i2 n vbp vbpc vbn vbnc gva gva gvb gvb rw_gm lr=169.0u
* Translinear core: I4 = I1*I2/I3 into N, I6 = I1*I5/I3 into the mirror.
xcore vdd vss i1 i2 i3 i5 n o6 vbp vbpc vbn vbnc pd pdb i3 rw_core
* Mirror: sinks I6 from N.
xmir vss o6 n vbnc mg mg rw_mirror
* Transimpedance output stage: Rf = 470 k from N to out, (+) input on vref; out pulled to vss in pd.
xtia vdd vss n vref out vbp vbpc vbn vbnc pd pdb out rw_tia
.ends rhowatt
