import math

import numpy as np

import decks
import measure

PERIOD = 10e-9
FIRST = 1e-9                 # refin's first rising edge
WARM = 5                     # aligned cycles before the ladder; the last two are its baseline
AFTER = 5                    # aligned cycles after it, the first of which reads the carry
ERRORS = (0.0, 5e-12, -5e-12, 10e-12, -10e-12, 25e-12, -25e-12, 50e-12, -50e-12,
          100e-12, -100e-12, 250e-12, -250e-12, 500e-12, -500e-12)
# the slope where the loop sits: its lock offset (within about 20 ps) and the
# last tenth of a phase step, which is where bandwidth and phase margin are set
SLOPE_SPAN = 50e-12
ODD_FROM = 25e-12            # below this the two signs are judged in charge, near the run's floor
STEP_V = 0.05                # vctrl's steps that read the sampling capacitors
METER = 1e-12
# A cycle's charge is read from EARLY before its edge pair to as long before
# the next, which holds its pulse, the charge that the pulse couples into vctrl
# and the swap that takes it back, when the swap comes well before the next
# edge pair (2.6 ns after ref falls at tt); what its share passes after the
# reading goes with the carry. Otherwise (4.3 ns at ss on the drawn cell) it
# is read from LATE after the edge pair, and each cycle's reading also holds
# the next pulse's coupled charge, about a sixth of it.
EARLY = -1e-9
LATE = 3e-9
BOUNDARY = LATE
SWAP_MARGIN = 0.5e-9
STEP_AT = 1.5e-9             # vctrl steps this long after an edge pair, with a share well under way
SWAP_AFTER = 5e-9            # no swap comes before ref falls
GUIDE_BEFORE = 0.15e-9
GUIDE_AFTER = 0.6e-9
LOAD_CODE_BITS = 4


class LadderError(RuntimeError):
    """A ladder run that gives no result, or one that cannot be a pump's."""


def error_cycles(errors=ERRORS):
    """The cycle of each ladder error, one after another in order of size, so
    that the small tail a share leaves to the next cycle comes from an error of
    about the same size."""
    return [WARM + k for k in range(len(errors))]


def baseline_cycles():
    return (WARM - 2, WARM - 1)


def step_cycles(errors=ERRORS):
    """vctrl steps up in the first cycle and back down in the eighth, each
    during a share: one on either path. Each step's same part of the cycle two
    cycles before serves as its baseline, by then within a few tenths of a
    percent of aligned."""
    first = WARM + len(errors) + AFTER
    return first, first + 7


def cycles(errors=ERRORS):
    return step_cycles(errors)[1] + 3


def boundary(cycle, offset=BOUNDARY):
    return FIRST + cycle * PERIOD + offset


def swap_time(run):
    """When the swap comes in the last aligned cycle before the ladder (s from
    its edge pair): the fastest move of the meter after ref falls."""
    k = baseline_cycles()[-1]
    start = FIRST + k * PERIOD
    t = run["time"]
    inside = (t >= start + SWAP_AFTER) & (t <= start + PERIOD + SWAP_AFTER)
    if np.count_nonzero(inside) < 3:
        raise LadderError("the run has no samples in its last aligned cycle")
    rate = np.abs(np.diff(run["mq"][inside]) / np.diff(t[inside]))
    return float(t[inside][np.argmax(rate)] - start)


def reading(run):
    """The offset of each cycle's reading from its edge pair (s)."""
    return EARLY if swap_time(run) + SWAP_MARGIN <= PERIOD + EARLY else LATE


def fdiv_starts(errors=ERRORS):
    late = dict(zip(error_cycles(errors), errors))
    return [FIRST + k * PERIOD + late.get(k, 0.0) for k in range(cycles(errors))]


def pwl_clock(starts):
    points = ["0 0"]
    for t in starts:
        points.append(f"{t:.5e} 0 {t + 100e-12:.5e} {{vddl}} {t + 5e-9:.5e} {{vddl}} {t + 5.1e-9:.5e} 0")
    return "pwl(" + " ".join(points) + ")"


