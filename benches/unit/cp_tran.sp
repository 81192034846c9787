* cp: charge of a 1 ns UP and a 1 ns DN pulse, net charge of simultaneous 250 ps UP and DN
* pulses (lock), cpoff, at code 7 (nominal region). up/dn come from the PFD through 50 ohm with
* 100 ps edges (widths at 50 %). out: 1 kohm rppd and 0.6 pF cap_cmim (the sampler) + 50 fF wire,
* with 1 Gohm to 1.65 V only to set the start point. Charge = integral of the current into the load.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
iib vdd ib 20u
vcode code 0 7
bt0 t0 0 v = v(vddl)*(floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
bt1 t1 0 v = v(vddl)*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
bt2 t2 0 v = v(vddl)*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
bt3 t3 0 v = v(vddl)*floor((v(code)+0.01)/8)
* UP: 1 ns at 5 ns; 250 ps at 25, 35, 45 ns; 1 ns at 60 ns (cpoff high 55-80 ns);
* then UP alone 250 ps at 85 ns and 150 ps at 105 ns
vup upg 0 pwl(0 0 5n 0 5.1n {vddl} 6n {vddl} 6.1n 0
+ 25n 0 25.1n {vddl} 25.25n {vddl} 25.35n 0  35n 0 35.1n {vddl} 35.25n {vddl} 35.35n 0
+ 45n 0 45.1n {vddl} 45.25n {vddl} 45.35n 0  60n 0 60.1n {vddl} 61n {vddl} 61.1n 0
+ 85n 0 85.1n {vddl} 85.25n {vddl} 85.35n 0  105n 0 105.1n {vddl} 105.15n {vddl} 105.25n 0)
* DN: 1 ns at 15 ns; 250 ps at 25, 35, 45 ns; 1 ns at 70 ns (cpoff high);
* then DN alone 250 ps at 95 ns and 150 ps at 115 ns
vdn dng 0 pwl(0 0 15n 0 15.1n {vddl} 16n {vddl} 16.1n 0
+ 25n 0 25.1n {vddl} 25.25n {vddl} 25.35n 0  35n 0 35.1n {vddl} 35.25n {vddl} 35.35n 0
+ 45n 0 45.1n {vddl} 45.25n {vddl} 45.35n 0  70n 0 70.1n {vddl} 71n {vddl} 71.1n 0
+ 95n 0 95.1n {vddl} 95.25n {vddl} 95.35n 0  115n 0 115.1n {vddl} 115.15n {vddl} 115.25n 0)
rup upg up 50
rdn dng dn 50
ecpoff cpoff 0 vdd 0 0
vcpoffs cpoffs 0 pwl(0 0 55n 0 55.1n 1 80n 1 80.1n 0)
bcpoff cpoffx 0 v = v(cpoffs)*v(vdd)
rcpoff cpoffx cpoff2 50
esbh sbh 0 vdd 0 0
vvctrl vctrl 0 1.65
xcp vdd vddl 0 ib up dn t0 t1 t2 t3 cpoff2 sbh vctrl out cp
vq out outq 0
cwire outq 0 50f
xrl outq ncs 0 rppd w=1e-6 l=3.4e-6 m=1 b=0
xcs ncs 0 cap_cmim w=20e-6 l=20e-6 m=1
rhold outq vhold 1g
vhold vhold 0 1.65
.control
set num_threads=1
* lock pulses at the window's ends and middle: out starts at 0.9, 1.65 and 2.4 V
foreach vstart 1.65 0.9 2.4
alter vhold dc = $vstart
tran 5p 125n
echo out starts at $vstart V
let iq = i(vq)
meas tran q_up integ iq from=4.5n to=14.5n
meas tran q_dn integ iq from=14.5n to=24.5n
meas tran q_lk1 integ iq from=24.5n to=34.5n
meas tran q_lk2 integ iq from=34.5n to=44.5n
meas tran q_lk3 integ iq from=44.5n to=54.5n
meas tran q_off_up integ iq from=59.5n to=69.5n
meas tran q_off_dn integ iq from=69.5n to=79.5n
meas tran q_up250 integ iq from=84.5n to=94.5n
meas tran q_dn250 integ iq from=94.5n to=104.5n
meas tran q_up150 integ iq from=104.5n to=114.5n
meas tran q_dn150 integ iq from=114.5n to=124.5n
meas tran dum_max max v(xcp.dum) from=4n to=55n
meas tran dum_min min v(xcp.dum) from=4n to=55n
meas tran ivdd avg i(vvdd) from=44.5n to=54.5n
meas tran ivctrl_max max i(vvctrl) from=1n to=125n
meas tran ivctrl_min min i(vvctrl) from=1n to=125n
let fc = 1e15
let q_up_fc = q_up*fc
let q_dn_fc = q_dn*fc
let q_lock_fc = q_lk3*fc
let q_lock_first_fc = q_lk1*fc
let q_off_fc = (q_off_up + q_off_dn)*fc
let q_up250_fc = q_up250*fc
let q_dn250_fc = q_dn250*fc
let q_up150_fc = q_up150*fc
let q_dn150_fc = q_dn150*fc
let p_lock_uw = -ivdd*v(vdd)[0]*1e6
print q_up_fc q_dn_fc q_lock_first_fc q_lock_fc q_off_fc
print q_up250_fc q_dn250_fc q_up150_fc q_dn150_fc p_lock_uw dum_max dum_min ivctrl_max ivctrl_min
end
.endc
.end
