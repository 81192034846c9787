v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div4: two HBT CML master-slave divide-by-2 stages. Input: the ring's CML (cm vdd-0.2..0.3 V). ib 20 uA into MB0; tails mirror it (unit 20 uA = hv nmos w=2u l=1u). Each stage: clock EFs level-shift one VBE so the clock pair sits under the data pairs; every npn V_CE about VBE + swing, below 1.5 V.} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=op}
C {opin.sym} -400 -180 0 0 {name=p7 lab=on}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, 20 uA: unit cell w=2u l=1u (vgs about 0.9 V, long l for mirror accuracy)} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RC1 w=2u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l6 lab=vce1}
T {250 ohm carries both EF currents (constant sum): drops 0.15 V so the EF V_CE stays under 1.5 V at ff} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 260 0 0 {name=QE11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=vce1}
C {lab_pin.sym} 380 260 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 420 290 0 0 {name=l9 lab=cp1}
C {lab_pin.sym} 420 260 0 0 {name=l10 lab=vss}
T {clock emitter follower, 0.3 mA: input sees about Cbc only} 450 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 260 0 0 {name=QE21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=vce1}
C {lab_pin.sym} 780 260 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 820 290 0 0 {name=l13 lab=cn1}
C {lab_pin.sym} 820 260 0 0 {name=l14 lab=vss}
T {clock emitter follower} 850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=ME11 l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l15 lab=cp1}
C {lab_pin.sym} 1180 260 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 1220 290 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l18 lab=vss}
T {EF sink 0.3 mA = ib x 15: slews 20 fF in about 25 ps} 1250 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=ME21 l=1u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=cn1}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 20 550 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l22 lab=vss}
T {EF sink} 50 480 0 0 0.2 0.2 {}
C {capa.sym} 400 520 0 0 {name=cw_cp1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 490 0 0 {name=l23 lab=cp1}
C {lab_pin.sym} 400 550 0 0 {name=l24 lab=vss}
T {wire to both latches} 450 480 0 0 0.2 0.2 {}
C {capa.sym} 800 520 0 0 {name=cw_cn1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 490 0 0 {name=l25 lab=cn1}
C {lab_pin.sym} 800 550 0 0 {name=l26 lab=vss}
T {wire to both latches} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=QC1m1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 750 0 0 {name=l27 lab=eam1}
C {lab_pin.sym} -20 780 0 0 {name=l28 lab=cp1}
C {lab_pin.sym} 20 810 0 0 {name=l29 lab=tm1}
C {lab_pin.sym} 20 780 0 0 {name=l30 lab=vss}
T {clock pair, track side; Nx=1 peaks near 1 mA, runs at 0.8 mA} 50 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 780 0 0 {name=QC2m1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 750 0 0 {name=l31 lab=ebm1}
C {lab_pin.sym} 380 780 0 0 {name=l32 lab=cn1}
C {lab_pin.sym} 420 810 0 0 {name=l33 lab=tm1}
C {lab_pin.sym} 420 780 0 0 {name=l34 lab=vss}
T {clock pair, hold side} 450 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 780 0 0 {name=QD1m1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 750 0 0 {name=l35 lab=mqb1}
C {lab_pin.sym} 780 780 0 0 {name=l36 lab=sqb1}
C {lab_pin.sym} 820 810 0 0 {name=l37 lab=eam1}
C {lab_pin.sym} 820 780 0 0 {name=l38 lab=vss}
T {track pair: d high pulls qb low} 850 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 780 0 0 {name=QD2m1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 750 0 0 {name=l39 lab=mq1}
C {lab_pin.sym} 1180 780 0 0 {name=l40 lab=sq1}
C {lab_pin.sym} 1220 810 0 0 {name=l41 lab=eam1}
C {lab_pin.sym} 1220 780 0 0 {name=l42 lab=vss}
T {track pair} 1250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QH1m1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1010 0 0 {name=l43 lab=mqb1}
C {lab_pin.sym} -20 1040 0 0 {name=l44 lab=mq1}
C {lab_pin.sym} 20 1070 0 0 {name=l45 lab=ebm1}
C {lab_pin.sym} 20 1040 0 0 {name=l46 lab=vss}
T {hold pair, cross-coupled: regenerates the tracked state} 50 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1040 0 0 {name=QH2m1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1010 0 0 {name=l47 lab=mq1}
C {lab_pin.sym} 380 1040 0 0 {name=l48 lab=mqb1}
C {lab_pin.sym} 420 1070 0 0 {name=l49 lab=ebm1}
C {lab_pin.sym} 420 1040 0 0 {name=l50 lab=vss}
T {hold pair} 450 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1040 0 0 {name=RL1m1 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1010 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 800 1070 0 0 {name=l52 lab=mq1}
T {load 450 ohm x 0.8 mA = 0.36 V swing; w=2u for the current} 850 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RL2m1 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1200 1070 0 0 {name=l54 lab=mqb1}
T {load 450 ohm} 1250 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MTm1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l55 lab=tm1}
C {lab_pin.sym} -20 1300 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 20 1330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l58 lab=vss}
T {tail 0.8 mA = ib x 40; V_DS about 1.35 V at tt} 50 1260 0 0 0.2 0.2 {}
C {capa.sym} 400 1300 0 0 {name=cw_qm1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1270 0 0 {name=l59 lab=mq1}
C {lab_pin.sym} 400 1330 0 0 {name=l60 lab=vss}
T {wire, divider node minimum} 450 1260 0 0 0.2 0.2 {}
C {capa.sym} 800 1300 0 0 {name=cw_qbm1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1270 0 0 {name=l61 lab=mqb1}
C {lab_pin.sym} 800 1330 0 0 {name=l62 lab=vss}
T {wire, divider node minimum} 850 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=QC1s1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1530 0 0 {name=l63 lab=eas1}
C {lab_pin.sym} -20 1560 0 0 {name=l64 lab=cn1}
C {lab_pin.sym} 20 1590 0 0 {name=l65 lab=ts1}
C {lab_pin.sym} 20 1560 0 0 {name=l66 lab=vss}
T {clock pair, track side; Nx=1 peaks near 1 mA, runs at 0.8 mA} 50 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1560 0 0 {name=QC2s1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1530 0 0 {name=l67 lab=ebs1}
C {lab_pin.sym} 380 1560 0 0 {name=l68 lab=cp1}
C {lab_pin.sym} 420 1590 0 0 {name=l69 lab=ts1}
C {lab_pin.sym} 420 1560 0 0 {name=l70 lab=vss}
T {clock pair, hold side} 450 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1560 0 0 {name=QD1s1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1530 0 0 {name=l71 lab=sqb1}
C {lab_pin.sym} 780 1560 0 0 {name=l72 lab=mq1}
C {lab_pin.sym} 820 1590 0 0 {name=l73 lab=eas1}
C {lab_pin.sym} 820 1560 0 0 {name=l74 lab=vss}
T {track pair: d high pulls qb low} 850 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1560 0 0 {name=QD2s1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1530 0 0 {name=l75 lab=sq1}
C {lab_pin.sym} 1180 1560 0 0 {name=l76 lab=mqb1}
C {lab_pin.sym} 1220 1590 0 0 {name=l77 lab=eas1}
C {lab_pin.sym} 1220 1560 0 0 {name=l78 lab=vss}
T {track pair} 1250 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=QH1s1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1790 0 0 {name=l79 lab=sqb1}
C {lab_pin.sym} -20 1820 0 0 {name=l80 lab=sq1}
C {lab_pin.sym} 20 1850 0 0 {name=l81 lab=ebs1}
C {lab_pin.sym} 20 1820 0 0 {name=l82 lab=vss}
T {hold pair, cross-coupled: regenerates the tracked state} 50 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1820 0 0 {name=QH2s1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1790 0 0 {name=l83 lab=sq1}
C {lab_pin.sym} 380 1820 0 0 {name=l84 lab=sqb1}
C {lab_pin.sym} 420 1850 0 0 {name=l85 lab=ebs1}
C {lab_pin.sym} 420 1820 0 0 {name=l86 lab=vss}
T {hold pair} 450 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1820 0 0 {name=RL1s1 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1790 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 800 1850 0 0 {name=l88 lab=sq1}
T {load 450 ohm x 0.8 mA = 0.36 V swing; w=2u for the current} 850 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=RL2s1 w=2u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1790 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1200 1850 0 0 {name=l90 lab=sqb1}
T {load 450 ohm} 1250 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MTs1 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l91 lab=ts1}
C {lab_pin.sym} -20 2080 0 0 {name=l92 lab=ib}
C {lab_pin.sym} 20 2110 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l94 lab=vss}
T {tail 0.8 mA = ib x 40; V_DS about 1.35 V at tt} 50 2040 0 0 0.2 0.2 {}
C {capa.sym} 400 2080 0 0 {name=cw_qs1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2050 0 0 {name=l95 lab=sq1}
C {lab_pin.sym} 400 2110 0 0 {name=l96 lab=vss}
T {wire, divider node minimum} 450 2040 0 0 0.2 0.2 {}
C {capa.sym} 800 2080 0 0 {name=cw_qbs1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2050 0 0 {name=l97 lab=sqb1}
C {lab_pin.sym} 800 2110 0 0 {name=l98 lab=vss}
T {wire, divider node minimum} 850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RC2 w=2u l=2.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 0 2370 0 0 {name=l100 lab=vce2}
T {375 ohm carries both EF currents (constant sum): drops 0.15 V so the EF V_CE stays under 1.5 V at ff} 50 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 2340 0 0 {name=QE12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2310 0 0 {name=l101 lab=vce2}
C {lab_pin.sym} 380 2340 0 0 {name=l102 lab=sq1}
C {lab_pin.sym} 420 2370 0 0 {name=l103 lab=cp2}
C {lab_pin.sym} 420 2340 0 0 {name=l104 lab=vss}
T {clock emitter follower, 0.2 mA: input sees about Cbc only} 450 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 2340 0 0 {name=QE22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2310 0 0 {name=l105 lab=vce2}
C {lab_pin.sym} 780 2340 0 0 {name=l106 lab=sqb1}
C {lab_pin.sym} 820 2370 0 0 {name=l107 lab=cn2}
C {lab_pin.sym} 820 2340 0 0 {name=l108 lab=vss}
T {clock emitter follower} 850 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2340 0 0 {name=ME12 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l109 lab=cp2}
C {lab_pin.sym} 1180 2340 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 1220 2370 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 2340 0 0 {name=l112 lab=vss}
T {EF sink 0.2 mA = ib x 10: slews 20 fF in about 25 ps} 1250 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=ME22 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l113 lab=cn2}
C {lab_pin.sym} -20 2600 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 20 2630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l116 lab=vss}
T {EF sink} 50 2560 0 0 0.2 0.2 {}
C {capa.sym} 400 2600 0 0 {name=cw_cp2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2570 0 0 {name=l117 lab=cp2}
C {lab_pin.sym} 400 2630 0 0 {name=l118 lab=vss}
T {wire to both latches} 450 2560 0 0 0.2 0.2 {}
C {capa.sym} 800 2600 0 0 {name=cw_cn2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2570 0 0 {name=l119 lab=cn2}
C {lab_pin.sym} 800 2630 0 0 {name=l120 lab=vss}
T {wire to both latches} 850 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2860 0 0 {name=QC1m2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2830 0 0 {name=l121 lab=eam2}
C {lab_pin.sym} -20 2860 0 0 {name=l122 lab=cp2}
C {lab_pin.sym} 20 2890 0 0 {name=l123 lab=tm2}
C {lab_pin.sym} 20 2860 0 0 {name=l124 lab=vss}
T {clock pair, track side; Nx=1 peaks near 1 mA, runs at 0.4 mA} 50 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 2860 0 0 {name=QC2m2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2830 0 0 {name=l125 lab=ebm2}
C {lab_pin.sym} 380 2860 0 0 {name=l126 lab=cn2}
C {lab_pin.sym} 420 2890 0 0 {name=l127 lab=tm2}
C {lab_pin.sym} 420 2860 0 0 {name=l128 lab=vss}
T {clock pair, hold side} 450 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 2860 0 0 {name=QD1m2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2830 0 0 {name=l129 lab=mqb2}
C {lab_pin.sym} 780 2860 0 0 {name=l130 lab=on}
C {lab_pin.sym} 820 2890 0 0 {name=l131 lab=eam2}
C {lab_pin.sym} 820 2860 0 0 {name=l132 lab=vss}
T {track pair: d high pulls qb low} 850 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2860 0 0 {name=QD2m2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2830 0 0 {name=l133 lab=mq2}
C {lab_pin.sym} 1180 2860 0 0 {name=l134 lab=op}
C {lab_pin.sym} 1220 2890 0 0 {name=l135 lab=eam2}
C {lab_pin.sym} 1220 2860 0 0 {name=l136 lab=vss}
T {track pair} 1250 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3120 0 0 {name=QH1m2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3090 0 0 {name=l137 lab=mqb2}
C {lab_pin.sym} -20 3120 0 0 {name=l138 lab=mq2}
C {lab_pin.sym} 20 3150 0 0 {name=l139 lab=ebm2}
C {lab_pin.sym} 20 3120 0 0 {name=l140 lab=vss}
T {hold pair, cross-coupled: regenerates the tracked state} 50 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 3120 0 0 {name=QH2m2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 3090 0 0 {name=l141 lab=mq2}
C {lab_pin.sym} 380 3120 0 0 {name=l142 lab=mqb2}
C {lab_pin.sym} 420 3150 0 0 {name=l143 lab=ebm2}
C {lab_pin.sym} 420 3120 0 0 {name=l144 lab=vss}
T {hold pair} 450 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3120 0 0 {name=RL1m2 w=2u l=6.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3090 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 800 3150 0 0 {name=l146 lab=mq2}
T {load 900 ohm x 0.4 mA = 0.36 V swing; w=2u for the current} 850 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3120 0 0 {name=RL2m2 w=2u l=6.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3090 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1200 3150 0 0 {name=l148 lab=mqb2}
T {load 900 ohm} 1250 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3380 0 0 {name=MTm2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l149 lab=tm2}
C {lab_pin.sym} -20 3380 0 0 {name=l150 lab=ib}
C {lab_pin.sym} 20 3410 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 3380 0 0 {name=l152 lab=vss}
T {tail 0.4 mA = ib x 20; V_DS about 1.35 V at tt} 50 3340 0 0 0.2 0.2 {}
C {capa.sym} 400 3380 0 0 {name=cw_qm2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3350 0 0 {name=l153 lab=mq2}
C {lab_pin.sym} 400 3410 0 0 {name=l154 lab=vss}
T {wire, divider node minimum} 450 3340 0 0 0.2 0.2 {}
C {capa.sym} 800 3380 0 0 {name=cw_qbm2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 3350 0 0 {name=l155 lab=mqb2}
C {lab_pin.sym} 800 3410 0 0 {name=l156 lab=vss}
T {wire, divider node minimum} 850 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3640 0 0 {name=QC1s2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3610 0 0 {name=l157 lab=eas2}
C {lab_pin.sym} -20 3640 0 0 {name=l158 lab=cn2}
C {lab_pin.sym} 20 3670 0 0 {name=l159 lab=ts2}
C {lab_pin.sym} 20 3640 0 0 {name=l160 lab=vss}
T {clock pair, track side; Nx=1 peaks near 1 mA, runs at 0.4 mA} 50 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 3640 0 0 {name=QC2s2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 3610 0 0 {name=l161 lab=ebs2}
C {lab_pin.sym} 380 3640 0 0 {name=l162 lab=cp2}
C {lab_pin.sym} 420 3670 0 0 {name=l163 lab=ts2}
C {lab_pin.sym} 420 3640 0 0 {name=l164 lab=vss}
T {clock pair, hold side} 450 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 3640 0 0 {name=QD1s2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 3610 0 0 {name=l165 lab=on}
C {lab_pin.sym} 780 3640 0 0 {name=l166 lab=mq2}
C {lab_pin.sym} 820 3670 0 0 {name=l167 lab=eas2}
C {lab_pin.sym} 820 3640 0 0 {name=l168 lab=vss}
T {track pair: d high pulls qb low} 850 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 3640 0 0 {name=QD2s2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 3610 0 0 {name=l169 lab=op}
C {lab_pin.sym} 1180 3640 0 0 {name=l170 lab=mqb2}
C {lab_pin.sym} 1220 3670 0 0 {name=l171 lab=eas2}
C {lab_pin.sym} 1220 3640 0 0 {name=l172 lab=vss}
T {track pair} 1250 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3900 0 0 {name=QH1s2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3870 0 0 {name=l173 lab=on}
C {lab_pin.sym} -20 3900 0 0 {name=l174 lab=op}
C {lab_pin.sym} 20 3930 0 0 {name=l175 lab=ebs2}
C {lab_pin.sym} 20 3900 0 0 {name=l176 lab=vss}
T {hold pair, cross-coupled: regenerates the tracked state} 50 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 3900 0 0 {name=QH2s2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 3870 0 0 {name=l177 lab=op}
C {lab_pin.sym} 380 3900 0 0 {name=l178 lab=on}
C {lab_pin.sym} 420 3930 0 0 {name=l179 lab=ebs2}
C {lab_pin.sym} 420 3900 0 0 {name=l180 lab=vss}
T {hold pair} 450 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 3900 0 0 {name=RL1s2 w=2u l=6.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3870 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 800 3930 0 0 {name=l182 lab=op}
T {load 900 ohm x 0.4 mA = 0.36 V swing; w=2u for the current} 850 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3900 0 0 {name=RL2s2 w=2u l=6.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3870 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1200 3930 0 0 {name=l184 lab=on}
T {load 900 ohm} 1250 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4160 0 0 {name=MTs2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l185 lab=ts2}
C {lab_pin.sym} -20 4160 0 0 {name=l186 lab=ib}
C {lab_pin.sym} 20 4190 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 4160 0 0 {name=l188 lab=vss}
T {tail 0.4 mA = ib x 20; V_DS about 1.35 V at tt} 50 4120 0 0 0.2 0.2 {}
C {capa.sym} 400 4160 0 0 {name=cw_qs2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 4130 0 0 {name=l189 lab=op}
C {lab_pin.sym} 400 4190 0 0 {name=l190 lab=vss}
T {wire, divider node minimum} 450 4120 0 0 0.2 0.2 {}
C {capa.sym} 800 4160 0 0 {name=cw_qbs2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 4130 0 0 {name=l191 lab=on}
C {lab_pin.sym} 800 4190 0 0 {name=l192 lab=vss}
T {wire, divider node minimum} 850 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 4420 0 0 {name=RKAm1 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4390 0 0 {name=l193 lab=eam1}
C {lab_pin.sym} 0 4450 0 0 {name=l194 lab=tm1}
T {keep-alive, 50 kohm across the clock transistor: about 16 uA, 2 to 4 % of the tail, keeps the off pair conducting so its emitters stay near their on level. Left floating they charged toward the data peak (0.3 V up at ff, 105 C) and the next clock edge slammed them back, which stopped transients} 50 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 4420 0 0 {name=RKBm1 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 4390 0 0 {name=l195 lab=ebm1}
C {lab_pin.sym} 400 4450 0 0 {name=l196 lab=tm1}
T {keep-alive} 450 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 4420 0 0 {name=RKAs1 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 4390 0 0 {name=l197 lab=eas1}
C {lab_pin.sym} 800 4450 0 0 {name=l198 lab=ts1}
T {keep-alive} 850 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 4420 0 0 {name=RKBs1 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4390 0 0 {name=l199 lab=ebs1}
C {lab_pin.sym} 1200 4450 0 0 {name=l200 lab=ts1}
T {keep-alive} 1250 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 4680 0 0 {name=RKAm2 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4650 0 0 {name=l201 lab=eam2}
C {lab_pin.sym} 0 4710 0 0 {name=l202 lab=tm2}
T {keep-alive} 50 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 4680 0 0 {name=RKBm2 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 4650 0 0 {name=l203 lab=ebm2}
C {lab_pin.sym} 400 4710 0 0 {name=l204 lab=tm2}
T {keep-alive} 450 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 4680 0 0 {name=RKAs2 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 4650 0 0 {name=l205 lab=eas2}
C {lab_pin.sym} 800 4710 0 0 {name=l206 lab=ts2}
T {keep-alive} 850 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 4680 0 0 {name=RKBs2 w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4650 0 0 {name=l207 lab=ebs2}
C {lab_pin.sym} 1200 4710 0 0 {name=l208 lab=ts2}
T {keep-alive} 1250 4640 0 0 0.2 0.2 {}