def vctrl_source(v_lock, errors=ERRORS):
    up, down = step_cycles(errors)
    points = [f"0 {v_lock:.5f}"]
    for cycle, level in ((up, v_lock + STEP_V), (down, v_lock)):
        t = FIRST + cycle * PERIOD + STEP_AT
        points.append(f"{t:.5e} {points[-1].split()[-1]} {t + 50e-12:.5e} {level:.5f}")
    return "pwl(" + " ".join(points) + ")"


class Stepping:
    """The run's time steps: a time point every guide_step through each edge
    pair and its pulses, at most quiet_step elsewhere, and reltol."""

    def __init__(self, guide_step=4e-12, quiet_step=25e-12, reltol=1e-4):
        self.guide_step, self.quiet_step, self.reltol = guide_step, quiet_step, reltol

    def finer(self):
        return Stepping(self.guide_step / 2.5, self.quiet_step / 4, self.reltol / 10)

    def __str__(self):
        return (f"a point every {self.guide_step * 1e12:g} ps through the pulses, at most {self.quiet_step * 1e12:g} ps "
                f"elsewhere, reltol {self.reltol:g}")


STEPPING = Stepping()


def guide(stepping=STEPPING, errors=ERRORS):
    """A PWL source on a lone resistor whose corners, every GUIDE_STEP around
    each edge pair and the pulses that follow it, are time points the run must
    take; between the pulses the step may grow to the quiet step. Both runs of
    a ladder take the same corners. A decaying sine left millivolts of 40 GHz
    into the quiet part at reltol 1e-4 and held every step near a picosecond."""
    late = dict(zip(error_cycles(errors), errors))
    points, level = ["0 0"], 0
    for k in range(cycles(errors)):
        e = late.get(k, 0.0)
        start = FIRST + k * PERIOD + min(e, 0.0) - GUIDE_BEFORE
        stop = FIRST + k * PERIOD + max(e, 0.0) + GUIDE_AFTER
        for t in np.arange(start, stop, stepping.guide_step):
            level = 1 - level
            points.append(f"{t:.5e} {level * 1e-3:g}")
    return f"vguide guide 0 pwl({' '.join(points)})\nrguide guide 0 1k"


