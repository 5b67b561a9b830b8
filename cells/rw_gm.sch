v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rw_gm.sch: flipped-voltage-follower transconductor, GM_I and GM_V
============================================================} -1400 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -1380 -1280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1380 -1250 0 0 {name=p2 lab=vss}
C {ipin.sym} -1380 -1220 0 0 {name=p3 lab=inp}
C {ipin.sym} -1380 -1190 0 0 {name=p4 lab=inn}
C {opin.sym} -1380 -1160 0 0 {name=p5 lab=op}
C {opin.sym} -1380 -1130 0 0 {name=p6 lab=on}
C {opin.sym} -1380 -1100 0 0 {name=p7 lab=on2}
C {ipin.sym} -1380 -1070 0 0 {name=p8 lab=vbp}
C {ipin.sym} -1380 -1040 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -1380 -1010 0 0 {name=p10 lab=vbn}
C {ipin.sym} -1380 -980 0 0 {name=p11 lab=vbnc}
C {iopin.sym} -1380 -950 0 0 {name=p12 lab=da}
C {iopin.sym} -1380 -920 0 0 {name=p13 lab=ga}
C {iopin.sym} -1380 -890 0 0 {name=p14 lab=db}
C {iopin.sym} -1380 -860 0 0 {name=p15 lab=gb}
T {da/ga and db/gb: each FVF loop from the input drain to the shunt gate, joined by the level above} -1380 -830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -1150 0 0 {name=MPSA[1:0] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: 2*I0 source keeps >= 0.6 V (Budgets); GM supply 5 uA (4 I0)} -840 -1145 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -1120 0 0 {name=l1 sig_type=std_logic lab=pua}
C {lab_pin.sym} -920 -1150 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -880 -1180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -1150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 x vbp unit w=4u l=8u (contract unit): 2*I0} -840 -1170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -1030 0 0 {name=MPCA[1:0] l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: source headroom; its error is the bias error b (GM biases and copies)} -840 -1025 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -1000 0 0 {name=l5 sig_type=std_logic lab=xa}
C {lab_pin.sym} -920 -1030 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -880 -1060 0 0 {name=l7 sig_type=std_logic lab=pua}
C {lab_pin.sym} -880 -1030 0 0 {name=l8 sig_type=std_logic lab=pua}
T {2 x vbpc unit w=2u l=1u: cascode, upper drain at vdd-0.45 V} -840 -1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -880 0 0 {name=MIA l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: input pairs and TIA 1.5% FS (Vos); FVF loop gain >= 40 dB (GM share)} -840 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -850 0 0 {name=l9 sig_type=std_logic lab=da}
C {lab_pin.sym} -920 -880 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} -880 -910 0 0 {name=l11 sig_type=std_logic lab=xa}
C {lab_pin.sym} -880 -880 0 0 {name=l12 sig_type=std_logic lab=xa}
T {input W/L 10u/4u: VSG 0.69-0.88 V, X 1.05-1.36 V; 40 um2,} -840 -910 0 0 0.25 0.25 {}
T {sigma(Vos) of the pair 1.0 mV; gm/I about 10 /V (k of the FVF)} -840 -885 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -760 0 0 {name=MNCA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS (b); lower drain 0.3-0.4 V [R5]} -840 -755 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -790 0 0 {name=l13 sig_type=std_logic lab=da}
C {lab_pin.sym} -920 -760 0 0 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -880 -730 0 0 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} -880 -760 0 0 {name=l16 sig_type=std_logic lab=vss}
T {sink cascode w=4u l=2u on vbnc: a 1u/1u left it 37 mV out of triode at 0.2 I0, fast_hot; FVF loop gain >= 40 dB} -840 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -670 0 0 {name=MNSA l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS (this sink error is b)} -840 -665 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -700 0 0 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} -920 -670 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -880 -640 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -670 0 0 {name=l20 sig_type=std_logic lab=vss}
T {vbn unit w=4u l=16u: the I0 sink of the input device} -840 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -760 0 0 {name=MHCA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: [R5] lower drain equal to the copies; GM grid share 0.15% FS} -440 -755 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -790 0 0 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} -520 -760 0 0 {name=l24 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -480 -730 0 0 {name=l25 sig_type=std_logic lab=ha}
C {lab_pin.sym} -480 -760 0 0 {name=l26 sig_type=std_logic lab=vss}
T {shunt cascode w=2u l=1u (gate vbnc)} -440 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -670 0 0 {name=MHA l=12u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS; GM pole >= 2 MHz (gate area)} -440 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -700 0 0 {name=l27 sig_type=std_logic lab=ha}
C {lab_pin.sym} -520 -670 0 0 {name=l28 sig_type=std_logic lab=ga}
C {lab_pin.sym} -480 -640 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -670 0 0 {name=l30 sig_type=std_logic lab=vss}
T {shunt W/L 8u/12u: 96 um2, gm/I about 9 /V,} -440 -700 0 0 0.25 0.25 {}
T {sigma(dI/I) 0.65 % per device; VGS window at fast_hot} -440 -675 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -520 0 0 {name=MOOPC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: [R5] copy drain = shunt drain; output at N (0.6 V)} -840 -515 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -550 0 0 {name=l31 sig_type=std_logic lab=op}
C {lab_pin.sym} -920 -520 0 0 {name=l32 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -880 -490 0 0 {name=l33 sig_type=std_logic lab=hop}
C {lab_pin.sym} -880 -520 0 0 {name=l34 sig_type=std_logic lab=vss}
T {op copy cascode w=2u l=1u: compliance 0.5 V} -840 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -430 0 0 {name=MOOP l=12u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS (e1 in GM_I)} -840 -405 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -460 0 0 {name=l35 sig_type=std_logic lab=hop}
C {lab_pin.sym} -920 -430 0 0 {name=l36 sig_type=std_logic lab=da}
C {lab_pin.sym} -880 -400 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -430 0 0 {name=l38 sig_type=std_logic lab=vss}
T {op copy W/L 8u/12u, matched to the shunt} -840 -455 0 0 0.25 0.25 {}
T {(separate instance, own mismatch draw)} -840 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1150 0 0 {name=MPSB[1:0] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: 2*I0 source keeps >= 0.6 V (Budgets); GM supply 5 uA (4 I0)} 360 -1145 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -1120 0 0 {name=l39 sig_type=std_logic lab=pub}
C {lab_pin.sym} 280 -1150 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -1180 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -1150 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {2 x vbp unit w=4u l=8u (contract unit): 2*I0} 360 -1170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1030 0 0 {name=MPCB[1:0] l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: source headroom; its error is the bias error b (GM biases and copies)} 360 -1025 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -1000 0 0 {name=l43 sig_type=std_logic lab=xb}
C {lab_pin.sym} 280 -1030 0 0 {name=l44 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 -1060 0 0 {name=l45 sig_type=std_logic lab=pub}
C {lab_pin.sym} 320 -1030 0 0 {name=l46 sig_type=std_logic lab=pub}
T {2 x vbpc unit w=2u l=1u: cascode, upper drain at vdd-0.45 V} 360 -1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -880 0 0 {name=MIB l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {budget: input pairs and TIA 1.5% FS (Vos); FVF loop gain >= 40 dB (GM share)} 360 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -850 0 0 {name=l47 sig_type=std_logic lab=db}
C {lab_pin.sym} 280 -880 0 0 {name=l48 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -910 0 0 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} 320 -880 0 0 {name=l50 sig_type=std_logic lab=xb}
T {input W/L 10u/4u: VSG 0.69-0.88 V, X 1.05-1.36 V; 40 um2,} 360 -910 0 0 0.25 0.25 {}
T {sigma(Vos) of the pair 1.0 mV; gm/I about 10 /V (k of the FVF)} 360 -885 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -760 0 0 {name=MNCB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS (b); lower drain 0.3-0.4 V [R5]} 360 -755 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -790 0 0 {name=l51 sig_type=std_logic lab=db}
C {lab_pin.sym} 280 -760 0 0 {name=l52 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 320 -730 0 0 {name=l53 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 -760 0 0 {name=l54 sig_type=std_logic lab=vss}
T {sink cascode w=4u l=2u on vbnc: a 1u/1u left it 37 mV out of triode at 0.2 I0, fast_hot; FVF loop gain >= 40 dB} 360 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -670 0 0 {name=MNSB l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS (this sink error is b)} 360 -665 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -700 0 0 {name=l55 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 -670 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -640 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -670 0 0 {name=l58 sig_type=std_logic lab=vss}
T {vbn unit w=4u l=16u: the I0 sink of the input device} 360 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -760 0 0 {name=MHCB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: [R5] lower drain equal to the copies; GM grid share 0.15% FS} 760 -755 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -790 0 0 {name=l61 sig_type=std_logic lab=xb}
C {lab_pin.sym} 680 -760 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 720 -730 0 0 {name=l63 sig_type=std_logic lab=hb}
C {lab_pin.sym} 720 -760 0 0 {name=l64 sig_type=std_logic lab=vss}
T {shunt cascode w=2u l=1u (gate vbnc)} 760 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -670 0 0 {name=MHB l=12u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS; GM pole >= 2 MHz (gate area)} 760 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -700 0 0 {name=l65 sig_type=std_logic lab=hb}
C {lab_pin.sym} 680 -670 0 0 {name=l66 sig_type=std_logic lab=gb}
C {lab_pin.sym} 720 -640 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -670 0 0 {name=l68 sig_type=std_logic lab=vss}
T {shunt W/L 8u/12u: 96 um2, gm/I about 9 /V,} 760 -700 0 0 0.25 0.25 {}
T {sigma(dI/I) 0.65 % per device; VGS window at fast_hot} 760 -675 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -520 0 0 {name=MOONC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: [R5] copy drain = shunt drain; output at N (0.6 V)} 360 -515 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -550 0 0 {name=l69 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 -520 0 0 {name=l70 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 320 -490 0 0 {name=l71 sig_type=std_logic lab=hon}
C {lab_pin.sym} 320 -520 0 0 {name=l72 sig_type=std_logic lab=vss}
T {on copy cascode w=2u l=1u: compliance 0.5 V} 360 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -430 0 0 {name=MOON l=12u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS (e2 in GM_V)} 360 -405 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -460 0 0 {name=l73 sig_type=std_logic lab=hon}
C {lab_pin.sym} 280 -430 0 0 {name=l74 sig_type=std_logic lab=db}
C {lab_pin.sym} 320 -400 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -430 0 0 {name=l76 sig_type=std_logic lab=vss}
T {on copy W/L 8u/12u, matched to the shunt} 360 -455 0 0 0.25 0.25 {}
T {(separate instance, own mismatch draw)} 360 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -520 0 0 {name=MOON2C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: [R5] copy drain = shunt drain; output at N (0.6 V)} 760 -515 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -550 0 0 {name=l77 sig_type=std_logic lab=on2}
C {lab_pin.sym} 680 -520 0 0 {name=l78 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 720 -490 0 0 {name=l79 sig_type=std_logic lab=hon2}
C {lab_pin.sym} 720 -520 0 0 {name=l80 sig_type=std_logic lab=vss}
T {on2 copy cascode w=2u l=1u: compliance 0.5 V} 760 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -430 0 0 {name=MOON2 l=12u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {budget: GM biases and copies 3% FS (e2' in GM_V, sinks from N)} 760 -405 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -460 0 0 {name=l81 sig_type=std_logic lab=hon2}
C {lab_pin.sym} 680 -430 0 0 {name=l82 sig_type=std_logic lab=db}
C {lab_pin.sym} 720 -400 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -430 0 0 {name=l84 sig_type=std_logic lab=vss}
T {on2 copy W/L 8u/12u, matched to the shunt} 760 -455 0 0 0.25 0.25 {}
T {(separate instance, own mismatch draw)} 760 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -100 -1000 0 0 {name=R1 w=1e-6 l=\{lr\} model=rhigh body=vss spiceprefix=X b=0 m=1}
T {budget: K = R0*Rf/(R1*R2*vref), Function and scaling: a ratio of rhigh} -60 -985 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -1030 0 0 {name=l85 sig_type=std_logic lab=xa}
C {lab_pin.sym} -100 -970 0 0 {name=l86 sig_type=std_logic lab=xb}
T {R: rhigh w=1u l=lr (lr 84.45u = 125 k, 169.0u = 250 k at typ)} -60 -1010 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -470 0 0 {name=CL model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -500 0 0 {name=l301 sig_type=std_logic lab=hon2}
C {lab_pin.sym} 1000 -440 0 0 {name=l302 sig_type=std_logic lab=vss}
T {CL 30.5u x 30.5u MIM (1.4 pF) on hon2: I2' lags with gm(MOON2C)/CL as the core's g2 lags I4, both following I2; 2 pF overshoots a y step at x = -FS by 29 % FS against 23} 1040 -480 0 0 0.2 0.2 {}
