* vco_kvco: Kvco near the lock voltage of the bands around 3.2 GHz (vctrl 1.45, 1.65, 1.85 V);
* the same circuit and loads as vco_tb. Kvco = (f(1.85) - f(1.45))/0.4 V; Kvco/N at N = 32.
.param band=25 vc=1.65
.param bit0={floor(band/1)-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
vddr vddr 0 {vdd}
vddv vddv 0 {vdd}
vddl vddl 0 {vddl}
vddb vddb 0 {vdd}
iib vddb ib 20u
vref vrefs 0 1.65
rref vrefs vref 1k
vctl vcs 0 {vc}
rctl vcs vctrl 1k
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
ikick 0 op pwl(0 0 10p 100u 110p 100u 120p 0)
.options method=trap
.tran 4p 14n
.control
set num_threads=1
foreach b 24 25 26
  foreach v 1.45 1.65 1.85
    alterparam band=$b
    alterparam vc=$v
    reset
    tran 4p 14n
    let vd = v(op) - v(on)
    let tper = 0
    meas tran tper trig vd val=0 td=5n rise=1 targ vd val=0 td=5n rise=9
    let fghz = 8/tper/1e9
    echo "point band=$b vc=$v f_ghz=$&fghz"
  end
end
.endc
.end