def deck(v_lock, code, vddl, nodeset=None, errors=ERRORS, stepping=STEPPING):
    """pfd and cp_sampler in the loop's own arrangement, fed by the bias, with
    vctrl held at v_lock through a meter (lpf and v2i on the held node). Each
    path's share then ends at v_lock, so a pair of cycles holds all of its
    error's charge. Without nodeset: the operating point alone, written to
    nodeset.txt."""
    tstop = cycles(errors) * PERIOD + FIRST
    if nodeset is None:
        shunt, control = "1e9", ".control\nset num_threads=1\nop\nwrnodev nodeset.txt\n.endc"
    else:
        shunt, control = "1e12", f""".include {nodeset}
.control
set num_threads=1
tran {stepping.quiet_step:.4g} {tstop:.5e} 0 {stepping.quiet_step:.4g}
wrdata ladder.txt v(mq) v(xcps.xsamp.csa) v(xcps.xsamp.csb)
.endc"""
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xd3 ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd4 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd5 ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd6 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xd7 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vrefin refin_s 0 {pwl_clock(fdiv_starts(tuple(0.0 for _ in errors)))}
rrefin refin_s refin 50
vfdiv fdiv_s 0 {pwl_clock(fdiv_starts(errors))}
rfdiv fdiv_s fdiv 50
rrst rst 0 1k
xpfd vddl 0 refin fdiv rst ref up dn late pfd
clate late 0 5f
cref ref 0 20f
{decks.bits("t", code, LOAD_CODE_BITS)}
vm1 m1_s 0 {{vddl}}
rm1 m1_s m1 1k
rm0 m0 0 1k
vps0 ps0_s 0 {{vddl}}
rps0 ps0_s ps0 1k
rps1 ps1 0 1k
xcps vdd vddl 0 ib_cp up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n cp_sampler
* the held filter: the charge out of both ports is copied onto the meter
vhold held 0 {vctrl_source(v_lock, errors)}
vqv vctrl held 0
vqc c1n c1nh 0
xlpf held c1nh 0 lpf
fqv 0 mq vqv 1
fqc 0 mq vqc 1
cmq mq 0 {METER:.4g}
rmq mq 0 1e12
xv2i vdd 0 held vmid ib_v2i ita itb v2i
xta ita ita 0 0 sg13_hv_nmos w=8u l=1u ng=1 m=1
xtb itb itb 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
{guide(stepping, errors)}
.ic v(xcps.out)={v_lock:.4f} v(xcps.xsamp.csa)={v_lock:.4f} v(xcps.xsamp.csb)={v_lock:.4f} v(mq)=0
.ic v(up)=0 v(dn)=0
.options method=trap rshunt={shunt} reltol={stepping.reltol:g} abstol=1e-13 vntol=1e-7
.save v(mq) v(xcps.xsamp.csa) v(xcps.xsamp.csb)
{control}
"""


def read_run(path, errors=ERRORS):
    cols = measure.read_columns(path, ["mq", "csa", "csb"])
    t = cols["time"]
    if not (np.all(np.isfinite(cols["mq"])) and np.all(np.diff(t) > 0)):
        raise LadderError(f"{path}: the run's output is garbled")
    if t[-1] < boundary(cycles(errors) - 1):
        raise LadderError(f"{path}: the run ends at {t[-1] * 1e9:.1f} ns, before its last reading")
    return cols


def charge_at(cols, t):
    return float(np.interp(t, cols["time"], cols["mq"])) * METER


def window(run, a, b):
    return charge_at(run, b) - charge_at(run, a)


def baselines(run, offset=BOUNDARY):
    """The aligned charge of one cycle (C) on the path that pumps in even
    cycles and on the one that pumps in odd cycles, from the two cycles before
    the ladder. The two differ by their paths' unequal kicks, which cancel
    over two cycles."""
    return {k % 2: window(run, boundary(k, offset), boundary(k + 1, offset)) for k in baseline_cycles()}


def beside(run, k, offset=BOUNDARY):
    """Cycle k's charge less the aligned charge of its path (C)."""
    return window(run, boundary(k, offset), boundary(k + 1, offset)) - baselines(run, offset)[k % 2]


def carry(run, errors=ERRORS, offset=BOUNDARY):
    """The share of the charge on the pump's side that its output node keeps
    and hands to the other path at the swap: the aligned cycle after the
    ladder's last error passes this share of what that error's cycle passed."""
    last = error_cycles(errors)[-1]
    r = beside(run, last + 1, offset) / beside(run, last, offset)
    if not 0 <= r < 0.5:
        raise LadderError(f"the cycle after the last error passes {r:.3g} of its charge")
    return r


def ladder_charges(run, r, errors=ERRORS, offset=BOUNDARY):
    """(error, net charge, charge less the aligned one) for every error, in
    the order of errors. Each cycle is read from just before its edge pair to
    just before the next. Cycle k's path shares all that it holds but the share
    r left on the pump's output node, which the next path takes over, so
    W_k = (1 - r) (Q_k + r W_(k-1) / (1 - r)), and Q_k = (W_k - r W_(k-1)) / (1 - r)."""
    base = baselines(run, offset)
    rows = []
    before = 0.0
    for k, e in zip(error_cycles(errors), errors):
        w = beside(run, k, offset)
        step = (w - r * before) / (1 - r)
        rows.append((e, base[k % 2] + step, step))
        before = w
    return rows


