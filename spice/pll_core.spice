* pll_core: the synthesizer below its logic (hand-written level above the leaf cells).
* Ports: supplies; the reference as it arrives; the logic's controls (detector reset,
* band code b4..b0, trim t3..t0, divider s2..s0 = M - 4 and hold, mode m1 m0,
* preset select ps1 ps0, standby sb); what the logic reads (buffered ref, fdiv,
* late); vctrl; the ring's output op on (a probe); and the outputs: the CML
* clock clkp clkn and its CMOS copy clkcmos.
.subckt pll_core vdd vddl vss refin rst b0 b1 b2 b3 b4 t0 t1 t2 t3 s0 s1 s2 hold
+ m1 m0 ps1 ps0 sb ref fdiv late vctrl op on clkp clkn clkcmos
* bias: 20 uA references to every block and the buffered presets
xbias vdd vddl vss sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
* ib_ring: the ring takes its tail currents from v2i; this spare reference ends in a diode
xdring ib_ring ib_ring vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
* detector, pump with its two-path sampler and phase generator, filter
xpfd vddl vss refin fdiv rst ref up dn late pfd
xcps vdd vddl vss ib_cp up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n cp_sampler
xlpf vctrl c1n vss lpf
* oscillator: V-to-I into the ring's tails (vref is vmid)
xv2i vdd vss vctrl vmid ib_v2i ita itb v2i
xring vdd vddl vss ita itb b0 b1 b2 b3 b4 sb op on ring
* feedback: CML divide-by-4, to CMOS, TSPC divide-by-M
xdiv vdd vss ib_div op on d4p d4n cml_div4
xc2c1 vdd vddl vss ib_c2c1 d4p d4n dclk cml2cmos
xtspc vddl vss dclk s0 s1 s2 hold fdiv tspc_div
* outputs: the CML clock and its CMOS copy
xbuf vdd vss ib_buf op on clkp clkn cml_buf
xc2c2 vdd vddl vss ib_c2c2 op on clkcmos cml2cmos
.ends pll_core
