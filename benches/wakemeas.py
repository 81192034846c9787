import re

import numpy as np

import decks
import measure


STANDBY_S = 20e-9          # sb falls here, after the standby operating point
WAKE_S = 2.2e-6            # run after sb falls; the gate filters' time constants are near 70 ns
FINAL_S = 100e-9           # the settled currents: the mean over the run's last FINAL_S
STEP_S = 2e-9              # largest time step of the wake run

SPAN_S = 15e-9             # each sensitivity point runs whole for this long
READ_FROM_S = 8e-9         # and is read from here on, after the kick has settled
PROBE_A = 5e-6             # current drawn from ita for the first sensitivity point
PROBE_B = 2e-6             # and from itb for the second

# the nodes that feed the tails through a filter or a mirror gate, in the wake deck's names
FILTERED = ("xv2i.ibf", "xv2i.pf0", "xbias.vpcd", "xbias.vgv")
# the mirror gate of the bias's outputs that wake with sb (the dividers' and buffers')
SHARED = "xbias.vgs"
# the bank's plates on one node, bit 0 to 4: an off bit's plate floats but for its bleeder
PLATES = tuple(f"xr.bk1p{k}" for k in range(5))


class WakeError(RuntimeError):
    """A wake or sensitivity run that can't answer."""


def _subckt(netlist_text, name):
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s(.*?)^\.ends", netlist_text)
    if not body:
        raise WakeError(f"no subcircuit {name} in the netlist")
    lines = re.sub(r"\n\+", " ", body.group(1)).splitlines()
    return lines[0].split(), [line.split() for line in lines[1:] if line.strip() and not line.startswith("*")]


def tail_devices(devices):
    """Names of the ring's tail devices on ita and on itb: gates on a tuning
    input, drains elsewhere (the diodes are left out)."""
    tails = {"ita": [], "itb": []}
    for w in devices:
        if len(w) >= 5 and w[0].lower().startswith("x") and w[2] in tails and w[1] != w[2]:
            tails[w[2]].append(w[0])
    if not tails["ita"] or not tails["itb"]:
        raise WakeError("the ring has no tail devices on ita and itb")
    return tails


def metered_ring(netlist_text, still):
    """The ring's subcircuit as ring_still (still=True) or ring_metered, with an
    ammeter vm_<device> in every tail's drain. Returns the text and the
    ammeters on ita and on itb.

    The still ring has the bases of its first stage joined to the mean of its
    outputs, so it has no differential loop and sits at its balanced point,
    which lets the wake run take nanosecond steps; the metered ring oscillates
    with its loads for the sensitivities."""
    ports, devices = _subckt(netlist_text, "ring")
    tails = tail_devices(devices)
    name = "ring_still" if still else "ring_metered"
    lines = [" ".join([".subckt", name] + ports)]
    meters = {"ita": [], "itb": []}
    joined = []
    for w in devices:
        w = list(w)
        for gate, names in tails.items():
            if w[0] in names:
                meter = "vm_" + w[0].lower()
                lines.append(f"{meter} {w[1]} {w[1]}_m 0")
                w[1] = w[1] + "_m"
                meters[gate].append(meter)
        if still and len(w) >= 6 and w[5].lower() == "npn13g2" and w[2] in ("op", "on") and w[1] not in ("op", "on"):
            w[2] = "still_in"
            joined.append(w[0])
        lines.append(" ".join(w))
    if still:
        if len(joined) != 2:
            raise WakeError(f"the ring's first stage was not found ({len(joined)} devices driven by op and on)")
        lines += ["rstill_p op still_in 10k", "rstill_n on still_in 10k"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", meters


def _sum(meters, instance):
    return " + ".join(f"i(v.{instance}.{m})" for m in meters)


def wake_deck(ring_text, meters, band, vctrl, off=()):
    """Bias, v2i and the still ring in standby at their DC point, then sb falls
    at STANDBY_S. Writes wake.txt: the tail currents on ita and itb, the
    filtered nodes, and each supply's current (bias, v2i, ring, vddl)."""
    t_end = STANDBY_S + WAKE_S
    columns = ["ia", "ib", "v(ita)", "v(itb)"] + [f"v({n})" for n in FILTERED] + \
              [f"v({SHARED})", "i(vddb)", "i(vddv)", "i(vddr)", "i(vddl)"] + [f"v({n})" for n in PLATES]
    offs = "".join(f"alter @{name}[off]=1\n" for name in off)
    return f"""
{ring_text}
vddb vddb 0 {{vdd}}
vddv vddv 0 {{vdd}}
vddr vddr 0 {{vdd}}
vddl vddl 0 {{vddl}}
* sb from the logic through 1 kOhm, 100 ps edge
vsb sb_s 0 pwl(0 {{vddl}} {STANDBY_S:.4g} {{vddl}} {STANDBY_S + 100e-12:.4g} 0)
rsb sb_s sb 1k
xbias vddb vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
* bias outputs that this deck doesn't take end in a diode like their receivers'
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xddv ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdbf ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdc1 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdc2 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
* the held control voltage through 1 kOhm, as from the filter
vctl vcs 0 {vctrl:.5f}
rctl vcs vctrl 1k
{decks.bits("b", band, 5)}
xv2i vddv 0 vctrl vmid ib_v2i ita itb v2i
xr vddr vddl 0 ita itb b0 b1 b2 b3 b4 sb op on ring_still
cop op 0 100f
con on 0 100f
.options method=gear reltol=1e-5
.control
set num_threads=1
{offs}tran 0.1n {t_end:.5g} 0 {STEP_S:.3g}
let ia = {_sum(meters["ita"], "xr")}
let ib = {_sum(meters["itb"], "xr")}
wrdata wake.txt {" ".join(columns)}
echo "wake done"
.endc
"""


WAKE_NAMES = ["ia", "ib", "vita", "vitb"] + [n.replace(".", "_") for n in FILTERED] + \
             ["shared", "idd_bias", "idd_v2i", "idd_ring", "iddl"] + [n.replace(".", "_") for n in PLATES]


def read_wake(path):
    """The wake run's columns, time counted from sb's fall."""
    cols = measure.read_columns(path, WAKE_NAMES)
    cols["time"] = cols["time"] - STANDBY_S
    return cols


def wake_currents(cols):
    """Standby, final and per-time tail currents: dict with t (s after sb
    falls), ia, ib (A) and their settled values ia_final, ib_final."""
    t = np.asarray(cols["time"], dtype=float)
    ia, ib = np.asarray(cols["ia"], dtype=float), np.asarray(cols["ib"], dtype=float)
    if t.ndim != 1 or t.size < 10 or ia.shape != t.shape or ib.shape != t.shape:
        raise WakeError("the wake run's columns are short or unequal")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(ia)) and np.all(np.isfinite(ib))) or np.any(np.diff(t) < 0):
        raise WakeError("the wake run holds a value that is not a number, or its time runs backwards")
    if t[0] > -5e-9 or t[-1] < 2 * FINAL_S:
        raise WakeError("the wake run must start 5 ns before sb falls and run on past it")
    last = t >= t[-1] - FINAL_S
    before = (t >= t[-1] - 2 * FINAL_S) & ~last
    ia_final, ib_final = float(np.mean(ia[last])), float(np.mean(ib[last]))
    if ia_final <= 0 or ib_final <= 0:
        raise WakeError("the tails carry no current at the end of the wake run")
    for name, x, final in (("ita", ia, ia_final), ("itb", ib, ib_final)):
        drift = abs(float(np.mean(x[before])) - final) / final
        if drift > 1e-5:
            raise WakeError(f"the tails on {name} still move at the end of the wake run ({drift * 1e6:.1f} ppm)")
    return dict(t=t, ia=ia, ib=ib, ia_final=ia_final, ib_final=ib_final)


