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
C {iopin.sym} -300 -80 0 0 {name=p8 lab=vbnc}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=g}
C {iopin.sym} -300 0 0 0 {name=p10 lab=gd}
T {============================================================
rw_mirror.sch: NMOS subtraction mirror with a driven gate
============================================================} -300 -560 0 0 0.3 0.3 {}
T {g (MA and MB gates) and gd (their drive) are a port pair that the top level joins, so the loop can be opened.} -300 -480 0 0 0.2 0.2 {}
T {vbp, vbpc, vbn: the cell's own bias; they go to their rails in power-down, and every current here stops.} -300 -450 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MCA l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l9 lab=in}
C {lab_pin.sym} 2880 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 2920 130 0 0 {name=l11 lab=xa}
C {lab_pin.sym} 2920 100 0 0 {name=l12 lab=vss}
T {MCA 25u/1u: input cascode, gate on in; W/L 25 holds it in weak inversion,} 2960 90 0 0 0.2 0.2 {}
T {so xa stays at 0.32 to 0.33 V over the range} 2960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=MCB l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l13 lab=out}
C {lab_pin.sym} 80 320 0 0 {name=l14 lab=in}
C {lab_pin.sym} 120 350 0 0 {name=l15 lab=xb}
C {lab_pin.sym} 120 320 0 0 {name=l16 lab=vss}
T {MCB = MCA: xb follows xa, so VDS(MB) = VDS(MA)} 160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 320 0 0 {name=MP l=1u w=26u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1480 320 0 0 {name=l18 lab=r}
C {lab_pin.sym} 1520 350 0 0 {name=l19 lab=gd}
C {lab_pin.sym} 1520 320 0 0 {name=l20 lab=in}
T {MP 26u/1u (well on in): in sits one VSG above r, a PMOS VT against} 1560 310 0 0 0.2 0.2 {}
T {the cascodes' NMOS VT; its drain current drives gd} 1560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 320 0 0 {name=MS l=21u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 290 0 0 {name=l21 lab=gd}
C {lab_pin.sym} 2880 320 0 0 {name=l22 lab=gd}
C {lab_pin.sym} 2920 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2920 320 0 0 {name=l24 lab=vss}
T {MS 20u/21u: gd's diode; it carries 13 % of the mirror current; L twice the pair's} 2960 310 0 0 0.2 0.2 {}
T {halves the error of its VDS (g) against MB2's (out)} 2960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=MB2 l=21u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l25 lab=out}
C {lab_pin.sym} 80 540 0 0 {name=l26 lab=gd}
C {lab_pin.sym} 120 570 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 540 0 0 {name=l28 lab=vss}
T {MB2 = MS: returns MS's current to out} 160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 540 0 0 {name=MCC l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l29 lab=gd}
C {lab_pin.sym} 1480 540 0 0 {name=l30 lab=in}
C {lab_pin.sym} 1520 570 0 0 {name=l31 lab=gd}
C {lab_pin.sym} 1520 540 0 0 {name=l32 lab=gd}
T {MCC 10u/10u, accumulation (about 0.5 pF) from in to gd: carries fast input} 1560 530 0 0 0.2 0.2 {}
T {edges into gd, since MP's share alone would let in swing and couple through MCB} 1560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 540 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 510 0 0 {name=l33 lab=in}
C {lab_pin.sym} 2880 540 0 0 {name=l34 lab=in}
C {lab_pin.sym} 2920 570 0 0 {name=l35 lab=gd}
C {lab_pin.sym} 2920 540 0 0 {name=l36 lab=vss}
T {MD 2u/1u: clamp diode from in to gd, off in normal use (in - gd stays under its} 2960 530 0 0 0.2 0.2 {}
T {body-raised VT); it charges gd at once when I6 returns, so in cannot run away} 2960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 760 0 0 {name=MNF l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 80 760 0 0 {name=l38 lab=vbnc}
C {lab_pin.sym} 120 790 0 0 {name=l39 lab=r}
C {lab_pin.sym} 120 760 0 0 {name=l40 lab=vss}
T {MNF 5u/4u: follower on vbnc at 0.1 I0; r = vbnc - VGS, free of the NMOS VT} 160 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 760 0 0 {name=MSR l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l41 lab=r}
C {lab_pin.sym} 1480 760 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1520 790 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1520 760 0 0 {name=l44 lab=vss}
T {MSR 0.5u/20u: r's sink, 0.1 I0 from vbn} 1560 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 760 0 0 {name=MKA l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 730 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2880 760 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 2920 790 0 0 {name=l47 lab=ka}
C {lab_pin.sym} 2920 760 0 0 {name=l48 lab=vdd}
T {MKA 2u/8u: keep-alive, I0/2 from vbp into in, so MP, MS and the pair} 2960 750 0 0 0.2 0.2 {}
T {stay biased and fast when I6 is small or zero} 2960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 980 0 0 {name=MKAC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l49 lab=ka}
C {lab_pin.sym} 80 980 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 120 1010 0 0 {name=l51 lab=in}
C {lab_pin.sym} 120 980 0 0 {name=l52 lab=ka}
T {MKAC 2u/1u: its cascode on vbpc} 160 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 980 0 0 {name=MKB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 980 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1520 1010 0 0 {name=l55 lab=kb}
C {lab_pin.sym} 1520 980 0 0 {name=l56 lab=vdd}
T {MKB = MKA: the same I0/2 into out, so the sink at out carries I6 alone} 1560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 980 0 0 {name=MKBC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 950 0 0 {name=l57 lab=kb}
C {lab_pin.sym} 2880 980 0 0 {name=l58 lab=vbpc}
C {lab_pin.sym} 2920 1010 0 0 {name=l59 lab=out}
C {lab_pin.sym} 2920 980 0 0 {name=l60 lab=kb}
T {MKBC = MKAC: MKA and MKB see the same VDS} 2960 970 0 0 0.2 0.2 {}