def ladder_figures(rows, span=SLOPE_SPAN):
    """Slope (A: net charge per second of fdiv's lateness) of the least-squares
    line through the rows within span, the aligned point's step (C), the
    largest odd-part mismatch |q(e) + q(-e)| as a share of the slope's charge
    at e for e from ODD_FROM, the largest one in charge (C) below that, and
    the chord's slope at every error (A), from the rows (error, step charge)
    whose steps are read from the aligned baseline."""
    errors = np.array([r[0] for r in rows], dtype=float)
    steps = np.array([r[1] for r in rows], dtype=float)
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(steps))):
        raise LadderError("a ladder charge or error is not a number")
    if np.count_nonzero(errors == 0) != 1:
        raise LadderError("the ladder needs exactly one aligned point")
    inner = np.abs(errors) <= span + 1e-15
    if np.count_nonzero(inner & (errors > 0)) < 1 or np.count_nonzero(inner & (errors < 0)) < 1:
        raise LadderError("the slope needs errors of both signs within its span")
    slope, _ = np.polyfit(errors[inner], steps[inner], 1)
    if not slope > 0:
        raise LadderError(f"the charge falls as fdiv comes later (slope {slope:.3g} A)")
    zero = float(steps[errors == 0][0])
    chords = {float(e): float(q / e) for e, q in zip(errors, steps) if e != 0}
    odd, floor = 0.0, abs(zero)
    for e, q in zip(errors, steps):
        mirror = np.nonzero(np.isclose(errors, -e, rtol=0, atol=1e-15))[0]
        if e <= 0 or not mirror.size:
            continue
        # an odd response: q(e) = -q(-e)
        both = abs(q + steps[mirror[0]])
        if e >= ODD_FROM - 1e-15:
            odd = max(odd, both / (slope * e))
        else:
            floor = max(floor, both)
    return float(slope), zero, float(odd), float(floor), chords


def beside_earlier(run, a, b, cycles_before=2):
    """The charge over a to b less the same span some cycles before (C)."""
    shift = cycles_before * PERIOD
    return window(run, a, b) - window(run, a - shift, b - shift)


def sampling_steps(run, r, errors=ERRORS):
    """The held filter's charge for vctrl's two steps: each path's sampling
    capacitor (F) as it shares, the cell's own capacitance on vctrl (F), the
    pump's output node (F, from the charge it hands over a cycle after the
    step, with carry r) and the share switch's resistance (Ohm) from the
    share's time constant. Each step lands in one path's share (its capacitor
    and the cell's own wire take it before ref falls), and the other path
    takes it at the swap that follows."""
    up, down = step_cycles(errors)

    def spans(cycle):
        start = FIRST + cycle * PERIOD
        return (start + STEP_AT - 0.3e-9, start + SWAP_AFTER), (start + SWAP_AFTER, boundary(cycle + 1))

    (a0, a1), (b0, b1) = spans(up)
    first_with_wire = -beside_earlier(run, a0, a1) / STEP_V
    second = -beside_earlier(run, b0, b1) / STEP_V
    (c0, c1), (d0, d1) = spans(down)
    second_with_wire = beside_earlier(run, c0, c1) / STEP_V
    first = beside_earlier(run, d0, d1) / STEP_V
    wire = ((first_with_wire - first) + (second_with_wire - second)) / 2
    # two cycles before, the span would hold the step itself
    output = -beside_earlier(run, boundary(up + 1), boundary(up + 2), 4) / ((1 - r) * STEP_V)
    if not (first > 0 and second > 0):
        raise LadderError(f"vctrl's steps drew {first:.3g} and {second:.3g} F: no sampling capacitor shares")
    # the path that took the step first has moved by it before ref falls
    t = a1
    moved = abs(np.interp(t, run["time"], run["csa"]) - np.interp(t - 2 * PERIOD, run["time"], run["csa"]))
    caps = dict(csa=first, csb=second) if moved > STEP_V / 2 else dict(csa=second, csb=first)
    taus = [share_time_constant(run, b0, b1, -1), share_time_constant(run, d0, d1, 1)]
    ron = max(taus[0] / second, taus[1] / first)
    return caps["csa"], caps["csb"], wire, output, ron