def error_ppm(currents, sens_a, sens_b, f0):
    """The ring's frequency error (ppm) along the wake: its sensitivities
    (Hz/A of each tail's current) times the currents' distance from their
    settled values, over the frequency f0."""
    if not f0 > 0:
        raise WakeError("the ring's frequency must be positive")
    da = currents["ia"] - currents["ia_final"]
    db = currents["ib"] - currents["ib_final"]
    return 1e6 * (sens_a * da + sens_b * db) / f0


def at_time(t, values, when):
    """values interpolated at time when, which must lie inside t."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise WakeError(f"{when * 1e9:.1f} ns lies outside the run")
    return float(np.interp(when, t, values))


def start_time(currents, share=0.5):
    """Time after sb falls from which both tails stay above share of their
    settled currents: the model's start of the ring."""
    t = currents["t"]
    low = (currents["ia"] < share * currents["ia_final"]) | (currents["ib"] < share * currents["ib_final"])
    after = t >= 0
    low_after = np.nonzero(low & after)[0]
    if low_after.size == 0:
        return 0.0
    k = low_after[-1] + 1
    if k >= t.size:
        raise WakeError("the tails never reach their settled currents")
    return float(t[k])


def settled_time(t, ppm, limit):
    """Time after sb falls from which the error stays within limit (ppm)."""
    t = np.asarray(t, dtype=float)
    ppm = np.asarray(ppm, dtype=float)
    if t.shape != ppm.shape or t.size < 2 or not np.all(np.isfinite(ppm)):
        raise WakeError("no wake errors to judge")
    outside = np.nonzero((np.abs(ppm) > limit) & (t >= 0))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1] + 1
    if k >= t.size:
        raise WakeError(f"the error never stays within {limit:g} ppm")
    return float(t[k])


def node_steps(cols, release_s):
    """Each filtered node's move (V) from its standby value (the mean over
    the 5 ns before sb falls) to its value at the release."""
    t = np.asarray(cols["time"], dtype=float)
    before = (t >= -5e-9) & (t < 0)
    if not before.any():
        raise WakeError("no standby samples before sb falls")
    out = {}
    for node in FILTERED:
        v = np.asarray(cols[node.replace(".", "_")], dtype=float)
        out[node] = at_time(t, v, release_s) - float(np.mean(v[before]))
    return out


