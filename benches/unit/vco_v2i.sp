* vco_v2i: the tuning currents ita, itb of v2i into the ring's tail diodes, over vctrl (DC).
.param vc=1.65
vddr vddr 0 {vdd}
vddv vddv 0 {vdd}
vddl vddl 0 {vddl}
vddb vddb 0 {vdd}
iib vddb ib 20u
vref vrefs 0 1.65
rref vrefs vref 1k
vctl vctrl 0 {vc}
* ammeters between v2i and the ring
vma itav ita 0
vmb itbv itb 0
xv2i vddv 0 vctrl vref ib itav itbv v2i
xring vddr vddl 0 ita itb 0 0 0 0 0 0 op on ring
.control
set num_threads=1
dc vctl 0.6 2.7 0.05
let ia = i(vma)*1e6
let ibb = i(vmb)*1e6
let fb = ibb/(ia+ibb)
let isupply = -i(vddv)*1e6
print v(vctrl) ia ibb fb isupply v(ita) v(itb) v(xv2i.t)
.endc
.end
