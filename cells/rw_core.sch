v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=i1}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=i2}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=i3}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=i5}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=o4}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=o6}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vbp}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vbpc}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vbnc}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=pd}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=pdb}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=s3g}
C {iopin.sym} -400 40 0 0 {name=p16 lab=s3}
T {s3: GM_V's complementary copy (I0 - i2) is pulled from here, so the shunt MN carries a constant 2 I0 and s3 holds still on a y step} -400 80 0 0 0.2 0.2 {}
T {s3g: the shunt MN's gate, joined to i3 (d3) by the level above; the s3 loop breaks here} -400 0 0 0 0.2 0.2 {}
T {============================================================
rw_core.sch: PMOS translinear core, two overlapping loops
============================================================} -400 -680 0 0 0.3 0.3 {}
T {vbpc, vbn, vbnc: not used in this cell; kept for the bias bus (contract ports).} -400 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=ML l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 280 -500 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 320 -530 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -500 0 0 {name=l16 lab=vdd}
T {ML 40u/1u: level shift, VSGL + VSG1 <= 1.7 V at slow_cold; vdd - s3 leaves PS its VSD (headroom budget)} 360 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -340 0 0 {name=M1[39:0] l=0.5u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=l17 lab=g1}
C {lab_pin.sym} 280 -340 0 0 {name=l18 lab=g1}
C {lab_pin.sym} 320 -370 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 320 -340 0 0 {name=l20 lab=s1}
T {M1 diode, I1 = I0 - i1. 40 units of 30u/0.5u: area for the loop mismatch (sigma/1.41 against 20 units) and IC0 halved; g1, g2 poles still 2.7-4.7 MHz (core bench); L for poles (R3)} 360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -220 0 0 {name=MS1 l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=l21 lab=i1}
C {lab_pin.sym} 280 -220 0 0 {name=l22 lab=i1}
C {lab_pin.sym} 320 -250 0 0 {name=l23 lab=g1}
C {lab_pin.sym} 320 -220 0 0 {name=l24 lab=g1}
T {MS1: shift 150u/0.5u, own well; alike the three cascodes: gate of the partner cascode = diode gate - VSGs(Ij), so each cascoded device copies its partner diode VSD} 360 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=M4[39:0] l=0.5u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 0 {name=l25 lab=c4}
C {lab_pin.sym} 280 -80 0 0 {name=l26 lab=g2}
C {lab_pin.sym} 320 -110 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 320 -80 0 0 {name=l28 lab=s1}
T {M4 out, I4 = I1*I2/I3} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 40 0 0 {name=MC4 l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l29 lab=o4}
C {lab_pin.sym} 280 40 0 0 {name=l30 lab=i2}
C {lab_pin.sym} 320 10 0 0 {name=l31 lab=c4}
C {lab_pin.sym} 320 40 0 0 {name=l32 lab=c4}
T {MC4: VSD4 = VSD2 since I4/I2 = I1/I3} 360 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 180 0 0 {name=M6[39:0] l=0.5u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l33 lab=c6}
C {lab_pin.sym} 280 180 0 0 {name=l34 lab=g5}
C {lab_pin.sym} 320 150 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 320 180 0 0 {name=l36 lab=s1}
T {M6 out, I6 = I1*I5/I3} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MC6 l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=o6}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=i5}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=c6}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=c6}
T {MC6: VSD6 = VSD5} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -340 0 0 {name=M3[39:0] l=0.5u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l41 lab=c3}
C {lab_pin.sym} 1180 -340 0 0 {name=l42 lab=g1}
C {lab_pin.sym} 1220 -370 0 0 {name=l43 lab=s3}
C {lab_pin.sym} 1220 -340 0 0 {name=l44 lab=s3}
T {M3, I3 = I0 (sink at d3 = port i3)} 1260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -220 0 0 {name=MC3 l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l45 lab=i3}
C {lab_pin.sym} 1180 -220 0 0 {name=l46 lab=i1}
C {lab_pin.sym} 1220 -250 0 0 {name=l47 lab=c3}
C {lab_pin.sym} 1220 -220 0 0 {name=l48 lab=c3}
T {MC3: VSD3 = VSD1 (gate on port i1)} 1260 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -80 0 0 {name=M2[39:0] l=0.5u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 0 {name=l49 lab=g2}
C {lab_pin.sym} 1180 -80 0 0 {name=l50 lab=g2}
C {lab_pin.sym} 1220 -110 0 0 {name=l51 lab=s3}
C {lab_pin.sym} 1220 -80 0 0 {name=l52 lab=s3}
T {M2 diode, I2 = I0 + i2} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 40 0 0 {name=MS2 l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=i2}
C {lab_pin.sym} 1180 40 0 0 {name=l54 lab=i2}
C {lab_pin.sym} 1220 10 0 0 {name=l55 lab=g2}
C {lab_pin.sym} 1220 40 0 0 {name=l56 lab=g2}
T {MS2} 1260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 180 0 0 {name=M5[39:0] l=0.5u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l57 lab=g5}
C {lab_pin.sym} 1180 180 0 0 {name=l58 lab=g5}
C {lab_pin.sym} 1220 150 0 0 {name=l59 lab=s3}
C {lab_pin.sym} 1220 180 0 0 {name=l60 lab=s3}
T {M5 diode, I5 = I0} 1260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MS5 l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l61 lab=i5}
C {lab_pin.sym} 1180 300 0 0 {name=l62 lab=i5}
C {lab_pin.sym} 1220 270 0 0 {name=l63 lab=g5}
C {lab_pin.sym} 1220 300 0 0 {name=l64 lab=g5}
T {MS5} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 460 0 0 {name=PS[5:0] l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l65 lab=s3}
C {lab_pin.sym} 280 460 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 320 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 460 0 0 {name=l68 lab=vdd}
T {PS: 6 vbp units feed s3 (6 I0 = I3 + I5 + I2 + (2 I0 - I2) from port s3 + shunt, so the shunt keeps 2 I0 whatever y)} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 620 0 0 {name=MN l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 590 0 0 {name=l69 lab=s3}
C {lab_pin.sym} 280 620 0 0 {name=l70 lab=s3g}
C {lab_pin.sym} 320 650 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 620 0 0 {name=l72 lab=vss}
T {MN 1u/6u: FVF shunt holds M3 at I3; long so VGS >= 0.8 V at its least current at fast_hot (R6) and its gm, the s3 loop's gain, stays low} 360 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 760 0 0 {name=CC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 300 730 0 0 {name=l73 lab=i3}
C {lab_pin.sym} 300 790 0 0 {name=l74 lab=cz}
T {CC 25ux25u MIM on d3: dominant pole of the s3 loop} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 880 0 0 {name=RZ w=1e-6 l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 850 0 0 {name=l202 lab=cz}
C {lab_pin.sym} 300 910 0 0 {name=l203 lab=vss}
T {RZ rhigh 1u/100u (about 150 k): zero of the s3 loop near 1 MHz; the loop has two integrators (d3 and s3, whose DC load is only gds: M2, M5 are diodes on current sinks) until g2 and g5 respond, so without it PM is 44 deg; with it 66-80 deg over the corners at 40 units a loop device (benches/blocks/rw_core.sp)} 340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1050 0 0 {name=MQ1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 0 {name=lq0s lab=vdd}
C {lab_pin.sym} 280 1050 0 0 {name=lq0g lab=pdb}
C {lab_pin.sym} 320 1080 0 0 {name=lq0d lab=g1}
C {lab_pin.sym} 320 1050 0 0 {name=lq0b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1050 0 0 {name=MQ2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1020 0 0 {name=lq1s lab=vdd}
C {lab_pin.sym} 580 1050 0 0 {name=lq1g lab=pdb}
C {lab_pin.sym} 620 1080 0 0 {name=lq1d lab=g2}
C {lab_pin.sym} 620 1050 0 0 {name=lq1b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1050 0 0 {name=MQ5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=lq2s lab=vdd}
C {lab_pin.sym} 880 1050 0 0 {name=lq2g lab=pdb}
C {lab_pin.sym} 920 1080 0 0 {name=lq2d lab=g5}
C {lab_pin.sym} 920 1050 0 0 {name=lq2b lab=vdd}
T {MQ1, MQ2, MQ5 0.5u/0.5u: power-down clamps, on when pdb is low; they pull the loop gates g1, g2, g5 to vdd so that no loop device (and through them ML) conducts in pd. Least size: off in use, their overlap adds under 1 fF to nodes of about 1 pF} 300 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1050 0 0 {name=MQ3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 0 {name=lq3d lab=i3}
C {lab_pin.sym} 1180 1050 0 0 {name=lq3g lab=pd}
C {lab_pin.sym} 1220 1080 0 0 {name=lq3s lab=vss}
C {lab_pin.sym} 1220 1050 0 0 {name=lq3b lab=vss}
T {MQ3 0.5u/0.5u: power-down clamp of d3 to vss (on when pd is high), so that the shunt MN is off: CC would otherwise hold d3 up and MN draw about 2 uA from s3 through the forward-biased well of M2 (wake bench, first try)} 1200 1110 0 0 0.2 0.2 {}
