v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_buf: CML driver for the clock net (100 fF + 200 um of wire a side). Emitter followers keep the ring's node light (about 3 fF a side) and drive the output pair; a common resistor RCM drops the loads' top by 0.77 V so the off transistor's V_CE stays under 1.5 V at ff. ib 20 uA into MB0 (unit: hv nmos w=2u l=1u).} 0 -400 0 0 0.4 0.4 {}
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
T {ib diode, 20 uA} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RCE w=2u l=1.17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vce}
T {187 ohm x 0.8 mA (constant sum) = 0.15 V: EF V_CE under 1.5 V at ff} 450 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=vce}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=bp}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {emitter follower, 0.4 mA: input about Cbc only} 850 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vce}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=bn}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {emitter follower} 1250 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=ME1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=bp}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l18 lab=vss}
T {EF sink 0.4 mA = ib x 20: slews the pair's 35 fF by 0.35 V in 30 ps} 50 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=ME2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=bn}
C {lab_pin.sym} 380 260 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 420 290 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l22 lab=vss}
T {EF sink} 450 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 260 0 0 {name=QO1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=on}
C {lab_pin.sym} 780 260 0 0 {name=l24 lab=bp}
C {lab_pin.sym} 820 290 0 0 {name=l25 lab=t}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=vss}
T {output pair, Nx=2 for 1.6 mA (knee 4.5 mA)} 850 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QO2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=op}
C {lab_pin.sym} 1180 260 0 0 {name=l28 lab=bn}
C {lab_pin.sym} 1220 290 0 0 {name=l29 lab=t}
C {lab_pin.sym} 1220 260 0 0 {name=l30 lab=vss}
T {output pair} 1250 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MT l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=t}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 20 550 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l34 lab=vss}
T {tail 1.6 mA = ib x 80; V_DS about 1.45 V} 50 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=RCM w=6u l=10.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 490 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 400 550 0 0 {name=l36 lab=vtop}
T {480 ohm x 1.6 mA = 0.77 V common drop (output cm vdd - 0.97 V): off-side V_CE under 1.5 V at ff} 450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=RL1 w=4u l=4.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 0 {name=l37 lab=vtop}
C {lab_pin.sym} 800 550 0 0 {name=l38 lab=op}
T {280 ohm x 1.6 mA = 0.45 V swing (0.3 V left at ff, low rppd); x 155 fF = 43 ps, settles in a 3.2 GHz half period} 850 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=RL2 w=4u l=4.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l39 lab=vtop}
C {lab_pin.sym} 1200 550 0 0 {name=l40 lab=on}
T {load 280 ohm} 1250 480 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=cw_bp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 750 0 0 {name=l41 lab=bp}
C {lab_pin.sym} 0 810 0 0 {name=l42 lab=vss}
T {wire, EF to pair} 50 740 0 0 0.2 0.2 {}
C {capa.sym} 400 780 0 0 {name=cw_bn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 750 0 0 {name=l43 lab=bn}
C {lab_pin.sym} 400 810 0 0 {name=l44 lab=vss}
T {wire, EF to pair} 450 740 0 0 0.2 0.2 {}
C {capa.sym} 800 780 0 0 {name=cw_t m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 750 0 0 {name=l45 lab=t}
C {lab_pin.sym} 800 810 0 0 {name=l46 lab=vss}
T {wire, minimum} 850 740 0 0 0.2 0.2 {}
C {capa.sym} 1200 780 0 0 {name=cw_vce m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 750 0 0 {name=l47 lab=vce}
C {lab_pin.sym} 1200 810 0 0 {name=l48 lab=vss}
T {wire, minimum} 1250 740 0 0 0.2 0.2 {}
