v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div: divide by M = 4 + s (s2 s1 s0 = 0..4), TSPC shift counter, synchronous hold} 0 -260 0 0 0.5 0.5 {}
T {Four TSPC flip-flops in a shift register q0 > q1 > q2 > q3. The input of q0 is the complement of one tap} 0 -200 0 0 0.25 0.25 {}
T {(2k stages of a Johnson count) or the NOR of two adjacent taps (2k - 1):} 0 -178 0 0 0.25 0.25 {}
T {M=4: d0 = !q1;  M=5: d0 = !(q1 | q2);  M=6: d0 = !q2;  M=7: d0 = !(q2 | q3);  M=8: d0 = !q3.} 0 -156 0 0 0.25 0.25 {}
T {Taps chosen by a = !s2 !s1, b = !s2 (s1 | s0), c = s2 | s1 s0 (static decode; codes 5..7 give M = 8).} 0 -134 0 0 0.25 0.25 {}
T {hold = 1 forces d0 = 0, so after four clk edges the register is all zero and stays there.} 0 -112 0 0 0.25 0.25 {}
T {From all zero, the first clk edge that sees hold = 0 loads q0 = 1: fdiv rises on that edge (latency 1 clk} 0 -90 0 0 0.25 0.25 {}
T {edge plus the clk-to-fdiv delay, about 340 ps at tt, the same for every M), then every M edges: the divider is realigned.} 0 -68 0 0 0.25 0.25 {}
T {fdiv = q0 through two inverters, high for 2 of M clk cycles: only its rising edge is used.} 0 -46 0 0 0.25 0.25 {}
T {Sizes: 1.35 GHz at ss (1.14 V, 105 C) with 20 fF on the clock spine; the loop q1..q3 > AOI > NAND > stage 1 of q0 is the critical path.} 0 -24 0 0 0.25 0.25 {}
C {iopin.sym} 40 58 0 0 {name=p1 lab=vddl}
C {iopin.sym} 40 88 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 118 0 0 {name=p3 lab=clk}
C {ipin.sym} 40 148 0 0 {name=p4 lab=s0}
C {ipin.sym} 40 178 0 0 {name=p5 lab=s1}
C {ipin.sym} 40 208 0 0 {name=p6 lab=s2}
C {ipin.sym} 40 238 0 0 {name=p7 lab=hold}
C {opin.sym} 40 268 0 0 {name=p8 lab=fdiv}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 398 0 0 {name=MPCK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 368 0 0 {name=l0_-10 lab=vddl}
C {lab_pin.sym} 80 398 0 1 {name=l0_-20 lab=clk}
C {lab_pin.sym} 120 428 0 0 {name=l0_50 lab=ckb}
C {lab_pin.sym} 120 398 0 0 {name=l0_20 lab=vddl}
T {clock input: one small inverter seen by cml2cmos} 170 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 398 0 0 {name=MNCK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 368 0 0 {name=l1_-10 lab=ckb}
C {lab_pin.sym} 500 398 0 1 {name=l1_-20 lab=clk}
C {lab_pin.sym} 540 428 0 0 {name=l1_50 lab=vss}
C {lab_pin.sym} 540 398 0 0 {name=l1_20 lab=vss}
T {clock input: one small inverter seen by cml2cmos} 590 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 398 0 0 {name=MPCK2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 368 0 0 {name=l2_-10 lab=vddl}
C {lab_pin.sym} 920 398 0 1 {name=l2_-20 lab=ckb}
C {lab_pin.sym} 960 428 0 0 {name=l2_50 lab=ck}
C {lab_pin.sym} 960 398 0 0 {name=l2_20 lab=vddl}
T {clock spine driver: 4 flops (about 14 gates) + 20 fF wire, edges < 40 ps} 1010 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 398 0 0 {name=MNCK2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 368 0 0 {name=l3_-10 lab=ck}
C {lab_pin.sym} 1340 398 0 1 {name=l3_-20 lab=ckb}
C {lab_pin.sym} 1380 428 0 0 {name=l3_50 lab=vss}
C {lab_pin.sym} 1380 398 0 0 {name=l3_20 lab=vss}
T {clock spine driver: 4 flops (about 14 gates) + 20 fF wire, edges < 40 ps} 1430 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 398 0 0 {name=MP01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 368 0 0 {name=l4_-10 lab=vddl}
C {lab_pin.sym} 1760 398 0 1 {name=l4_-20 lab=d0b}
C {lab_pin.sym} 1800 428 0 0 {name=l4_50 lab=p01}
C {lab_pin.sym} 1800 398 0 0 {name=l4_20 lab=vddl}
T {stage 1 (p-latch, open while ck low): D} 1850 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 398 0 0 {name=MP02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 368 0 0 {name=l5_-10 lab=p01}
C {lab_pin.sym} 2180 398 0 1 {name=l5_-20 lab=ck}
C {lab_pin.sym} 2220 428 0 0 {name=l5_50 lab=a0}
C {lab_pin.sym} 2220 398 0 0 {name=l5_20 lab=vddl}
T {stage 1 clock: 2x n as it is in series} 2270 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 568 0 0 {name=MN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 538 0 0 {name=l6_-10 lab=a0}
C {lab_pin.sym} 80 568 0 1 {name=l6_-20 lab=d0b}
C {lab_pin.sym} 120 598 0 0 {name=l6_50 lab=vss}
C {lab_pin.sym} 120 568 0 0 {name=l6_20 lab=vss}
T {stage 1 pull-down} 170 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 568 0 0 {name=MP03 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 538 0 0 {name=l7_-10 lab=vddl}
C {lab_pin.sym} 500 568 0 1 {name=l7_-20 lab=ck}
C {lab_pin.sym} 540 598 0 0 {name=l7_50 lab=b0}
C {lab_pin.sym} 540 568 0 0 {name=l7_20 lab=vddl}
T {stage 2 precharge while ck low} 590 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 568 0 0 {name=MN02 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 538 0 0 {name=l8_-10 lab=b0}
C {lab_pin.sym} 920 568 0 1 {name=l8_-20 lab=a0}
C {lab_pin.sym} 960 598 0 0 {name=l8_50 lab=p02}
C {lab_pin.sym} 960 568 0 0 {name=l8_20 lab=vss}
T {stage 2 evaluate: strong so b falls before a glitch on d can close it} 1010 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 568 0 0 {name=MN03 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 538 0 0 {name=l9_-10 lab=p02}
C {lab_pin.sym} 1340 568 0 1 {name=l9_-20 lab=ck}
C {lab_pin.sym} 1380 598 0 0 {name=l9_50 lab=vss}
C {lab_pin.sym} 1380 568 0 0 {name=l9_20 lab=vss}
T {stage 2 clock foot} 1430 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 568 0 0 {name=MP04 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 538 0 0 {name=l10_-10 lab=vddl}
C {lab_pin.sym} 1760 568 0 1 {name=l10_-20 lab=b0}
C {lab_pin.sym} 1800 598 0 0 {name=l10_50 lab=q0}
C {lab_pin.sym} 1800 568 0 0 {name=l10_20 lab=vddl}
T {stage 3 pull-up: output !d, drives the next flop and a gate} 1850 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 568 0 0 {name=MN04 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 538 0 0 {name=l11_-10 lab=q0}
C {lab_pin.sym} 2180 568 0 1 {name=l11_-20 lab=ck}
C {lab_pin.sym} 2220 598 0 0 {name=l11_50 lab=p03}
C {lab_pin.sym} 2220 568 0 0 {name=l11_20 lab=vss}
T {stage 3 clock: weaker than stage 2 to keep the precharge glitch small} 2270 548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 738 0 0 {name=MN05 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 708 0 0 {name=l12_-10 lab=p03}
C {lab_pin.sym} 80 738 0 1 {name=l12_-20 lab=b0}
C {lab_pin.sym} 120 768 0 0 {name=l12_50 lab=vss}
C {lab_pin.sym} 120 738 0 0 {name=l12_20 lab=vss}
T {stage 3 pull-down} 170 718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 738 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 708 0 0 {name=l13_-10 lab=vddl}
C {lab_pin.sym} 500 738 0 1 {name=l13_-20 lab=q0}
C {lab_pin.sym} 540 768 0 0 {name=l13_50 lab=p11}
C {lab_pin.sym} 540 738 0 0 {name=l13_20 lab=vddl}
T {stage 1 (p-latch, open while ck low): D} 590 718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 738 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 708 0 0 {name=l14_-10 lab=p11}
C {lab_pin.sym} 920 738 0 1 {name=l14_-20 lab=ck}
C {lab_pin.sym} 960 768 0 0 {name=l14_50 lab=a1}
C {lab_pin.sym} 960 738 0 0 {name=l14_20 lab=vddl}
T {stage 1 clock: 2x n as it is in series} 1010 718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 738 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 708 0 0 {name=l15_-10 lab=a1}
C {lab_pin.sym} 1340 738 0 1 {name=l15_-20 lab=q0}
C {lab_pin.sym} 1380 768 0 0 {name=l15_50 lab=vss}
C {lab_pin.sym} 1380 738 0 0 {name=l15_20 lab=vss}
T {stage 1 pull-down} 1430 718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 738 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 708 0 0 {name=l16_-10 lab=vddl}
C {lab_pin.sym} 1760 738 0 1 {name=l16_-20 lab=ck}
C {lab_pin.sym} 1800 768 0 0 {name=l16_50 lab=b1}
C {lab_pin.sym} 1800 738 0 0 {name=l16_20 lab=vddl}
T {stage 2 precharge while ck low} 1850 718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 738 0 0 {name=MN12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 708 0 0 {name=l17_-10 lab=b1}
C {lab_pin.sym} 2180 738 0 1 {name=l17_-20 lab=a1}
C {lab_pin.sym} 2220 768 0 0 {name=l17_50 lab=p12}
C {lab_pin.sym} 2220 738 0 0 {name=l17_20 lab=vss}
T {stage 2 evaluate: strong so b falls before a glitch on d can close it} 2270 718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 908 0 0 {name=MN13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 878 0 0 {name=l18_-10 lab=p12}
C {lab_pin.sym} 80 908 0 1 {name=l18_-20 lab=ck}
C {lab_pin.sym} 120 938 0 0 {name=l18_50 lab=vss}
C {lab_pin.sym} 120 908 0 0 {name=l18_20 lab=vss}
T {stage 2 clock foot} 170 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 908 0 0 {name=MP14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 878 0 0 {name=l19_-10 lab=vddl}
C {lab_pin.sym} 500 908 0 1 {name=l19_-20 lab=b1}
C {lab_pin.sym} 540 938 0 0 {name=l19_50 lab=q1b}
C {lab_pin.sym} 540 908 0 0 {name=l19_20 lab=vddl}
T {stage 3 pull-up: output !d, drives the next flop and a gate} 590 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 908 0 0 {name=MN14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 878 0 0 {name=l20_-10 lab=q1b}
C {lab_pin.sym} 920 908 0 1 {name=l20_-20 lab=ck}
C {lab_pin.sym} 960 938 0 0 {name=l20_50 lab=p13}
C {lab_pin.sym} 960 908 0 0 {name=l20_20 lab=vss}
T {stage 3 clock: weaker than stage 2 to keep the precharge glitch small} 1010 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 908 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 878 0 0 {name=l21_-10 lab=p13}
C {lab_pin.sym} 1340 908 0 1 {name=l21_-20 lab=b1}
C {lab_pin.sym} 1380 938 0 0 {name=l21_50 lab=vss}
C {lab_pin.sym} 1380 908 0 0 {name=l21_20 lab=vss}
T {stage 3 pull-down} 1430 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 908 0 0 {name=MPQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 878 0 0 {name=l22_-10 lab=vddl}
C {lab_pin.sym} 1760 908 0 1 {name=l22_-20 lab=q1b}
C {lab_pin.sym} 1800 938 0 0 {name=l22_50 lab=q1}
C {lab_pin.sym} 1800 908 0 0 {name=l22_20 lab=vddl}
T {q1 for flop 2 and the tap gate} 1850 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 908 0 0 {name=MNQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 878 0 0 {name=l23_-10 lab=q1}
C {lab_pin.sym} 2180 908 0 1 {name=l23_-20 lab=q1b}
C {lab_pin.sym} 2220 938 0 0 {name=l23_50 lab=vss}
C {lab_pin.sym} 2220 908 0 0 {name=l23_20 lab=vss}
T {q1 for flop 2 and the tap gate} 2270 888 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1078 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1048 0 0 {name=l24_-10 lab=vddl}
C {lab_pin.sym} 80 1078 0 1 {name=l24_-20 lab=q1}
C {lab_pin.sym} 120 1108 0 0 {name=l24_50 lab=p21}
C {lab_pin.sym} 120 1078 0 0 {name=l24_20 lab=vddl}
T {stage 1 (p-latch, open while ck low): D} 170 1058 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1078 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1048 0 0 {name=l25_-10 lab=p21}
C {lab_pin.sym} 500 1078 0 1 {name=l25_-20 lab=ck}
C {lab_pin.sym} 540 1108 0 0 {name=l25_50 lab=a2}
C {lab_pin.sym} 540 1078 0 0 {name=l25_20 lab=vddl}
T {stage 1 clock: 2x n as it is in series} 590 1058 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1078 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1048 0 0 {name=l26_-10 lab=a2}
C {lab_pin.sym} 920 1078 0 1 {name=l26_-20 lab=q1}
C {lab_pin.sym} 960 1108 0 0 {name=l26_50 lab=vss}
C {lab_pin.sym} 960 1078 0 0 {name=l26_20 lab=vss}
T {stage 1 pull-down} 1010 1058 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1078 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1048 0 0 {name=l27_-10 lab=vddl}
C {lab_pin.sym} 1340 1078 0 1 {name=l27_-20 lab=ck}
C {lab_pin.sym} 1380 1108 0 0 {name=l27_50 lab=b2}
C {lab_pin.sym} 1380 1078 0 0 {name=l27_20 lab=vddl}
T {stage 2 precharge while ck low} 1430 1058 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1078 0 0 {name=MN22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1048 0 0 {name=l28_-10 lab=b2}
C {lab_pin.sym} 1760 1078 0 1 {name=l28_-20 lab=a2}
C {lab_pin.sym} 1800 1108 0 0 {name=l28_50 lab=p22}
C {lab_pin.sym} 1800 1078 0 0 {name=l28_20 lab=vss}
T {stage 2 evaluate: strong so b falls before a glitch on d can close it} 1850 1058 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1078 0 0 {name=MN23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1048 0 0 {name=l29_-10 lab=p22}
C {lab_pin.sym} 2180 1078 0 1 {name=l29_-20 lab=ck}
C {lab_pin.sym} 2220 1108 0 0 {name=l29_50 lab=vss}
C {lab_pin.sym} 2220 1078 0 0 {name=l29_20 lab=vss}
T {stage 2 clock foot} 2270 1058 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1248 0 0 {name=MP24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1218 0 0 {name=l30_-10 lab=vddl}
C {lab_pin.sym} 80 1248 0 1 {name=l30_-20 lab=b2}
C {lab_pin.sym} 120 1278 0 0 {name=l30_50 lab=q2b}
C {lab_pin.sym} 120 1248 0 0 {name=l30_20 lab=vddl}
T {stage 3 pull-up: output !d, drives the next flop and a gate} 170 1228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1248 0 0 {name=MN24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1218 0 0 {name=l31_-10 lab=q2b}
C {lab_pin.sym} 500 1248 0 1 {name=l31_-20 lab=ck}
C {lab_pin.sym} 540 1278 0 0 {name=l31_50 lab=p23}
C {lab_pin.sym} 540 1248 0 0 {name=l31_20 lab=vss}
T {stage 3 clock: weaker than stage 2 to keep the precharge glitch small} 590 1228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1248 0 0 {name=MN25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1218 0 0 {name=l32_-10 lab=p23}
C {lab_pin.sym} 920 1248 0 1 {name=l32_-20 lab=b2}
C {lab_pin.sym} 960 1278 0 0 {name=l32_50 lab=vss}
C {lab_pin.sym} 960 1248 0 0 {name=l32_20 lab=vss}
T {stage 3 pull-down} 1010 1228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1248 0 0 {name=MPQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1218 0 0 {name=l33_-10 lab=vddl}
C {lab_pin.sym} 1340 1248 0 1 {name=l33_-20 lab=q2b}
C {lab_pin.sym} 1380 1278 0 0 {name=l33_50 lab=q2}
C {lab_pin.sym} 1380 1248 0 0 {name=l33_20 lab=vddl}
T {q2 for flop 3 and the tap gate} 1430 1228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1248 0 0 {name=MNQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1218 0 0 {name=l34_-10 lab=q2}
C {lab_pin.sym} 1760 1248 0 1 {name=l34_-20 lab=q2b}
C {lab_pin.sym} 1800 1278 0 0 {name=l34_50 lab=vss}
C {lab_pin.sym} 1800 1248 0 0 {name=l34_20 lab=vss}
T {q2 for flop 3 and the tap gate} 1850 1228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1248 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1218 0 0 {name=l35_-10 lab=vddl}
C {lab_pin.sym} 2180 1248 0 1 {name=l35_-20 lab=q2}
C {lab_pin.sym} 2220 1278 0 0 {name=l35_50 lab=p31}
C {lab_pin.sym} 2220 1248 0 0 {name=l35_20 lab=vddl}
T {stage 1 (p-latch, open while ck low): D} 2270 1228 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1418 0 0 {name=MP32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1388 0 0 {name=l36_-10 lab=p31}
C {lab_pin.sym} 80 1418 0 1 {name=l36_-20 lab=ck}
C {lab_pin.sym} 120 1448 0 0 {name=l36_50 lab=a3}
C {lab_pin.sym} 120 1418 0 0 {name=l36_20 lab=vddl}
T {stage 1 clock: 2x n as it is in series} 170 1398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1418 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1388 0 0 {name=l37_-10 lab=a3}
C {lab_pin.sym} 500 1418 0 1 {name=l37_-20 lab=q2}
C {lab_pin.sym} 540 1448 0 0 {name=l37_50 lab=vss}
C {lab_pin.sym} 540 1418 0 0 {name=l37_20 lab=vss}
T {stage 1 pull-down} 590 1398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1418 0 0 {name=MP33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1388 0 0 {name=l38_-10 lab=vddl}
C {lab_pin.sym} 920 1418 0 1 {name=l38_-20 lab=ck}
C {lab_pin.sym} 960 1448 0 0 {name=l38_50 lab=b3}
C {lab_pin.sym} 960 1418 0 0 {name=l38_20 lab=vddl}
T {stage 2 precharge while ck low} 1010 1398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1418 0 0 {name=MN32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1388 0 0 {name=l39_-10 lab=b3}
C {lab_pin.sym} 1340 1418 0 1 {name=l39_-20 lab=a3}
C {lab_pin.sym} 1380 1448 0 0 {name=l39_50 lab=p32}
C {lab_pin.sym} 1380 1418 0 0 {name=l39_20 lab=vss}
T {stage 2 evaluate: strong so b falls before a glitch on d can close it} 1430 1398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1418 0 0 {name=MN33 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1388 0 0 {name=l40_-10 lab=p32}
C {lab_pin.sym} 1760 1418 0 1 {name=l40_-20 lab=ck}
C {lab_pin.sym} 1800 1448 0 0 {name=l40_50 lab=vss}
C {lab_pin.sym} 1800 1418 0 0 {name=l40_20 lab=vss}
T {stage 2 clock foot} 1850 1398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1418 0 0 {name=MP34 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1388 0 0 {name=l41_-10 lab=vddl}
C {lab_pin.sym} 2180 1418 0 1 {name=l41_-20 lab=b3}
C {lab_pin.sym} 2220 1448 0 0 {name=l41_50 lab=q3b}
C {lab_pin.sym} 2220 1418 0 0 {name=l41_20 lab=vddl}
T {stage 3 pull-up: output !d, drives the next flop and a gate} 2270 1398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1588 0 0 {name=MN34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1558 0 0 {name=l42_-10 lab=q3b}
C {lab_pin.sym} 80 1588 0 1 {name=l42_-20 lab=ck}
C {lab_pin.sym} 120 1618 0 0 {name=l42_50 lab=p33}
C {lab_pin.sym} 120 1588 0 0 {name=l42_20 lab=vss}
T {stage 3 clock: weaker than stage 2 to keep the precharge glitch small} 170 1568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1588 0 0 {name=MN35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1558 0 0 {name=l43_-10 lab=p33}
C {lab_pin.sym} 500 1588 0 1 {name=l43_-20 lab=b3}
C {lab_pin.sym} 540 1618 0 0 {name=l43_50 lab=vss}
C {lab_pin.sym} 540 1588 0 0 {name=l43_20 lab=vss}
T {stage 3 pull-down} 590 1568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1588 0 0 {name=MPQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1558 0 0 {name=l44_-10 lab=vddl}
C {lab_pin.sym} 920 1588 0 1 {name=l44_-20 lab=q3b}
C {lab_pin.sym} 960 1618 0 0 {name=l44_50 lab=q3}
C {lab_pin.sym} 960 1588 0 0 {name=l44_20 lab=vddl}
T {q3 for the tap gate only} 1010 1568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1588 0 0 {name=MNQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1558 0 0 {name=l45_-10 lab=q3}
C {lab_pin.sym} 1340 1588 0 1 {name=l45_-20 lab=q3b}
C {lab_pin.sym} 1380 1618 0 0 {name=l45_50 lab=vss}
C {lab_pin.sym} 1380 1588 0 0 {name=l45_20 lab=vss}
T {q3 for the tap gate only} 1430 1568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1588 0 0 {name=MNT0q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1558 0 0 {name=l46_-10 lab=tapb}
C {lab_pin.sym} 1760 1588 0 1 {name=l46_-20 lab=q1}
C {lab_pin.sym} 1800 1618 0 0 {name=l46_50 lab=tn0}
C {lab_pin.sym} 1800 1588 0 0 {name=l46_20 lab=vss}
T {AOI222 branch: tap, on top (late input)} 1850 1568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1588 0 0 {name=MNT0s l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1558 0 0 {name=l47_-10 lab=tn0}
C {lab_pin.sym} 2180 1588 0 1 {name=l47_-20 lab=sela}
C {lab_pin.sym} 2220 1618 0 0 {name=l47_50 lab=vss}
C {lab_pin.sym} 2220 1588 0 0 {name=l47_20 lab=vss}
T {AOI222 branch: static select} 2270 1568 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1758 0 0 {name=MNT1q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1728 0 0 {name=l48_-10 lab=tapb}
C {lab_pin.sym} 80 1758 0 1 {name=l48_-20 lab=q2}
C {lab_pin.sym} 120 1788 0 0 {name=l48_50 lab=tn1}
C {lab_pin.sym} 120 1758 0 0 {name=l48_20 lab=vss}
T {AOI222 branch: tap, on top (late input)} 170 1738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1758 0 0 {name=MNT1s l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1728 0 0 {name=l49_-10 lab=tn1}
C {lab_pin.sym} 500 1758 0 1 {name=l49_-20 lab=selb}
C {lab_pin.sym} 540 1788 0 0 {name=l49_50 lab=vss}
C {lab_pin.sym} 540 1758 0 0 {name=l49_20 lab=vss}
T {AOI222 branch: static select} 590 1738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1758 0 0 {name=MNT2q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1728 0 0 {name=l50_-10 lab=tapb}
C {lab_pin.sym} 920 1758 0 1 {name=l50_-20 lab=q3}
C {lab_pin.sym} 960 1788 0 0 {name=l50_50 lab=tn2}
C {lab_pin.sym} 960 1758 0 0 {name=l50_20 lab=vss}
T {AOI222 branch: tap, on top (late input)} 1010 1738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1758 0 0 {name=MNT2s l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1728 0 0 {name=l51_-10 lab=tn2}
C {lab_pin.sym} 1340 1758 0 1 {name=l51_-20 lab=selc}
C {lab_pin.sym} 1380 1788 0 0 {name=l51_50 lab=vss}
C {lab_pin.sym} 1380 1758 0 0 {name=l51_20 lab=vss}
T {AOI222 branch: static select} 1430 1738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1758 0 0 {name=MPT0q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1728 0 0 {name=l52_-10 lab=vddl}
C {lab_pin.sym} 1760 1758 0 1 {name=l52_-20 lab=q1}
C {lab_pin.sym} 1800 1788 0 0 {name=l52_50 lab=tp0}
C {lab_pin.sym} 1800 1758 0 0 {name=l52_20 lab=vddl}
T {AOI222 pull-up: 3 groups in series, 2 um each} 1850 1738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1758 0 0 {name=MPT0s l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1728 0 0 {name=l53_-10 lab=vddl}
C {lab_pin.sym} 2180 1758 0 1 {name=l53_-20 lab=sela}
C {lab_pin.sym} 2220 1788 0 0 {name=l53_50 lab=tp0}
C {lab_pin.sym} 2220 1758 0 0 {name=l53_20 lab=vddl}
T {AOI222 pull-up} 2270 1738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1928 0 0 {name=MPT1q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1898 0 0 {name=l54_-10 lab=tp0}
C {lab_pin.sym} 80 1928 0 1 {name=l54_-20 lab=q2}
C {lab_pin.sym} 120 1958 0 0 {name=l54_50 lab=tp1}
C {lab_pin.sym} 120 1928 0 0 {name=l54_20 lab=vddl}
T {AOI222 pull-up} 170 1908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1928 0 0 {name=MPT1s l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1898 0 0 {name=l55_-10 lab=tp0}
C {lab_pin.sym} 500 1928 0 1 {name=l55_-20 lab=selb}
C {lab_pin.sym} 540 1958 0 0 {name=l55_50 lab=tp1}
C {lab_pin.sym} 540 1928 0 0 {name=l55_20 lab=vddl}
T {AOI222 pull-up} 590 1908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1928 0 0 {name=MPT2q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1898 0 0 {name=l56_-10 lab=tp1}
C {lab_pin.sym} 920 1928 0 1 {name=l56_-20 lab=q3}
C {lab_pin.sym} 960 1958 0 0 {name=l56_50 lab=tapb}
C {lab_pin.sym} 960 1928 0 0 {name=l56_20 lab=vddl}
T {AOI222 pull-up} 1010 1908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1928 0 0 {name=MPT2s l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1898 0 0 {name=l57_-10 lab=tp1}
C {lab_pin.sym} 1340 1928 0 1 {name=l57_-20 lab=selc}
C {lab_pin.sym} 1380 1958 0 0 {name=l57_50 lab=tapb}
C {lab_pin.sym} 1380 1928 0 0 {name=l57_20 lab=vddl}
T {AOI222 pull-up} 1430 1908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1928 0 0 {name=MPHD_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1898 0 0 {name=l58_-10 lab=vddl}
C {lab_pin.sym} 1760 1928 0 1 {name=l58_-20 lab=tapb}
C {lab_pin.sym} 1800 1958 0 0 {name=l58_50 lab=d0b}
C {lab_pin.sym} 1800 1928 0 0 {name=l58_20 lab=vddl}
T {d0b = !(tapb !hold): hold forces d0 = 0} 1850 1908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1928 0 0 {name=MPHD_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1898 0 0 {name=l59_-10 lab=vddl}
C {lab_pin.sym} 2180 1928 0 1 {name=l59_-20 lab=holdb}
C {lab_pin.sym} 2220 1958 0 0 {name=l59_50 lab=d0b}
C {lab_pin.sym} 2220 1928 0 0 {name=l59_20 lab=vddl}
T {d0b = !(tapb !hold): hold forces d0 = 0} 2270 1908 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2098 0 0 {name=MNHD_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2068 0 0 {name=l60_-10 lab=d0b}
C {lab_pin.sym} 80 2098 0 1 {name=l60_-20 lab=tapb}
C {lab_pin.sym} 120 2128 0 0 {name=l60_50 lab=hd_n}
C {lab_pin.sym} 120 2098 0 0 {name=l60_20 lab=vss}
T {d0b = !(tapb !hold): hold forces d0 = 0} 170 2078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2098 0 0 {name=MNHD_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2068 0 0 {name=l61_-10 lab=hd_n}
C {lab_pin.sym} 500 2098 0 1 {name=l61_-20 lab=holdb}
C {lab_pin.sym} 540 2128 0 0 {name=l61_50 lab=vss}
C {lab_pin.sym} 540 2098 0 0 {name=l61_20 lab=vss}
T {d0b = !(tapb !hold): hold forces d0 = 0} 590 2078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2098 0 0 {name=MPHB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2068 0 0 {name=l62_-10 lab=vddl}
C {lab_pin.sym} 920 2098 0 1 {name=l62_-20 lab=hold}
C {lab_pin.sym} 960 2128 0 0 {name=l62_50 lab=holdb}
C {lab_pin.sym} 960 2098 0 0 {name=l62_20 lab=vddl}
T {hold is static against clk: minimum} 1010 2078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2098 0 0 {name=MNHB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2068 0 0 {name=l63_-10 lab=holdb}
C {lab_pin.sym} 1340 2098 0 1 {name=l63_-20 lab=hold}
C {lab_pin.sym} 1380 2128 0 0 {name=l63_50 lab=vss}
C {lab_pin.sym} 1380 2098 0 0 {name=l63_20 lab=vss}
T {hold is static against clk: minimum} 1430 2078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2098 0 0 {name=MPDA_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2068 0 0 {name=l64_-10 lab=da_p}
C {lab_pin.sym} 1760 2098 0 1 {name=l64_-20 lab=s2}
C {lab_pin.sym} 1800 2128 0 0 {name=l64_50 lab=sela}
C {lab_pin.sym} 1800 2098 0 0 {name=l64_20 lab=vddl}
T {a = !s2 !s1 (M 4, 5); static, minimum} 1850 2078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2098 0 0 {name=MPDA_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2068 0 0 {name=l65_-10 lab=vddl}
C {lab_pin.sym} 2180 2098 0 1 {name=l65_-20 lab=s1}
C {lab_pin.sym} 2220 2128 0 0 {name=l65_50 lab=da_p}
C {lab_pin.sym} 2220 2098 0 0 {name=l65_20 lab=vddl}
T {a = !s2 !s1 (M 4, 5); static, minimum} 2270 2078 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2268 0 0 {name=MNDA_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2238 0 0 {name=l66_-10 lab=sela}
C {lab_pin.sym} 80 2268 0 1 {name=l66_-20 lab=s2}
C {lab_pin.sym} 120 2298 0 0 {name=l66_50 lab=vss}
C {lab_pin.sym} 120 2268 0 0 {name=l66_20 lab=vss}
T {a = !s2 !s1 (M 4, 5); static, minimum} 170 2248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2268 0 0 {name=MNDA_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2238 0 0 {name=l67_-10 lab=sela}
C {lab_pin.sym} 500 2268 0 1 {name=l67_-20 lab=s1}
C {lab_pin.sym} 540 2298 0 0 {name=l67_50 lab=vss}
C {lab_pin.sym} 540 2268 0 0 {name=l67_20 lab=vss}
T {a = !s2 !s1 (M 4, 5); static, minimum} 590 2248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2268 0 0 {name=MPDO_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2238 0 0 {name=l68_-10 lab=do_p}
C {lab_pin.sym} 920 2268 0 1 {name=l68_-20 lab=s1}
C {lab_pin.sym} 960 2298 0 0 {name=l68_50 lab=so}
C {lab_pin.sym} 960 2268 0 0 {name=l68_20 lab=vddl}
T {!(s1 | s0)} 1010 2248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2268 0 0 {name=MPDO_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2238 0 0 {name=l69_-10 lab=vddl}
C {lab_pin.sym} 1340 2268 0 1 {name=l69_-20 lab=s0}
C {lab_pin.sym} 1380 2298 0 0 {name=l69_50 lab=do_p}
C {lab_pin.sym} 1380 2268 0 0 {name=l69_20 lab=vddl}
T {!(s1 | s0)} 1430 2248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2268 0 0 {name=MNDO_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 2238 0 0 {name=l70_-10 lab=so}
C {lab_pin.sym} 1760 2268 0 1 {name=l70_-20 lab=s1}
C {lab_pin.sym} 1800 2298 0 0 {name=l70_50 lab=vss}
C {lab_pin.sym} 1800 2268 0 0 {name=l70_20 lab=vss}
T {!(s1 | s0)} 1850 2248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2268 0 0 {name=MNDO_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2238 0 0 {name=l71_-10 lab=so}
C {lab_pin.sym} 2180 2268 0 1 {name=l71_-20 lab=s0}
C {lab_pin.sym} 2220 2298 0 0 {name=l71_50 lab=vss}
C {lab_pin.sym} 2220 2268 0 0 {name=l71_20 lab=vss}
T {!(s1 | s0)} 2270 2248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2438 0 0 {name=MPDB_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2408 0 0 {name=l72_-10 lab=db_p}
C {lab_pin.sym} 80 2438 0 1 {name=l72_-20 lab=s2}
C {lab_pin.sym} 120 2468 0 0 {name=l72_50 lab=selb}
C {lab_pin.sym} 120 2438 0 0 {name=l72_20 lab=vddl}
T {b = !s2 (s1 | s0) (M 5, 6, 7)} 170 2418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2438 0 0 {name=MPDB_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2408 0 0 {name=l73_-10 lab=vddl}
C {lab_pin.sym} 500 2438 0 1 {name=l73_-20 lab=so}
C {lab_pin.sym} 540 2468 0 0 {name=l73_50 lab=db_p}
C {lab_pin.sym} 540 2438 0 0 {name=l73_20 lab=vddl}
T {b = !s2 (s1 | s0) (M 5, 6, 7)} 590 2418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2438 0 0 {name=MNDB_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2408 0 0 {name=l74_-10 lab=selb}
C {lab_pin.sym} 920 2438 0 1 {name=l74_-20 lab=s2}
C {lab_pin.sym} 960 2468 0 0 {name=l74_50 lab=vss}
C {lab_pin.sym} 960 2438 0 0 {name=l74_20 lab=vss}
T {b = !s2 (s1 | s0) (M 5, 6, 7)} 1010 2418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2438 0 0 {name=MNDB_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2408 0 0 {name=l75_-10 lab=selb}
C {lab_pin.sym} 1340 2438 0 1 {name=l75_-20 lab=so}
C {lab_pin.sym} 1380 2468 0 0 {name=l75_50 lab=vss}
C {lab_pin.sym} 1380 2438 0 0 {name=l75_20 lab=vss}
T {b = !s2 (s1 | s0) (M 5, 6, 7)} 1430 2418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2438 0 0 {name=MPDS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2408 0 0 {name=l76_-10 lab=vddl}
C {lab_pin.sym} 1760 2438 0 1 {name=l76_-20 lab=s2}
C {lab_pin.sym} 1800 2468 0 0 {name=l76_50 lab=ns2}
C {lab_pin.sym} 1800 2438 0 0 {name=l76_20 lab=vddl}
T {!s2} 1850 2418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2438 0 0 {name=MNDS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2408 0 0 {name=l77_-10 lab=ns2}
C {lab_pin.sym} 2180 2438 0 1 {name=l77_-20 lab=s2}
C {lab_pin.sym} 2220 2468 0 0 {name=l77_50 lab=vss}
C {lab_pin.sym} 2220 2438 0 0 {name=l77_20 lab=vss}
T {!s2} 2270 2418 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2608 0 0 {name=MPDN_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2578 0 0 {name=l78_-10 lab=vddl}
C {lab_pin.sym} 80 2608 0 1 {name=l78_-20 lab=s1}
C {lab_pin.sym} 120 2638 0 0 {name=l78_50 lab=sa}
C {lab_pin.sym} 120 2608 0 0 {name=l78_20 lab=vddl}
T {!(s1 s0)} 170 2588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2608 0 0 {name=MPDN_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2578 0 0 {name=l79_-10 lab=vddl}
C {lab_pin.sym} 500 2608 0 1 {name=l79_-20 lab=s0}
C {lab_pin.sym} 540 2638 0 0 {name=l79_50 lab=sa}
C {lab_pin.sym} 540 2608 0 0 {name=l79_20 lab=vddl}
T {!(s1 s0)} 590 2588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2608 0 0 {name=MNDN_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2578 0 0 {name=l80_-10 lab=sa}
C {lab_pin.sym} 920 2608 0 1 {name=l80_-20 lab=s1}
C {lab_pin.sym} 960 2638 0 0 {name=l80_50 lab=dn_n}
C {lab_pin.sym} 960 2608 0 0 {name=l80_20 lab=vss}
T {!(s1 s0)} 1010 2588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2608 0 0 {name=MNDN_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2578 0 0 {name=l81_-10 lab=dn_n}
C {lab_pin.sym} 1340 2608 0 1 {name=l81_-20 lab=s0}
C {lab_pin.sym} 1380 2638 0 0 {name=l81_50 lab=vss}
C {lab_pin.sym} 1380 2608 0 0 {name=l81_20 lab=vss}
T {!(s1 s0)} 1430 2588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2608 0 0 {name=MPDC_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2578 0 0 {name=l82_-10 lab=vddl}
C {lab_pin.sym} 1760 2608 0 1 {name=l82_-20 lab=ns2}
C {lab_pin.sym} 1800 2638 0 0 {name=l82_50 lab=selc}
C {lab_pin.sym} 1800 2608 0 0 {name=l82_20 lab=vddl}
T {c = s2 | s1 s0 (M 7, 8; and codes 5..7)} 1850 2588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2608 0 0 {name=MPDC_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2578 0 0 {name=l83_-10 lab=vddl}
C {lab_pin.sym} 2180 2608 0 1 {name=l83_-20 lab=sa}
C {lab_pin.sym} 2220 2638 0 0 {name=l83_50 lab=selc}
C {lab_pin.sym} 2220 2608 0 0 {name=l83_20 lab=vddl}
T {c = s2 | s1 s0 (M 7, 8; and codes 5..7)} 2270 2588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2778 0 0 {name=MNDC_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2748 0 0 {name=l84_-10 lab=selc}
C {lab_pin.sym} 80 2778 0 1 {name=l84_-20 lab=ns2}
C {lab_pin.sym} 120 2808 0 0 {name=l84_50 lab=dc_n}
C {lab_pin.sym} 120 2778 0 0 {name=l84_20 lab=vss}
T {c = s2 | s1 s0 (M 7, 8; and codes 5..7)} 170 2758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2778 0 0 {name=MNDC_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2748 0 0 {name=l85_-10 lab=dc_n}
C {lab_pin.sym} 500 2778 0 1 {name=l85_-20 lab=sa}
C {lab_pin.sym} 540 2808 0 0 {name=l85_50 lab=vss}
C {lab_pin.sym} 540 2778 0 0 {name=l85_20 lab=vss}
T {c = s2 | s1 s0 (M 7, 8; and codes 5..7)} 590 2758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2778 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2748 0 0 {name=l86_-10 lab=vddl}
C {lab_pin.sym} 920 2778 0 1 {name=l86_-20 lab=q0}
C {lab_pin.sym} 960 2808 0 0 {name=l86_50 lab=f1}
C {lab_pin.sym} 960 2778 0 0 {name=l86_20 lab=vddl}
T {fdiv buffer, first stage: light load on the dynamic q0} 1010 2758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2778 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2748 0 0 {name=l87_-10 lab=f1}
C {lab_pin.sym} 1340 2778 0 1 {name=l87_-20 lab=q0}
C {lab_pin.sym} 1380 2808 0 0 {name=l87_50 lab=vss}
C {lab_pin.sym} 1380 2778 0 0 {name=l87_20 lab=vss}
T {fdiv buffer, first stage: light load on the dynamic q0} 1430 2758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2778 0 0 {name=MPF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2748 0 0 {name=l88_-10 lab=vddl}
C {lab_pin.sym} 1760 2778 0 1 {name=l88_-20 lab=f1}
C {lab_pin.sym} 1800 2808 0 0 {name=l88_50 lab=fdiv}
C {lab_pin.sym} 1800 2778 0 0 {name=l88_20 lab=vddl}
T {fdiv driver: pfd + logic (15 fF) + wire, fan-out 4 from f1} 1850 2758 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2778 0 0 {name=MNF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2748 0 0 {name=l89_-10 lab=fdiv}
C {lab_pin.sym} 2180 2778 0 1 {name=l89_-20 lab=f1}
C {lab_pin.sym} 2220 2808 0 0 {name=l89_50 lab=vss}
C {lab_pin.sym} 2220 2778 0 0 {name=l89_20 lab=vss}
T {fdiv driver: pfd + logic (15 fF) + wire, fan-out 4 from f1} 2270 2758 0 0 0.2 0.2 {}
C {capa.sym} 100 3028 0 0 {name=cw_ck m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2998 0 0 {name=lc0_p lab=ck}
C {lab_pin.sym} 100 3058 0 0 {name=lc0_m lab=vss}
T {clock spine along four flops: divider node, 20 fF} 140 3018 0 0 0.2 0.2 {}
C {capa.sym} 520 3028 0 0 {name=cw_clk m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 2998 0 0 {name=lc1_p lab=clk}
C {lab_pin.sym} 520 3058 0 0 {name=lc1_m lab=vss}
T {wire estimate, short local net} 560 3018 0 0 0.2 0.2 {}
C {capa.sym} 940 3028 0 0 {name=cw_ckb m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 2998 0 0 {name=lc2_p lab=ckb}
C {lab_pin.sym} 940 3058 0 0 {name=lc2_m lab=vss}
T {wire estimate, short local net} 980 3018 0 0 0.2 0.2 {}
C {capa.sym} 1360 3028 0 0 {name=cw_q0 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 2998 0 0 {name=lc3_p lab=q0}
C {lab_pin.sym} 1360 3058 0 0 {name=lc3_m lab=vss}
T {tap run to the AOI, about 25 um} 1400 3018 0 0 0.2 0.2 {}
C {capa.sym} 1780 3028 0 0 {name=cw_q1 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1780 2998 0 0 {name=lc4_p lab=q1}
C {lab_pin.sym} 1780 3058 0 0 {name=lc4_m lab=vss}
T {tap run to the AOI, about 25 um} 1820 3018 0 0 0.2 0.2 {}
C {capa.sym} 2200 3028 0 0 {name=cw_q2 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 2998 0 0 {name=lc5_p lab=q2}
C {lab_pin.sym} 2200 3058 0 0 {name=lc5_m lab=vss}
T {tap run to the AOI, about 25 um} 2240 3018 0 0 0.2 0.2 {}
C {capa.sym} 100 3178 0 0 {name=cw_q3 m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 3148 0 0 {name=lc6_p lab=q3}
C {lab_pin.sym} 100 3208 0 0 {name=lc6_m lab=vss}
T {tap run to the AOI, about 25 um} 140 3168 0 0 0.2 0.2 {}
C {capa.sym} 520 3178 0 0 {name=cw_q1b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 3148 0 0 {name=lc7_p lab=q1b}
C {lab_pin.sym} 520 3208 0 0 {name=lc7_m lab=vss}
T {wire estimate, short local net} 560 3168 0 0 0.2 0.2 {}
C {capa.sym} 940 3178 0 0 {name=cw_q2b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 3148 0 0 {name=lc8_p lab=q2b}
C {lab_pin.sym} 940 3208 0 0 {name=lc8_m lab=vss}
T {wire estimate, short local net} 980 3168 0 0 0.2 0.2 {}
C {capa.sym} 1360 3178 0 0 {name=cw_q3b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 3148 0 0 {name=lc9_p lab=q3b}
C {lab_pin.sym} 1360 3208 0 0 {name=lc9_m lab=vss}
T {wire estimate, short local net} 1400 3168 0 0 0.2 0.2 {}
C {capa.sym} 1780 3178 0 0 {name=cw_d0b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1780 3148 0 0 {name=lc10_p lab=d0b}
C {lab_pin.sym} 1780 3208 0 0 {name=lc10_m lab=vss}
T {wire estimate, short local net} 1820 3168 0 0 0.2 0.2 {}
C {capa.sym} 2200 3178 0 0 {name=cw_tapb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 3148 0 0 {name=lc11_p lab=tapb}
C {lab_pin.sym} 2200 3208 0 0 {name=lc11_m lab=vss}
T {wire estimate, short local net} 2240 3168 0 0 0.2 0.2 {}
C {capa.sym} 100 3328 0 0 {name=cw_f1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 3298 0 0 {name=lc12_p lab=f1}
C {lab_pin.sym} 100 3358 0 0 {name=lc12_m lab=vss}
T {wire estimate, short local net} 140 3318 0 0 0.2 0.2 {}
C {capa.sym} 520 3328 0 0 {name=cw_a0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 3298 0 0 {name=lc13_p lab=a0}
C {lab_pin.sym} 520 3358 0 0 {name=lc13_m lab=vss}
T {wire estimate, short local net} 560 3318 0 0 0.2 0.2 {}
C {capa.sym} 940 3328 0 0 {name=cw_b0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 3298 0 0 {name=lc14_p lab=b0}
C {lab_pin.sym} 940 3358 0 0 {name=lc14_m lab=vss}
T {wire estimate, short local net} 980 3318 0 0 0.2 0.2 {}
C {capa.sym} 1360 3328 0 0 {name=cw_a1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 3298 0 0 {name=lc15_p lab=a1}
C {lab_pin.sym} 1360 3358 0 0 {name=lc15_m lab=vss}
T {wire estimate, short local net} 1400 3318 0 0 0.2 0.2 {}
C {capa.sym} 1780 3328 0 0 {name=cw_b1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1780 3298 0 0 {name=lc16_p lab=b1}
C {lab_pin.sym} 1780 3358 0 0 {name=lc16_m lab=vss}
T {wire estimate, short local net} 1820 3318 0 0 0.2 0.2 {}
C {capa.sym} 2200 3328 0 0 {name=cw_a2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 3298 0 0 {name=lc17_p lab=a2}
C {lab_pin.sym} 2200 3358 0 0 {name=lc17_m lab=vss}
T {wire estimate, short local net} 2240 3318 0 0 0.2 0.2 {}
C {capa.sym} 100 3478 0 0 {name=cw_b2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 3448 0 0 {name=lc18_p lab=b2}
C {lab_pin.sym} 100 3508 0 0 {name=lc18_m lab=vss}
T {wire estimate, short local net} 140 3468 0 0 0.2 0.2 {}
C {capa.sym} 520 3478 0 0 {name=cw_a3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 3448 0 0 {name=lc19_p lab=a3}
C {lab_pin.sym} 520 3508 0 0 {name=lc19_m lab=vss}
T {wire estimate, short local net} 560 3468 0 0 0.2 0.2 {}
C {capa.sym} 940 3478 0 0 {name=cw_b3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 3448 0 0 {name=lc20_p lab=b3}
C {lab_pin.sym} 940 3508 0 0 {name=lc20_m lab=vss}
T {wire estimate, short local net} 980 3468 0 0 0.2 0.2 {}
C {capa.sym} 1360 3478 0 0 {name=cw_fdiv m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 3448 0 0 {name=lc21_p lab=fdiv}
C {lab_pin.sym} 1360 3508 0 0 {name=lc21_m lab=vss}
T {output run to the block edge, about 30 um} 1400 3468 0 0 0.2 0.2 {}
