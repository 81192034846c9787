* bias: preset settling. Each preset drives the loop filter's C1 (30 pF)
* through 200 ohm (the preset switch's on-resistance and wiring). C1 is first
* held 0.4 V below its preset, released at 200 ns; held 0.4 V above, released
* at 700 ns. Figures: the error 100 ns after each release and the largest
* error from then to the next hold (must stay under 5 mV), the settled value,
* and the output resistance (a 10 uA step at 1.1 us).
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vsb sb 0 0
* the receiving blocks' NMOS diodes (2u/1u, sg13_hv)
XDcp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XDv2i ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XDring ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XDdiv ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XDbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XDc1 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XDc2 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Xb vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
* control of the bench switches: rel closes the 200 ohm path, hl / hh hold C1
Vrel rel 0 PWL(0 0 199n 0 200n 1 599n 1 600n 0 699n 0 700n 1)
Vhl hl 0 PWL(0 1 199n 1 200n 0)
Vhh hh 0 PWL(0 0 599n 0 600n 1 699n 1 700n 0)
.model swm sw vt=0.5 vh=0.1 ron=1m roff=1e12
.subckt load out hold_lo hold_hi rel hl hh
R1 out a 200
S1 a c rel 0 swm
S2 c hold_lo hl 0 swm
S3 c hold_hi hh 0 swm
C1 c 0 30p
.ends
Bl lo_lo 0 V=1.25-0.4
Bh lo_hi 0 V=1.25+0.4
Bml mi_lo 0 V=1.65-0.4
Bmh mi_hi 0 V=1.65+0.4
Bhl hi_lo 0 V=2.05-0.4
Bhh hi_hi 0 V=2.05+0.4
XLlo vlo lo_lo lo_hi rel hl hh load
XLmid vmid mi_lo mi_hi rel hl hh load
XLhi vhi hi_lo hi_hi rel hl hh load
* output resistance: 10 uA drawn from vmid from 1.1 us
Irout vmid 0 PWL(0 0 1.1u 0 1.11u 10u)
.control
set num_threads=1
tran 0.1n 1.4u
meas tran fin_lo find v(vlo) at=590n
meas tran e1_lo find v(xllo.c) at=300n
meas tran emax1_lo max v(xllo.c) from=300n to=590n
meas tran emin1_lo min v(xllo.c) from=300n to=590n
meas tran fin2_lo find v(vlo) at=1.09u
meas tran e2_lo find v(xllo.c) at=800n
meas tran emax2_lo max v(xllo.c) from=800n to=1.09u
meas tran emin2_lo min v(xllo.c) from=800n to=1.09u
let eu_lo = 1e3*abs(e1_lo-fin_lo)
let ed_lo = 1e3*abs(e2_lo-fin2_lo)
let wu_lo = 1e3*max(abs(emax1_lo-fin_lo), abs(emin1_lo-fin_lo))
let wd_lo = 1e3*max(abs(emax2_lo-fin2_lo), abs(emin2_lo-fin2_lo))
echo "preset vlo: $&fin_lo V; error 100 ns after release: up $&eu_lo mV, down $&ed_lo mV; worst after that: up $&wu_lo mV, down $&wd_lo mV"
meas tran fin_mid find v(vmid) at=590n
meas tran e1_mid find v(xlmid.c) at=300n
meas tran emax1_mid max v(xlmid.c) from=300n to=590n
meas tran emin1_mid min v(xlmid.c) from=300n to=590n
meas tran fin2_mid find v(vmid) at=1.09u
meas tran e2_mid find v(xlmid.c) at=800n
meas tran emax2_mid max v(xlmid.c) from=800n to=1.09u
meas tran emin2_mid min v(xlmid.c) from=800n to=1.09u
let eu_mid = 1e3*abs(e1_mid-fin_mid)
let ed_mid = 1e3*abs(e2_mid-fin2_mid)
let wu_mid = 1e3*max(abs(emax1_mid-fin_mid), abs(emin1_mid-fin_mid))
let wd_mid = 1e3*max(abs(emax2_mid-fin2_mid), abs(emin2_mid-fin2_mid))
echo "preset vmid: $&fin_mid V; error 100 ns after release: up $&eu_mid mV, down $&ed_mid mV; worst after that: up $&wu_mid mV, down $&wd_mid mV"
meas tran fin_hi find v(vhi) at=590n
meas tran e1_hi find v(xlhi.c) at=300n
meas tran emax1_hi max v(xlhi.c) from=300n to=590n
meas tran emin1_hi min v(xlhi.c) from=300n to=590n
meas tran fin2_hi find v(vhi) at=1.09u
meas tran e2_hi find v(xlhi.c) at=800n
meas tran emax2_hi max v(xlhi.c) from=800n to=1.09u
meas tran emin2_hi min v(xlhi.c) from=800n to=1.09u
let eu_hi = 1e3*abs(e1_hi-fin_hi)
let ed_hi = 1e3*abs(e2_hi-fin2_hi)
let wu_hi = 1e3*max(abs(emax1_hi-fin_hi), abs(emin1_hi-fin_hi))
let wd_hi = 1e3*max(abs(emax2_hi-fin2_hi), abs(emin2_hi-fin2_hi))
echo "preset vhi: $&fin_hi V; error 100 ns after release: up $&eu_hi mV, down $&ed_hi mV; worst after that: up $&wu_hi mV, down $&wd_hi mV"
meas tran vm0 find v(vmid) at=1.09u
meas tran vm1 find v(vmid) at=1.4u
let rout = (vm0-vm1)/10u
echo "vmid output resistance: $&rout ohm"
.endc
