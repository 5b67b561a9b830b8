v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=g}
C {iopin.sym} -300 0 0 0 {name=p6 lab=gd}
T {============================================================
rw_mirror.sch: regulated NMOS subtraction mirror
============================================================} -300 -400 0 0 0.3 0.3 {}
T {g (MA and MB gates) and gd (their drive) are a port pair that the top level joins, so the loop can be opened.} -300 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MA l=10.5u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=xa}
C {lab_pin.sym} 80 60 0 0 {name=l6 lab=g}
C {lab_pin.sym} 120 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 60 0 0 {name=l8 lab=vss}
T {MA 64u/10.5u: 672 um2, the matching area; W/L 6.1 keeps VDSAT at 0.15 V} 160 50 0 0 0.2 0.2 {}
T {at 1.8 I0 fast_hot, so MB and MCB fit under out = 0.58 V} 160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MB l=10.5u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 680 60 0 0 {name=l10 lab=g}
C {lab_pin.sym} 720 90 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 60 0 0 {name=l12 lab=vss}
T {MB = MA} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MCA l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l13 lab=in}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=in}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=xa}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=vss}
T {MCA 25u/1u: input cascode with its gate on in, VDS = VGS; W/L 25 holds it in weak} 160 -110 0 0 0.2 0.2 {}
T {inversion to 1.8 I0, so xa moves about 60 mV over the range} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MCB l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l17 lab=out}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=in}
C {lab_pin.sym} 720 -70 0 0 {name=l19 lab=xb}
C {lab_pin.sym} 720 -100 0 0 {name=l20 lab=vss}
T {MCB = MCA: xb follows xa, so VDS(MB) = VDS(MA)} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MP l=1u w=26u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l21 lab=gd}
C {lab_pin.sym} 1280 -100 0 0 {name=l22 lab=r}
C {lab_pin.sym} 1320 -130 0 0 {name=l23 lab=in}
C {lab_pin.sym} 1320 -100 0 0 {name=l24 lab=in}
T {MP 26u/1u (well on in): in sits one VSG above r; a PMOS VT against the cascode's NMOS VT} 1360 -110 0 0 0.2 0.2 {}
T {puts xa at 0.26 to 0.35 V at every corner and in at most 1.05 V} 1360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 60 0 0 {name=MS l=10.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l25 lab=gd}
C {lab_pin.sym} 1280 60 0 0 {name=l26 lab=gd}
C {lab_pin.sym} 1320 90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1320 60 0 0 {name=l28 lab=vss}
T {MS 10u/10.5u: g's diode; it carries MP's current (13 % of I6), whose gm charges g} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 60 0 0 {name=MB2 l=10.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1880 60 0 0 {name=l30 lab=gd}
C {lab_pin.sym} 1920 90 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1920 60 0 0 {name=l32 lab=vss}
T {MB2 = MS: returns MS's current to out, whose level is near g's, so the two VDS differ little} 1960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 260 0 0 {name=MNF l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l33 lab=in}
C {lab_pin.sym} 1280 260 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 1320 290 0 0 {name=l35 lab=r}
C {lab_pin.sym} 1320 260 0 0 {name=l36 lab=vss}
T {MNF 0.5u/4u: follower on vbnc; r = vbnc - VGS is MP's gate, free of the NMOS VT} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 260 0 0 {name=MSR l=10.5u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l37 lab=r}
C {lab_pin.sym} 1880 260 0 0 {name=l38 lab=gd}
C {lab_pin.sym} 1920 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1920 260 0 0 {name=l40 lab=vss}
T {MSR 1.6u/10.5u: r's sink, a copy of g (2 % of I6)} 1960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 260 0 0 {name=MB3 l=10.5u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 230 0 0 {name=l41 lab=out}
C {lab_pin.sym} 2480 260 0 0 {name=l42 lab=gd}
C {lab_pin.sym} 2520 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2520 260 0 0 {name=l44 lab=vss}
T {MB3 = MSR: returns MSR's current to out} 2560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=MCC l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 0 {name=l45 lab=gd}
C {lab_pin.sym} 1880 -100 0 0 {name=l46 lab=in}
C {lab_pin.sym} 1920 -130 0 0 {name=l47 lab=gd}
C {lab_pin.sym} 1920 -100 0 0 {name=l48 lab=gd}
T {MCC 10u/10u, accumulation (0.2 pF) from in to g: carries fast input edges into g,} 1960 -110 0 0 0.2 0.2 {}
T {since MP's small current alone would let in swing and couple through MCB} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l49 lab=in}
C {lab_pin.sym} 2480 -100 0 0 {name=l50 lab=in}
C {lab_pin.sym} 2520 -70 0 0 {name=l51 lab=gd}
C {lab_pin.sym} 2520 -100 0 0 {name=l52 lab=vss}
T {MD 2u/1u: clamp diode from in to g, off in normal use (in - g stays under its body-raised VT).} 2560 -110 0 0 0.2 0.2 {}
T {When I6 returns from near zero it charges g at once, so in cannot run away above g and ring.} 2560 -90 0 0 0.2 0.2 {}
