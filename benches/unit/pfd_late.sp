* pfd: late flag for phase errors of either sign, clean release of rst, reset pulse width,
* refin-to-ref delay and power.
* Nine detectors, each with refin and fdiv at 100 MHz from 50 ohm sources with 100 ps edges;
* fdiv lags refin by 4, 0.5, 0, -0.5, -4 ns (instances a to e), and by 0.7, 1.3, -0.7, -1.3 ns
* (f to i: the flag must stay clear at 0.7 ns and set at 1.3 ns, either sign).
* Loads: ref 20 fF (nonoverlap and logic), up and dn 10 fF each (pump level shifters),
* late 5 fF (logic).
* ref edges (mid-swing) rise at 1 + 10k ns and fall at 6 + 10k ns. rst = 1 (standby) from the
* start; it falls just before the pair of edges that is to come first, which sets the sign:
* at 9 ns for a to d and f to i (fdiv high in a, the next edge is ref at 11 ns, or fdiv
* first in d, h and i)
* and at 4 ns for e (ref high; the next edge is fdiv at 7 ns).
* late is read at 49 ns, after the fall of ref at 46 ns, and must hold from 46.5 to 55.5 ns:
* 1 for a, e, g, i; 0 for b, c, d, f, h.
.subckt tbpfd ref up dn late vdl refi fdi params: dt=0 trel=9n
vrst rst 0 pwl(0 {vddl} {trel} {vddl} {trel+100p} 0)
vr rs 0 pulse(0 {vddl} 0.95n 100p 100p 4.9n 10n)
rr rs refi 50
vf fs 0 pulse(0 {vddl} {0.95n+dt} 100p 100p 4.9n 10n)
rf fs fdi 50
xp vdl 0 refi fdi rst ref up dn late pfd
cref ref 0 20f
cup up 0 10f
cdn dn 0 10f
clate late 0 5f
.ends
vda va 0 {vddl}
vdb vb 0 {vddl}
vdc vc 0 {vddl}
vdd vd 0 {vddl}
vde ve 0 {vddl}
vdf vf 0 {vddl}
vdg vg 0 {vddl}
vdh vh 0 {vddl}
vdi vi 0 {vddl}
xa refa upa dna latea va rina fdia tbpfd dt=4n trel=9n
xb refb upb dnb lateb vb rinb fdib tbpfd dt=0.5n trel=9n
xc refc upc dnc latec vc rinc fdic tbpfd dt=0 trel=9n
xd refd upd dnd lated vd rind fdid tbpfd dt=9.5n trel=9n
xe refe upe dne latee ve rine fdie tbpfd dt=6n trel=4n
xf reff upf dnf latef vf rinf fdif tbpfd dt=0.7n trel=9n
xg refg upg dng lateg vg ring fdig tbpfd dt=1.3n trel=9n
xh refh uph dnh lateh vh rinh fdih tbpfd dt=9.3n trel=9n
xi refi upi dni latei vi rini fdii tbpfd dt=8.7n trel=9n
.control
set num_threads=1
option method=trap
tran 5p 60n 0 5p
* late for the cycle after the fall at 46 ns
foreach k a b c d e f g h i
  meas tran late_$k find v(late$k) at=49n
  meas tran lmin_$k min v(late$k) from=46.5n to=55.5n
  meas tran lmax_$k max v(late$k) from=46.5n to=55.5n
end
* the sign each detector settled on: widths of up and dn (integral / vddl) in the cycle at 41 ns
foreach k a b c d e
  meas tran iu_$k integ v(up$k) from=36.5n to=46.5n
  meas tran id_$k integ v(dn$k) from=36.5n to=46.5n
  meas tran vs_$k avg v(v$k) from=36.5n to=46.5n
  let wup_ns_$k = iu_$k / vs_$k * 1e9
  let wdn_ns_$k = id_$k / vs_$k * 1e9
  print wup_ns_$k wdn_ns_$k
end
* standby: up and dn stay low while rst = 1 (c), and nothing fires on release before the
* next edge: c (released at 9 ns, ref low), a (fdiv high), e (released at 4 ns, ref high)
meas tran upmax_sb max v(upc) from=0.5n to=9n
meas tran dnmax_sb max v(dnc) from=0.5n to=9n
meas tran upmax_rel_c max v(upc) from=9n to=10.9n
meas tran dnmax_rel_c max v(dnc) from=9n to=10.9n
meas tran dnmax_rel_a max v(dna) from=9n to=10.9n
meas tran upmax_rel_e max v(upe) from=4n to=6.9n
meas tran dnmax_rel_e max v(dne) from=4n to=6.9n
* reset pulse, locked (instance c), at 0.6 V, cycle at 51 ns
meas tran rstpulse_up trig v(upc) val=0.6 rise=1 from=50n targ v(upc) val=0.6 fall=1 from=50n
meas tran rstpulse_dn trig v(dnc) val=0.6 rise=1 from=50n targ v(dnc) val=0.6 fall=1 from=50n
meas tran up_peak max v(upc) from=50n to=52n
meas tran dn_peak max v(dnc) from=50n to=52n
* refin (at the pin, after 50 ohm) to ref, rising and falling, at 0.6 V; ref's 10-90 % rise
meas tran tref_rise trig v(rinc) val=0.6 rise=5 targ v(refc) val=0.6 rise=5
meas tran tref_fall trig v(rinc) val=0.6 fall=5 targ v(refc) val=0.6 fall=5
meas tran tr_ref trig v(refc) val=0.12 rise=5 targ v(refc) val=1.08 rise=5
* power from vddl, 20 to 60 ns: locked (c) and with 4 ns of error (a)
meas tran vsup avg v(vc) from=20n to=60n
meas tran iavg avg i(vdc) from=20n to=60n
let p_locked_mw = -iavg * vsup * 1e3
print p_locked_mw
meas tran iavga avg i(vda) from=20n to=60n
let p_lag4_mw = -iavga * vsup * 1e3
print p_lag4_mw
.endc
.end
