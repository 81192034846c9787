v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump, 24-96 uA log trim, dummy held by a unity-gain buffer} 0 -400 0 0 0.4 0.4 {}
T {Ports (euclase-fabric: blocks, cp): vdd vddl vss ib up dn t0 t1 t2 t3 cpoff sbh vctrl out.} 0 -340 0 0 0.2 0.2 {}
T {Trim: Icp = 24 uA * 1.0968^code, code = t3..t0, from two cascaded ratio stages; each bit is one mirror ratio,} 0 -320 0 0 0.2 0.2 {}
T {switched on the output side (x1.0968 t0, x1.4472 t2) or the diode side (x1.2030 t1, x2.0944 t3), so every code is an exact product.} 0 -300 0 0 0.2 0.2 {}
T {ib 20 uA -> N0 (t1) -> NA (t0) = IA 9.5..12.6 uA -> PB (t3) -> PO (t2) = IB = Icp/4 -> cascoded 1:4 mirrors to the UP source and DN sink.} 0 -280 0 0 0.2 0.2 {}
T {Pump: always-on cascoded source and sink, each steered by a switch pair to out or to the dummy node dum; dum = buffer(out) so steering moves no charge.} 0 -260 0 0 0.2 0.2 {}
T {up/dn: 1.2 V in; mirror shifter (input NMOS into a kept-alive PMOS diode, 3x mirror out), then the same hv gate chain for both (DN has one more inverter, sized to even the on-times).} 0 -240 0 0 0.2 0.2 {}
T {cpoff: both currents to dum. sbh: buffer input from vctrl instead of out, and dum tied to out, so out is held at vctrl.} 0 -220 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vddl}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 160 0 0 {name=p5 lab=up}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=t1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=t3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=cpoff}
C {ipin.sym} -400 440 0 0 {name=p12 lab=sbh}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vctrl}
C {iopin.sym} -400 520 0 0 {name=p14 lab=out}
T {Trim level shifters} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 120 0 0 {name=MLN_t0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 0 {name=l1 sig_type=std_logic lab=t0b_l}
C {lab_pin.sym} 60 150 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l3 sig_type=std_logic lab=t0}
C {lab_pin.sym} 60 120 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lv inverter: complement of the 1.2 V input} 290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 230 0 0 {name=MLP_t0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 200 0 0 {name=l5 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 60 260 0 0 {name=l6 sig_type=std_logic lab=t0b_l}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=t0}
C {lab_pin.sym} 60 230 0 0 {name=l8 sig_type=std_logic lab=vddl}
T {lv pull-up, 2x for equal edges} 290 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 340 0 0 {name=MSA_t0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 310 0 0 {name=l9 sig_type=std_logic lab=t0_a}
C {lab_pin.sym} 60 370 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 340 0 0 {name=l11 sig_type=std_logic lab=t0}
C {lab_pin.sym} 60 340 0 0 {name=l12 sig_type=std_logic lab=vss}
T {static trim shifter: 1u/0.45u at vgs 1.2 V, about 40 uA; drain is NOT input} 290 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 450 0 0 {name=MSB_t0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 420 0 0 {name=l13 sig_type=std_logic lab=t0_h}
C {lab_pin.sym} 60 480 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=t0b_l}
C {lab_pin.sym} 60 450 0 0 {name=l16 sig_type=std_logic lab=vss}
T {same, driven by the complement; drain is the 3.3 V copy} 290 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 560 0 0 {name=MSC_t0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 530 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 590 0 0 {name=l18 sig_type=std_logic lab=t0_a}
C {lab_pin.sym} 20 560 0 0 {name=l19 sig_type=std_logic lab=t0_h}
C {lab_pin.sym} 60 560 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {weak pull-up 0.3u/1u, about 15 uA, so the pull-down wins} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 670 0 0 {name=MSD_t0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 640 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 700 0 0 {name=l22 sig_type=std_logic lab=t0_h}
C {lab_pin.sym} 20 670 0 0 {name=l23 sig_type=std_logic lab=t0_a}
C {lab_pin.sym} 60 670 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {cross-coupled twin} 290 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 780 0 0 {name=MLN_t1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 750 0 0 {name=l25 sig_type=std_logic lab=t1b_l}
C {lab_pin.sym} 60 810 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l27 sig_type=std_logic lab=t1}
C {lab_pin.sym} 60 780 0 0 {name=l28 sig_type=std_logic lab=vss}
T {lv inverter: complement of the 1.2 V input} 290 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 890 0 0 {name=MLP_t1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 860 0 0 {name=l29 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 60 920 0 0 {name=l30 sig_type=std_logic lab=t1b_l}
C {lab_pin.sym} 20 890 0 0 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 60 890 0 0 {name=l32 sig_type=std_logic lab=vddl}
T {lv pull-up, 2x for equal edges} 290 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1000 0 0 {name=MSA_t1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 970 0 0 {name=l33 sig_type=std_logic lab=t1_a}
C {lab_pin.sym} 60 1030 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l35 sig_type=std_logic lab=t1}
C {lab_pin.sym} 60 1000 0 0 {name=l36 sig_type=std_logic lab=vss}
T {static trim shifter: 1u/0.45u at vgs 1.2 V, about 40 uA; drain is NOT input} 290 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1110 0 0 {name=MSB_t1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1080 0 0 {name=l37 sig_type=std_logic lab=t1_h}
C {lab_pin.sym} 60 1140 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1110 0 0 {name=l39 sig_type=std_logic lab=t1b_l}
C {lab_pin.sym} 60 1110 0 0 {name=l40 sig_type=std_logic lab=vss}
T {same, driven by the complement; drain is the 3.3 V copy} 290 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1220 0 0 {name=MSC_t1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1250 0 0 {name=l42 sig_type=std_logic lab=t1_a}
C {lab_pin.sym} 20 1220 0 0 {name=l43 sig_type=std_logic lab=t1_h}
C {lab_pin.sym} 60 1220 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {weak pull-up 0.3u/1u, about 15 uA, so the pull-down wins} 290 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1330 0 0 {name=MSD_t1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1300 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1360 0 0 {name=l46 sig_type=std_logic lab=t1_h}
C {lab_pin.sym} 20 1330 0 0 {name=l47 sig_type=std_logic lab=t1_a}
C {lab_pin.sym} 60 1330 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {cross-coupled twin} 290 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1440 0 0 {name=MLN_t2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1410 0 0 {name=l49 sig_type=std_logic lab=t2b_l}
C {lab_pin.sym} 60 1470 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l51 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 1440 0 0 {name=l52 sig_type=std_logic lab=vss}
T {lv inverter: complement of the 1.2 V input} 290 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1550 0 0 {name=MLP_t2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1520 0 0 {name=l53 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 60 1580 0 0 {name=l54 sig_type=std_logic lab=t2b_l}
C {lab_pin.sym} 20 1550 0 0 {name=l55 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 1550 0 0 {name=l56 sig_type=std_logic lab=vddl}
T {lv pull-up, 2x for equal edges} 290 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1660 0 0 {name=MSA_t2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1630 0 0 {name=l57 sig_type=std_logic lab=t2_a}
C {lab_pin.sym} 60 1690 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1660 0 0 {name=l59 sig_type=std_logic lab=t2}
C {lab_pin.sym} 60 1660 0 0 {name=l60 sig_type=std_logic lab=vss}
T {static trim shifter: 1u/0.45u at vgs 1.2 V, about 40 uA; drain is NOT input} 290 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1770 0 0 {name=MSB_t2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1740 0 0 {name=l61 sig_type=std_logic lab=t2_h}
C {lab_pin.sym} 60 1800 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1770 0 0 {name=l63 sig_type=std_logic lab=t2b_l}
C {lab_pin.sym} 60 1770 0 0 {name=l64 sig_type=std_logic lab=vss}
T {same, driven by the complement; drain is the 3.3 V copy} 290 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1880 0 0 {name=MSC_t2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1850 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1910 0 0 {name=l66 sig_type=std_logic lab=t2_a}
C {lab_pin.sym} 20 1880 0 0 {name=l67 sig_type=std_logic lab=t2_h}
C {lab_pin.sym} 60 1880 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {weak pull-up 0.3u/1u, about 15 uA, so the pull-down wins} 290 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 1990 0 0 {name=MSD_t2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1960 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2020 0 0 {name=l70 sig_type=std_logic lab=t2_h}
C {lab_pin.sym} 20 1990 0 0 {name=l71 sig_type=std_logic lab=t2_a}
C {lab_pin.sym} 60 1990 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {cross-coupled twin} 290 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2100 0 0 {name=MLN_t3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2070 0 0 {name=l73 sig_type=std_logic lab=t3b_l}
C {lab_pin.sym} 60 2130 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l75 sig_type=std_logic lab=t3}
C {lab_pin.sym} 60 2100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {lv inverter: complement of the 1.2 V input} 290 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2210 0 0 {name=MLP_t3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2180 0 0 {name=l77 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 60 2240 0 0 {name=l78 sig_type=std_logic lab=t3b_l}
C {lab_pin.sym} 20 2210 0 0 {name=l79 sig_type=std_logic lab=t3}
C {lab_pin.sym} 60 2210 0 0 {name=l80 sig_type=std_logic lab=vddl}
T {lv pull-up, 2x for equal edges} 290 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2320 0 0 {name=MSA_t3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2290 0 0 {name=l81 sig_type=std_logic lab=t3_a}
C {lab_pin.sym} 60 2350 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2320 0 0 {name=l83 sig_type=std_logic lab=t3}
C {lab_pin.sym} 60 2320 0 0 {name=l84 sig_type=std_logic lab=vss}
T {static trim shifter: 1u/0.45u at vgs 1.2 V, about 40 uA; drain is NOT input} 290 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2430 0 0 {name=MSB_t3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2400 0 0 {name=l85 sig_type=std_logic lab=t3_h}
C {lab_pin.sym} 60 2460 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2430 0 0 {name=l87 sig_type=std_logic lab=t3b_l}
C {lab_pin.sym} 60 2430 0 0 {name=l88 sig_type=std_logic lab=vss}
T {same, driven by the complement; drain is the 3.3 V copy} 290 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2540 0 0 {name=MSC_t3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2510 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2570 0 0 {name=l90 sig_type=std_logic lab=t3_a}
C {lab_pin.sym} 20 2540 0 0 {name=l91 sig_type=std_logic lab=t3_h}
C {lab_pin.sym} 60 2540 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {weak pull-up 0.3u/1u, about 15 uA, so the pull-down wins} 290 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 2650 0 0 {name=MSD_t3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2620 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2680 0 0 {name=l94 sig_type=std_logic lab=t3_h}
C {lab_pin.sym} 20 2650 0 0 {name=l95 sig_type=std_logic lab=t3_a}
C {lab_pin.sym} 60 2650 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {cross-coupled twin} 290 2630 0 0 0.2 0.2 {}
T {up/dn shifters and switch drive} 900 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 120 0 0 {name=MLN_up l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 90 0 0 {name=l97 sig_type=std_logic lab=upb_l}
C {lab_pin.sym} 960 150 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l99 sig_type=std_logic lab=up}
C {lab_pin.sym} 960 120 0 0 {name=l100 sig_type=std_logic lab=vss}
T {lv inverter: complement of the 1.2 V input} 1190 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 230 0 0 {name=MLP_up l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 200 0 0 {name=l101 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 960 260 0 0 {name=l102 sig_type=std_logic lab=upb_l}
C {lab_pin.sym} 920 230 0 0 {name=l103 sig_type=std_logic lab=up}
C {lab_pin.sym} 960 230 0 0 {name=l104 sig_type=std_logic lab=vddl}
T {lv pull-up, 2x for equal edges} 1190 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 340 0 0 {name=MSA_up l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 310 0 0 {name=l105 sig_type=std_logic lab=up_pd}
C {lab_pin.sym} 960 370 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 340 0 0 {name=l107 sig_type=std_logic lab=up}
C {lab_pin.sym} 960 340 0 0 {name=l108 sig_type=std_logic lab=vss}
T {about 400 uA at vgs 1.2 V (weak at 1.14 V, 105 C), only while the pulse lasts} 1190 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 450 0 0 {name=MSD_up l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 420 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 480 0 0 {name=l110 sig_type=std_logic lab=up_pd}
C {lab_pin.sym} 920 450 0 0 {name=l111 sig_type=std_logic lab=up_pd}
C {lab_pin.sym} 960 450 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {PMOS diode, small so its node moves fast} 1190 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 560 0 0 {name=MSM_up l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 530 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 590 0 0 {name=l114 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 920 560 0 0 {name=l115 sig_type=std_logic lab=up_pd}
C {lab_pin.sym} 960 560 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {mirror x3: about 1 mA charges x_h in under 100 ps; 15 uA at idle} 1190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 670 0 0 {name=MSK_up l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 640 0 0 {name=l117 sig_type=std_logic lab=up_pd}
C {lab_pin.sym} 960 700 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 670 0 0 {name=l119 sig_type=std_logic lab=ib}
C {lab_pin.sym} 960 670 0 0 {name=l120 sig_type=std_logic lab=vss}
T {keep-alive 5 uA (1/4 of ib): the diode idles near its threshold, so both edges start at once} 1190 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 780 0 0 {name=MSB_up l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l121 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 960 810 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 780 0 0 {name=l123 sig_type=std_logic lab=upb_l}
C {lab_pin.sym} 960 780 0 0 {name=l124 sig_type=std_logic lab=vss}
T {pulls x_h low when x is low, against the 10 uA idle current} 1190 760 0 0 0.2 0.2 {}
C {capa.sym} 940 890 0 0 {name=cw_uph m=1 value=2f}
C {lab_pin.sym} 940 860 0 0 {name=l125 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 940 920 0 0 {name=l126 sig_type=std_logic lab=vss}
T {wire} 1190 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1000 0 0 {name=MLN_dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 970 0 0 {name=l127 sig_type=std_logic lab=dnb_l}
C {lab_pin.sym} 960 1030 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l129 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 1000 0 0 {name=l130 sig_type=std_logic lab=vss}
T {lv inverter: complement of the 1.2 V input} 1190 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1110 0 0 {name=MLP_dn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1080 0 0 {name=l131 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 960 1140 0 0 {name=l132 sig_type=std_logic lab=dnb_l}
C {lab_pin.sym} 920 1110 0 0 {name=l133 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 1110 0 0 {name=l134 sig_type=std_logic lab=vddl}
T {lv pull-up, 2x for equal edges} 1190 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1220 0 0 {name=MSA_dn l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1190 0 0 {name=l135 sig_type=std_logic lab=dn_pd}
C {lab_pin.sym} 960 1250 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1220 0 0 {name=l137 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 1220 0 0 {name=l138 sig_type=std_logic lab=vss}
T {about 400 uA at vgs 1.2 V (weak at 1.14 V, 105 C), only while the pulse lasts} 1190 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1330 0 0 {name=MSD_dn l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1300 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1360 0 0 {name=l140 sig_type=std_logic lab=dn_pd}
C {lab_pin.sym} 920 1330 0 0 {name=l141 sig_type=std_logic lab=dn_pd}
C {lab_pin.sym} 960 1330 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {PMOS diode, small so its node moves fast} 1190 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1440 0 0 {name=MSM_dn l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1410 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1470 0 0 {name=l144 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 920 1440 0 0 {name=l145 sig_type=std_logic lab=dn_pd}
C {lab_pin.sym} 960 1440 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {mirror x3: about 1 mA charges x_h in under 100 ps; 15 uA at idle} 1190 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1550 0 0 {name=MSK_dn l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1520 0 0 {name=l147 sig_type=std_logic lab=dn_pd}
C {lab_pin.sym} 960 1580 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1550 0 0 {name=l149 sig_type=std_logic lab=ib}
C {lab_pin.sym} 960 1550 0 0 {name=l150 sig_type=std_logic lab=vss}
T {keep-alive 5 uA (1/4 of ib): the diode idles near its threshold, so both edges start at once} 1190 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1660 0 0 {name=MSB_dn l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1630 0 0 {name=l151 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 960 1690 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1660 0 0 {name=l153 sig_type=std_logic lab=dnb_l}
C {lab_pin.sym} 960 1660 0 0 {name=l154 sig_type=std_logic lab=vss}
T {pulls x_h low when x is low, against the 10 uA idle current} 1190 1640 0 0 0.2 0.2 {}
C {capa.sym} 940 1770 0 0 {name=cw_dnh m=1 value=2f}
C {lab_pin.sym} 940 1740 0 0 {name=l155 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 940 1800 0 0 {name=l156 sig_type=std_logic lab=vss}
T {wire} 1190 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1880 0 0 {name=MN_cpoff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1850 0 0 {name=l157 sig_type=std_logic lab=cpoffb}
C {lab_pin.sym} 960 1910 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1880 0 0 {name=l159 sig_type=std_logic lab=cpoff}
C {lab_pin.sym} 960 1880 0 0 {name=l160 sig_type=std_logic lab=vss}
T {complement of cpoff (3.3 V level)} 1190 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1990 0 0 {name=MP_cpoff l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1960 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2020 0 0 {name=l162 sig_type=std_logic lab=cpoffb}
C {lab_pin.sym} 920 1990 0 0 {name=l163 sig_type=std_logic lab=cpoff}
C {lab_pin.sym} 960 1990 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {pull-up of the same} 1190 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 2100 0 0 {name=MN_sbh l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2070 0 0 {name=l165 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 960 2130 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2100 0 0 {name=l167 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 960 2100 0 0 {name=l168 sig_type=std_logic lab=vss}
T {complement of sbh (3.3 V level)} 1190 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2210 0 0 {name=MP_sbh l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2180 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2240 0 0 {name=l170 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 920 2210 0 0 {name=l171 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 960 2210 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {pull-up of the same} 1190 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 2320 0 0 {name=MNA_u2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2290 0 0 {name=l173 sig_type=std_logic lab=gup_o}
C {lab_pin.sym} 960 2350 0 0 {name=l174 sig_type=std_logic lab=u2_s}
C {lab_pin.sym} 920 2320 0 0 {name=l175 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 960 2320 0 0 {name=l176 sig_type=std_logic lab=vss}
T {nand: series n, 2x width; drives a switch gate in about 60 ps} 1190 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 2430 0 0 {name=MNB_u2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2400 0 0 {name=l177 sig_type=std_logic lab=u2_s}
C {lab_pin.sym} 960 2460 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2430 0 0 {name=l179 sig_type=std_logic lab=cpoffb}
C {lab_pin.sym} 960 2430 0 0 {name=l180 sig_type=std_logic lab=vss}
T {nand: series n} 1190 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2540 0 0 {name=MPA_u2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2510 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2570 0 0 {name=l182 sig_type=std_logic lab=gup_o}
C {lab_pin.sym} 920 2540 0 0 {name=l183 sig_type=std_logic lab=up_h}
C {lab_pin.sym} 960 2540 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {nand: parallel p} 1190 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2650 0 0 {name=MPB_u2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2620 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2680 0 0 {name=l186 sig_type=std_logic lab=gup_o}
C {lab_pin.sym} 920 2650 0 0 {name=l187 sig_type=std_logic lab=cpoffb}
C {lab_pin.sym} 960 2650 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {nand: parallel p} 1190 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 2760 0 0 {name=MN_u3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2730 0 0 {name=l189 sig_type=std_logic lab=gup_d}
C {lab_pin.sym} 960 2790 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2760 0 0 {name=l191 sig_type=std_logic lab=gup_o}
C {lab_pin.sym} 960 2760 0 0 {name=l192 sig_type=std_logic lab=vss}
T {dummy-side PMOS switch gate, complement of gpo} 1190 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2870 0 0 {name=MP_u3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2840 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2900 0 0 {name=l194 sig_type=std_logic lab=gup_d}
C {lab_pin.sym} 920 2870 0 0 {name=l195 sig_type=std_logic lab=gup_o}
C {lab_pin.sym} 960 2870 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {pull-up of the same} 1190 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 2980 0 0 {name=MNA_d2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2950 0 0 {name=l197 sig_type=std_logic lab=d2}
C {lab_pin.sym} 960 3010 0 0 {name=l198 sig_type=std_logic lab=d2_s}
C {lab_pin.sym} 920 2980 0 0 {name=l199 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 960 2980 0 0 {name=l200 sig_type=std_logic lab=vss}
T {nand: series n, 2x width; drives a switch gate in about 60 ps} 1190 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 3090 0 0 {name=MNB_d2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3060 0 0 {name=l201 sig_type=std_logic lab=d2_s}
C {lab_pin.sym} 960 3120 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3090 0 0 {name=l203 sig_type=std_logic lab=cpoffb}
C {lab_pin.sym} 960 3090 0 0 {name=l204 sig_type=std_logic lab=vss}
T {nand: series n} 1190 3070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 3200 0 0 {name=MPA_d2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3170 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 3230 0 0 {name=l206 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 3200 0 0 {name=l207 sig_type=std_logic lab=dn_h}
C {lab_pin.sym} 960 3200 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {nand: parallel p} 1190 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 3310 0 0 {name=MPB_d2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3280 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 3340 0 0 {name=l210 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 3310 0 0 {name=l211 sig_type=std_logic lab=cpoffb}
C {lab_pin.sym} 960 3310 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {nand: parallel p} 1190 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 3420 0 0 {name=MN_d3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3390 0 0 {name=l213 sig_type=std_logic lab=gdn_o}
C {lab_pin.sym} 960 3450 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3420 0 0 {name=l215 sig_type=std_logic lab=d2}
C {lab_pin.sym} 960 3420 0 0 {name=l216 sig_type=std_logic lab=vss}
T {out-side NMOS switch gate; slow rise, fast fall: evens the DN on-time with UP (cp_tran, tt)} 1190 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 3530 0 0 {name=MP_d3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3500 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 3560 0 0 {name=l218 sig_type=std_logic lab=gdn_o}
C {lab_pin.sym} 920 3530 0 0 {name=l219 sig_type=std_logic lab=d2}
C {lab_pin.sym} 960 3530 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {pull-up of the same} 1190 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 3640 0 0 {name=MN_d4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3610 0 0 {name=l221 sig_type=std_logic lab=gdn_d}
C {lab_pin.sym} 960 3670 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3640 0 0 {name=l223 sig_type=std_logic lab=gdn_o}
C {lab_pin.sym} 960 3640 0 0 {name=l224 sig_type=std_logic lab=vss}
T {dummy-side NMOS switch gate, complement of gno} 1190 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 3750 0 0 {name=MP_d4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3720 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 3780 0 0 {name=l226 sig_type=std_logic lab=gdn_d}
C {lab_pin.sym} 920 3750 0 0 {name=l227 sig_type=std_logic lab=gdn_o}
C {lab_pin.sym} 960 3750 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {pull-up of the same} 1190 3730 0 0 0.2 0.2 {}
C {capa.sym} 940 3860 0 0 {name=cw_gpo m=1 value=3f}
C {lab_pin.sym} 940 3830 0 0 {name=l229 sig_type=std_logic lab=gup_o}
C {lab_pin.sym} 940 3890 0 0 {name=l230 sig_type=std_logic lab=vss}
T {wire: gate chain to the switch pair} 1190 3840 0 0 0.2 0.2 {}
C {capa.sym} 940 3970 0 0 {name=cw_gpd m=1 value=3f}
C {lab_pin.sym} 940 3940 0 0 {name=l231 sig_type=std_logic lab=gup_d}
C {lab_pin.sym} 940 4000 0 0 {name=l232 sig_type=std_logic lab=vss}
T {wire} 1190 3950 0 0 0.2 0.2 {}
C {capa.sym} 940 4080 0 0 {name=cw_gno m=1 value=3f}
C {lab_pin.sym} 940 4050 0 0 {name=l233 sig_type=std_logic lab=gdn_o}
C {lab_pin.sym} 940 4110 0 0 {name=l234 sig_type=std_logic lab=vss}
T {wire} 1190 4060 0 0 0.2 0.2 {}
C {capa.sym} 940 4190 0 0 {name=cw_gnd m=1 value=3f}
C {lab_pin.sym} 940 4160 0 0 {name=l235 sig_type=std_logic lab=gdn_d}
C {lab_pin.sym} 940 4220 0 0 {name=l236 sig_type=std_logic lab=vss}
T {wire} 1190 4170 0 0 0.2 0.2 {}
T {Trim mirrors and cascode bias} 1800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 120 0 0 {name=MN0A l=2u w=8.31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 90 0 0 {name=l237 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1860 150 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 120 0 0 {name=l239 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1860 120 0 0 {name=l240 sig_type=std_logic lab=vss}
T {ib diode, always part: 0.8312 of 10u/2u; about 0.85 V at 20 uA} 2090 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 230 0 0 {name=MN0B l=2u w=1.84u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 200 0 0 {name=l241 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 1860 260 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 230 0 0 {name=l243 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1860 230 0 0 {name=l244 sig_type=std_logic lab=vss}
T {t1 (diode side): in with t1=0; out gives 1.2030; 1.84u (not 1.69u) for its 0.92 efficiency (cp_dc, tt)} 2090 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 340 0 0 {name=MN0S l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 310 0 0 {name=l245 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1860 370 0 0 {name=l246 sig_type=std_logic lab=n0b}
C {lab_pin.sym} 1820 340 0 0 {name=l247 sig_type=std_logic lab=t1_a}
C {lab_pin.sym} 1860 340 0 0 {name=l248 sig_type=std_logic lab=vss}
T {switch for MN0B, on when t1=0} 2090 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 450 0 0 {name=MNAA l=2u w=4.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 420 0 0 {name=l249 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1860 480 0 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 450 0 0 {name=l251 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1860 450 0 0 {name=l252 sig_type=std_logic lab=vss}
T {IA = 20 uA * 4.75/10 = 9.5 uA at code 0 (sets Icp 24 uA)} 2090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 560 0 0 {name=MNAB l=2u w=0.363u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 530 0 0 {name=l253 sig_type=std_logic lab=nab}
C {lab_pin.sym} 1860 590 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 560 0 0 {name=l255 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1860 560 0 0 {name=l256 sig_type=std_logic lab=vss}
T {t0 (output side): +0.0968 of MNAA; narrow device conducts 1.26x its width, so 0.363u not 0.46u (cp_dc, tt)} 2090 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 670 0 0 {name=MNAS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 640 0 0 {name=l257 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1860 700 0 0 {name=l258 sig_type=std_logic lab=nab}
C {lab_pin.sym} 1820 670 0 0 {name=l259 sig_type=std_logic lab=t0_h}
C {lab_pin.sym} 1860 670 0 0 {name=l260 sig_type=std_logic lab=vss}
T {switch for MNAB, on when t0=1} 2090 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 780 0 0 {name=MPBA l=2u w=9.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 750 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 810 0 0 {name=l262 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1820 780 0 0 {name=l263 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1860 780 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {IA diode, always part: 0.4775 of 20u/2u} 2090 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 890 0 0 {name=MPBB l=2u w=11.29u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 860 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 920 0 0 {name=l266 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 1820 890 0 0 {name=l267 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1860 890 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {t3 (diode side): in with t3=0; out gives 2.0944; 11.29u for its 0.925 efficiency (cp_dc, tt)} 2090 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1000 0 0 {name=MPBS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 970 0 0 {name=l269 sig_type=std_logic lab=pbb}
C {lab_pin.sym} 1860 1030 0 0 {name=l270 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1820 1000 0 0 {name=l271 sig_type=std_logic lab=t3_h}
C {lab_pin.sym} 1860 1000 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {switch for MPBB, on when t3=0} 2090 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1110 0 0 {name=MPOA l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1080 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1140 0 0 {name=l274 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1820 1110 0 0 {name=l275 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1860 1110 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {IB = 0.6 IA = 6 uA at code 0 (Icp/4)} 2090 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1220 0 0 {name=MPOB l=2u w=5.72u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1190 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1250 0 0 {name=l278 sig_type=std_logic lab=pob}
C {lab_pin.sym} 1820 1220 0 0 {name=l279 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1860 1220 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {t2 (output side): +0.4472 of MPOA, trimmed from 5.37u on cp_dc (tt)} 2090 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1330 0 0 {name=MPOS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1300 0 0 {name=l281 sig_type=std_logic lab=pob}
C {lab_pin.sym} 1860 1360 0 0 {name=l282 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1820 1330 0 0 {name=l283 sig_type=std_logic lab=t2_a}
C {lab_pin.sym} 1860 1330 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {switch for MPOB, on when t2=1} 2090 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 1440 0 0 {name=RN w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 1410 0 0 {name=l285 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1840 1470 0 0 {name=l286 sig_type=std_logic lab=yn}
T {about 15 k: IB*R lifts the cascode gate above the mirror gate (wide-swing)} 2090 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1550 0 0 {name=MNDC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1520 0 0 {name=l287 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1860 1580 0 0 {name=l288 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1820 1550 0 0 {name=l289 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1860 1550 0 0 {name=l290 sig_type=std_logic lab=vss}
T {cascode of the N diode; 1/4 of MNSC} 2090 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1660 0 0 {name=MND l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1630 0 0 {name=l291 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1860 1690 0 0 {name=l292 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1660 0 0 {name=l293 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1860 1660 0 0 {name=l294 sig_type=std_logic lab=vss}
T {N mirror diode, 1/4 of MNS} 2090 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1770 0 0 {name=MNU l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1740 0 0 {name=l295 sig_type=std_logic lab=zu}
C {lab_pin.sym} 1860 1800 0 0 {name=l296 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1770 0 0 {name=l297 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1860 1770 0 0 {name=l298 sig_type=std_logic lab=vss}
T {copies IB into the P side} 2090 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1880 0 0 {name=MNUC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1850 0 0 {name=l299 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1860 1910 0 0 {name=l300 sig_type=std_logic lab=zu}
C {lab_pin.sym} 1820 1880 0 0 {name=l301 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1860 1880 0 0 {name=l302 sig_type=std_logic lab=vss}
T {its cascode} 2090 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 1990 0 0 {name=RP w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 1960 0 0 {name=l303 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1840 2020 0 0 {name=l304 sig_type=std_logic lab=xp}
T {same 15 k for the P wide-swing cascode} 2090 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 2100 0 0 {name=MPUC l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 2070 0 0 {name=l305 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1860 2130 0 0 {name=l306 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1820 2100 0 0 {name=l307 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1860 2100 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {cascode of the P diode; 1/4 of MPSC} 2090 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 2210 0 0 {name=MPU l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 2180 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 2240 0 0 {name=l310 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1820 2210 0 0 {name=l311 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1860 2210 0 0 {name=l312 sig_type=std_logic lab=vdd}
T {P mirror diode, 1/4 of MPS} 2090 2190 0 0 0.2 0.2 {}
C {capa.sym} 1840 2320 0 0 {name=cw_xn m=1 value=3f}
C {lab_pin.sym} 1840 2290 0 0 {name=l313 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1840 2350 0 0 {name=l314 sig_type=std_logic lab=vss}
T {wire} 2090 2300 0 0 0.2 0.2 {}
C {capa.sym} 1840 2430 0 0 {name=cw_yn m=1 value=3f}
C {lab_pin.sym} 1840 2400 0 0 {name=l315 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1840 2460 0 0 {name=l316 sig_type=std_logic lab=vss}
T {wire} 2090 2410 0 0 0.2 0.2 {}
C {capa.sym} 1840 2540 0 0 {name=cw_xp m=1 value=3f}
C {lab_pin.sym} 1840 2510 0 0 {name=l317 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1840 2570 0 0 {name=l318 sig_type=std_logic lab=vss}
T {wire} 2090 2520 0 0 0.2 0.2 {}
C {capa.sym} 1840 2650 0 0 {name=cw_yp m=1 value=3f}
C {lab_pin.sym} 1840 2620 0 0 {name=l319 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1840 2680 0 0 {name=l320 sig_type=std_logic lab=vss}
T {wire} 2090 2630 0 0 0.2 0.2 {}
T {Pump core} 2700 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 120 0 0 {name=MPS l=1u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 90 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 150 0 0 {name=l322 sig_type=std_logic lab=zs}
C {lab_pin.sym} 2720 120 0 0 {name=l323 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2760 120 0 0 {name=l324 sig_type=std_logic lab=vdd}
T {UP source, 4x MPU: 96 uA max at vsd about 0.2 V (out to 2.7 V at 3.135 V)} 2990 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 230 0 0 {name=MPSC l=0.5u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 200 0 0 {name=l325 sig_type=std_logic lab=zs}
C {lab_pin.sym} 2760 260 0 0 {name=l326 sig_type=std_logic lab=cu}
C {lab_pin.sym} 2720 230 0 0 {name=l327 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2760 230 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {UP cascode, 4x MPUC; short L, headroom to out = 2.7 V} 2990 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 340 0 0 {name=MPWO l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 310 0 0 {name=l329 sig_type=std_logic lab=cu}
C {lab_pin.sym} 2760 370 0 0 {name=l330 sig_type=std_logic lab=out}
C {lab_pin.sym} 2720 340 0 0 {name=l331 sig_type=std_logic lab=gup_o}
C {lab_pin.sym} 2760 340 0 0 {name=l332 sig_type=std_logic lab=vdd}
T {UP switch to out: same gate area as MNWO so their channel charges cancel at out = 1.65 V} 2990 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 450 0 0 {name=MPWD l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 420 0 0 {name=l333 sig_type=std_logic lab=cu}
C {lab_pin.sym} 2760 480 0 0 {name=l334 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2720 450 0 0 {name=l335 sig_type=std_logic lab=gup_d}
C {lab_pin.sym} 2760 450 0 0 {name=l336 sig_type=std_logic lab=vdd}
T {UP switch to the dummy, twin of MPWO} 2990 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 560 0 0 {name=MNWO l=0.45u w=2.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 530 0 0 {name=l337 sig_type=std_logic lab=out}
C {lab_pin.sym} 2760 590 0 0 {name=l338 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2720 560 0 0 {name=l339 sig_type=std_logic lab=gdn_o}
C {lab_pin.sym} 2760 560 0 0 {name=l340 sig_type=std_logic lab=vss}
T {DN switch to out: gate area equal to MPWO (injection balance at 1.65 V)} 2990 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 670 0 0 {name=MNWD l=0.45u w=2.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 640 0 0 {name=l341 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2760 700 0 0 {name=l342 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2720 670 0 0 {name=l343 sig_type=std_logic lab=gdn_d}
C {lab_pin.sym} 2760 670 0 0 {name=l344 sig_type=std_logic lab=vss}
T {DN switch to the dummy, twin of MNWO} 2990 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 780 0 0 {name=MNSC l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 750 0 0 {name=l345 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2760 810 0 0 {name=l346 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2720 780 0 0 {name=l347 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2760 780 0 0 {name=l348 sig_type=std_logic lab=vss}
T {DN cascode, 4x MNDC} 2990 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 890 0 0 {name=MNS l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 860 0 0 {name=l349 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2760 920 0 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 890 0 0 {name=l351 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2760 890 0 0 {name=l352 sig_type=std_logic lab=vss}
T {DN sink, 4x MND: 96 uA max at vds about 0.2 V} 2990 870 0 0 0.2 0.2 {}
C {capa.sym} 2740 1000 0 0 {name=cw_cu m=1 value=5f}
C {lab_pin.sym} 2740 970 0 0 {name=l353 sig_type=std_logic lab=cu}
C {lab_pin.sym} 2740 1030 0 0 {name=l354 sig_type=std_logic lab=vss}
T {wire} 2990 980 0 0 0.2 0.2 {}
C {capa.sym} 2740 1110 0 0 {name=cw_cd m=1 value=5f}
C {lab_pin.sym} 2740 1080 0 0 {name=l355 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2740 1140 0 0 {name=l356 sig_type=std_logic lab=vss}
T {wire} 2990 1090 0 0 0.2 0.2 {}
C {capa.sym} 2740 1220 0 0 {name=cw_out m=1 value=10f}
C {lab_pin.sym} 2740 1190 0 0 {name=l357 sig_type=std_logic lab=out}
C {lab_pin.sym} 2740 1250 0 0 {name=l358 sig_type=std_logic lab=vss}
T {wire inside the cell to the out pin} 2990 1200 0 0 0.2 0.2 {}
C {capa.sym} 2740 1330 0 0 {name=cw_dum m=1 value=10f}
C {lab_pin.sym} 2740 1300 0 0 {name=l359 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2740 1360 0 0 {name=l360 sig_type=std_logic lab=vss}
T {wire} 2990 1310 0 0 0.2 0.2 {}
T {Dummy buffer and standby} 3600 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 120 0 0 {name=MPT l=1u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 90 0 0 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 150 0 0 {name=l362 sig_type=std_logic lab=tl}
C {lab_pin.sym} 3620 120 0 0 {name=l363 sig_type=std_logic lab=yp}
C {lab_pin.sym} 3660 120 0 0 {name=l364 sig_type=std_logic lab=vdd}
T {buffer tail, 2x MPU = Icp/2 (24 uA at code 7)} 3890 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 230 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 200 0 0 {name=l365 sig_type=std_logic lab=tl}
C {lab_pin.sym} 3660 260 0 0 {name=l366 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3620 230 0 0 {name=l367 sig_type=std_logic lab=sel}
C {lab_pin.sym} 3660 230 0 0 {name=l368 sig_type=std_logic lab=tl}
T {input pair (+), body to source for range up to about 2.3 V} 3890 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 340 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 310 0 0 {name=l369 sig_type=std_logic lab=tl}
C {lab_pin.sym} 3660 370 0 0 {name=l370 sig_type=std_logic lab=dum}
C {lab_pin.sym} 3620 340 0 0 {name=l371 sig_type=std_logic lab=dum}
C {lab_pin.sym} 3660 340 0 0 {name=l372 sig_type=std_logic lab=tl}
T {input pair (-), unity feedback from dum} 3890 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 450 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 420 0 0 {name=l373 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3660 480 0 0 {name=l374 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 450 0 0 {name=l375 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3660 450 0 0 {name=l376 sig_type=std_logic lab=vss}
T {mirror load, long for matching} 3890 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 560 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 530 0 0 {name=l377 sig_type=std_logic lab=dum}
C {lab_pin.sym} 3660 590 0 0 {name=l378 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 560 0 0 {name=l379 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3660 560 0 0 {name=l380 sig_type=std_logic lab=vss}
T {mirror load; output is dum} 3890 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3640 670 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3640 640 0 0 {name=l381 sig_type=std_logic lab=dum}
C {lab_pin.sym} 3640 700 0 0 {name=l382 sig_type=std_logic lab=vss}
T {1 pF on dum: dominant pole, and holds dum through a lone pulse} 3890 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 780 0 0 {name=MNTA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 750 0 0 {name=l383 sig_type=std_logic lab=sel}
C {lab_pin.sym} 3660 810 0 0 {name=l384 sig_type=std_logic lab=out}
C {lab_pin.sym} 3620 780 0 0 {name=l385 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 3660 780 0 0 {name=l386 sig_type=std_logic lab=vss}
T {buffer input from out when sbh=0} 3890 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 890 0 0 {name=MPTA l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 860 0 0 {name=l387 sig_type=std_logic lab=out}
C {lab_pin.sym} 3660 920 0 0 {name=l388 sig_type=std_logic lab=sel}
C {lab_pin.sym} 3620 890 0 0 {name=l389 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 3660 890 0 0 {name=l390 sig_type=std_logic lab=vdd}
T {its p half} 3890 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1000 0 0 {name=MNTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 970 0 0 {name=l391 sig_type=std_logic lab=sel}
C {lab_pin.sym} 3660 1030 0 0 {name=l392 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3620 1000 0 0 {name=l393 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 3660 1000 0 0 {name=l394 sig_type=std_logic lab=vss}
T {buffer input from vctrl when sbh=1; off otherwise} 3890 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1110 0 0 {name=MPTB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1080 0 0 {name=l395 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3660 1140 0 0 {name=l396 sig_type=std_logic lab=sel}
C {lab_pin.sym} 3620 1110 0 0 {name=l397 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 3660 1110 0 0 {name=l398 sig_type=std_logic lab=vdd}
T {its p half} 3890 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1220 0 0 {name=MNTC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1190 0 0 {name=l399 sig_type=std_logic lab=out}
C {lab_pin.sym} 3660 1250 0 0 {name=l400 sig_type=std_logic lab=dum}
C {lab_pin.sym} 3620 1220 0 0 {name=l401 sig_type=std_logic lab=sbh}
C {lab_pin.sym} 3660 1220 0 0 {name=l402 sig_type=std_logic lab=vss}
T {sbh: buffer output drives out (holds both Cs)} 3890 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1330 0 0 {name=MPTC l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1300 0 0 {name=l403 sig_type=std_logic lab=dum}
C {lab_pin.sym} 3660 1360 0 0 {name=l404 sig_type=std_logic lab=out}
C {lab_pin.sym} 3620 1330 0 0 {name=l405 sig_type=std_logic lab=sbhb}
C {lab_pin.sym} 3660 1330 0 0 {name=l406 sig_type=std_logic lab=vdd}
T {its p half} 3890 1310 0 0 0.2 0.2 {}
C {capa.sym} 3640 1440 0 0 {name=cw_sel m=1 value=3f}
C {lab_pin.sym} 3640 1410 0 0 {name=l407 sig_type=std_logic lab=sel}
C {lab_pin.sym} 3640 1470 0 0 {name=l408 sig_type=std_logic lab=vss}
T {wire} 3890 1420 0 0 0.2 0.2 {}
