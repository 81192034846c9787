import math

import benchenv
import decks

SHOWN = (0.9, 2.4)        # the window's ends: printed, not judged
F_LOW = 1e6               # capacitance read where the switch's resistance is negligible
F_HIGH = 200e6            # resistance read near the corner of Ron and Cs
OFF_FROM = 90.0           # C: from here up the standby run starts the bias's HBTs off


class LeakError(RuntimeError):
    """A leakage or capacitance run that can't answer: a missing, garbled or unphysical result."""


ENTRY = 40e-9             # the filter's start at the middle voltage, and two reference cycles
HOLD = 1e-6               # each forced voltage
READ = 0.3e-6             # read over the end of each hold


BIAS = """
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xd2 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd3 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd4 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd5 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd6 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd7 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1"""

# cp_sampler alone: ib from {vdd} through a resistor (about 20 uA into the
# pump's diode) and the presets from sources through 1 kOhm, in place of the bias
SOURCES = """
rib vdd ib_cp 120k
vvlo vlo_s 0 {vlo:.4f}
rvlo vlo_s vlo 1k
vvmid vmid_s 0 {vmid:.4f}
rvmid vmid_s vmid 1k
vvhi vhi_s 0 {vhi:.4f}
rvhi vhi_s vhi 1k"""


def _standby_deck(held, vdd, off=(), presets=None):
    """cp_sampler in standby as the logic holds it (m1 m0 = 11, last preset
    vmid, the reference's falling edges at 10 and 20 ns), fed by the bias,
    with the filter's two nodes forced to each voltage in held in turn, HOLD
    at each. The current is read as its mean over the last READ of each hold,
    when the cell has settled to DC (from the transient's last point a DC run
    falls back on gmin stepping). The state is printed beside each result and
    checked. Gear integration, since trap rings on the filter's capacitors
    after each step at the long time steps of the holds.

    The bias is left awake (sb low). In standby it keeps ib_cp and the
    presets, the only outputs this cell takes, and its DC point with sb high
    does not converge at ss (its start-up HBT goes to NaN). The run starts
    with the filter at the middle voltage: from preset, or with the filter at
    0.9 V, the first DC point does not converge at ss. It goes straight to
    gmin stepping (noopiter), without nodesets: from nodesets on the mode
    lines it found no operating point at tt, and at ff and 105 C, in some of
    the clean-clone runs. The devices of off (ngspice names) start the
    operating point off. With presets (vlo, vmid, vhi) the cell stands alone,
    fed by SOURCES in place of the bias."""
    middle = held[len(held) // 2]
    points = [f"0 {middle:.4f}", f"{ENTRY / 2:.7g} {middle:.4f}", f"{ENTRY / 2 + 1e-9:.7g} {held[0]:.4f}"]
    for k, v in enumerate(held):
        start = ENTRY + k * HOLD
        if k:
            points.append(f"{start + 1e-9:.7g} {v:.4f}")
        points.append(f"{start + HOLD:.7g} {v:.4f}")
    lines = [f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
{BIAS if presets is None else SOURCES.format(vlo=presets[0], vmid=presets[1], vhi=presets[2])}
vref ref_s 0 pwl(0 0 5n 0 5.1n {{vddl}} 10n {{vddl}} 10.1n 0 15n 0 15.1n {{vddl}} 20n {{vddl}} 20.1n 0)
rref ref_s ref 50
rup up 0 1k
rdn dn 0 1k
vt0 t0_s 0 {{vddl}}
rt0 t0_s t0 1k
vt1 t1_s 0 {{vddl}}
rt1 t1_s t1 1k
vt2 t2_s 0 {{vddl}}
rt2 t2_s t2 1k
rt3 t3 0 1k
vm1 m1_s 0 {{vddl}}
rm1 m1_s m1 1k
vm0 m0_s 0 {{vddl}}
rm0 m0_s m0 1k
rps1 ps1 0 1k
vps0 ps0_s 0 {{vddl}}
rps0 ps0_s ps0 1k
xcps vdd vddl 0 ib_cp up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n cp_sampler
{"xlpf vctrl c1n 0 lpf" if presets is None else ""}
vvc held 0 pwl({" ".join(points)})
vc1 held c1n 0
vvs held vctrl 0
.options method=gear noopiter
.save v(xcps.sbh) v(xcps.pre) v(xcps.pma) v(xcps.pmb) v(xcps.sha) v(xcps.shb) i(vc1) i(vvs)
.control
set num_threads=1
{"".join(f"alter @{name}[off]=1{chr(10)}" for name in off)}tran 1n {ENTRY + len(held) * HOLD:.7g} 0 {HOLD / 20:.7g}"""]
    names = ("sbh", "pre", "pma", "pmb", "sha", "shb")
    for k, v in enumerate(held):
        end = ENTRY + (k + 1) * HOLD
        lines += [f"meas tran ia{k} avg i(vvs) from={end - READ:.7g} to={end:.7g}",
                  f"meas tran ib{k} avg i(vc1) from={end - READ:.7g} to={end:.7g}"]
        lines += [f"meas tran s{k}{n} find v(xcps.{n}) at={end:.7g}" for n in names]
        lines += [f'echo "state {k} {v:.4f} ' + " ".join(f"$&s{k}{n}" for n in names) + '"',
                  f'echo "leak {k} {v:.4f} $&ia{k} $&ib{k}"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def parse_standby(text, held, vdd):
    """{held voltage: (into vctrl, into c1n) in A} from a standby run's output.

    The meters vvs and vc1 pass from the forcing source into vctrl and c1n, so
    ngspice's current through each is the current that the source supplies to
    that node: its negative is what the cell pushes in, which would charge the
    filter. Every voltage must appear once, in its order, in standby (sbh and
    both pump-side switches on, share and preset switches off)."""
    found, states = {}, {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 5 and w[0] == "leak":
            k = int(w[1])
            if k in found:
                raise LeakError(f"held voltage {k} printed twice")
            found[k] = (float(w[2]), float(w[3]), float(w[4]))
        elif len(w) == 9 and w[0] == "state":
            states[int(w[1])] = [float(x) for x in w[2:]]
    out = {}
    for k, v in enumerate(held):
        if k not in found or k not in states:
            raise LeakError(f"no standby result at {v:.3f} V")
        printed, a, b = found[k]
        if abs(printed - v) > 1e-3 or abs(states[k][0] - v) > 1e-3:
            raise LeakError(f"result {k} is for {printed:.4f} V, not {v:.4f} V")
        sbh, pre, pma, pmb, sha, shb = states[k][1:]
        high = [sbh, pma, pmb]
        low = [pre, sha, shb]
        if min(high) < 0.9 * vdd or max(low) > 0.1 * vdd:
            raise LeakError(f"at {v:.3f} V the cell is not in standby "
                            f"(sbh {sbh:.2f}, pre {pre:.2f}, pma {pma:.2f}, pmb {pmb:.2f}, sha {sha:.2f}, shb {shb:.2f})")
        if not all(math.isfinite(x) for x in (a, b)):
            raise LeakError(f"the current at {v:.3f} V is not a number")
        out[v] = (-a, -b)
    return out


def worst_leak(currents, judged):
    """The held voltage of largest |current into vctrl and c1n together|, and that sum (A)."""
    if not judged:
        raise LeakError("no held voltage to judge")
    missing = [v for v in judged if v not in currents]
    if missing:
        raise LeakError(f"no result at {missing}")
    worst = max(judged, key=lambda v: abs(sum(currents[v])))
    return worst, sum(currents[worst])


def standby_leak_pa(ctx, vlo, vmid, vhi, alone=False):
    """The filter's leakage in standby, worst over vlo, vmid and vhi, in pA
    (magnitude), and every point run: {voltage: (into vctrl, into c1n, total)}
    in pA, the window's ends (0.9 and 2.4 V) among them but not judged.

    cp_sampler in standby as the logic leaves it, fed by the bias; the filter's
    nodes are forced and run to DC. Raises LeakError on a missing or garbled
    result and spicerun.SimError on a failed run. alone: the cell without the
    bias, its presets at vlo, vmid and vhi (the drawn cell's own bench)."""
    judged = (vlo, vmid, vhi)
    held = tuple(sorted(set(judged + SHOWN)))
    off = ()
    hot = ctx.temp >= OFF_FROM
    if hot:
        cells = ctx.netlist.read_text() + (benchenv.LEVELS / "cp_sampler.spice").read_text()
        off = decks.bipolar_devices(cells, _standby_deck(held, ctx.vdd))
    presets = judged if alone else None
    path = ctx.deck("standby_leak", _standby_deck(held, ctx.vdd, off, presets),
                     levels=("cp_sampler",))
    currents = parse_standby(ctx.run(path), held, ctx.vdd)
    _, total = worst_leak(currents, judged)
    table = {v: (a * 1e12, b * 1e12, (a + b) * 1e12) for v, (a, b) in currents.items()}
    return abs(total) * 1e12, table


CASES = {   # driven node, then the switches closed with the switch under test closed, and open
    "pa": ("out", dict(pma=1, sha=0, pmb=0, shb=1), dict(pma=0, sha=1, pmb=0, shb=1)),
    "pb": ("out", dict(pmb=1, shb=0, pma=0, sha=1), dict(pmb=0, shb=1, pma=0, sha=1)),
    "sa": ("vctrl", dict(sha=1, pma=0, shb=0, pmb=1), dict(sha=0, pma=1, shb=0, pmb=1)),
    "sb": ("vctrl", dict(shb=1, pmb=0, sha=0, pma=1), dict(shb=0, pmb=1, sha=0, pma=1)),
}


def _caps_deck(vmid):
    """The sampler alone with its controls held (from {vdd} through 1 kOhm, as
    its drivers hold them) and one node driven by an AC source at vmid, the
    others at vmid: admittance with the switch under test closed and open, at
    F_LOW and F_HIGH. Cases: pump side of A, of B (from out); share side of A,
    of B (from vctrl). When a switch is open its capacitor is tied to the
    other side's node, which is at AC ground, and the other capacitor too,
    so that no node floats (at ff, -40 C, an open switch leaves no DC path)."""
    lines = [f"""
.param on_pma=0 on_pmb=0 on_sha=0 on_shb=0 ac_out=0 ac_vctrl=0
vdd vdd 0 {{vdd}}
vout out 0 dc {vmid:.4f} ac {{ac_out}}
vvc vctrl 0 dc {vmid:.4f} ac {{ac_vctrl}}
vc1 c1n 0 {vmid:.4f}
vlo vlo 0 {vmid:.4f}
vmid vmid 0 {vmid:.4f}
vhi vhi 0 {vmid:.4f}
xs vdd 0 out vctrl c1n vlo vmid vhi pma pmab pmb pmbb sha shab shb shbb pre preb plo plob pmid pmidb phi phib sbh sbhb sampler"""]
    for name in ("pma", "pmb", "sha", "shb"):
        lines += [f"b{name} {name}_s 0 v={{vdd*on_{name}}}", f"r{name} {name}_s {name} 1k",
                  f"b{name}b {name}b_s 0 v={{vdd*(1-on_{name})}}", f"r{name}b {name}b_s {name}b 1k"]
    lines += ["rpre pre 0 1k", "vpreb preb_s 0 {vdd}", "rpreb preb_s preb 1k",
              "rplo plo 0 1k", "vplob plob_s 0 {vdd}", "rplob plob_s plob 1k",
              "rpmid pmid 0 1k", "vpmidb pmidb_s 0 {vdd}", "rpmidb pmidb_s pmidb 1k",
              "rphi phi 0 1k", "vphib phib_s 0 {vdd}", "rphib phib_s phib 1k",
              "rsbh sbh 0 1k", "vsbhb sbhb_s 0 {vdd}", "rsbhb sbhb_s sbhb 1k",
              ".control", "set num_threads=1"]
    for case, (node, closed, opened) in CASES.items():
        src = "vout" if node == "out" else "vvc"
        for state, switches in ((1, closed), (0, opened)):
            lines += [f"alterparam on_{n}={v}" for n, v in switches.items()]
            lines += [f"alterparam ac_out={int(node == 'out')}", f"alterparam ac_vctrl={int(node == 'vctrl')}", "reset"]
            for f in (F_LOW, F_HIGH):
                lines += [f"ac lin 1 {f:g} {f:g}",
                          f"let yr = -real(i({src}))", f"let yi = -imag(i({src}))",
                          f'echo "y {case} {state} {f:g} $&yr $&yi"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def series_rc(f_low, y_low, f_high, y_high):
    """Series R and shunt C of a switch into a capacitor, from the admittance
    that the switch adds (closed less open) at a low and a high frequency.
    C from the low one, R = Re(1/Y) at the high one."""
    if not (0 < f_low < f_high):
        raise LeakError("needs two frequencies, low then high")
    if not all(math.isfinite(x) for x in (y_low.real, y_low.imag, y_high.real, y_high.imag)):
        raise LeakError("an admittance is not a number")
    c = y_low.imag / (2 * math.pi * f_low)
    if not c > 0 or y_high == 0:
        raise LeakError(f"no capacitance behind the switch ({c:.3g} F)")
    r = (1 / y_high).real
    if not r > 0:
        raise LeakError(f"the switch shows no resistance ({r:.3g} Ohm)")
    return c, r


def parse_caps(text):
    """{(case, state, frequency): admittance} from the caps run; every case both ways."""
    y = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 6 and w[0] == "y":
            y[(w[1], int(w[2]), float(w[3]))] = complex(float(w[4]), float(w[5]))
    for case in ("pa", "pb", "sa", "sb"):
        for state in (0, 1):
            for f in (F_LOW, F_HIGH):
                if (case, state, f) not in y:
                    raise LeakError(f"no admittance for {case} {'closed' if state else 'open'} at {f:g} Hz")
    return y


def caps_from_admittance(y):
    """(CsA, CsB, Ron_share, Ron_pump): each capacitor from its pump side, each
    resistance the larger of A's and B's."""
    out = {}
    for case in ("pa", "pb", "sa", "sb"):
        added = {f: y[(case, 1, f)] - y[(case, 0, f)] for f in (F_LOW, F_HIGH)}
        out[case] = series_rc(F_LOW, added[F_LOW], F_HIGH, added[F_HIGH])
    return (out["pa"][0], out["pb"][0], max(out["sa"][1], out["sb"][1]),
            max(out["pa"][1], out["pb"][1]))


def sampling_caps(ctx, vmid):
    """CsA, CsB (F) and the share-side and pump-side switch resistance (Ohm) at
    vmid, from the sampler's admittance: each capacitor with its junctions and
    wire as charge sharing sees it. Raises LeakError on a missing or unphysical
    result."""
    path = ctx.deck("sampling_caps", _caps_deck(vmid))
    return caps_from_admittance(parse_caps(ctx.run(path)))
