v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order loop filter, R + C1 from vctrl to vss, C2 across (euclase-fabric: architecture, Blocks). Wires to it are counted in the sampler.} 40 -420 0 0 0.3 0.3 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 40 -280 0 0 {name=p2 lab=c1n}
C {iopin.sym} 40 -260 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R1 w=1u l=53.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 200 330 0 0 {name=l2 sig_type=std_logic lab=c1n}
T {R 14 kOhm: 260 Ohm/sq x 53.9 sq + heads; sets fc = Icp R Kvco/N about 1.35 MHz at 48 uA; w 1 um keeps the mismatch and the area small} 260 250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 760 300 0 0 {name=C1a model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l3 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 760 330 0 0 {name=l4 sig_type=std_logic lab=vss}
T {C1 is four 7.5 pF plates (70.7 um square, 1.5 fF/um2): 30 pF puts the zero at 1/(2 pi R C1) = 0.38 MHz, a quarter of fc} 820 250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=C1b model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l5 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1320 330 0 0 {name=l6 sig_type=std_logic lab=vss}
T {C1 is four 7.5 pF plates (70.7 um square, 1.5 fF/um2): 30 pF puts the zero at 1/(2 pi R C1) = 0.38 MHz, a quarter of fc} 1380 250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1880 300 0 0 {name=C1c model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 270 0 0 {name=l7 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1880 330 0 0 {name=l8 sig_type=std_logic lab=vss}
T {C1 is four 7.5 pF plates (70.7 um square, 1.5 fF/um2): 30 pF puts the zero at 1/(2 pi R C1) = 0.38 MHz, a quarter of fc} 1940 250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2440 300 0 0 {name=C1d model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2440 270 0 0 {name=l9 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 2440 330 0 0 {name=l10 sig_type=std_logic lab=vss}
T {C1 is four 7.5 pF plates (70.7 um square, 1.5 fF/um2): 30 pF puts the zero at 1/(2 pi R C1) = 0.38 MHz, a quarter of fc} 2500 250 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3000 300 0 0 {name=C2 model=cap_cmim w=21.6u l=21.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3000 330 0 0 {name=l12 sig_type=std_logic lab=vss}
T {C2 0.7 pF (21.6 um square): with the two 0.6 pF Cs (C2e about 1.9 pF) the pole sits near 6 MHz, above fc} 3060 250 0 0 0.18 0.18 {}
