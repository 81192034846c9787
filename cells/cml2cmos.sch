v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML on vdd to 1.2 V CMOS} 0 -400 0 0 0.4 0.4 {}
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
T {ib diode, 20 uA} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RG w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=ibg}
T {50 kohm on the mirror gates: tails ramp in about 15 ns, so the coupled gates are not kicked past the rails} 450 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MGS l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=ibg}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=en_b}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {standby: tails fully off} 850 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MEN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {en_b low while ib flows} 1250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPU l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vddl}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 20 260 0 0 {name=l18 lab=vddl}
T {pull-up, about 8 uA} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=en}
C {lab_pin.sym} 380 260 0 0 {name=l20 lab=en_b}
C {lab_pin.sym} 420 290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l22 lab=vss}
T {en} 450 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=vddl}
C {lab_pin.sym} 780 260 0 0 {name=l24 lab=en_b}
C {lab_pin.sym} 820 290 0 0 {name=l25 lab=en}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=vddl}
T {en} 850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=RCE w=2u l=2.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1200 290 0 0 {name=l28 lab=vce}
T {follower collectors} 1250 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l29 lab=vce}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 20 550 0 0 {name=l31 lab=ep}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=vss}
T {emitter follower, 0.1 mA} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 520 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 490 0 0 {name=l33 lab=vce}
C {lab_pin.sym} 380 520 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 420 550 0 0 {name=l35 lab=en2}
C {lab_pin.sym} 420 520 0 0 {name=l36 lab=vss}
T {emitter follower} 450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=RSP w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 0 {name=l37 lab=ep}
C {lab_pin.sym} 800 550 0 0 {name=l38 lab=sp}
T {3.2 kohm x 0.1 mA = 0.32 V shift: keeps the pair out of saturation at 0.76 V swing} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=RSN w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l39 lab=en2}
C {lab_pin.sym} 1200 550 0 0 {name=l40 lab=sn}
T {level shift} 1250 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CSP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l41 lab=ep}
C {lab_pin.sym} 0 810 0 0 {name=l42 lab=sp}
T {shift bypass} 50 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 780 0 0 {name=CSN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l43 lab=en2}
C {lab_pin.sym} 400 810 0 0 {name=l44 lab=sn}
T {shift bypass} 450 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=ME1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 780 780 0 0 {name=l46 lab=ibg}
C {lab_pin.sym} 820 810 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 780 0 0 {name=l48 lab=vss}
T {follower sink, ib x 5} 850 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=ME2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 1180 780 0 0 {name=l50 lab=ibg}
C {lab_pin.sym} 1220 810 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l52 lab=vss}
T {follower sink} 1250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1010 0 0 {name=l53 lab=xn}
C {lab_pin.sym} -20 1040 0 0 {name=l54 lab=sp}
C {lab_pin.sym} 20 1070 0 0 {name=l55 lab=ta}
C {lab_pin.sym} 20 1040 0 0 {name=l56 lab=vss}
T {pair, 0.5 mA} 50 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1040 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1010 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 380 1040 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 420 1070 0 0 {name=l59 lab=ta}
C {lab_pin.sym} 420 1040 0 0 {name=l60 lab=vss}
T {pair} 450 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1040 0 0 {name=MTA l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l61 lab=ta}
C {lab_pin.sym} 780 1040 0 0 {name=l62 lab=ibg}
C {lab_pin.sym} 820 1070 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 1040 0 0 {name=l64 lab=vss}
T {tail, ib x 25} 850 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1040 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1010 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 1070 0 0 {name=l67 lab=xtop}
C {lab_pin.sym} 1220 1040 0 0 {name=l68 lab=vss}
T {diode top: off-side V_CE is about VBE + 0.4 V at every corner} 1250 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RLP w=2u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l69 lab=xtop}
C {lab_pin.sym} 0 1330 0 0 {name=l70 lab=xp}
T {1.5 kohm x 0.5 mA = 0.76 V swing} 50 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RLN w=2u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l71 lab=xtop}
C {lab_pin.sym} 400 1330 0 0 {name=l72 lab=xn}
T {load} 450 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1300 0 0 {name=CCP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l73 lab=xp}
C {lab_pin.sym} 800 1330 0 0 {name=l74 lab=gp}
T {coupling, about 100 fF: 0.9 of the swing reaches the gate} 850 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CCN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l75 lab=xn}
C {lab_pin.sym} 1200 1330 0 0 {name=l76 lab=gn}
T {coupling} 1250 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1560 0 0 {name=RBP w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l77 lab=fp}
C {lab_pin.sym} 0 1590 0 0 {name=l78 lab=gp}
T {gate bias, 50 kohm} 50 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1560 0 0 {name=RBN w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1530 0 0 {name=l79 lab=fn}
C {lab_pin.sym} 400 1590 0 0 {name=l80 lab=gn}
T {gate bias} 450 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=MRP l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l81 lab=vddl}
C {lab_pin.sym} 780 1560 0 0 {name=l82 lab=vrep}
C {lab_pin.sym} 820 1590 0 0 {name=l83 lab=vrep}
C {lab_pin.sym} 820 1560 0 0 {name=l84 lab=vddl}
T {replica of INV1 at its trip point, 1/4 size} 850 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MRN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l85 lab=vrep}
C {lab_pin.sym} 1180 1560 0 0 {name=l86 lab=vrep}
C {lab_pin.sym} 1220 1590 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=l88 lab=vss}
T {replica} 1250 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1820 0 0 {name=RFP w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l89 lab=vrep}
C {lab_pin.sym} 0 1850 0 0 {name=l90 lab=fp}
T {50 kohm} 50 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1820 0 0 {name=RFN w=0.5u l=18.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1790 0 0 {name=l91 lab=vrep}
C {lab_pin.sym} 400 1850 0 0 {name=l92 lab=fn}
T {50 kohm} 450 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1820 0 0 {name=RZ w=0.5u l=4.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1790 0 0 {name=l93 lab=fp}
C {lab_pin.sym} 800 1850 0 0 {name=l94 lab=fz}
T {12.5 kohm: zero at 16 MHz, keeps the duty loop damped at ss} 850 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1820 0 0 {name=CFP model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 0 {name=l95 lab=fz}
C {lab_pin.sym} 1200 1850 0 0 {name=l96 lab=vss}
T {0.8 pF: duty loop pole, 3 MHz} 1250 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=CFN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l97 lab=fn}
C {lab_pin.sym} 0 2110 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 2080 0 0 {name=RS w=0.5u l=9.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2050 0 0 {name=l99 lab=out}
C {lab_pin.sym} 400 2110 0 0 {name=l100 lab=sf}
T {sense, 25 kohm} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2080 0 0 {name=CS model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l101 lab=sf}
C {lab_pin.sym} 800 2110 0 0 {name=l102 lab=vss}
T {55 fF: 120 MHz, about 30 mV of ripple at 3.2 GHz} 850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 2080 0 0 {name=RR1 w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l103 lab=vddl}
C {lab_pin.sym} 1200 2110 0 0 {name=l104 lab=vref}
T {vddl / 2} 1250 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2340 0 0 {name=RR2 w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l105 lab=vref}
C {lab_pin.sym} 0 2370 0 0 {name=l106 lab=vss}
T {vddl / 2} 50 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2340 0 0 {name=CR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2310 0 0 {name=l107 lab=vref}
C {lab_pin.sym} 400 2370 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=MD1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 0 {name=l109 lab=od}
C {lab_pin.sym} 780 2340 0 0 {name=l110 lab=sf}
C {lab_pin.sym} 820 2370 0 0 {name=l111 lab=dt}
C {lab_pin.sym} 820 2340 0 0 {name=l112 lab=vss}
T {duty amplifier} 850 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=MD2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l113 lab=fp}
C {lab_pin.sym} 1180 2340 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 1220 2370 0 0 {name=l115 lab=dt}
C {lab_pin.sym} 1220 2340 0 0 {name=l116 lab=vss}
T {duty amplifier} 1250 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MDT l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l117 lab=dt}
C {lab_pin.sym} -20 2600 0 0 {name=l118 lab=ibg}
C {lab_pin.sym} 20 2630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l120 lab=vss}
T {tail, ib / 20: more gain rang at ss} 50 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l121 lab=vddl}
C {lab_pin.sym} 380 2600 0 0 {name=l122 lab=od}
C {lab_pin.sym} 420 2630 0 0 {name=l123 lab=od}
C {lab_pin.sym} 420 2600 0 0 {name=l124 lab=vddl}
T {mirror} 450 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MD4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l125 lab=vddl}
C {lab_pin.sym} 780 2600 0 0 {name=l126 lab=od}
C {lab_pin.sym} 820 2630 0 0 {name=l127 lab=fp}
C {lab_pin.sym} 820 2600 0 0 {name=l128 lab=vddl}
T {mirror, output into fp} 850 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MP1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l129 lab=vddl}
C {lab_pin.sym} 1180 2600 0 0 {name=l130 lab=gp}
C {lab_pin.sym} 1220 2630 0 0 {name=l131 lab=ap}
C {lab_pin.sym} 1220 2600 0 0 {name=l132 lab=vddl}
T {INV1} 1250 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MN1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l133 lab=ap}
C {lab_pin.sym} -20 2860 0 0 {name=l134 lab=gp}
C {lab_pin.sym} 20 2890 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l136 lab=vss}
T {INV1} 50 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2860 0 0 {name=MP2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l137 lab=vddl}
C {lab_pin.sym} 380 2860 0 0 {name=l138 lab=ap}
C {lab_pin.sym} 420 2890 0 0 {name=l139 lab=bp}
C {lab_pin.sym} 420 2860 0 0 {name=l140 lab=vddl}
T {INV2} 450 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2860 0 0 {name=MN2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 0 {name=l141 lab=bp}
C {lab_pin.sym} 780 2860 0 0 {name=l142 lab=ap}
C {lab_pin.sym} 820 2890 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 820 2860 0 0 {name=l144 lab=vss}
T {INV2} 850 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=MP3P l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 0 {name=l145 lab=vddl}
C {lab_pin.sym} 1180 2860 0 0 {name=l146 lab=bp}
C {lab_pin.sym} 1220 2890 0 0 {name=l147 lab=out}
C {lab_pin.sym} 1220 2860 0 0 {name=l148 lab=vddl}
T {INV3: 20 fF of wire and two clock buffers} 1250 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MN3P l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l149 lab=out}
C {lab_pin.sym} -20 3120 0 0 {name=l150 lab=bp}
C {lab_pin.sym} 20 3150 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 3120 0 0 {name=l152 lab=vss}
T {INV3} 50 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3120 0 0 {name=MP1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l153 lab=vddl}
C {lab_pin.sym} 380 3120 0 0 {name=l154 lab=gn}
C {lab_pin.sym} 420 3150 0 0 {name=l155 lab=an}
C {lab_pin.sym} 420 3120 0 0 {name=l156 lab=vddl}
T {INV1, n side: balances the pre-amplifier} 450 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3120 0 0 {name=MN1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l157 lab=an}
C {lab_pin.sym} 780 3120 0 0 {name=l158 lab=gn}
C {lab_pin.sym} 820 3150 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 820 3120 0 0 {name=l160 lab=vss}
T {INV1, n side} 850 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3120 0 0 {name=MP2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l161 lab=vddl}
C {lab_pin.sym} 1180 3120 0 0 {name=l162 lab=an}
C {lab_pin.sym} 1220 3150 0 0 {name=l163 lab=bn}
C {lab_pin.sym} 1220 3120 0 0 {name=l164 lab=vddl}
T {INV2, n side: same load on an as on ap} 1250 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MN2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l165 lab=bn}
C {lab_pin.sym} -20 3380 0 0 {name=l166 lab=an}
C {lab_pin.sym} 20 3410 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 20 3380 0 0 {name=l168 lab=vss}
T {INV2, n side} 50 3340 0 0 0.2 0.2 {}
C {capa.sym} 400 3380 0 0 {name=cw_ep m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3350 0 0 {name=l169 lab=ep}
C {lab_pin.sym} 400 3410 0 0 {name=l170 lab=vss}
T {wire, minimum} 450 3340 0 0 0.2 0.2 {}
C {capa.sym} 800 3380 0 0 {name=cw_en2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 3350 0 0 {name=l171 lab=en2}
C {lab_pin.sym} 800 3410 0 0 {name=l172 lab=vss}
C {capa.sym} 1200 3380 0 0 {name=cw_sp m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 3350 0 0 {name=l173 lab=sp}
C {lab_pin.sym} 1200 3410 0 0 {name=l174 lab=vss}
T {wire to the pair} 1250 3340 0 0 0.2 0.2 {}
C {capa.sym} 0 3640 0 0 {name=cw_sn m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3610 0 0 {name=l175 lab=sn}
C {lab_pin.sym} 0 3670 0 0 {name=l176 lab=vss}
C {capa.sym} 400 3640 0 0 {name=cw_xp m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3610 0 0 {name=l177 lab=xp}
C {lab_pin.sym} 400 3670 0 0 {name=l178 lab=vss}
T {wire to the coupling cap} 450 3600 0 0 0.2 0.2 {}
C {capa.sym} 800 3640 0 0 {name=cw_xn m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 3610 0 0 {name=l179 lab=xn}
C {lab_pin.sym} 800 3670 0 0 {name=l180 lab=vss}
C {capa.sym} 1200 3640 0 0 {name=cw_gp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 3610 0 0 {name=l181 lab=gp}
C {lab_pin.sym} 1200 3670 0 0 {name=l182 lab=vss}
T {wire, minimum} 1250 3600 0 0 0.2 0.2 {}
C {capa.sym} 0 3900 0 0 {name=cw_gn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3870 0 0 {name=l183 lab=gn}
C {lab_pin.sym} 0 3930 0 0 {name=l184 lab=vss}
C {capa.sym} 400 3900 0 0 {name=cw_ap m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3870 0 0 {name=l185 lab=ap}
C {lab_pin.sym} 400 3930 0 0 {name=l186 lab=vss}
C {capa.sym} 800 3900 0 0 {name=cw_an m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 3870 0 0 {name=l187 lab=an}
C {lab_pin.sym} 800 3930 0 0 {name=l188 lab=vss}
C {capa.sym} 1200 3900 0 0 {name=cw_bp m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 3870 0 0 {name=l189 lab=bp}
C {lab_pin.sym} 1200 3930 0 0 {name=l190 lab=vss}
T {wire to INV3} 1250 3860 0 0 0.2 0.2 {}
C {capa.sym} 0 4160 0 0 {name=cw_bn m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 4130 0 0 {name=l191 lab=bn}
C {lab_pin.sym} 0 4190 0 0 {name=l192 lab=vss}
C {capa.sym} 400 4160 0 0 {name=cw_out m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 4130 0 0 {name=l193 lab=out}
C {lab_pin.sym} 400 4190 0 0 {name=l194 lab=vss}
T {wire to the port} 450 4120 0 0 0.2 0.2 {}
C {capa.sym} 800 4160 0 0 {name=cw_fp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 4130 0 0 {name=l195 lab=fp}
C {lab_pin.sym} 800 4190 0 0 {name=l196 lab=vss}
C {capa.sym} 1200 4160 0 0 {name=cw_sf m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 4130 0 0 {name=l197 lab=sf}
C {lab_pin.sym} 1200 4190 0 0 {name=l198 lab=vss}
