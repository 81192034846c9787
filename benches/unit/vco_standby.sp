* vco_standby: v2i + ring in standby (v2i fed, the ring's tails switched off): supply currents at DC.
* Run at ss (105 C) for the worst leakage.
vddr vddr 0 {vdd}
vddv vddv 0 {vdd}
vddl vddl 0 {vddl}
vddb vddb 0 {vdd}
iib vddb ib 20u
vref vrefs 0 1.65
rref vrefs vref 1k
vctl vcs 0 1.65
rctl vcs vctrl 1k
vsb sbs 0 {vddl}
rsb sbs sb 1k
xv2i vddv 0 vctrl vref ib ita itb v2i
xring vddr vddl 0 ita itb 0 0 0 0 0 sb op on ring
clp op 0 30f
cln on 0 30f
.control
set num_threads=1
op
let iring = -i(vddr)
let iv2i = -i(vddv)
let ilogic = -i(vddl)
echo "standby ring_a=$&iring v2i_a=$&iv2i vddl_a=$&ilogic"
.endc
.end