def plate_moves(cols, band, release_s):
    """Each off bit's plate (the bit set in band) from its standby value to
    the release (V), by bit."""
    t = np.asarray(cols["time"], dtype=float)
    before = (t >= -5e-9) & (t < 0)
    if not before.any():
        raise WakeError("no standby samples before sb falls")
    out = {}
    for k, node in enumerate(PLATES):
        if (band >> k) & 1:
            v = np.asarray(cols[node.replace(".", "_")], dtype=float)
            out[k] = at_time(t, v, release_s) - float(np.mean(v[before]))
    return out


def worst_step(steps):
    """The filtered node that moved most, and its move (V), by magnitude."""
    if not steps:
        raise WakeError("no filtered node was read")
    node = max(steps, key=lambda n: abs(steps[n]))
    if not np.isfinite(steps[node]):
        raise WakeError(f"{node}'s move is not a number")
    return node, steps[node]


def shared_gate_move(cols, release_s):
    """The switched outputs' mirror gate at the release, less its settled
    value (the mean over the run's last FINAL_S), in V."""
    t = np.asarray(cols["time"], dtype=float)
    v = np.asarray(cols["shared"], dtype=float)
    last = t >= t[-1] - FINAL_S
    return at_time(t, v, release_s) - float(np.mean(v[last]))


def standby_power(cols, vdd, vddl):
    """Power (W) drawn in standby by the bias, v2i and the stopped ring, from
    the supplies' mean currents over the 5 ns before sb falls."""
    t = np.asarray(cols["time"], dtype=float)
    before = (t >= -5e-9) & (t < 0)
    if not before.any():
        raise WakeError("no standby samples before sb falls")
    # ngspice's current through a supply flows into its + node, so a load draws a negative one
    parts = {name: -float(np.mean(cols[name][before])) for name in ("idd_bias", "idd_v2i", "idd_ring", "iddl")}
    if any(value < -1e-9 for value in parts.values()):
        raise WakeError("a supply gives current back in standby")
    return vdd * (parts["idd_bias"] + parts["idd_v2i"] + parts["idd_ring"]) + vddl * parts["iddl"], parts


def sensitivity_deck(oscillator_body, ring_text, meters, probe):
    """The oscillator deck of one band and one control voltage with the metered
    ring in place of the ring, probe (A) drawn from ita or itb, and the tail
    currents written beside the ring's output."""
    line = "xring vdd vddl 0 ita itb b0 b1 b2 b3 b4 sb op on ring"
    if oscillator_body.count(line) != 1 or oscillator_body.count("wrdata osc_0.txt v(op)-v(on) v(clkcmos)") != 1:
        raise WakeError("the oscillator deck has not the expected ring or output line")
    node, value = probe
    body = oscillator_body.replace(line, ring_text + line.replace(" ring", " ring_metered") +
                                   f"\n* sensitivity probe\niprobe {node} 0 {value:.4g}")
    currents = f"let ia = {_sum(meters['ita'], 'xring')}\nlet ib = {_sum(meters['itb'], 'xring')}\n"
    return body.replace("wrdata osc_0.txt v(op)-v(on) v(clkcmos)",
                        currents + "wrdata osc_0.txt v(op)-v(on) v(clkcmos) ia ib")


def read_point(path):
    """Frequency (Hz) and the mean tail currents (A) over whole periods from
    READ_FROM_S to the end of one sensitivity point."""
    cols = measure.read_columns(path, ["vd", "clkcmos", "ia", "ib"])
    t = cols["time"]
    rising = measure.edges(t, cols["vd"], 0.0, rising=True)
    rising = rising[rising >= READ_FROM_S]
    if rising.size < 6:
        raise WakeError(f"{path}: {rising.size} periods read; the ring did not oscillate long enough")
    first, last = rising[0], rising[-1]
    inside = (t >= first) & (t <= last)
    if inside.sum() < 20:
        raise WakeError(f"{path}: too few samples inside the read periods")
    means = [float(np.trapezoid(cols[n][inside], t[inside]) / (t[inside][-1] - t[inside][0])) for n in ("ia", "ib")]
    return measure.frequency(rising), means[0], means[1]


def sensitivities(base, probe_a, probe_b):
    """df/dIa and df/dIb (Hz/A) from three points (f, ia, ib): unprobed, and
    with current drawn from ita and from itb."""
    f0, a0, b0 = base
    rows, rhs = [], []
    for f, a, b in (probe_a, probe_b):
        rows.append([a - a0, b - b0])
        rhs.append(f - f0)
    matrix = np.array(rows)
    if not np.all(np.isfinite(matrix)) or abs(np.linalg.det(matrix)) < 1e-6 * np.max(np.abs(matrix)) ** 2:
        raise WakeError("the probes did not move the two tails apart")
    sa, sb = np.linalg.solve(matrix, np.array(rhs))
    return float(sa), float(sb)


def rtl_wake_wait(text):
    """WAKE_WAIT, the reference cycles from sb's fall to the release, from the
    logic's top (rtl/euclase_logic.sv)."""
    found = re.findall(r"parameter\s+int\s+WAKE_WAIT\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise WakeError(f"WAKE_WAIT found {len(found)} times in the logic's top")
    return int(found[0])