def share_time_constant(run, a, b, sign):
    """The time constant (s) of the share that takes vctrl's step between a
    and b, from the times its charge passes 40 % and 80 % of its total (an
    exponential gives ln 3 between them). The same span two cycles before,
    with no step, is taken off, so that the switches' own kicks do not count."""
    t = run["time"]
    inside = (t >= a) & (t <= b)
    ts = t[inside]
    shifted = np.interp(ts - 2 * PERIOD, t, run["mq"]) - np.interp(a - 2 * PERIOD, t, run["mq"])
    q = sign * ((run["mq"][inside] - np.interp(a, t, run["mq"])) - shifted) * METER
    if not q.size:
        raise LadderError(f"no samples between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
    total = q[-1]
    if not total > 0:
        raise LadderError(f"vctrl's step drew no charge between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
    times = []
    for share in (0.4, 0.8):
        past = np.nonzero(q >= share * total)[0]
        if not past.size or past[0] == 0:
            raise LadderError(f"the share's charge does not cross {share:.0%} after {a * 1e9:.2f} ns")
        k = past[0]
        times.append(ts[k - 1] + (share * total - q[k - 1]) * (ts[k] - ts[k - 1]) / (q[k] - q[k - 1]))
    return (times[1] - times[0]) / math.log(3)


SHAPE_EDGES = (50e-12, 100e-12, 250e-12, 500e-12)


def pump_shape(rows, slope, dc):
    """The pump's current from 50, 100, 250 and 500 ps into a lone switch's
    pulse as a share of the slope: each span's charge over its length, the
    mean of late and early, and the DC current dc (A) past the last."""
    step = {float(e): q for e, _, q in rows}
    shares = []
    for low, high in zip(SHAPE_EDGES, SHAPE_EDGES[1:]):
        spans = []
        for sign in (1, -1):
            a, b = step.get(sign * low), step.get(sign * high)
            if a is None or b is None:
                raise LadderError(f"the shape needs the ladder at {low * 1e12:.0f} and {high * 1e12:.0f} ps either way")
            spans.append(sign * (b - a) / (high - low))
        shares.append(float(np.mean(spans)) / slope)
    shares.append(dc / slope)
    if not all(0 < x < 2 for x in shares):
        raise LadderError("the pump's shape is out of reach: " + ", ".join(f"{x:.3g}" for x in shares))
    return shares


def measure_ladder(ctx, v_lock, code, tag="ladder", stepping=STEPPING, errors=ERRORS):
    """The ladder on ctx's cells at v_lock and code: a dict of rows (error,
    charge, step charge), slope (A), zero (C), odd, chords, carry, csa, csb,
    wire, output (F), ron (Ohm) and aligned (the baseline cycles' charges, C)."""
    op = ctx.deck(f"{tag}_op", deck(v_lock, code, ctx.vddl, errors=errors), levels=("cp_sampler",))
    ctx.run(op)
    nodeset = nodeset_lines(op.parent)
    # Sparse, not KLU: with KLU the schematic cell's transient found no operating point at tt (the bias's HBT)
    path = ctx.deck(tag, deck(v_lock, code, ctx.vddl, nodeset, errors, stepping), levels=("cp_sampler",))
    ctx.run(path)
    run = read_run(path.parent / "ladder.txt", errors)
    return figures(run, errors)


def figures(run, errors=ERRORS):
    offset = reading(run)
    try:
        r = carry(run, errors, offset)
    except LadderError:
        # a share still under way at the next reading's start leaves the
        # early reading's cycles unequal; the late reading holds it whole
        if offset == LATE:
            raise
        offset = LATE
        r = carry(run, errors, offset)
    csa, csb, wire, output, ron = sampling_steps(run, r, errors)
    rows = ladder_charges(run, r, errors, offset)
    slope, q0, odd, floor, chords = ladder_figures([(e, d) for e, _, d in rows])
    base = baselines(run, offset)
    return dict(rows=rows, slope=slope, zero=q0, odd=odd, floor=floor, chords=chords, carry=r, csa=csa, csb=csb, wire=wire,
                output=output, ron=ron, aligned=[base[0], base[1]], swap=swap_time(run), reading=offset)


def nodeset_lines(folder):
    try:
        text = (folder / "nodeset.txt").read_text()
    except OSError as exc:
        raise LadderError(f"{folder}: no node voltages written: {exc}") from exc
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise LadderError(f"{folder}: the operating point wrote no node voltages")
    out = folder / "nodeset.spice"
    out.write_text("\n".join(lines) + "\n")
    return out
