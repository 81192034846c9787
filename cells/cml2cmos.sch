v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML (on vdd) to 1.2 V CMOS. An HBT pre-amplifier on vdd (emitter followers, then a pair with rppd loads) lifts the swing to 0.5 V a side and keeps the ring's load at 2 fF; each side is then AC-coupled by a cap_cmim into an sg13_lv inverter self-biased at its trip point by a low-passed feedback from its own output (fp, fn), so the lv gates only ever see 0..vddl and the first inverter's output stays centred on the next one's trip point (duty held to 3.2 GHz). The n chain is a dummy that keeps the pre-amplifier's load balanced. ib (20 uA) enables it: with ib off (standby) fp, fn are pulled to vss and every inverter sits at a rail (24 uA through the feedback resistors). Settles about 40 ns after the input starts.} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vddl}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, 20 uA (hv: its gate sits up to 1.6 V)} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MEN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {mirror 1:1, sinks 20 uA from en_b: en_b low while ib flows} 450 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPU l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vddl}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vddl}
T {weak pull-up, about 3 uA: en_b = vddl when ib stops} 850 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=fp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {standby: pulls fp (and gp) to vss; INV1's output then high} 1250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=fn}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {standby, n side} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=RCE w=2u l=2.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 400 290 0 0 {name=l22 lab=vce}
T {375 ohm x 0.4 mA (constant sum) = 0.15 V: EF V_CE under 1.5 V at ff} 450 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 260 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=vce}
C {lab_pin.sym} 780 260 0 0 {name=l24 lab=inp}
C {lab_pin.sym} 820 290 0 0 {name=l25 lab=ep}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=vss}
T {emitter follower, 0.2 mA: the ring sees about 2 fF} 850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=vce}
C {lab_pin.sym} 1180 260 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 1220 290 0 0 {name=l29 lab=en}
C {lab_pin.sym} 1220 260 0 0 {name=l30 lab=vss}
T {emitter follower} 1250 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=ME1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=ep}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 20 550 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l34 lab=vss}
T {EF sink 0.2 mA = ib x 10: slews the pair's 30 fF in about 50 ps} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=ME2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l35 lab=en}
C {lab_pin.sym} 380 520 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 420 550 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l38 lab=vss}
T {EF sink} 450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 520 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 490 0 0 {name=l39 lab=xn}
C {lab_pin.sym} 780 520 0 0 {name=l40 lab=ep}
C {lab_pin.sym} 820 550 0 0 {name=l41 lab=ta}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=vss}
T {pre-amp pair, 0.5 mA} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 490 0 0 {name=l43 lab=xp}
C {lab_pin.sym} 1180 520 0 0 {name=l44 lab=en}
C {lab_pin.sym} 1220 550 0 0 {name=l45 lab=ta}
C {lab_pin.sym} 1220 520 0 0 {name=l46 lab=vss}
T {pre-amp pair} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MTA l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l47 lab=ta}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=ib}
C {lab_pin.sym} 20 810 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l50 lab=vss}
T {pre-amp tail 0.5 mA = ib x 25} 50 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=RCM w=2u l=10.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 750 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 400 810 0 0 {name=l52 lab=xtop}
T {1.45 kohm x 0.5 mA = 0.72 V common drop: off-side V_CE under 1.5 V at ff} 450 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=RLP w=2u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 750 0 0 {name=l53 lab=xtop}
C {lab_pin.sym} 800 810 0 0 {name=l54 lab=xp}
T {1 kohm x 0.5 mA = 0.5 V a side; x 35 fF = 35 ps} 850 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=RLN w=2u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l55 lab=xtop}
C {lab_pin.sym} 1200 810 0 0 {name=l56 lab=xn}
T {load 1 kohm} 1250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CCP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 0 1070 0 0 {name=l58 lab=gp}
T {coupling, 25 fF: 0.8 of the 0.5 V swing reaches the gate} 50 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1040 0 0 {name=CCN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l59 lab=xn}
C {lab_pin.sym} 400 1070 0 0 {name=l60 lab=gn}
T {coupling} 450 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1040 0 0 {name=RBP w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1010 0 0 {name=l61 lab=fp}
C {lab_pin.sym} 800 1070 0 0 {name=l62 lab=gp}
T {bias 50 kohm x 30 fF = 1.5 ns: passes 0.3 GHz with 50% duty (both edges shift alike)} 850 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RBN w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l63 lab=fn}
C {lab_pin.sym} 1200 1070 0 0 {name=l64 lab=gn}
T {bias 50 kohm} 1250 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RFP w=0.5u l=195u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l65 lab=ap}
C {lab_pin.sym} 0 1330 0 0 {name=l66 lab=fp}
T {self-bias 100 kohm from INV1's output; with CFP a 20 ns low-pass: mean of ap = mean of gp = INV1's trip point} 50 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RFN w=0.5u l=195u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l67 lab=an}
C {lab_pin.sym} 400 1330 0 0 {name=l68 lab=fn}
T {self-bias, n side} 450 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1300 0 0 {name=CFP model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l69 lab=fp}
C {lab_pin.sym} 800 1330 0 0 {name=l70 lab=vss}
T {200 fF: feedback pole 8 MHz, loop unity gain near 50 MHz, far under the gp pole (100 MHz)} 850 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CFN model=cap_cmim w=11.4u l=11.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l71 lab=fn}
C {lab_pin.sym} 1200 1330 0 0 {name=l72 lab=vss}
T {200 fF} 1250 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l73 lab=vddl}
C {lab_pin.sym} -20 1560 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 20 1590 0 0 {name=l75 lab=ap}
C {lab_pin.sym} 20 1560 0 0 {name=l76 lab=vddl}
T {INV1, self-biased at its trip point, gain about 6; small, to keep the coupling ratio high} 50 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=MN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 380 1560 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 420 1590 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 1560 0 0 {name=l80 lab=vss}
T {INV1} 450 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=MP2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l81 lab=vddl}
C {lab_pin.sym} 780 1560 0 0 {name=l82 lab=ap}
C {lab_pin.sym} 820 1590 0 0 {name=l83 lab=bp}
C {lab_pin.sym} 820 1560 0 0 {name=l84 lab=vddl}
T {INV2, same size: INV1 sees a light load} 850 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l85 lab=bp}
C {lab_pin.sym} 1180 1560 0 0 {name=l86 lab=ap}
C {lab_pin.sym} 1220 1590 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=l88 lab=vss}
T {INV2} 1250 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MP3P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l89 lab=vddl}
C {lab_pin.sym} -20 1820 0 0 {name=l90 lab=bp}
C {lab_pin.sym} 20 1850 0 0 {name=l91 lab=out}
C {lab_pin.sym} 20 1820 0 0 {name=l92 lab=vddl}
T {INV3 drives 20 fF + wire at 3.2 GHz} 50 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=MN3P l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l93 lab=out}
C {lab_pin.sym} 380 1820 0 0 {name=l94 lab=bp}
C {lab_pin.sym} 420 1850 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=l96 lab=vss}
T {INV3} 450 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MP1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l97 lab=vddl}
C {lab_pin.sym} -20 2080 0 0 {name=l98 lab=gn}
C {lab_pin.sym} 20 2110 0 0 {name=l99 lab=an}
C {lab_pin.sym} 20 2080 0 0 {name=l100 lab=vddl}
T {INV1, self-biased at its trip point, gain about 6; small, to keep the coupling ratio high} 50 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=MN1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l101 lab=an}
C {lab_pin.sym} 380 2080 0 0 {name=l102 lab=gn}
C {lab_pin.sym} 420 2110 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 2080 0 0 {name=l104 lab=vss}
T {INV1} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=MP2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=l105 lab=vddl}
C {lab_pin.sym} 780 2080 0 0 {name=l106 lab=an}
C {lab_pin.sym} 820 2110 0 0 {name=l107 lab=bn}
C {lab_pin.sym} 820 2080 0 0 {name=l108 lab=vddl}
T {INV2, same size: INV1 sees a light load} 850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l109 lab=bn}
C {lab_pin.sym} 1180 2080 0 0 {name=l110 lab=an}
C {lab_pin.sym} 1220 2110 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 2080 0 0 {name=l112 lab=vss}
T {INV2} 1250 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MP3N l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l113 lab=vddl}
C {lab_pin.sym} -20 2340 0 0 {name=l114 lab=bn}
C {lab_pin.sym} 20 2370 0 0 {name=l115 lab=dum}
C {lab_pin.sym} 20 2340 0 0 {name=l116 lab=vddl}
T {INV3 dummy: same load on both chains} 50 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=MN3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l117 lab=dum}
C {lab_pin.sym} 380 2340 0 0 {name=l118 lab=bn}
C {lab_pin.sym} 420 2370 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 2340 0 0 {name=l120 lab=vss}
T {INV3} 450 2300 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=cw_ep m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2570 0 0 {name=l121 lab=ep}
C {lab_pin.sym} 0 2630 0 0 {name=l122 lab=vss}
T {wire, minimum} 50 2560 0 0 0.2 0.2 {}
C {capa.sym} 400 2600 0 0 {name=cw_en m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2570 0 0 {name=l123 lab=en}
C {lab_pin.sym} 400 2630 0 0 {name=l124 lab=vss}
T {wire, minimum} 450 2560 0 0 0.2 0.2 {}
C {capa.sym} 800 2600 0 0 {name=cw_xp m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2570 0 0 {name=l125 lab=xp}
C {lab_pin.sym} 800 2630 0 0 {name=l126 lab=vss}
T {wire to the coupling cap} 850 2560 0 0 0.2 0.2 {}
C {capa.sym} 1200 2600 0 0 {name=cw_xn m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2570 0 0 {name=l127 lab=xn}
C {lab_pin.sym} 1200 2630 0 0 {name=l128 lab=vss}
T {wire to the coupling cap} 1250 2560 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=cw_dum m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2830 0 0 {name=l129 lab=dum}
C {lab_pin.sym} 0 2890 0 0 {name=l130 lab=vss}
T {dummy load equal to the output's} 50 2820 0 0 0.2 0.2 {}
C {capa.sym} 400 2860 0 0 {name=cw_gp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2830 0 0 {name=l131 lab=gp}
C {lab_pin.sym} 400 2890 0 0 {name=l132 lab=vss}
T {wire, minimum} 450 2820 0 0 0.2 0.2 {}
C {capa.sym} 800 2860 0 0 {name=cw_gn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2830 0 0 {name=l133 lab=gn}
C {lab_pin.sym} 800 2890 0 0 {name=l134 lab=vss}
T {wire, minimum} 850 2820 0 0 0.2 0.2 {}
C {capa.sym} 1200 2860 0 0 {name=cw_ap m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2830 0 0 {name=l135 lab=ap}
C {lab_pin.sym} 1200 2890 0 0 {name=l136 lab=vss}
T {wire, minimum} 1250 2820 0 0 0.2 0.2 {}
C {capa.sym} 0 3120 0 0 {name=cw_an m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3090 0 0 {name=l137 lab=an}
C {lab_pin.sym} 0 3150 0 0 {name=l138 lab=vss}
T {wire, minimum} 50 3080 0 0 0.2 0.2 {}
C {capa.sym} 400 3120 0 0 {name=cw_bp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3090 0 0 {name=l139 lab=bp}
C {lab_pin.sym} 400 3150 0 0 {name=l140 lab=vss}
T {wire, minimum} 450 3080 0 0 0.2 0.2 {}
C {capa.sym} 800 3120 0 0 {name=cw_bn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 3090 0 0 {name=l141 lab=bn}
C {lab_pin.sym} 800 3150 0 0 {name=l142 lab=vss}
T {wire, minimum} 850 3080 0 0 0.2 0.2 {}
C {capa.sym} 1200 3120 0 0 {name=cw_out m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 3090 0 0 {name=l143 lab=out}
C {lab_pin.sym} 1200 3150 0 0 {name=l144 lab=vss}
T {wire, minimum} 1250 3080 0 0 0.2 0.2 {}
