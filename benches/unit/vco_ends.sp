* vco_ends: vco_tb at the window's ends of bands 0 and 31 only (f_low, f_high), for the corners.
* Loads: the real cml_div4, cml_buf and second cml2cmos on op/on. Supplies from {vdd} and {vddl};
* v2i on its own vdd source. ring_mw counts ring + loads; the ring alone is about 19 mW at tt
* (30 fF stand-in loads, doc/design_notes/ring.rst).
.param band=31 vc=2.05
.param bit0={floor(band/1)-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}

vddr vddr 0 {vdd}
vddv vddv 0 {vdd}
vddl vddl 0 {vddl}
vddb vddb 0 {vdd}

* bias: 20 uA sourced into ib (as the bias's PMOS mirror would)
iib vddb ib 20u
* vref = vmid through the bias follower's 1 kOhm; vctrl through 1 kOhm
vref vrefs 0 1.65
rref vrefs vref 1k
vctl vcs 0 {vc}
rctl vcs vctrl 1k

* band code, 1.2 V logic levels through 50 Ohm
vb0 b0s 0 {vddl*bit0}
vb1 b1s 0 {vddl*bit1}
vb2 b2s 0 {vddl*bit2}
vb3 b3s 0 {vddl*bit3}
vb4 b4s 0 {vddl*bit4}
rb0 b0s b0 50
rb1 b1s b1 50
rb2 b2s b2 50
rb3 b3s b3 50
rb4 b4s b4 50

xv2i vddv 0 vctrl vref ib ita itb v2i
xring vddr vddl 0 ita itb b0 b1 b2 b3 b4 0 op on ring

* the ring's real loads, each with 20 uA into its ib: cml_div4, cml_buf (driving the clock net,
* 100 fF a side) and the second cml2cmos; div4's outputs carry a stand-in of their next stage.
* The loads run from vddr, so ring_mw below counts them: their own draw is reported apart.
iibd vddb ibd 20u
iibb vddb ibb 20u
iibc vddb ibc 20u
xdiv vddr 0 ibd op on dp dn cml_div4
xbuf vddr 0 ibb op on bp bn cml_buf
xc2c vddr vddl 0 ibc op on ck cml2cmos
cdp dp 0 20f
cdn dn 0 20f
cbp bp 0 100f
cbn bn 0 100f
cck ck 0 10f

* start-up kick: 100 uA for 100 ps into op
ikick 0 op pwl(0 0 10p 100u 110p 100u 120p 0)

.options method=trap
.tran 4p 15n

.control
set num_threads=1
set bands = ( 0 31 )
set vcs = ( 0.9 2.4 )
foreach b $bands
  foreach v $vcs
    alterparam band=$b
    alterparam vc=$v
    reset
    let t0 = 0
    tran 4p 15n
    let vd = v(op) - v(on)
    let pr = -i(vddr)*v(vddr) - i(vddl)*v(vddl)
    let pv = -i(vddv)*v(vddv)
    let tper = 0
    meas tran tper trig vd val=0 td=5n rise=1 targ vd val=0 td=5n rise=9
    meas tran prm avg pr from=5n to=15n
    meas tran pvm avg pv from=5n to=15n
    meas tran vpp pp vd from=5n to=15n
    let vce1 = v(xring.n1p) - v(xring.ea1)
    let vce2 = v(xring.n1n) - v(xring.ea1)
    let vce3 = v(xring.n1p) - v(xring.eb1)
    let vce4 = v(xring.n1n) - v(xring.eb1)
    meas tran vc1 max vce1 from=5n to=15n
    meas tran vc2 max vce2 from=5n to=15n
    meas tran vc3 max vce3 from=5n to=15n
    meas tran vc4 max vce4 from=5n to=15n
    let vcemax = vc1
    if vc2 > vcemax
      let vcemax = vc2
    end
    if vc3 > vcemax
      let vcemax = vc3
    end
    if vc4 > vcemax
      let vcemax = vc4
    end
    let fghz = 8/tper/1e9
    let pring = prm*1e3
    let pv2i = pvm*1e3
    echo "point band=$b vc=$v f_ghz=$&fghz vpp_diff=$&vpp ring_loads_mw=$&pring v2i_mw=$&pv2i vce_max=$&vcemax"
  end
end
.endc
.end
