v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i: vctrl to the ring tuning currents ita, itb with ita + itb constant (about 150 uA)} 0 -300 0 0 0.5 0.5 {}
T {A degenerated sg13_hv NMOS pair (no current from vctrl) splits I0 = ib between vctrl and vref;} 0 -250 0 0 0.3 0.3 {}
T {PMOS mirrors add the split (x k) to fixed shares from ib: ita = A + k I1, itb = B + k I2,} 0 -220 0 0 0.3 0.3 {}
T {so itb falls and the ring speeds up as vctrl rises. ib = 0 (standby) leaves every branch off.} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 80 0 0 {name=p_vctrl lab=vctrl}
C {ipin.sym} -600 120 0 0 {name=p_vref lab=vref}
C {ipin.sym} -600 160 0 0 {name=p_ib lab=ib}
C {opin.sym} -600 200 0 0 {name=p_ita lab=ita}
C {opin.sym} -600 240 0 0 {name=p_itb lab=itb}
T {Bias from ib (20 uA sourced by the bias)} 0 140 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN0 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 260 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=vss}
T {ib diode: 20 uA at Vgs ~0.9 V (inside 0.4-1.6 V); L=2u for matching} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MN1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l5 lab=t}
C {lab_pin.sym} 400 260 0 1 {name=l6 lab=ibf}
C {lab_pin.sym} 440 290 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l8 lab=vss}
T {pair tail I0 = 20 uA (1:1); Vdsat ~0.15 V, node t >= 0.35 V at vctrl 0.9 V} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MN2 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l9 lab=pd0}
C {lab_pin.sym} 820 260 0 1 {name=l10 lab=ibf}
C {lab_pin.sym} 860 290 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l12 lab=vss}
T {20 uA into the fixed-share PMOS diode} 880 200 0 0 0.2 0.2 {}
C {capa.sym} 1260 260 0 0 {name=cw_ib value=5f m=1}
C {lab_pin.sym} 1260 230 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1260 290 0 0 {name=l14 lab=vss}
T {wire: ib, ~30 um} 1300 200 0 0 0.2 0.2 {}
T {Degenerated pair: vctrl against vref = vmid; Rs sets the slope (I0*Rs ~0.4 V)} 0 400 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN3 w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l15 lab=pd1}
C {lab_pin.sym} -20 520 0 1 {name=l16 lab=vctrl}
C {lab_pin.sym} 20 550 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 20 520 0 0 {name=l18 lab=vss}
T {input on vctrl: wide so Vgs ~ Vth and the pair lives on Rs} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MN4 w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l19 lab=pd2}
C {lab_pin.sym} 400 520 0 1 {name=l20 lab=vref}
C {lab_pin.sym} 440 550 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 440 520 0 0 {name=l22 lab=vss}
T {input on vref, same as MN3} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RS1 w=0.5u l=38u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 840 490 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 840 550 0 0 {name=l24 lab=t}
T {Rs ~20 kOhm: the pair turns over ~+-0.6 V around vref} 880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=RS2 w=0.5u l=38u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 1260 490 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 1260 550 0 0 {name=l26 lab=t}
T {Rs, other side} 1300 460 0 0 0.2 0.2 {}
C {capa.sym} 1680 520 0 0 {name=cw_t value=3f m=1}
C {lab_pin.sym} 1680 490 0 0 {name=l27 lab=t}
C {lab_pin.sym} 1680 550 0 0 {name=l28 lab=vss}
T {wire: pair tail, ~20 um} 1720 460 0 0 0.2 0.2 {}
C {capa.sym} 2100 520 0 0 {name=cw_vctrl value=5f m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 2100 550 0 0 {name=l30 lab=vss}
T {wire: vctrl, ~30 um} 2140 460 0 0 0.2 0.2 {}
T {PMOS mirrors (vdd): split x k plus fixed shares; long for flicker} 0 660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP1 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l31 lab=pd1}
C {lab_pin.sym} -20 780 0 1 {name=l32 lab=pd1}
C {lab_pin.sym} 20 750 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l34 lab=vdd}
T {diode of I1 (vctrl side), 0-20 uA} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MP2 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l35 lab=pd2}
C {lab_pin.sym} 400 780 0 1 {name=l36 lab=pd2}
C {lab_pin.sym} 440 750 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 440 780 0 0 {name=l38 lab=vdd}
T {diode of I2 (vref side), 0-20 uA} 460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MP0 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l39 lab=pd0}
C {lab_pin.sym} 820 780 0 1 {name=l40 lab=pd0}
C {lab_pin.sym} 860 750 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l42 lab=vdd}
T {diode of the fixed 20 uA; L=4u at W/L 1 for low gm and flicker} 880 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=MP3 w=5.2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l43 lab=ita}
C {lab_pin.sym} 1240 780 0 1 {name=l44 lab=pd1}
C {lab_pin.sym} 1280 750 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 780 0 0 {name=l46 lab=vdd}
T {ita share k I1: k = W ratio, sets the fine range} 1300 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MP4 w=5.2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l47 lab=itb}
C {lab_pin.sym} 1660 780 0 1 {name=l48 lab=pd2}
C {lab_pin.sym} 1700 750 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l50 lab=vdd}
T {itb share k I2, same k so ita + itb is constant} 1720 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MP5 w=24.5u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l51 lab=ita}
C {lab_pin.sym} 2080 780 0 1 {name=l52 lab=pf0}
C {lab_pin.sym} 2120 750 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2120 780 0 0 {name=l54 lab=vdd}
T {fixed ita share A: keeps the main pair gain >= 2 hot} 2140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP6 w=3.05u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l55 lab=itb}
C {lab_pin.sym} -20 1000 0 1 {name=l56 lab=pf0}
C {lab_pin.sym} 20 970 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l58 lab=vdd}
T {fixed itb share B: the least cross current, top of the fine range} 40 940 0 0 0.2 0.2 {}
C {capa.sym} 420 1000 0 0 {name=cw_pd0 value=2f m=1}
C {lab_pin.sym} 420 970 0 0 {name=l59 lab=pd0}
C {lab_pin.sym} 420 1030 0 0 {name=l60 lab=vss}
T {wire: short local net (2 fF least)} 460 940 0 0 0.2 0.2 {}
C {capa.sym} 840 1000 0 0 {name=cw_pd1 value=2f m=1}
C {lab_pin.sym} 840 970 0 0 {name=l61 lab=pd1}
C {lab_pin.sym} 840 1030 0 0 {name=l62 lab=vss}
T {wire: short local net (2 fF least)} 880 940 0 0 0.2 0.2 {}
C {capa.sym} 1260 1000 0 0 {name=cw_pd2 value=2f m=1}
C {lab_pin.sym} 1260 970 0 0 {name=l63 lab=pd2}
C {lab_pin.sym} 1260 1030 0 0 {name=l64 lab=vss}
T {wire: short local net (2 fF least)} 1300 940 0 0 0.2 0.2 {}
C {capa.sym} 1680 1000 0 0 {name=cw_s1 value=2f m=1}
C {lab_pin.sym} 1680 970 0 0 {name=l65 lab=s1}
C {lab_pin.sym} 1680 1030 0 0 {name=l66 lab=vss}
T {wire: short local net (2 fF least)} 1720 940 0 0 0.2 0.2 {}
C {capa.sym} 2100 1000 0 0 {name=cw_s2 value=2f m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l67 lab=s2}
C {lab_pin.sym} 2100 1030 0 0 {name=l68 lab=vss}
T {wire: short local net (2 fF least)} 2140 940 0 0 0.2 0.2 {}
C {capa.sym} 0 1220 0 0 {name=cw_vref value=2f m=1}
C {lab_pin.sym} 0 1190 0 0 {name=l69 lab=vref}
C {lab_pin.sym} 0 1250 0 0 {name=l70 lab=vss}
T {wire: short local net (2 fF least)} 40 1160 0 0 0.2 0.2 {}
C {capa.sym} 420 1220 0 0 {name=cw_ita value=10f m=1}
C {lab_pin.sym} 420 1190 0 0 {name=l71 lab=ita}
C {lab_pin.sym} 420 1250 0 0 {name=l72 lab=vss}
T {wire: ita to the ring, ~70 um} 460 1160 0 0 0.2 0.2 {}
C {capa.sym} 840 1220 0 0 {name=cw_itb value=10f m=1}
C {lab_pin.sym} 840 1190 0 0 {name=l73 lab=itb}
C {lab_pin.sym} 840 1250 0 0 {name=l74 lab=vss}
T {wire: itb to the ring, ~70 um} 880 1160 0 0 0.2 0.2 {}
T {Gate filters of the bias mirrors} 0 1360 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1480 0 0 {name=RF1 w=0.5u l=95u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 0 1450 0 0 {name=l75 lab=ib}
C {lab_pin.sym} 0 1510 0 0 {name=l76 lab=ibf}
T {~50 kOhm: ib and the bias block's own noise reach MN1, MN2 through a pole near 2 MHz} 40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1480 0 0 {name=CF1 w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 1450 0 0 {name=l77 lab=ibf}
C {lab_pin.sym} 420 1510 0 0 {name=l78 lab=vss}
T {~1.35 pF; a larger C slows the wake from standby (6 pF took 4.8 us to 0.1 %)} 460 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1480 0 0 {name=RF2 w=0.5u l=95u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 840 1450 0 0 {name=l79 lab=pd0}
C {lab_pin.sym} 840 1510 0 0 {name=l80 lab=pf0}
T {same pole for MN2 and MP0 into the fixed shares MP5, MP6} 880 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1480 0 0 {name=CF2 w=30u l=30u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 1450 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1260 1510 0 0 {name=l82 lab=pf0}
T {to vdd, so the PMOS gate follows the supply} 1300 1420 0 0 0.2 0.2 {}
C {capa.sym} 1680 1480 0 0 {name=cw_ibf value=2f m=1}
C {lab_pin.sym} 1680 1450 0 0 {name=l83 lab=ibf}
C {lab_pin.sym} 1680 1510 0 0 {name=l84 lab=vss}
T {wire: short local net (2 fF least)} 1720 1420 0 0 0.2 0.2 {}
C {capa.sym} 2100 1480 0 0 {name=cw_pf0 value=2f m=1}
C {lab_pin.sym} 2100 1450 0 0 {name=l85 lab=pf0}
C {lab_pin.sym} 2100 1510 0 0 {name=l86 lab=vss}
T {wire: short local net (2 fF least)} 2140 1420 0 0 0.2 0.2 {}
