v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rw_i0gen.sch: I0 generator, bias lines, start-up and pd buffer
============================================================} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=pd}
C {opin.sym} 0 -140 0 0 {name=p5 lab=pdb}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=i3}
C {iopin.sym} 0 -60 0 0 {name=p7 lab=i5}
C {iopin.sym} 0 -20 0 0 {name=p8 lab=i0p}
C {opin.sym} 0 20 0 0 {name=p9 lab=vbp}
C {opin.sym} 0 60 0 0 {name=p10 lab=vbpc}
C {opin.sym} 0 100 0 0 {name=p11 lab=vbn}
C {opin.sym} 0 140 0 0 {name=p12 lab=vbnc}
C {iopin.sym} 0 180 0 0 {name=p13 lab=vo}
C {opin.sym} 0 240 0 0 {name=p14 lab=live}
T {vo: the OTA output, joined to vbp by the level above; the I0 loop breaks here} 0 200 0 0 0.18 0.18 {}
T {pd buffer: pdb = not pd (port), pdi = not pdb (internal, buffered pd)} 260 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=Mpi1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: pd <= 0.5 uA at fast_hot} 350 -258 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=pdb}
C {lab_pin.sym} 280 -260 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 320 -290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -260 0 1 {name=l16 lab=vdd}
T {inverter; small, CMOS level} 350 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 0 {name=Mni1 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter NMOS 0.5/0.5: small CMOS gate, no static current; budget: pd <= 0.5 uA} 350 -180 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 -190 0 1 {name=l17 lab=pdb}
C {lab_pin.sym} 280 -160 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 320 -130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -20 0 0 {name=Mpi2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: pd <= 0.5 uA at fast_hot} 350 -18 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 10 0 1 {name=l21 lab=pdi}
C {lab_pin.sym} 280 -20 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 320 -50 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 -20 0 1 {name=l24 lab=vdd}
T {second inverter: pdi = buffered pd} 350 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=Mni2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter NMOS 0.5/0.5, as Mni1; budget: pd <= 0.5 uA} 350 60 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 50 0 1 {name=l25 lab=pdi}
C {lab_pin.sym} 280 80 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 320 110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l28 lab=vss}
T {I0 branch: pass unit + cascode drive vref across R0} 710 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -260 0 0 {name=Mp0 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: I0 = vref/R0 (Function and scaling); I0 copies 2.5% FS} 800 -258 0 0 0.18 0.18 {}
C {lab_pin.sym} 770 -230 0 1 {name=l29 lab=pa0}
C {lab_pin.sym} 730 -260 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 770 -290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 770 -260 0 1 {name=l32 lab=vdd}
T {pass device = contract PMOS unit 4/8: vbp is its gate, so each vbp unit carries I0} 800 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -160 0 0 {name=Mc0 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: I0 copies 2.5% FS (all unit VSDs equal)} 800 -158 0 0 0.18 0.18 {}
C {lab_pin.sym} 770 -130 0 1 {name=l33 lab=r}
C {lab_pin.sym} 730 -160 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 770 -190 0 1 {name=l35 lab=pa0}
C {lab_pin.sym} 770 -160 0 1 {name=l36 lab=pa0}
T {cascode unit 2/1 on vbpc: pass VSD = 0.55 V, same as every copy} 800 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 770 -40 0 0 {name=R0 w=1e-6 l=405.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {budget: I0 = vref/R0 = 1 uA (Function and scaling)} 800 -30 0 0 0.18 0.18 {}
C {lab_pin.sym} 770 -70 0 1 {name=l37 lab=r}
C {lab_pin.sym} 770 -10 0 1 {name=l38 lab=vss}
T {R0 = 600k rhigh w=1u; l tuned at typ for I0 = 1.000 uA} 800 -50 0 0 0.18 0.18 {}
T {OTA (symmetrical, self-biased from I0): out vo, joined to vbp by the level above; + input r, - input vref} 1360 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -260 0 0 {name=Mt w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: I0GEN supply 8 uA; I0 loop >= 60 deg} 1450 -258 0 0 0.18 0.18 {}
C {lab_pin.sym} 1420 -230 0 1 {name=l41 lab=tl}
C {lab_pin.sym} 1380 -260 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1420 -290 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 -260 0 1 {name=l44 lab=vdd}
T {tail: one PMOS unit on vbp = I0 (self-biased, needs start-up)} 1450 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -140 0 0 {name=M1 w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: I0 loop >= 60 deg} 1350 -138 0 0 0.18 0.18 {}
C {lab_pin.sym} 1320 -110 0 1 {name=l45 lab=a}
C {lab_pin.sym} 1280 -140 0 0 {name=l46 lab=vref}
C {lab_pin.sym} 1320 -170 0 1 {name=l47 lab=tl}
C {lab_pin.sym} 1320 -140 0 1 {name=l48 lab=tl}
T {input pair 1/20, strong inversion: gm 1.3 uS at I0/2 sets loop fu near 160-190 kHz with Cc; sigma(Vos) ~1.4 mV = 0.2% of I0} 1350 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -140 0 0 {name=M2 w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2 = M1 (1/20 pair): its Vos is an I0 (gain) error; budget: I0 loop >= 60 deg} 1600 -110 0 0 0.18 0.18 {}
C {lab_pin.sym} 1570 -110 0 1 {name=l49 lab=b}
C {lab_pin.sym} 1530 -140 0 0 {name=l50 lab=r}
C {lab_pin.sym} 1570 -170 0 1 {name=l51 lab=tl}
C {lab_pin.sym} 1570 -140 0 1 {name=l52 lab=tl}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=Ma w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: I0GEN supply 8 uA} 1350 2 0 0 0.18 0.18 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=a}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=a}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=vss}
T {NMOS 1/4 diodes at I0/2} 1350 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 0 0 0 {name=Mb w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mb = Ma, 1/4 diode at I0/2; budget: I0GEN supply 8 uA (OTA 2 I0)} 1600 -20 0 0 0.18 0.18 {}
C {lab_pin.sym} 1570 -30 0 1 {name=l57 lab=b}
C {lab_pin.sym} 1530 0 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1570 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1570 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=Mc w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: I0GEN supply 8 uA} 1350 142 0 0 0.18 0.18 {}
C {lab_pin.sym} 1320 110 0 1 {name=l61 lab=dd}
C {lab_pin.sym} 1280 140 0 0 {name=l62 lab=a}
C {lab_pin.sym} 1320 170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 140 0 1 {name=l64 lab=vss}
T {1:1 mirrors (current gain 1)} 1350 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 140 0 0 {name=Mf w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Mf = Mc, 1/4 at I0/2: balanced output; budget: I0GEN supply 8 uA} 1600 120 0 0 0.18 0.18 {}
C {lab_pin.sym} 1570 110 0 1 {name=l65 lab=vo}
C {lab_pin.sym} 1530 140 0 0 {name=l66 lab=b}
C {lab_pin.sym} 1570 170 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1570 140 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 280 0 0 {name=Md w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: I0 loop} 1350 282 0 0 0.18 0.18 {}
C {lab_pin.sym} 1320 310 0 1 {name=l69 lab=dd}
C {lab_pin.sym} 1280 280 0 0 {name=l70 lab=dd}
C {lab_pin.sym} 1320 250 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 280 0 1 {name=l72 lab=vdd}
T {PMOS 2/4 mirror to the output; vo near vbp} 1350 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 280 0 0 {name=Me w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Me = Md, 2/4 (unit size): vo sits at vbp, small offset; budget: I0 loop} 1600 260 0 0 0.18 0.18 {}
C {lab_pin.sym} 1570 310 0 1 {name=l73 lab=vo}
C {lab_pin.sym} 1530 280 0 0 {name=l74 lab=dd}
C {lab_pin.sym} 1570 250 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1570 280 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1820 60 0 0 {name=Cc w=36.5e-6 l=36.5e-6 model=cap_cmim spiceprefix=X m=1}
T {budget: Stability, I0GEN loop 60 deg by design} 1850 70 0 0 0.18 0.18 {}
C {lab_pin.sym} 1820 30 0 1 {name=l79 lab=vbp}
C {lab_pin.sym} 1820 90 0 1 {name=l80 lab=vdd}
T {Cc 2 pF MIM (36.5 um square) vbp to vdd: dominant pole, PM 85-87 deg; vdd-referred so vbp follows supply} 1850 50 0 0 0.18 0.18 {}
T {Bias branches (each carries I0)} 2260 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -260 0 0 {name=Mp1 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: I0 copies 2.5% FS (vbn line)} 2350 -258 0 0 0.18 0.18 {}
C {lab_pin.sym} 2320 -230 0 1 {name=l81 lab=pb1}
C {lab_pin.sym} 2280 -260 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 2320 -290 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2320 -260 0 1 {name=l84 lab=vdd}
T {vbn: PMOS unit + cascode, I0 at the pass device's VSD} 2350 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -160 0 0 {name=Mc1 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {vbpc unit 2/1: Mp1 at the pass VSD; budget: I0 copies 2.5% FS} 2350 -180 0 0 0.18 0.18 {}
C {lab_pin.sym} 2320 -130 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 2280 -160 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 2320 -190 0 1 {name=l87 lab=pb1}
C {lab_pin.sym} 2320 -160 0 1 {name=l88 lab=pb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -40 0 0 {name=Mnc1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: [R5] lower drains 0.3-0.4 V} 2350 -38 0 0 0.18 0.18 {}
C {lab_pin.sym} 2320 -70 0 1 {name=l89 lab=vbn}
C {lab_pin.sym} 2280 -40 0 0 {name=l90 lab=vbnc}
C {lab_pin.sym} 2320 -10 0 1 {name=l91 lab=ln1}
C {lab_pin.sym} 2320 -40 0 1 {name=l92 lab=vss}
T {wide-swing diode: cascode 1/1 on vbnc, lower drain at 0.32 V like every copy} 2350 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 60 0 0 {name=Mn1 w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: I0 copies 2.5% FS} 2350 62 0 0 0.18 0.18 {}
C {lab_pin.sym} 2320 30 0 1 {name=l93 lab=ln1}
C {lab_pin.sym} 2280 60 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 2320 90 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2320 60 0 1 {name=l96 lab=vss}
T {NMOS unit 4/16: the vbn line's unit} 2350 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 -260 0 0 {name=Mp2 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: [R5] vbnc level} 2800 -258 0 0 0.18 0.18 {}
C {lab_pin.sym} 2770 -230 0 1 {name=l97 lab=vbnc}
C {lab_pin.sym} 2730 -260 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 2770 -290 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2770 -260 0 1 {name=l100 lab=vdd}
T {vbnc: PMOS unit, not cascoded (vbnc does not wait for vbpc)} 2800 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -140 0 0 {name=Mnc2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: [R5] lower drains 0.3-0.4 V} 2800 -138 0 0 0.18 0.18 {}
C {lab_pin.sym} 2770 -170 0 1 {name=l101 lab=vbnc}
C {lab_pin.sym} 2730 -140 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 2770 -110 0 1 {name=l103 lab=qc}
C {lab_pin.sym} 2770 -140 0 1 {name=l104 lab=vss}
T {cascode-size diode 1/1: vbnc = V(qc) + VGS of a cascode at I0} 2800 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2770 -20 0 0 {name=Rc w=1e-6 l=216.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {budget: [R5] 0.32 V by resistor ratio} 2800 -10 0 0 0.18 0.18 {}
C {lab_pin.sym} 2770 -50 0 1 {name=l105 lab=qc}
C {lab_pin.sym} 2770 10 0 1 {name=l106 lab=vss}
T {Rc = 320k (0.533 R0): V(qc) = I0 Rc = 0.32 V at every corner, so the N-side cascodes keep 100 mV} 2800 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3220 -260 0 0 {name=Rp w=1e-6 l=371.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {budget: PMOS units out of triode (headroom)} 3250 -250 0 0 0.18 0.18 {}
C {lab_pin.sym} 3220 -290 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3220 -230 0 1 {name=l108 lab=pap}
T {Rp = 550k (0.917 R0): I0 Rp = 0.55 V = a unit source's VSD (Vdsat 0.27-0.35 V)} 3250 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -140 0 0 {name=Mpc3 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: PMOS units out of triode (headroom)} 3250 -138 0 0 0.18 0.18 {}
C {lab_pin.sym} 3220 -110 0 1 {name=l109 lab=vbpc}
C {lab_pin.sym} 3180 -140 0 0 {name=l110 lab=vbpc}
C {lab_pin.sym} 3220 -170 0 1 {name=l111 lab=pap}
C {lab_pin.sym} 3220 -140 0 1 {name=l112 lab=pap}
T {cascode-size diode 2/1: vbpc = vdd - 0.55 V - VSG of a cascode at I0} 3250 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -20 0 0 {name=Mnc3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: vbpc branch I0} 3250 -18 0 0 0.18 0.18 {}
C {lab_pin.sym} 3220 -50 0 1 {name=l113 lab=vbpc}
C {lab_pin.sym} 3180 -20 0 0 {name=l114 lab=vbnc}
C {lab_pin.sym} 3220 10 0 1 {name=l115 lab=ln3}
C {lab_pin.sym} 3220 -20 0 1 {name=l116 lab=vss}
T {unit sink + cascode: I0} 3250 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 80 0 0 {name=Mn3 w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vbn unit 4/16: sinks the vbpc branch I0; budget: PMOS units out of triode} 3250 60 0 0 0.18 0.18 {}
C {lab_pin.sym} 3220 50 0 1 {name=l117 lab=ln3}
C {lab_pin.sym} 3180 80 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 3220 110 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3220 80 0 1 {name=l120 lab=vss}
T {Start-up [R7]: armed only while pdb is high; injects while the vbn copy is dead; sd = 0 V hard once I0 flows} 4260 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -260 0 0 {name=Mlk w=0.45u l=150u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: start-up armed by pdb only [R7]} 4350 -258 0 0 0.18 0.18 {}
C {lab_pin.sym} 4320 -230 0 1 {name=l145 lab=x}
C {lab_pin.sym} 4280 -260 0 0 {name=l146 lab=pdi}
C {lab_pin.sym} 4320 -290 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 4320 -260 0 1 {name=l148 lab=vdd}
T {leaker 0.45/150, gate pdi: ~0.25 uA pull-up on x (< 0.35 I0 at slow_cold); off in pd} 4350 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -140 0 0 {name=Mnc7 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: start-up [R7]} 4350 -138 0 0 0.18 0.18 {}
C {lab_pin.sym} 4320 -170 0 1 {name=l149 lab=x}
C {lab_pin.sym} 4280 -140 0 0 {name=l150 lab=vbnc}
C {lab_pin.sym} 4320 -110 0 1 {name=l151 lab=ln7}
C {lab_pin.sym} 4320 -140 0 1 {name=l152 lab=vss}
T {detector: unit sink copy of I0, alive only when vbp, vbpc, vbn, vbnc are} 4350 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -40 0 0 {name=Mn7 w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vbn unit 4/16: detector sink, I0 > leaker; budget: start-up off once I0 flows [R7]} 4350 -60 0 0 0.18 0.18 {}
C {lab_pin.sym} 4320 -70 0 1 {name=l153 lab=ln7}
C {lab_pin.sym} 4280 -40 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 4320 -10 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 4320 -40 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -40 0 0 {name=Mx0 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: start-up clamped in pd [R7]} 4650 -38 0 0 0.18 0.18 {}
C {lab_pin.sym} 4620 -70 0 1 {name=l157 lab=x}
C {lab_pin.sym} 4580 -40 0 0 {name=l158 lab=pdi}
C {lab_pin.sym} 4620 -10 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 4620 -40 0 1 {name=l160 lab=vss}
T {clamps x low in pd} 4650 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 100 0 0 {name=Mi1p w=0.45u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: start-up [R7]} 4350 102 0 0 0.18 0.18 {}
C {lab_pin.sym} 4320 130 0 1 {name=l161 lab=live}
C {lab_pin.sym} 4280 100 0 0 {name=l162 lab=x}
C {lab_pin.sym} 4320 70 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 4320 100 0 1 {name=l164 lab=vdd}
T {x -> live -> sd: two small inverters, no static current; live (port) is low while the start-up injects and high once I0 flows and in pd} 4350 80 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 200 0 0 {name=Mi1n w=0.45u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter NMOS 0.45/1: small, L 1u limits crowbar; budget: start-up [R7]} 4350 180 0 0 0.18 0.18 {}
C {lab_pin.sym} 4320 170 0 1 {name=l165 lab=live}
C {lab_pin.sym} 4280 200 0 0 {name=l166 lab=x}
C {lab_pin.sym} 4320 230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 4320 200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 100 0 0 {name=Mi2p w=0.45u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter PMOS 0.45/1, as Mi1p; budget: start-up [R7]} 4650 80 0 0 0.18 0.18 {}
C {lab_pin.sym} 4620 130 0 1 {name=l169 lab=sd}
C {lab_pin.sym} 4580 100 0 0 {name=l170 lab=live}
C {lab_pin.sym} 4620 70 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 4620 100 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 200 0 0 {name=Mi2n w=0.45u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter NMOS 0.45/1, as Mi1n; budget: start-up [R7]} 4650 180 0 0 0.18 0.18 {}
C {lab_pin.sym} 4620 170 0 1 {name=l173 lab=sd}
C {lab_pin.sym} 4580 200 0 0 {name=l174 lab=live}
C {lab_pin.sym} 4620 230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4620 200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 200 0 0 {name=Ms0 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: start-up clamped in pd [R7]} 4950 202 0 0 0.18 0.18 {}
C {lab_pin.sym} 4920 170 0 1 {name=l177 lab=sd}
C {lab_pin.sym} 4880 200 0 0 {name=l178 lab=pdi}
C {lab_pin.sym} 4920 230 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 4920 200 0 1 {name=l180 lab=vss}
T {clamps sd (injector gates) low in pd} 4950 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 340 0 0 {name=Ms1 w=0.45u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: residual <= 0.1% of I0 at fast_hot [R7]} 4350 342 0 0 0.18 0.18 {}
C {lab_pin.sym} 4320 310 0 1 {name=l181 lab=vbp}
C {lab_pin.sym} 4280 340 0 0 {name=l182 lab=sd}
C {lab_pin.sym} 4320 370 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 4320 340 0 1 {name=l184 lab=vss}
T {injectors 0.45/4 pull vbp and vbpc down while dead (peak ~10 uA); VGS = 0 once I0 flows} 4350 320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 340 0 0 {name=Ms2 w=0.45u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {injector 0.45/4 on vbpc, as Ms1; budget: residual <= 0.1% of I0 [R7]} 4650 365 0 0 0.18 0.18 {}
C {lab_pin.sym} 4620 310 0 1 {name=l185 lab=vbpc}
C {lab_pin.sym} 4580 340 0 0 {name=l186 lab=sd}
C {lab_pin.sym} 4620 370 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4620 340 0 1 {name=l188 lab=vss}
T {Power-down: vbp, vbpc to vdd; vbn, vbnc to vss} 5260 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -260 0 0 {name=Mq1 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: pd <= 0.5 uA at fast_hot} 5350 -258 0 0 0.18 0.18 {}
C {lab_pin.sym} 5320 -230 0 1 {name=l189 lab=vbp}
C {lab_pin.sym} 5280 -260 0 0 {name=l190 lab=pdb}
C {lab_pin.sym} 5320 -290 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 5320 -260 0 1 {name=l192 lab=vdd}
T {pd switches: small; the lines carry no current in pd} 5350 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -140 0 0 {name=Mq2 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pd switch 0.5/0.5 on vbpc: small; budget: pd <= 0.5 uA} 5350 -160 0 0 0.18 0.18 {}
C {lab_pin.sym} 5320 -110 0 1 {name=l193 lab=vbpc}
C {lab_pin.sym} 5280 -140 0 0 {name=l194 lab=pdb}
C {lab_pin.sym} 5320 -170 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 5320 -140 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -20 0 0 {name=Mq3 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pd switch 0.5/0.5 on vbn: small; budget: pd <= 0.5 uA} 5350 -40 0 0 0.18 0.18 {}
C {lab_pin.sym} 5320 -50 0 1 {name=l197 lab=vbn}
C {lab_pin.sym} 5280 -20 0 0 {name=l198 lab=pdi}
C {lab_pin.sym} 5320 10 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 5320 -20 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 100 0 0 {name=Mq4 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pd switch 0.5/0.5 on vbnc: small; budget: pd <= 0.5 uA} 5350 80 0 0 0.18 0.18 {}
C {lab_pin.sym} 5320 70 0 1 {name=l201 lab=vbnc}
C {lab_pin.sym} 5280 100 0 0 {name=l202 lab=pdi}
C {lab_pin.sym} 5320 130 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 5320 100 0 1 {name=l204 lab=vss}
T {Shunt line vbs: a replica of the GM bias (2 vbp units less one vbn unit per I0), so that I3, I5 and I0' carry the GMs' own bias error} 5960 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -260 0 0 {name=MRS[7:0] w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -290 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} 5980 -260 0 0 {name=l902 lab=vbp}
C {lab_pin.sym} 6020 -230 0 1 {name=l903 lab=prs}
C {lab_pin.sym} 6020 -260 0 1 {name=l904 lab=vdd}
T {replica source: 8 vbp units, 2 per I0 as a GM side} 6050 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -160 0 0 {name=MRSC[7:0] w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -190 0 1 {name=l905 lab=prs}
C {lab_pin.sym} 5980 -160 0 0 {name=l906 lab=vbpc}
C {lab_pin.sym} 6020 -130 0 1 {name=l907 lab=vbs}
C {lab_pin.sym} 6020 -160 0 1 {name=l908 lab=prs}
T {vbpc units, as the GM source cascodes} 6050 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 -40 0 0 {name=MRNC[3:0] w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -70 0 1 {name=l909 lab=vbs}
C {lab_pin.sym} 5980 -40 0 0 {name=l910 lab=vbnc}
C {lab_pin.sym} 6020 -10 0 1 {name=l911 lab=lrn}
C {lab_pin.sym} 6020 -40 0 1 {name=l912 lab=vss}
T {replica sink cascodes 4u/2u, the GM input sinks' own} 6050 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 60 0 0 {name=MRN[3:0] w=4u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 30 0 1 {name=l913 lab=lrn}
C {lab_pin.sym} 5980 60 0 0 {name=l914 lab=vbn}
C {lab_pin.sym} 6020 90 0 1 {name=l915 lab=vss}
C {lab_pin.sym} 6020 60 0 1 {name=l916 lab=vss}
T {replica sink: 4 vbn units, as a GM input sink} 6050 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 -40 0 0 {name=MRHC[3:0] w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -70 0 1 {name=l917 lab=vbs}
C {lab_pin.sym} 6580 -40 0 0 {name=l918 lab=vbnc}
C {lab_pin.sym} 6620 -10 0 1 {name=l919 lab=hr}
C {lab_pin.sym} 6620 -40 0 1 {name=l920 lab=vss}
T {shunt cascodes 2/1: lower drain as the copies} 6650 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 60 0 0 {name=MRH[7:0] w=8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 30 0 1 {name=l921 lab=hr}
C {lab_pin.sym} 6580 60 0 0 {name=l922 lab=vbs}
C {lab_pin.sym} 6620 90 0 1 {name=l923 lab=vss}
C {lab_pin.sym} 6620 60 0 1 {name=l924 lab=vss}
T {replica shunt diode: GM shunt units, 8 at I0/2 (4 I0)} 6650 40 0 0 0.18 0.18 {}
T {I3, I5 and I0' from the shunt line: two shunt units at I0/2 each, cascoded on vbnc} 6960 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -260 0 0 {name=MS3C w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -290 0 1 {name=l925 lab=i3}
C {lab_pin.sym} 6980 -260 0 0 {name=l926 lab=vbnc}
C {lab_pin.sym} 7020 -230 0 1 {name=l927 lab=ls3}
C {lab_pin.sym} 7020 -260 0 1 {name=l928 lab=vss}
T {I3 cascode; sink at d3 down to 0.6 V [R6]} 7050 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -160 0 0 {name=MS3A w=8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -190 0 1 {name=l929 lab=ls3}
C {lab_pin.sym} 6980 -160 0 0 {name=l930 lab=vbs}
C {lab_pin.sym} 7020 -130 0 1 {name=l931 lab=vss}
C {lab_pin.sym} 7020 -160 0 1 {name=l932 lab=vss}
T {I3 = I0: two shunt units MS3A, MS3B at I0/2, as MRH} 7050 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 -160 0 0 {name=MS3B w=8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -190 0 1 {name=l1901 lab=ls3}
C {lab_pin.sym} 7280 -160 0 0 {name=l1902 lab=vbs}
C {lab_pin.sym} 7320 -130 0 1 {name=l1903 lab=vss}
C {lab_pin.sym} 7320 -160 0 1 {name=l1904 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -40 0 0 {name=MS5C w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -70 0 1 {name=l933 lab=i5}
C {lab_pin.sym} 6980 -40 0 0 {name=l934 lab=vbnc}
C {lab_pin.sym} 7020 -10 0 1 {name=l935 lab=ls5}
C {lab_pin.sym} 7020 -40 0 1 {name=l936 lab=vss}
T {I5 cascode} 7050 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 60 0 0 {name=MS5A w=8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 30 0 1 {name=l937 lab=ls5}
C {lab_pin.sym} 6980 60 0 0 {name=l938 lab=vbs}
C {lab_pin.sym} 7020 90 0 1 {name=l939 lab=vss}
C {lab_pin.sym} 7020 60 0 1 {name=l940 lab=vss}
T {I5 = I0} 7050 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 60 0 0 {name=MS5B w=8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 30 0 1 {name=l1905 lab=ls5}
C {lab_pin.sym} 7280 60 0 0 {name=l1906 lab=vbs}
C {lab_pin.sym} 7320 90 0 1 {name=l1907 lab=vss}
C {lab_pin.sym} 7320 60 0 1 {name=l1908 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 180 0 0 {name=MS0C w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 150 0 1 {name=l941 lab=q0}
C {lab_pin.sym} 6980 180 0 0 {name=l942 lab=vbnc}
C {lab_pin.sym} 7020 210 0 1 {name=l943 lab=ls0}
C {lab_pin.sym} 7020 180 0 1 {name=l944 lab=vss}
T {I0 into the PMOS mirror for I0-prime} 7050 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 280 0 0 {name=MS0A w=8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 250 0 1 {name=l945 lab=ls0}
C {lab_pin.sym} 6980 280 0 0 {name=l946 lab=vbs}
C {lab_pin.sym} 7020 310 0 1 {name=l947 lab=vss}
C {lab_pin.sym} 7020 280 0 1 {name=l948 lab=vss}
T {I0 from the shunt line} 7050 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 280 0 0 {name=MS0B w=8u l=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 250 0 1 {name=l1909 lab=ls0}
C {lab_pin.sym} 7280 280 0 0 {name=l1910 lab=vbs}
C {lab_pin.sym} 7320 310 0 1 {name=l1911 lab=vss}
C {lab_pin.sym} 7320 280 0 1 {name=l1912 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 -260 0 0 {name=MPD[3:0] w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 -290 0 1 {name=l949 lab=vdd}
C {lab_pin.sym} 7580 -260 0 0 {name=l950 lab=q0}
C {lab_pin.sym} 7620 -230 0 1 {name=l951 lab=pd0}
C {lab_pin.sym} 7620 -260 0 1 {name=l952 lab=vdd}
T {PMOS diode, 4 units at I0/4: area for matching MPO} 7650 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 -160 0 0 {name=MPDC w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 -190 0 1 {name=l953 lab=pd0}
C {lab_pin.sym} 7580 -160 0 0 {name=l954 lab=vbpc}
C {lab_pin.sym} 7620 -130 0 1 {name=l955 lab=q0}
C {lab_pin.sym} 7620 -160 0 1 {name=l956 lab=pd0}
T {wide-swing diode: cascode gate on vbpc, VSD of MPD as MPO} 7650 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 -40 0 0 {name=MPO[3:0] w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 -70 0 1 {name=l957 lab=vdd}
C {lab_pin.sym} 7580 -40 0 0 {name=l958 lab=q0}
C {lab_pin.sym} 7620 -10 0 1 {name=l959 lab=po}
C {lab_pin.sym} 7620 -40 0 1 {name=l960 lab=vdd}
T {I0-prime source, matched to MPD} 7650 -60 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 60 0 0 {name=MPOC w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 30 0 1 {name=l961 lab=po}
C {lab_pin.sym} 7580 60 0 0 {name=l962 lab=vbpc}
C {lab_pin.sym} 7620 90 0 1 {name=l963 lab=i0p}
C {lab_pin.sym} 7620 60 0 1 {name=l964 lab=po}
T {cascode into N at 0.6 V} 7650 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7600 180 0 0 {name=MQ5 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7620 150 0 1 {name=l965 lab=vdd}
C {lab_pin.sym} 7580 180 0 0 {name=l966 lab=pdb}
C {lab_pin.sym} 7620 210 0 1 {name=l967 lab=q0}
C {lab_pin.sym} 7620 180 0 1 {name=l968 lab=vdd}
T {pd switch: q0 to vdd, MPO off} 7650 160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 300 0 0 {name=MQ6 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 270 0 1 {name=l969 lab=vbs}
C {lab_pin.sym} 7580 300 0 0 {name=l970 lab=pdi}
C {lab_pin.sym} 7620 330 0 1 {name=l971 lab=vss}
C {lab_pin.sym} 7620 300 0 1 {name=l972 lab=vss}
T {pd switch: shunt line to vss} 7650 280 0 0 0.18 0.18 {}
