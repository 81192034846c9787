v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: two sampling capacitors CsA, CsB; each with a pump-side and a share-side transmission gate and half-size dummies; preset gates. sg13_hv, controls at 3.3 V with complements. Technique: the two-path sampled loop filter (Liang, Chen and Liu, Spur-Suppression Techniques for Frequency Synthesizers, IEEE TCAS-II 2007, II.B).} 40 -420 0 0 0.3 0.3 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} 40 -260 0 0 {name=p3 lab=out}
C {iopin.sym} 40 -240 0 0 {name=p4 lab=vctrl}
C {iopin.sym} 40 -220 0 0 {name=p5 lab=c1n}
C {iopin.sym} 40 -200 0 0 {name=p6 lab=vlo}
C {iopin.sym} 40 -180 0 0 {name=p7 lab=vmid}
C {iopin.sym} 40 -160 0 0 {name=p8 lab=vhi}
C {ipin.sym} 40 -140 0 0 {name=p9 lab=pma}
C {ipin.sym} 40 -120 0 0 {name=p10 lab=pmab}
C {ipin.sym} 40 -100 0 0 {name=p11 lab=pmb}
C {ipin.sym} 40 -80 0 0 {name=p12 lab=pmbb}
C {ipin.sym} 40 -60 0 0 {name=p13 lab=sha}
C {ipin.sym} 40 -40 0 0 {name=p14 lab=shab}
C {ipin.sym} 40 -20 0 0 {name=p15 lab=shb}
C {ipin.sym} 40 0 0 0 {name=p16 lab=shbb}
C {ipin.sym} 40 20 0 0 {name=p17 lab=pre}
C {ipin.sym} 40 40 0 0 {name=p18 lab=preb}
C {ipin.sym} 40 60 0 0 {name=p19 lab=plo}
C {ipin.sym} 40 80 0 0 {name=p20 lab=plob}
C {ipin.sym} 40 100 0 0 {name=p21 lab=pmid}
C {ipin.sym} 40 120 0 0 {name=p22 lab=pmidb}
C {ipin.sym} 40 140 0 0 {name=p23 lab=phi}
C {ipin.sym} 40 160 0 0 {name=p24 lab=phib}
C {ipin.sym} 40 180 0 0 {name=p25 lab=sbh}
C {ipin.sym} 40 200 0 0 {name=p26 lab=sbhb}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CSA1 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l1 sig_type=std_logic lab=csa}
C {lab_pin.sym} 200 330 0 0 {name=l2 sig_type=std_logic lab=vss}
T {CsA 0.6 pF in two 10 x 20 um halves, drawn A B B A with CsB's: 1.5 fF/um2; sets C2e = C2 + 2 Cs in the loop} 260 250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 420 0 0 {name=CSA2 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 390 0 0 {name=l211 sig_type=std_logic lab=csa}
C {lab_pin.sym} 200 450 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 300 0 0 {name=CSB1 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l3 sig_type=std_logic lab=csb}
C {lab_pin.sym} 760 330 0 0 {name=l4 sig_type=std_logic lab=vss}
T {CsB 0.6 pF, the twin of CsA, its halves inside CsA's; their mismatch sets the 50 MHz spur} 820 250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 420 0 0 {name=CSB2 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 760 390 0 0 {name=l213 sig_type=std_logic lab=csb}
C {lab_pin.sym} 760 450 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 300 0 0 {name=MNPA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 330 0 0 {name=l6 sig_type=std_logic lab=csa}
C {lab_pin.sym} 1300 300 0 0 {name=l7 sig_type=std_logic lab=pma}
C {lab_pin.sym} 1340 300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pump side of A: n half of the gate; 4/0.45 um with the p half keeps Ron under 1 kOhm over 0.6-2.7 V (measured: at most 0.77 kOhm, at 2.25 V, tt; 1.14 kOhm at ss)} 1380 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 300 0 0 {name=MPPA l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l9 sig_type=std_logic lab=csa}
C {lab_pin.sym} 1900 330 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 1860 300 0 0 {name=l11 sig_type=std_logic lab=pmab}
C {lab_pin.sym} 1900 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pump side of A: p half; 10/0.4 um (2 fingers) because the hv pmos is weak and carries the gate alone above 2.2 V} 1940 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 300 0 0 {name=MNDPAout l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 270 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 2460 330 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 300 0 0 {name=l15 sig_type=std_logic lab=pmab}
C {lab_pin.sym} 2460 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {dummy on out: half the n width, opposite gate, takes back the half channel charge the switch drops on out} 2500 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MPDPAout l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 3020 330 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 2980 300 0 0 {name=l19 sig_type=std_logic lab=pma}
C {lab_pin.sym} 3020 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {dummy on out: half the p width, opposite gate} 3060 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=MNDPAcsa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l21 sig_type=std_logic lab=csa}
C {lab_pin.sym} 220 590 0 0 {name=l22 sig_type=std_logic lab=csa}
C {lab_pin.sym} 180 560 0 0 {name=l23 sig_type=std_logic lab=pmab}
C {lab_pin.sym} 220 560 0 0 {name=l24 sig_type=std_logic lab=vss}
T {dummy on csa: half the n width, opposite gate, takes back the half channel charge the switch drops on csa} 260 510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 560 0 0 {name=MPDPAcsa l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 530 0 0 {name=l25 sig_type=std_logic lab=csa}
C {lab_pin.sym} 780 590 0 0 {name=l26 sig_type=std_logic lab=csa}
C {lab_pin.sym} 740 560 0 0 {name=l27 sig_type=std_logic lab=pma}
C {lab_pin.sym} 780 560 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {dummy on csa: half the p width, opposite gate} 820 510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 560 0 0 {name=MNSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 530 0 0 {name=l29 sig_type=std_logic lab=csa}
C {lab_pin.sym} 1340 590 0 0 {name=l30 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 560 0 0 {name=l31 sig_type=std_logic lab=sha}
C {lab_pin.sym} 1340 560 0 0 {name=l32 sig_type=std_logic lab=vss}
T {share side of A: n half of the gate; 4/0.45 um with the p half keeps Ron under 1 kOhm over 0.6-2.7 V (measured: at most 0.77 kOhm, at 2.25 V, tt; 1.14 kOhm at ss)} 1380 510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 560 0 0 {name=MPSA l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 530 0 0 {name=l33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1900 590 0 0 {name=l34 sig_type=std_logic lab=csa}
C {lab_pin.sym} 1860 560 0 0 {name=l35 sig_type=std_logic lab=shab}
C {lab_pin.sym} 1900 560 0 0 {name=l36 sig_type=std_logic lab=nwh}
T {share side of A: p half; 10/0.4 um (2 fingers) because the hv pmos is weak and carries the gate alone above 2.2 V} 1940 510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 560 0 0 {name=MNDSAcsa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 530 0 0 {name=l37 sig_type=std_logic lab=csa}
C {lab_pin.sym} 2460 590 0 0 {name=l38 sig_type=std_logic lab=csa}
C {lab_pin.sym} 2420 560 0 0 {name=l39 sig_type=std_logic lab=shab}
C {lab_pin.sym} 2460 560 0 0 {name=l40 sig_type=std_logic lab=vss}
T {dummy on csa: half the n width, opposite gate, takes back the half channel charge the switch drops on csa} 2500 510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 560 0 0 {name=MPDSAcsa l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=l41 sig_type=std_logic lab=csa}
C {lab_pin.sym} 3020 590 0 0 {name=l42 sig_type=std_logic lab=csa}
C {lab_pin.sym} 2980 560 0 0 {name=l43 sig_type=std_logic lab=sha}
C {lab_pin.sym} 3020 560 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {dummy on csa: half the p width, opposite gate} 3060 510 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 820 0 0 {name=MNDSAvctrl l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l45 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 850 0 0 {name=l46 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 180 820 0 0 {name=l47 sig_type=std_logic lab=shab}
C {lab_pin.sym} 220 820 0 0 {name=l48 sig_type=std_logic lab=vss}
T {dummy on vctrl: half the n width, opposite gate, takes back the half channel charge the switch drops on vctrl} 260 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 820 0 0 {name=MPDSAvctrl l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 790 0 0 {name=l49 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 780 850 0 0 {name=l50 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 740 820 0 0 {name=l51 sig_type=std_logic lab=sha}
C {lab_pin.sym} 780 820 0 0 {name=l52 sig_type=std_logic lab=nwh}
T {dummy on vctrl: half the p width, opposite gate} 820 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 820 0 0 {name=MNPB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 790 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 850 0 0 {name=l54 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1300 820 0 0 {name=l55 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 1340 820 0 0 {name=l56 sig_type=std_logic lab=vss}
T {pump side of B: n half of the gate; 4/0.45 um with the p half keeps Ron under 1 kOhm over 0.6-2.7 V (measured: at most 0.77 kOhm, at 2.25 V, tt; 1.14 kOhm at ss)} 1380 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 820 0 0 {name=MPPB l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 790 0 0 {name=l57 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1900 850 0 0 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 1860 820 0 0 {name=l59 sig_type=std_logic lab=pmbb}
C {lab_pin.sym} 1900 820 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {pump side of B: p half; 10/0.4 um (2 fingers) because the hv pmos is weak and carries the gate alone above 2.2 V} 1940 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 820 0 0 {name=MNDPBout l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 790 0 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 2460 850 0 0 {name=l62 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 820 0 0 {name=l63 sig_type=std_logic lab=pmbb}
C {lab_pin.sym} 2460 820 0 0 {name=l64 sig_type=std_logic lab=vss}
T {dummy on out: half the n width, opposite gate, takes back the half channel charge the switch drops on out} 2500 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 820 0 0 {name=MPDPBout l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 790 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 3020 850 0 0 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} 2980 820 0 0 {name=l67 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 3020 820 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {dummy on out: half the p width, opposite gate} 3060 770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 0 {name=MNDPBcsb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l69 sig_type=std_logic lab=csb}
C {lab_pin.sym} 220 1110 0 0 {name=l70 sig_type=std_logic lab=csb}
C {lab_pin.sym} 180 1080 0 0 {name=l71 sig_type=std_logic lab=pmbb}
C {lab_pin.sym} 220 1080 0 0 {name=l72 sig_type=std_logic lab=vss}
T {dummy on csb: half the n width, opposite gate, takes back the half channel charge the switch drops on csb} 260 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1080 0 0 {name=MPDPBcsb l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1050 0 0 {name=l73 sig_type=std_logic lab=csb}
C {lab_pin.sym} 780 1110 0 0 {name=l74 sig_type=std_logic lab=csb}
C {lab_pin.sym} 740 1080 0 0 {name=l75 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 780 1080 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {dummy on csb: half the p width, opposite gate} 820 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1080 0 0 {name=MNSB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1050 0 0 {name=l77 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1340 1110 0 0 {name=l78 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 1080 0 0 {name=l79 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1340 1080 0 0 {name=l80 sig_type=std_logic lab=vss}
T {share side of B: n half of the gate; 4/0.45 um with the p half keeps Ron under 1 kOhm over 0.6-2.7 V (measured: at most 0.77 kOhm, at 2.25 V, tt; 1.14 kOhm at ss)} 1380 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1080 0 0 {name=MPSB l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1050 0 0 {name=l81 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1900 1110 0 0 {name=l82 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1860 1080 0 0 {name=l83 sig_type=std_logic lab=shbb}
C {lab_pin.sym} 1900 1080 0 0 {name=l84 sig_type=std_logic lab=nwh}
T {share side of B: p half; 10/0.4 um (2 fingers) because the hv pmos is weak and carries the gate alone above 2.2 V} 1940 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1080 0 0 {name=MNDSBcsb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1050 0 0 {name=l85 sig_type=std_logic lab=csb}
C {lab_pin.sym} 2460 1110 0 0 {name=l86 sig_type=std_logic lab=csb}
C {lab_pin.sym} 2420 1080 0 0 {name=l87 sig_type=std_logic lab=shbb}
C {lab_pin.sym} 2460 1080 0 0 {name=l88 sig_type=std_logic lab=vss}
T {dummy on csb: half the n width, opposite gate, takes back the half channel charge the switch drops on csb} 2500 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1080 0 0 {name=MPDSBcsb l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1050 0 0 {name=l89 sig_type=std_logic lab=csb}
C {lab_pin.sym} 3020 1110 0 0 {name=l90 sig_type=std_logic lab=csb}
C {lab_pin.sym} 2980 1080 0 0 {name=l91 sig_type=std_logic lab=shb}
C {lab_pin.sym} 3020 1080 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {dummy on csb: half the p width, opposite gate} 3060 1030 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1340 0 0 {name=MNDSBvctrl l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1310 0 0 {name=l93 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 1370 0 0 {name=l94 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 180 1340 0 0 {name=l95 sig_type=std_logic lab=shbb}
C {lab_pin.sym} 220 1340 0 0 {name=l96 sig_type=std_logic lab=vss}
T {dummy on vctrl: half the n width, opposite gate, takes back the half channel charge the switch drops on vctrl} 260 1290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1340 0 0 {name=MPDSBvctrl l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1310 0 0 {name=l97 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 780 1370 0 0 {name=l98 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 740 1340 0 0 {name=l99 sig_type=std_logic lab=shb}
C {lab_pin.sym} 780 1340 0 0 {name=l100 sig_type=std_logic lab=nwh}
T {dummy on vctrl: half the p width, opposite gate} 820 1290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1340 0 0 {name=MNLO l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1310 0 0 {name=l101 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1340 1370 0 0 {name=l102 sig_type=std_logic lab=pin}
C {lab_pin.sym} 1300 1340 0 0 {name=l103 sig_type=std_logic lab=plo}
C {lab_pin.sym} 1340 1340 0 0 {name=l104 sig_type=std_logic lab=vss}
T {preset select vlo: n half 16/0.45 um (4 fingers)} 1380 1290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1340 0 0 {name=MPLO l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1310 0 0 {name=l105 sig_type=std_logic lab=pin}
C {lab_pin.sym} 1900 1370 0 0 {name=l106 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1860 1340 0 0 {name=l107 sig_type=std_logic lab=plob}
C {lab_pin.sym} 1900 1340 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {preset select vlo: p half 40/0.4 um (8 fingers); with the n half about 150-200 Ohm at 1.25-2.05 V so that 30 pF settles in about 35 ns behind a 1 kOhm follower} 1940 1290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1340 0 0 {name=MNMID l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1310 0 0 {name=l109 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2460 1370 0 0 {name=l110 sig_type=std_logic lab=pin}
C {lab_pin.sym} 2420 1340 0 0 {name=l111 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 2460 1340 0 0 {name=l112 sig_type=std_logic lab=vss}
T {preset select vmid: n half 16/0.45 um (4 fingers)} 2500 1290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1340 0 0 {name=MPMID l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1310 0 0 {name=l113 sig_type=std_logic lab=pin}
C {lab_pin.sym} 3020 1370 0 0 {name=l114 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2980 1340 0 0 {name=l115 sig_type=std_logic lab=pmidb}
C {lab_pin.sym} 3020 1340 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {preset select vmid: p half 40/0.4 um (8 fingers); with the n half about 150-200 Ohm at 1.25-2.05 V so that 30 pF settles in about 35 ns behind a 1 kOhm follower} 3060 1290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1600 0 0 {name=MNHI l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l117 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 220 1630 0 0 {name=l118 sig_type=std_logic lab=pin}
C {lab_pin.sym} 180 1600 0 0 {name=l119 sig_type=std_logic lab=phi}
C {lab_pin.sym} 220 1600 0 0 {name=l120 sig_type=std_logic lab=vss}
T {preset select vhi: n half 16/0.45 um (4 fingers)} 260 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1600 0 0 {name=MPHI l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1570 0 0 {name=l121 sig_type=std_logic lab=pin}
C {lab_pin.sym} 780 1630 0 0 {name=l122 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 740 1600 0 0 {name=l123 sig_type=std_logic lab=phib}
C {lab_pin.sym} 780 1600 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {preset select vhi: p half 40/0.4 um (8 fingers); with the n half about 150-200 Ohm at 1.25-2.05 V so that 30 pF settles in about 35 ns behind a 1 kOhm follower} 820 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1600 0 0 {name=MNPV l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1570 0 0 {name=l125 sig_type=std_logic lab=pin}
C {lab_pin.sym} 1340 1630 0 0 {name=l126 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 1600 0 0 {name=l127 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1340 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {preset to vctrl: n half 16/0.45 um (4 fingers)} 1380 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1600 0 0 {name=MPPV l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 0 {name=l129 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1900 1630 0 0 {name=l130 sig_type=std_logic lab=pin}
C {lab_pin.sym} 1860 1600 0 0 {name=l131 sig_type=std_logic lab=preb}
C {lab_pin.sym} 1900 1600 0 0 {name=l132 sig_type=std_logic lab=nwh}
T {preset to vctrl: p half 40/0.4 um (8 fingers); with the n half about 150-200 Ohm at 1.25-2.05 V so that 30 pF settles in about 35 ns behind a 1 kOhm follower} 1940 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1600 0 0 {name=MNPC l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1570 0 0 {name=l133 sig_type=std_logic lab=pin}
C {lab_pin.sym} 2460 1630 0 0 {name=l134 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 2420 1600 0 0 {name=l135 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2460 1600 0 0 {name=l136 sig_type=std_logic lab=vss}
T {preset to C1's node: n half 16/0.45 um (4 fingers)} 2500 1550 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1600 0 0 {name=MPPC l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 0 {name=l137 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 3020 1630 0 0 {name=l138 sig_type=std_logic lab=pin}
C {lab_pin.sym} 2980 1600 0 0 {name=l139 sig_type=std_logic lab=preb}
C {lab_pin.sym} 3020 1600 0 0 {name=l140 sig_type=std_logic lab=nwh}
T {preset to C1's node: p half 40/0.4 um (8 fingers); with the n half about 150-200 Ohm at 1.25-2.05 V so that 30 pF settles in about 35 ns behind a 1 kOhm follower} 3060 1550 0 0 0.18 0.18 {}
C {capa.sym} 200 1860 0 0 {name=cw_out m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1830 0 0 {name=l141 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 1890 0 0 {name=l142 sig_type=std_logic lab=vss}
T {pump output, about 100 um from cp across the cell} 260 1810 0 0 0.18 0.18 {}
C {capa.sym} 760 1860 0 0 {name=cw_csa m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 1830 0 0 {name=l143 sig_type=std_logic lab=csa}
C {lab_pin.sym} 760 1890 0 0 {name=l144 sig_type=std_logic lab=vss}
T {CsA plate to its switches, 25 um} 820 1810 0 0 0.18 0.18 {}
C {capa.sym} 1320 1860 0 0 {name=cw_csb m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 1830 0 0 {name=l145 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1320 1890 0 0 {name=l146 sig_type=std_logic lab=vss}
T {CsB plate, 25 um} 1380 1810 0 0 0.18 0.18 {}
C {capa.sym} 1880 1860 0 0 {name=cw_vctrl m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 1830 0 0 {name=l147 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1880 1890 0 0 {name=l148 sig_type=std_logic lab=vss}
T {vctrl, 100 um to the lpf and the v2i} 1940 1810 0 0 0.18 0.18 {}
C {capa.sym} 2440 1860 0 0 {name=cw_c1n m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 2440 1830 0 0 {name=l149 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 2440 1890 0 0 {name=l150 sig_type=std_logic lab=vss}
T {C1 node, 100 um to the lpf} 2500 1810 0 0 0.18 0.18 {}
C {capa.sym} 3000 1860 0 0 {name=cw_pin m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 1830 0 0 {name=l151 sig_type=std_logic lab=pin}
C {lab_pin.sym} 3000 1890 0 0 {name=l152 sig_type=std_logic lab=vss}
T {preset inner node, 40 um} 3060 1810 0 0 0.18 0.18 {}
C {capa.sym} 200 2120 0 0 {name=cw_vlo m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 2090 0 0 {name=l153 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 200 2150 0 0 {name=l154 sig_type=std_logic lab=vss}
T {preset line from the bias, 100 um} 260 2070 0 0 0.18 0.18 {}
C {capa.sym} 760 2120 0 0 {name=cw_vmid m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 2090 0 0 {name=l155 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 760 2150 0 0 {name=l156 sig_type=std_logic lab=vss}
T {preset line, 100 um} 820 2070 0 0 0.18 0.18 {}
C {capa.sym} 1320 2120 0 0 {name=cw_vhi m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 2090 0 0 {name=l157 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1320 2150 0 0 {name=l158 sig_type=std_logic lab=vss}
T {preset line, 100 um} 1380 2070 0 0 0.18 0.18 {}
C {capa.sym} 1880 2120 0 0 {name=cw_pma m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 2090 0 0 {name=l159 sig_type=std_logic lab=pma}
C {lab_pin.sym} 1880 2150 0 0 {name=l160 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 1940 2070 0 0 0.18 0.18 {}
C {capa.sym} 2440 2120 0 0 {name=cw_pmab m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2440 2090 0 0 {name=l161 sig_type=std_logic lab=pmab}
C {lab_pin.sym} 2440 2150 0 0 {name=l162 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 2500 2070 0 0 0.18 0.18 {}
C {capa.sym} 3000 2120 0 0 {name=cw_pmb m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 2090 0 0 {name=l163 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 3000 2150 0 0 {name=l164 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 3060 2070 0 0 0.18 0.18 {}
C {capa.sym} 200 2380 0 0 {name=cw_pmbb m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 2350 0 0 {name=l165 sig_type=std_logic lab=pmbb}
C {lab_pin.sym} 200 2410 0 0 {name=l166 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 260 2330 0 0 0.18 0.18 {}
C {capa.sym} 760 2380 0 0 {name=cw_sha m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 2350 0 0 {name=l167 sig_type=std_logic lab=sha}
C {lab_pin.sym} 760 2410 0 0 {name=l168 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 820 2330 0 0 0.18 0.18 {}
C {capa.sym} 1320 2380 0 0 {name=cw_shab m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 2350 0 0 {name=l169 sig_type=std_logic lab=shab}
C {lab_pin.sym} 1320 2410 0 0 {name=l170 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 1380 2330 0 0 0.18 0.18 {}
C {capa.sym} 1880 2380 0 0 {name=cw_shb m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 2350 0 0 {name=l171 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1880 2410 0 0 {name=l172 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 1940 2330 0 0 0.18 0.18 {}
C {capa.sym} 2440 2380 0 0 {name=cw_shbb m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2440 2350 0 0 {name=l173 sig_type=std_logic lab=shbb}
C {lab_pin.sym} 2440 2410 0 0 {name=l174 sig_type=std_logic lab=vss}
T {phase line from nonoverlap, 50 um} 2500 2330 0 0 0.18 0.18 {}
C {capa.sym} 3000 2380 0 0 {name=cw_pre m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 2350 0 0 {name=l175 sig_type=std_logic lab=pre}
C {lab_pin.sym} 3000 2410 0 0 {name=l176 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 3060 2330 0 0 0.18 0.18 {}
C {capa.sym} 200 2640 0 0 {name=cw_preb m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 2610 0 0 {name=l177 sig_type=std_logic lab=preb}
C {lab_pin.sym} 200 2670 0 0 {name=l178 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 260 2590 0 0 0.18 0.18 {}
C {capa.sym} 760 2640 0 0 {name=cw_plo m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 2610 0 0 {name=l179 sig_type=std_logic lab=plo}
C {lab_pin.sym} 760 2670 0 0 {name=l180 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 820 2590 0 0 0.18 0.18 {}
C {capa.sym} 1320 2640 0 0 {name=cw_plob m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 2610 0 0 {name=l181 sig_type=std_logic lab=plob}
C {lab_pin.sym} 1320 2670 0 0 {name=l182 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 1380 2590 0 0 0.18 0.18 {}
C {capa.sym} 1880 2640 0 0 {name=cw_pmid m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 2610 0 0 {name=l183 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 1880 2670 0 0 {name=l184 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 1940 2590 0 0 0.18 0.18 {}
C {capa.sym} 2440 2640 0 0 {name=cw_pmidb m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2440 2610 0 0 {name=l185 sig_type=std_logic lab=pmidb}
C {lab_pin.sym} 2440 2670 0 0 {name=l186 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 2500 2590 0 0 0.18 0.18 {}
C {capa.sym} 3000 2640 0 0 {name=cw_phi m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 2610 0 0 {name=l187 sig_type=std_logic lab=phi}
C {lab_pin.sym} 3000 2670 0 0 {name=l188 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 3060 2590 0 0 0.18 0.18 {}
C {capa.sym} 200 2900 0 0 {name=cw_phib m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 2870 0 0 {name=l189 sig_type=std_logic lab=phib}
C {lab_pin.sym} 200 2930 0 0 {name=l190 sig_type=std_logic lab=vss}
T {preset control line, 50 um} 260 2850 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3190 0 0 {name=MPWV l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3160 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 3220 0 0 {name=l192 sig_type=std_logic lab=nwh}
C {lab_pin.sym} 180 3190 0 0 {name=l193 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 220 3190 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {well nwh to vdd outside standby; weak, so that its overlap with MNWH at a mode change moves only a few fC} 260 3140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3190 0 0 {name=MNWH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3160 0 0 {name=l195 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 3220 0 0 {name=l196 sig_type=std_logic lab=nwh}
C {lab_pin.sym} 740 3190 0 0 {name=l197 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 780 3190 0 0 {name=l198 sig_type=std_logic lab=vss}
T {well nwh to out (held at vctrl) in standby, so the p+ junctions on vctrl and c1n see only the buffer offset} 820 3140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 3190 0 0 {name=MPWH l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3160 0 0 {name=l199 sig_type=std_logic lab=nwh}
C {lab_pin.sym} 1340 3220 0 0 {name=l200 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 3190 0 0 {name=l201 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 1340 3190 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 3190 0 0 {name=MNHP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3160 0 0 {name=l203 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 3220 0 0 {name=l204 sig_type=std_logic lab=pin}
C {lab_pin.sym} 1860 3190 0 0 {name=l205 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 1900 3190 0 0 {name=l206 sig_type=std_logic lab=vss}
T {middle node of the preset T, held at out in standby; it carries only the selects' leakage} 1940 3140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 3190 0 0 {name=MPHP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 3160 0 0 {name=l207 sig_type=std_logic lab=pin}
C {lab_pin.sym} 2460 3220 0 0 {name=l208 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 3190 0 0 {name=l209 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 2460 3190 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {capa.sym} 3000 3190 0 0 {name=cw_nwh m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 3160 0 0 {name=l211 sig_type=std_logic lab=nwh}
C {lab_pin.sym} 3000 3220 0 0 {name=l212 sig_type=std_logic lab=vss}
T {n-well of the six held-side pmos to substrate (about 300 um2, 120 um of edge) and its wire} 3060 3140 0 0 0.18 0.18 {}
C {capa.sym} 200 3450 0 0 {name=cw_sbh m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 3420 0 0 {name=l213 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 200 3480 0 0 {name=l214 sig_type=std_logic lab=vss}
T {standby control line, 50 um} 260 3400 0 0 0.18 0.18 {}
C {capa.sym} 760 3450 0 0 {name=cw_sbhb m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 3420 0 0 {name=l215 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 760 3480 0 0 {name=l216 sig_type=std_logic lab=vss}
T {standby control line, 50 um} 820 3400 0 0 0.18 0.18 {}
