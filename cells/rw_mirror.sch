v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=in}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=vbp}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=vbpc}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vbn}
C {iopin.sym} -300 -80 0 0 {name=p8 lab=vc}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=g}
C {iopin.sym} -300 0 0 0 {name=p10 lab=gd}
T {============================================================
rw_mirror.sch: NMOS subtraction mirror with a driven gate
============================================================} -300 -560 0 0 0.3 0.3 {}
T {g (MA and MB gates) and gd (their drive) are a port pair that the top level joins, so the loop can be opened.} -300 -480 0 0 0.2 0.2 {}
T {vbp, vbpc, vbn: bias lines; they go to their rails in power-down, and every current here stops. vbnc drives nothing here.} -300 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MA l=10.5u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=xa}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=g}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {MA 64u/10.5u: 672 um2, the matching area; W/L 6.1 keeps VDSAT at 0.15 V} 160 90 0 0 0.2 0.2 {}
T {at 1.8 I0 fast_hot, so MB and MCB fit under out = 0.58 V} 160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MB l=10.5u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l5 lab=xb}
C {lab_pin.sym} 1480 100 0 0 {name=l6 lab=g}
C {lab_pin.sym} 1520 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l8 lab=vss}
T {MB = MA} 1560 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MCA l=2u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l9 lab=in}
C {lab_pin.sym} 2880 100 0 0 {name=l10 lab=vc}
C {lab_pin.sym} 2920 130 0 0 {name=l11 lab=xa}
C {lab_pin.sym} 2920 100 0 0 {name=l12 lab=vss}
T {MCA 50u/2u: input cascode on vc; W/L 25 keeps it in weak inversion (small VDSAT),} 2960 90 0 0 0.2 0.2 {}
T {L 2u holds xa - xb under 5 mV with in near 1.3 V and out at 0.58 V (ratio 0.024 % worst)} 2960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=MCB l=2u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l13 lab=out}
C {lab_pin.sym} 80 320 0 0 {name=l14 lab=vc}
C {lab_pin.sym} 120 350 0 0 {name=l15 lab=xb}
C {lab_pin.sym} 120 320 0 0 {name=l16 lab=vss}
T {MCB = MCA: xb follows xa, so VDS(MB) = VDS(MA)} 160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 320 0 0 {name=MF l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1480 320 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1520 350 0 0 {name=l19 lab=gd}
C {lab_pin.sym} 1520 320 0 0 {name=l20 lab=vss}
T {MF 40u/1u: follower from in to the pair's gate; W/L 40 keeps it in weak inversion at 10 I0,} 1560 310 0 0 0.2 0.2 {}
T {so its gm puts the 6 pF gate's pole near twice the loop's 3 MHz crossing} 1560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 320 0 0 {name=MSB l=16u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 290 0 0 {name=l21 lab=gd}
C {lab_pin.sym} 2880 320 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2920 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2920 320 0 0 {name=l24 lab=vss}
T {MSB 40u/16u, ten fingers of the vbn unit (4u/16u): 10 I0 for MF, so that} 2960 310 0 0 0.2 0.2 {}
T {the gate falls at 1.5 V/us on a falling step} 2960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=MC l=14u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 80 540 0 0 {name=l26 lab=in}
C {lab_pin.sym} 120 570 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 540 0 0 {name=l28 lab=vss}
T {MC 20u/14u: inversion capacitor on in (in sits at 1.1 V or more), about 1.2 pF;} 160 530 0 0 0.2 0.2 {}
T {it sets the loop's dominant pole, 56 deg or more at 2 I0 in the block loop bench} 160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 540 0 0 {name=MKA l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 540 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1520 570 0 0 {name=l31 lab=ka}
C {lab_pin.sym} 1520 540 0 0 {name=l32 lab=vdd}
T {MKA 2u/8u: keep-alive, I0/2 from vbp into in, so the pair and MF's loop} 1560 530 0 0 0.2 0.2 {}
T {stay biased and fast when I6 is small or zero} 1560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 540 0 0 {name=MKAC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 510 0 0 {name=l33 lab=ka}
C {lab_pin.sym} 2880 540 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 2920 570 0 0 {name=l35 lab=in}
C {lab_pin.sym} 2920 540 0 0 {name=l36 lab=ka}
T {MKAC 2u/1u: its cascode on vbpc} 2960 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=MKB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 80 760 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 120 790 0 0 {name=l39 lab=kb}
C {lab_pin.sym} 120 760 0 0 {name=l40 lab=vdd}
T {MKB = MKA: the same I0/2 into out, so the sink at out carries I6 alone} 160 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 760 0 0 {name=MKBC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l41 lab=kb}
C {lab_pin.sym} 1480 760 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1520 790 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1520 760 0 0 {name=l44 lab=kb}
T {MKBC = MKAC: MKA and MKB see the same VDS} 1560 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 980 0 0 {name=MQ l=2.1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l100 lab=vc}
C {lab_pin.sym} 1480 980 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1520 1010 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1520 980 0 0 {name=l103 lab=vc}
T {MQ 1u/2.1u, gate and drain on vss: vc is one VSG at I0/2, a PMOS VT against} 1560 970 0 0 0.2 0.2 {}
T {the cascodes' NMOS VT; L 2.1u leaves MB and MCB 108 mV or more at every corner} 1560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 980 0 0 {name=MKQ l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 950 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2880 980 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 2920 1010 0 0 {name=l106 lab=vc}
C {lab_pin.sym} 2920 980 0 0 {name=l107 lab=vdd}
T {MKQ 2u/8u: I0/2 from vbp into vc} 2960 970 0 0 0.2 0.2 {}
