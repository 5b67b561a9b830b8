v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rw_tia.sch: transimpedance output stage, two-stage Miller op-amp
============================================================} 0 -460 0 0 0.3 0.3 {}
T {lbd (the second stage's drain) and out leave the cell as a port pair that the level above joins; the loops bench breaks the loop there.} 0 -375 0 0 0.25 0.25 {}
C {iopin.sym} 0 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -240 0 0 {name=p3 lab=n}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=ref}
C {opin.sym} 0 -160 0 0 {name=p5 lab=out}
C {ipin.sym} 0 -120 0 0 {name=p6 lab=vbp}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=vbpc}
C {ipin.sym} 0 -40 0 0 {name=p8 lab=vbn}
C {ipin.sym} 0 0 0 0 {name=p9 lab=vbnc}
C {ipin.sym} 0 40 0 0 {name=p10 lab=pd}
C {ipin.sym} 0 80 0 0 {name=p11 lab=pdb}
C {iopin.sym} 0 120 0 0 {name=p12 lab=lbd}
C {ipin.sym} 0 160 0 0 {name=p13 lab=live}
T {Input stage} 300 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=MT[3:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -230 0 1 {name=l2 lab=ta}
C {lab_pin.sym} 280 -260 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 320 -260 0 1 {name=l4 lab=vdd}
T {tail: 4 vbp units (PMOS 2/4: no precision needed) = 4 I0: gm1 38 uS at typ (32 slow_cold), op-amp UGF >= 5 MHz with CC; supply budget} 350 -285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=MTC[3:0] w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l5 lab=ta}
C {lab_pin.sym} 320 -130 0 1 {name=l6 lab=tl}
C {lab_pin.sym} 280 -160 0 0 {name=l7 lab=vbpc}
C {lab_pin.sym} 320 -160 0 1 {name=l8 lab=ta}
T {4 vbpc units (2/1): cascode; units at VSD 0.55 V like every copy, tl 1.13-1.31 V leaves the cascode 1.1 V or more} 350 -185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -40 0 0 {name=M1 w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=tl}
C {lab_pin.sym} 320 -10 0 1 {name=l10 lab=a}
C {lab_pin.sym} 280 -40 0 0 {name=l11 lab=n}
C {lab_pin.sym} 320 -40 0 1 {name=l12 lab=tl}
T {inverting input (gate n) W/L 40u/1u: gm/I 15-22 /V at 2 I0 (UGF); 40 um2: sigma(Vos) of the pair 1.0 mV;} 350 -65 0 0 0.18 0.18 {}
T {bulk on its source tl; drain a on the mirror's diode side; input capacitance small against N's 0.1-0.5 pF} 350 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -40 0 0 {name=M2 w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l13 lab=tl}
C {lab_pin.sym} 720 -10 0 1 {name=l14 lab=d1}
C {lab_pin.sym} 680 -40 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 720 -40 0 1 {name=l16 lab=tl}
T {non-inverting input (gate ref), same size as M1; drain d1 = first-stage output} 750 -65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MLA[1:0] w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l17 lab=a}
C {lab_pin.sym} 320 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l19 lab=a}
C {lab_pin.sym} 320 100 0 1 {name=l20 lab=vss}
T {mirror diode: 2 units 4u/4u (I0 each), 32 um2 a side: the load pair adds about 1 mV to Vos (TIA mismatch share);} 350 75 0 0 0.18 0.18 {}
T {long L keeps gm_load below gm1, so its mismatch enters Vos reduced; pole at a far above the loop's crossover} 350 95 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MLB[1:0] w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 720 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l23 lab=a}
C {lab_pin.sym} 720 100 0 1 {name=l24 lab=vss}
T {mirror output: same units; d1 (0.58-0.70 V) = driver gate} 750 75 0 0 0.18 0.18 {}
T {Second stage} 1300 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -260 0 0 {name=MP[9:0] w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1320 -230 0 1 {name=l26 lab=pa}
C {lab_pin.sym} 1280 -260 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 1320 -260 0 1 {name=l28 lab=vdd}
T {load: 10 vbp units = 10 I0: gm2 (second pole gm2/2 pF) and sources up to 0.64 I0 into Rf plus 2 pF slew; 14 uA total at typ} 1350 -285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -160 0 0 {name=MPC[9:0] w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l29 lab=pa}
C {lab_pin.sym} 1320 -130 0 1 {name=l30 lab=lbd}
C {lab_pin.sym} 1280 -160 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 1320 -160 0 1 {name=l32 lab=pa}
T {10 vbpc units: cascoded load, so the driver alone sets the stage's output resistance (loop gain >= 84 dB)} 1350 -185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MD w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 lab=lbd}
C {lab_pin.sym} 1320 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=vss}
T {driver 40u/1u ng=4: gm/I 14-21 /V at 10 I0, gm2 150-220 uS: second pole above the loop crossover;} 1350 -25 0 0 0.18 0.18 {}
T {stays linear down to out = 0.26 V and below (0.3 V needed); lbd is its drain, the driving side of the loop probe} 1350 -5 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CC model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l39 lab=d1}
C {lab_pin.sym} 1000 230 0 1 {name=l40 lab=cz}
T {CC: Miller capacitor 23u x 23u MIM (about 0.8 pF) from d1: gm1/(2 pi CC) near 6 MHz at slow_cold (UGF >= 5 MHz)} 1020 180 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1000 320 0 0 {name=RZ w=1e-6 l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 290 0 1 {name=l41 lab=cz}
C {lab_pin.sym} 1000 350 0 1 {name=l42 lab=lbd}
T {RZ: rhigh l=20u (30k typ, about 5/gm2): the Miller zero becomes a left-half-plane zero near the crossover; PM 60-77 deg in the block bench with 0.1-0.5 pF on n, 49 deg at fast_hot with 0.5 pF (l=5u: 57 deg)} 1020 300 0 0 0.18 0.18 {}
T {Feedback} 2100 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/rhigh.sym} 2100 -240 0 0 {name=RF w=1e-6 l=317.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -270 0 1 {name=l43 lab=n}
C {lab_pin.sym} 2100 -210 0 1 {name=l44 lab=out}
T {Rf = 470k: rhigh w=1u l=317.8u (typ run: 473.2k at l=320u, so 317.8u for 470k); moves with the corner, K is a ratio} 2120 -260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -120 0 0 {name=CF model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -150 0 1 {name=l45 lab=n}
C {lab_pin.sym} 2100 -90 0 1 {name=l46 lab=out}
T {Cf 11u x 11u MIM (about 0.18 pF): the y chain keeps 2x its 200 kHz row at slow_cold with the drawn core (469 kHz; 15.5u gave 332); in the channel the TIA keeps 63 deg or more (loops)} 2120 -140 0 0 0.18 0.18 {}
T {Power-down} 2100 20 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MSO w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l47 lab=out}
C {lab_pin.sym} 2120 130 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l49 lab=pd}
C {lab_pin.sym} 2120 100 0 1 {name=l50 lab=vss}
T {pd switch: out to vss (within 10 mV in pd); off (VGS = 0) in operation} 2150 75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 220 0 0 {name=MSD w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l51 lab=d1}
C {lab_pin.sym} 2120 250 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2080 220 0 0 {name=l53 lab=pd}
C {lab_pin.sym} 2120 220 0 1 {name=l54 lab=vss}
T {pd switch: driver gate d1 to vss, so MD is off and lbd does not fight MSO} 2150 195 0 0 0.18 0.18 {}
T {Start-up hold} 2100 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 860 0 0 {name=MHP w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=lh7a lab=vdd}
C {lab_pin.sym} 2120 890 0 1 {name=lh7b lab=hn}
C {lab_pin.sym} 2080 860 0 0 {name=lh7c lab=hold}
C {lab_pin.sym} 2120 860 0 1 {name=lh7d lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 960 0 0 {name=MHN w=0.45u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=lh8a lab=hn}
C {lab_pin.sym} 2120 990 0 1 {name=lh8b lab=vss}
C {lab_pin.sym} 2080 960 0 0 {name=lh8c lab=hold}
C {lab_pin.sym} 2120 960 0 1 {name=lh8d lab=vss}
T {MHP, MHN 0.45u/4u: inverter hold -> hn; long L limits the crowbar current while hold falls slowly; no static current} 2150 835 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1080 0 0 {name=MPU w=0.45u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 1 {name=lh9a lab=vdd}
C {lab_pin.sym} 2120 1110 0 1 {name=lh9b lab=d1}
C {lab_pin.sym} 2080 1080 0 0 {name=lh9c lab=hn}
C {lab_pin.sym} 2120 1080 0 1 {name=lh9d lab=vdd}
T {MPU 0.45u/4u: while hold is high it lifts d1 (about 20 uA) above its operating point from the moment the start-up begins, before the tail current flows, so MD holds out low while the bias starts; M2 conducting backwards stops d1 near 1.3 V} 2150 1055 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MAS w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=lh10a lab=a}
C {lab_pin.sym} 2120 1230 0 1 {name=lh10b lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=lh10c lab=hold}
C {lab_pin.sym} 2120 1200 0 1 {name=lh10d lab=vss}
T {MAS 1u/0.5u: shorts the first stage's mirror (a) while hold is high, so that MLB cannot pull d1 down even at the start-up's I0 overshoot (up to 7 I0); it lets go last, as hold falls through its threshold over about 2 us, and d1 comes down to its operating point under the loop} 2150 1175 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 380 0 0 {name=MR0 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=lh2a lab=hold}
C {lab_pin.sym} 2120 410 0 1 {name=lh2b lab=vss}
C {lab_pin.sym} 2080 380 0 0 {name=lh2c lab=pd}
C {lab_pin.sym} 2120 380 0 1 {name=lh2d lab=vss}
T {MR0 0.5u/0.5u: empties hold in pd, where MSO and MSD take over} 2150 355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MR2 w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=lh3a lab=vdd}
C {lab_pin.sym} 2120 530 0 1 {name=lh3b lab=hold}
C {lab_pin.sym} 2080 500 0 0 {name=lh3c lab=live}
C {lab_pin.sym} 2120 500 0 1 {name=lh3d lab=vdd}
T {MR2 2u/0.5u: sets hold while the I0 start-up injects (live low, about 0.5 us); charges CT to the rail in that time} 2150 475 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 620 0 0 {name=MK1 w=0.45u l=150u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=lh4a lab=hold}
C {lab_pin.sym} 2120 650 0 1 {name=lh4b lab=hk}
C {lab_pin.sym} 2080 620 0 0 {name=lh4c lab=pdb}
C {lab_pin.sym} 2120 620 0 1 {name=lh4d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 740 0 0 {name=MK2 w=0.45u l=150u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=lh5a lab=hk}
C {lab_pin.sym} 2120 770 0 1 {name=lh5b lab=vss}
C {lab_pin.sym} 2080 740 0 0 {name=lh5c lab=pdb}
C {lab_pin.sym} 2120 740 0 1 {name=lh5d lab=vss}
T {MK1, MK2 0.45u/150u in series, gates on pdb: about 0.4 uA that empties CT once I0 flows, 0.36-0.44 uA over the corners (strong inversion, long L), not a copy of I0, whose start-up overshoot it must outlast} 2150 595 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2400 620 0 0 {name=CT model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 590 0 0 {name=lh6a lab=hold}
C {lab_pin.sym} 2400 650 0 0 {name=lh6b lab=vss}
T {CT 40u x 40u MIM (about 2.4 pF): hold falls through the inverter's threshold about 8 us after I0 flows, by when the bias has settled from its start-up overshoot (wake bench)} 2440 595 0 0 0.18 0.18 {}

