import concurrent.futures
import math
import re
import subprocess
import sys

import numpy as np

import benchenv
import decks
import measure
import oscbench
import tuning
import pll
import leakmeas
import modelrun
import spicerun

sys.path.insert(0, str(benchenv.ROOT / "model"))
import loop as loopmodel  # noqa: E402

N_LOOP = 32                    # 3.2 GHz: the specification's spur and power point
F_REF = 100e6
T_REF = 1 / F_REF
E_START = 4 / N_LOOP * T_REF   # the feedback's first edge comes one cml_div4 period late
STEP = 500e-12                 # then steps this much later
STEP_AT = 3e-9                 # after a reference edge, clear of both of its edges
SETTLED = 0.05                 # a response has settled within this share of the step
MARGIN = 1.2                   # run length over the equations' settling time
LAST = 30                      # cycles judged for lock
T_RELEASE = 3e-9               # the divider's release in the transistor runs, once the ring,
                               # kicked at 10 ps, has built up its swing
ACQUIRE_CAP = 400              # cycles within which the logic must declare lock
HANDOVER_SHARES = 4            # swaps of the sampling capacitors read after the handover
# Largest step of the ten cycles. At 10 ps the ring runs about 0.2 % slower than at 6 ps,
# so the phase error falls more slowly, but the count, the sign and the power came out
# the same at tt, ss and ff for a third less CPU.
TENC_STEP = 10e-12
LATE_START = 0.5e-9            # the ten cycles' feedback error at their first compared edge


def ring_inputs(netlist_text):
    """The ring's tuning-input devices (the diodes on ita and itb), copied from
    the ring's own netlist, so that v2i sees the load it sees in the ring."""
    body = re.search(r"(?ims)^\.subckt\s+ring\s(.*?)^\.ends", netlist_text)
    if not body:
        raise pll.BenchError("no subcircuit ring in the netlist")
    text = re.sub(r"\n\+", " ", body.group(1))
    lines = [line.split() for line in text.splitlines()]
    devices = [w for w in lines if len(w) >= 6 and w[0].lower().startswith("x")]
    diodes = [w for w in devices if w[1] == w[2] and w[1] in ("ita", "itb")]
    if sorted(w[1] for w in diodes) != ["ita", "itb"]:
        raise pll.BenchError("the ring's tuning diodes on ita and itb were not found")
    # the diodes' sources go through the replicas of the tail switches
    sources = {w[3] for w in diodes} - {"vss"}
    found = diodes + [w for w in devices if w[1] in sources and w not in diodes]
    if {w[1] for w in found} - {"ita", "itb"} != sources:
        raise pll.BenchError("a tuning diode's source device was not found")
    nodes = {"vss": "0", **{n: n + "_in" for n in sources}}
    return "\n".join(" ".join(["x" + w[0][1:] + "_in"] + [nodes.get(n, n) for n in w[1:]]) for w in found)


def fit_tuning(vas, vbs, fs):
    """f (GHz) as a cubic in d = v(ita) - v(itb); returns coefficients and d's range."""
    d = np.asarray(vas) - np.asarray(vbs)
    order = np.argsort(d)
    d, f = d[order], np.asarray(fs)[order] / 1e9
    coef = np.polyfit(d, f, min(3, d.size - 1))
    resid = np.max(np.abs(np.polyval(coef, d) - f) / f)
    return coef, d[0], d[-1], resid


def settle_cycles(lp, state, tolerance):
    """Reference cycles until the loop's phase error, started from state
    ([v2, vs, v1, e, vp] of model/loop.py), stays within tolerance (s), by the
    loop's equations."""
    a, b = lp.matrices()
    x = np.asarray(state, dtype=float).reshape(5, 1)
    errors = []
    for _ in range(2000):
        errors.append(x[3, 0])
        x = a @ x + b * (lp.icp * x[3, 0])
    late = np.nonzero(np.abs(errors) > tolerance)[0]
    if late.size and late[-1] == len(errors) - 1:
        raise pll.BenchError("the loop's equations did not settle within 2000 cycles")
    return int(late[-1]) + 1 if late.size else 0


def run_lengths(lp, v_offset):
    """Cycles of ping-pong before the phase step and after it: each until the
    equations' error stays within SETTLED of the step, with MARGIN, and at
    least LAST + 10. The first starts from E_START with vctrl and C1 v_offset
    from the lock voltage."""
    tolerance = SETTLED * STEP
    before = settle_cycles(lp, [v_offset, v_offset, v_offset, E_START, v_offset], tolerance)
    after = settle_cycles(lp, [0, 0, 0, STEP, 0], tolerance)
    return tuple(max(LAST + 10, math.ceil(MARGIN * n)) for n in (before, after))


# The logic in the settling run: bridges of 10 ps, so that its clock and outputs
# keep the reference's timing, and each output through 1 kOhm with 100 ps edges.
LOGIC = """* the logic, through d_cosim and Icarus
abridge [ref fdiv late] [dref dfdiv dlate] to_digital
.model to_digital adc_bridge in_low={{vddl/2}} in_high={{vddl/2}} rise_delay=10p fall_delay=10p
alogic [dref dfdiv dlate] [dm1 dm0 dps1 dps0 drst dhold dsb dlock dcal_done dcal_fail dlol
+ ds2 ds1 ds0 dt3 dt2 dt1 dt0 db4 db3 db2 db1 db0] euclase
.model euclase d_cosim simulation="ivlng" sim_args=["euclase_cosim.vvp" "+band={band}" "+trim={code}" "+m={m}"] delay=10p
* the phase-domain divider runs while div_hold is low
ainv dhold drun inverter
.model inverter d_inverter rise_delay=10p fall_delay=10p
adac [dm1 dm0 dps1 dps0 drst dsb dt3 dt2 dt1 dt0 drun dlock] [{outputs}] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vddl}} t_rise=100p t_fall=100p
"""

CONTROL = """.control
set num_threads=1
* with XSPICE devices in, ngspice sets trtol to 1; 3 costs a third less and keeps
* the course within 31 ps of it at tt. 7 stopped with 'timestep too small' on the
* bias's HBT, in the sign-off run at tt even with KLU, where a hand run of nearly
* the same deck had gone to the end
set xtrtol=3
save v(refin) v(ref) v(fdiv) v(late) v(vctrl) v(c1n) v(xcps.{xs}.csa) v(xcps.{xs}.csb) v(xosc.phi) v(m1) v(lock) v(runs) i(vdd) i(vddl)
* steps up to 0.2 ns between edges (with 1 ns steps, Newton failed on the phase-domain
* divider's edges at tt: 'timestep too small'); the edges themselves set shorter ones
stop when v(lock) > {half:.4f}
stop when time > {t_cap:.1f}n
tran 20p {t_stop:.1f}n 0 0.2n
delete all
let last = length(time) - 1
if v(lock)[last] > {half:.4f}
  let tlock = time[last]
  meas tran trelease when v(runs)={half:.4f} rise=last
  let wait = {before} - floor((tlock - trelease) / {period:.1f}n)
  if wait < {least}
    let wait = {least}
  end
  let tstep = tlock + wait * {period:.1f}n + {step_at:.1f}n
  let k1 = tstep + 0.1n
  alter @vkick[pwl] = [ 0 0 $&tstep 0 $&k1 {shift:.6f} ]
  let tend = tstep + {span:.1f}n
  echo "lock $&tlock"
  echo "step $&tstep"
  stop when time > $&tend
  resume
else
  echo "no lock within {cap} cycles"
end
rusage time totiter traniter tranpoints accept rejected
wrdata settle.txt v(refin) v(fdiv) v(vctrl) v(xosc.phi) v(m1) v(lock) v(ref) v(late)
wrdata held.txt v(vctrl) v(c1n) v(xcps.{xs}.csa) v(xcps.{xs}.csb)
"""


def build_logic(folder):
    """The logic and its cosimulation wrapper, compiled by Icarus into folder."""
    out = folder / "euclase_cosim.vvp"
    sources = [benchenv.ROOT / "benches" / "cosim" / "euclase_cosim.sv"] + sorted((benchenv.ROOT / "rtl").glob("*.sv"))
    with spicerun.core_slot():
        proc = subprocess.run(["iverilog", "-g2012", "-s", "euclase_cosim", "-o", str(out)] + [str(x) for x in sources],
                              capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise pll.BenchError("iverilog failed on the logic: " + (proc.stdout + proc.stderr).strip()[:500])
    return out


def settling_deck(ctx, band, code, coef, dlo, dhi, diodes, before, after, nodeset=None):
    """The settling run under the logic: preset to vmid, acquisition in
    transparent mode, ping-pong from the logic's lock, a phase step of STEP on
    the feedback once the acquisition's error has had `before` cycles to settle
    (counted from the divider's release, at least LAST + 10 of them after
    lock), then `after` cycles. The logic (rtl/, through d_cosim and Icarus)
    takes the band and trim as written registers (skip_cal) and drives the
    modes, presets, trim, detector reset, standby and the divider's hold.

    Without nodeset, the deck is the operating point alone, with the logic's
    outputs low as d_cosim leaves them there, and writes it to nodeset.txt:
    the run with the logic finds its operating point only from that guess
    (every stepping method failed at tt with the bridges in). That deck has
    1 Gohm from each node to ground, with which gmin stepping converges at
    tt where it did not with 1 Tohm; a guess needs no more."""
    dd = f"min(max(v(ita)-v(itb),{dlo:.6f}),{dhi:.6f})"
    poly = "+".join(f"({c:.9e})*pow({dd},{len(coef) - 1 - i})" for i, c in enumerate(coef))
    half = ctx.vddl / 2
    # the shift port delays fdiv by its voltage in cycles of fdiv, over 0.1 ns,
    # 3 ns after a reference edge, clear of fdiv's edges
    shift = STEP * F_REF
    t_cap = ACQUIRE_CAP * T_REF
    t_stop = t_cap + (before + after) * T_REF
    outputs = "m1o m0o ps1o ps0o rsto sbo t3o t2o t1o t0o runo locko".split()
    shunt = "1e12"
    if nodeset is None:
        shunt = "1e9"
        logic = "\n".join(f"v{name} {name} 0 0" for name in outputs) + "\n"
        control = ".control\nset num_threads=1\nop\nwrnodev nodeset.txt\n"
    else:
        logic = LOGIC.format(band=band, code=code, m=N_LOOP // 4, outputs=" ".join(outputs)) + f".include {nodeset}\n"
        control = CONTROL.format(xs=sampler_instance(), half=half, t_cap=t_cap * 1e9, t_stop=t_stop * 1e9, before=before, least=LAST + 10,
                                 period=T_REF * 1e9, step_at=STEP_AT * 1e9, shift=shift, cap=ACQUIRE_CAP,
                                 span=(after - 1) * T_REF * 1e9 + 2 - STEP_AT * 1e9)
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
* reference: 100 MHz, 0 to vddl through 50 Ohm with 100 ps edges
vref refs 0 pulse(0 {{vddl}} 0 100p 100p 4.9n 10n)
rref refs refin 50
{logic}rm1 m1o m1 1k
rm0 m0o m0 1k
rps1 ps1o ps1 1k
rps0 ps0o ps0 1k
rrst rsto rst 1k
rsb sbo sb 1k
rt3 t3o t3 1k
rt2 t2o t2 1k
rt1 t1o t1 1k
rt0 t0o t0 1k
rrun runo runl 1k
* The logic's outputs are all low at the operating point, where a running phase
* integrator has no DC solution: the divider is held until the transient starts.
brun runs 0 v='v(runl) * u(time - 1p)'
rlock locko lock 1k
clock lock 0 10f
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xddv ib_div ib_div 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdbf ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdc1 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdc2 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xpfd vddl 0 refin fdiv rst ref up dn late pfd
* the logic's inputs on ref, fdiv and late
cref ref 0 10f
cfdiv fdiv 0 10f
clate late 0 5f
xcps vdd vddl 0 ib_cp up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n cp_sampler
xlpf vctrl c1n 0 lpf
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
* ring and dividers in the phase domain, band {band}: the ring's own tuning diodes,
* and its frequency fitted to the transistor ring at this corner
{diodes}
bf fghz 0 v='{poly}'
* released, the divider gives its first edge one cml_div4 period later, as tspc_div does
xosc fghz fdivb vddl 0 runs shift ring_div_phase nmod={N_LOOP} phi0={-4 / N_LOOP:.6f}
* the divider's output stage drives the detector as tspc_div would: 15 fF
rdiv fdivb fdiv 200
cdiv fdiv 0 15f
* the phase step, placed once lock is known
vkick shift 0 pwl(0 0 1 0)
.include {benchenv.ROOT / 'benches' / 'models' / 'ring_div_phase.spice'}
* rshunt: from every node to ground, which the HBT models need for an operating point
.options method=trap rshunt={shunt} itl4=100
{control}.endc
"""


def model_error_pct(response, offset, model, step=STEP):
    """Largest difference between the transistors' phase error after the step
    (less their offset before it) and the model's, edge by edge over the
    shorter of the two, as a share of the step in percent."""
    response = np.asarray(response, dtype=float)
    model = np.asarray(model, dtype=float)
    n = min(response.size, model.size)
    if n < LAST or not step > 0:
        raise measure.MeasureError(f"needs {LAST} edges of both responses and a positive step, has {n}")
    return float(100 * np.max(np.abs(response[:n] - offset - model[:n])) / step)


def run_events(text):
    """The settling run's lock and step times, as it printed them."""
    found = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 2 and w[0] in ("lock", "step"):
            found[w[0]] = float(w[1])
    if set(found) != {"lock", "step"}:
        raise pll.BenchError("the settling run printed no lock and step times: the logic did not declare lock")
    return found["lock"], found["step"]


REVERSAL = re.compile(r"time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus Shim VPI")
SEEN = re.compile(r"logic_in\s+(\S+)\s+(\S+)")
INPUTS = ("ref", "fdiv", "late")   # the order of the logic's input vector, leftmost first
BRIDGE_DELAY = 10e-12              # the input bridges' delay
# The bridges switch at the first time point past the threshold, and away from
# the reference's edges the points lie up to 0.2 ns apart (fdiv's edges were
# seen up to 105 ps late at ss). The logic counts fdiv's rising edges and reads
# late and the count at ref's falling edge, 3.7 ns or more from any fdiv edge
# through acquisition, so an edge seen this late is read the same.
SEEN_TOLERANCE = 250e-12


def reversals(text):
    """The spans (from, to) over which ngspice stepped back after Icarus had
    gone on, from the shim's error lines."""
    return [(float(a), float(b)) for a, b in REVERSAL.findall(text)]


def inputs_seen(text, initial="000"):
    """Each change of the logic's inputs as Icarus printed it (cosim wrapper's
    logic_in lines): {(input, rising): times in s}. initial gives the inputs'
    levels at the operating point, as the analog run starts them (late may
    start high); an unknown level within the first ns is left out, and one
    later is refused."""
    seen = {(name, rising): [] for name in INPUTS for rising in (True, False)}
    if len(initial) != len(INPUTS) or set(initial) - set("01"):
        raise measure.MeasureError(f"initial levels {initial!r} are not one bit an input")
    before = initial
    lines = SEEN.findall(text)
    if not lines:
        raise measure.MeasureError("the logic printed no logic_in lines")
    for time_text, bits in lines:
        try:
            t = float(time_text) * 1e-9
        except ValueError as exc:
            raise measure.MeasureError(f"unreadable logic_in time {time_text!r}") from exc
        bits = bits.lower()
        if len(bits) != len(INPUTS) or set(bits) - set("01xz"):
            raise measure.MeasureError(f"unreadable logic_in bits {bits!r} at {t:.4e} s")
        for k, name in enumerate(INPUTS):
            a, b = before[k], bits[k]
            if a == b:
                continue
            if a in "xz" or b in "xz":
                if t > 1e-9:
                    raise measure.MeasureError(f"the logic saw {name} unknown at {t*1e9:.4f} ns")
                continue
            seen[(name, b == "1")].append(t)
        before = bits
    return {key: np.array(times) for key, times in seen.items()}


def check_inputs_seen(seen, analog, t_end, delay=BRIDGE_DELAY, tolerance=SEEN_TOLERANCE):
    """Refuse a run in which the logic saw an edge of its inputs that the analog
    run does not have, missed one, or saw one more than tolerance after its
    bridge's delay (as after a step back of ngspice over that edge). seen and
    analog map (input, rising) to edge times; edges too near t_end to have
    reached the logic are left out. Returns the largest lag (s) of an edge seen."""
    worst = 0.0
    last = t_end - delay - tolerance
    for key in sorted(analog):
        want = np.sort(np.asarray(analog[key], dtype=float))
        want = want[want <= last]
        got = np.sort(np.asarray(seen.get(key, []), dtype=float))
        got = got[got <= last + delay]
        name, rising = key
        edge = "rising" if rising else "falling"
        if got.size != want.size:
            raise pll.BenchError(f"the logic saw {got.size} {edge} edges of {name}, the analog run has {want.size}")
        if not want.size:
            continue
        lag = got - (want + delay)
        k = int(np.argmax(np.abs(lag)))
        if abs(lag[k]) > tolerance:
            raise pll.BenchError(f"the logic saw the {edge} edge of {name} at {want[k]*1e9:.4f} ns "
                                 f"{lag[k]*1e12:+.1f} ps from its bridge's delay")
        worst = max(worst, float(abs(lag[k])))
    return worst


def handover_step(t, vctrl, ref_falls, t_handover, shares=HANDOVER_SHARES):
    """Largest change of vctrl (V) across each of the first `shares` falling
    reference edges after t_handover, where the sampling capacitors swap: from
    0.5 ns before the edge to 4.5 ns after it, before the next pump pulse."""
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    falls = np.asarray(ref_falls, dtype=float)
    falls = falls[falls > t_handover][:shares]
    if falls.size < shares or falls[-1] + 4.5e-9 > t[-1]:
        raise measure.MeasureError(f"{falls.size} of {shares} capacitor swaps after the handover in the run")
    return float(max(abs(np.interp(f + 4.5e-9, t, vctrl) - np.interp(f - 0.5e-9, t, vctrl)) for f in falls))


def last_periods(t, y, span):
    """The samples of y over exactly the last span of the run, the first one
    interpolated at its start, so that a spur is read over whole periods."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    start = t[-1] - span
    if not span > 0 or start < t[0]:
        raise measure.MeasureError(f"the run is shorter than the {span*1e9:.1f} ns read at its end")
    inside = t > start
    return np.concatenate([[start], t[inside]]), np.concatenate([[np.interp(start, t, y)], y[inside]])


def read_settling(path):
    """The settling run's waveforms and the edges of the detector's two inputs:
    the reference as it arrives (refin) and the feedback (fdiv)."""
    cols = measure.read_columns(path, ["ref", "fdiv", "vctrl", "phi", "m1", "lock", "logic_ref", "late"])
    t = cols["time"]
    ref_e = measure.edges(t, cols["ref"], 0.5 * cols["ref"].max(), rising=True)
    div_e = measure.edges(t, cols["fdiv"], 0.5 * cols["fdiv"].max(), rising=True)
    return cols, ref_e, div_e


def step_errors(t_err, err, t_step, before=10):
    """The phase error at each reference edge after a step at t_step, and the
    mean error over the `before` edges ahead of it (the loop's own offset)."""
    t_err = np.asarray(t_err, dtype=float)
    err = np.asarray(err, dtype=float)
    ahead = err[t_err < t_step]
    after = err[t_err > t_step]
    if ahead.size < before or after.size < 2:
        raise measure.MeasureError(f"{ahead.size} edges before the step and {after.size} after it")
    return after, float(np.mean(ahead[-before:]))


def write_step(path, t_err, err, t_step):
    after, offset = step_errors(t_err, err, t_step)
    lines = [f"# phase error (s) at each reference edge after a {STEP*1e12:.0f} ps step of the feedback",
             f"# offset before the step {offset:.6e}"]
    lines += [f"{k} {e:.6e}" for k, e in enumerate(after)]
    path.write_text("\n".join(lines) + "\n")
    return after, offset


def read_step(path):
    """The step response that write_step wrote: errors after the step (s) and
    the offset before it."""
    offset = None
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("# offset before the step "):
            offset = float(line.split()[-1])
        elif line and not line.startswith("#"):
            k, e = line.split()
            if int(k) != len(rows):
                raise measure.MeasureError(f"{path}: edge {k} out of order")
            rows.append(float(e))
    if offset is None or len(rows) < 2:
        raise measure.MeasureError(f"{path}: no offset or too few edges")
    return np.array(rows), offset


def choose_band(ctx, vlo, vmid, vhi, log):
    """The band that the calibration's search picks for N_LOOP (walked to, see
    tuning.band_walk), and its curve at 0.9 V, vlo, vmid, vhi and 2.4 V with
    each point's tuning-diode voltages.
    Each oscillator point is run once: the fit adds four points to the
    search's own at vmid."""
    target = N_LOOP * F_REF
    searched = {}

    def f_at_vmid(b):
        curves, points = oscbench.measure_bands(ctx, [b], (vmid,), tag="search")
        searched[b] = (curves[b][0], points[b][0])
        return searched[b][0]

    band, asked = tuning.band_walk(f_at_vmid, target, decks.band_near(target))
    log("band search at vmid (transistor ring, walked): " + ", ".join(f"{b}: {f/1e9:.3f} GHz" for b, f in sorted(asked.items())))
    vcs = (0.9, vlo, vmid, vhi, 2.4)
    curves, found = oscbench.measure_bands(ctx, [band], (0.9, vlo, vhi, 2.4), tag="fit")
    fs = np.insert(curves[band], 2, searched[band][0])
    points = found[band][:2] + [searched[band][1]] + found[band][2:]
    log(f"band {band} at vctrl " + " ".join(f"{v:.3f}" for v in vcs) + " V: " + " ".join(f"{f/1e9:.4f}" for f in fs) + " GHz")
    if not fs[1] <= target <= fs[3]:
        raise pll.BenchError(f"band {band} does not reach {target/1e9} GHz between vlo and vhi")
    return band, vcs, fs, points


def run(ctx, log):
    vlo, vmid, vhi = pll.measure_presets(ctx)
    log(f"presets at {ctx.corner}: vlo {vlo:.3f} V, vmid {vmid:.3f} V, vhi {vhi:.3f} V (bias, schematic)")
    band, vcs, fs, points = choose_band(ctx, vlo, vmid, vhi, log)
    icp_dc, iup, idn = pll.measure_pump(ctx, vmid)
    code = tuning.rtl_trim_code(fs[1], fs[3], N_LOOP)
    v_lock, slope = tuning.lock_point(vcs, fs, N_LOOP * F_REF)
    log(f"trim code {code}: Icp {icp_dc[code]*1e6:.1f} uA (UP {iup[code]*1e6:.1f}, DN {idn[code]*1e6:.1f}; cp, schematic); "
        f"lock expected at {v_lock:.3f} V, Kvco/N {slope/N_LOOP/1e6:.2f} MHz/V")
    icp, found = pll.drawn_pump(ctx, icp_dc, v_lock, code, log)
    coef, dlo, dhi, resid = fit_tuning([p["va"] for p in points], [p["vb"] for p in points], fs)
    log(f"phase-domain ring fitted on {len(fs)} points, worst error {100*resid:.3f} %")
    diodes = ring_inputs(ctx.netlist.read_text())
    r, c1, c2 = pll.measure_filter(ctx, vmid)
    cs, ron = (found["csa"] + found["csb"]) / 2, found["ron"]
    # The runs are sized on the DC current, the least that the pump gives for a long
    # error: on the ladder's slope the equations settled in 38 cycles at ss, where
    # the transistor loop still swung 150 ps at 20, and lock was read on that swing.
    lp = loopmodel.Loop(icp=icp_dc[code], kvco_n=slope / N_LOOP, r=r, c1=c1, c2=c2, cs=cs, ron=ron,
                        cout=pll.output_cap(found))
    before, after = run_lengths(lp, vmid - v_lock)
    log(f"settling run: the {STEP*1e12:.0f} ps step {before} cycles after the divider's release (at least {LAST + 10} "
        f"after lock), then {after} cycles (the loop's equations settle within {SETTLED*STEP*1e12:.0f} ps in "
        f"{before/MARGIN:.0f} and {after/MARGIN:.0f})")
    args = (ctx, band, code, coef, dlo, dhi, diodes, before, after)
    guess = ctx.deck("settle_op", settling_deck(*args), levels=("cp_sampler",))
    ctx.run(guess)
    # KLU: an eighth less CPU than ngspice's default solver here, the same course within 18 ps
    deck = ctx.deck("settle", settling_deck(*args, nodeset=spicerun.nodeset_file(guess.parent)), levels=("cp_sampler",),
                    solver="klu")
    build_logic(deck.parent)
    # The ten cycles start at the lock voltage that the fitted curve predicts and
    # the free ring runs there, so both run beside the settling run; the in-lock
    # run starts from the settling run's end and follows it.
    with concurrent.futures.ThreadPoolExecutor(5) as pool:
        settle_job = pool.submit(ctx.run, deck, 3600, (REVERSAL,))
        ten_job = pool.submit(ten_cycles, ctx, log, band, code, v_lock, c1, c2, cs)
        floor_job = pool.submit(floor_spur, ctx, band, v_lock)
        model_job = pool.submit(pll.model_blocks, ctx, (vlo, vmid, vhi), ron, log)
        delay_job = pool.submit(pll.model_delay, ctx, band, vcs, fs, N_LOOP, log)
        settle_out = settle_job.result()
        floor, f_free = floor_job.result()
        state = settled_state(deck.parent, run_events(settle_out)[1], band, code, v_lock, slope, f_free, log)
        state["floor"] = floor
        write_state(ctx.folder / "inlock_state.txt", state)
        lock_job = pool.submit(in_lock, ctx, log, band, code, state)
        ten_figures = ten_job.result()
        measured = dict(model_job.result(), tune_tau_s=delay_job.result())
        spur_lock, lock_errors = lock_job.result()
    t_lock, t_step = run_events(settle_out)
    cols, ref_e, div_e = read_settling(deck.parent / "settle.txt")
    t = cols["time"]
    t_err, err = measure.phase_errors(ref_e, div_e, T_REF)
    analog = {(name, rising): measure.edges(t, cols[column], ctx.vddl / 2, rising=rising)
              for name, column in zip(INPUTS, ("logic_ref", "fdiv", "late")) for rising in (True, False)}
    initial = "".join("1" if cols[column][0] > ctx.vddl / 2 else "0" for column in ("logic_ref", "fdiv", "late"))
    lag = check_inputs_seen(inputs_seen(settle_out, initial), analog, t[-1])
    steps_back = len(reversals(settle_out))
    handover = measure.edges(t, cols["m1"], ctx.vddl / 2, rising=True)
    if handover.size != 1:
        raise pll.BenchError(f"the logic went to ping-pong {handover.size} times")
    ref_falls = measure.edges(t, cols["ref"], 0.5 * cols["ref"].max(), rising=False)
    step_mv = handover_step(t, cols["vctrl"], ref_falls, handover[0]) * 1e3
    log(f"settling run: {steps_back} steps back after Icarus had gone on; the logic saw every edge of its inputs, "
        f"at most {lag*1e12:.1f} ps from its bridge's delay")
    log(f"settling run: lock at {t_lock*1e6:.3f} us, ping-pong from {handover[0]*1e6:.3f} us, step at {t_step*1e6:.3f} us; "
        f"error every 20 cycles (ps): " + " ".join(f"{e*1e12:.0f}" for e in err[::20]))
    response, offset = write_step(deck.parent / "step_errors.txt", t_err, err, t_step)
    log(f"settling run: offset before the step {offset*1e12:.1f} ps; after it (ps): "
        + " ".join(f"{e*1e12:.0f}" for e in response[:60:5]))
    measured = pll.drawn_offset(measured, found, icp, code, log)
    params = modelrun.params_for_bands((vlo, vmid, vhi), icp, (r, c1, c2, cs), {band: fs[1:4]},
                                       **measured)
    params = modelrun.with_pump_shape(params, found["shape"])
    pll.log_params(params, ctx.folder / f"model_{ctx.corner}.params", log)
    model = modelrun.phase_step(params, ctx.folder / "model_step", STEP, response.size, band=band, trim=code)
    model_pct = model_error_pct(response, offset, model["error_s"])
    log(f"model after the step (ps): " + " ".join(f"{e*1e12:.0f}" for e in model["error_s"][:60:5]))
    lock_ps = measure.worst_offset(err, LAST) * 1e12
    t_win, phi_win = last_periods(t, cols["phi"], 20 * T_REF)
    spur100 = measure.spur_from_phase(t_win, N_LOOP * phi_win, 100e6)
    spur50 = measure.spur_from_phase(t_win, N_LOOP * phi_win, 50e6)
    v_end = float(np.mean(cols["vctrl"][t >= t_win[0]]))
    log(f"settling run: vctrl at the end {v_end:.4f} V; 50 MHz spur there {spur50:.1f} dBc (not the row's source)")
    print(f"run: settling at {ctx.corner} (pfd, cp_sampler, lpf, v2i, bias as transistors, {ctx.view()}; ring and dividers in the phase domain, fitted at this corner; modes from the logic; band {band}, trim {code})")
    print(f"lock_phase_ps = {lock_ps:.2f}")
    print(f"spur_100m_settling_dbc = {spur100:.2f}")
    print(f"handover_step_mv = {step_mv:.2f}")
    print(f"run: the same {STEP*1e12:.0f} ps step in the real-number model around the RTL, with the blocks measured in this bench")
    print(f"model_error_pct = {model_pct:.2f}")
    count_error, sign, power, spur_ten = ten_figures
    extracted = benchenv.drawn_cell_extracted(ctx.netlist.read_text())
    print(f"run: ten reference cycles at {ctx.corner}, every block on transistors ({ctx.view()}), band {band}, trim {code}, "
          f"started {LATE_START*1e12:.0f} ps late")
    print(f"count_error = {count_error}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {power:.3f}")
    print(f"spur_100m_late_start_dbc = {spur_ten:.2f}")
    log(f"in-lock run: errors (ps) " + " ".join(f"{e*1e12:.0f}" for e in lock_errors[:SETTLE_FIRST + READ + 1])
        + f"; read over edges {SETTLE_FIRST + 1} to {SETTLE_FIRST + READ + 1}")
    state["spur"] = spur_lock
    write_state(ctx.folder / "inlock_state.txt", state)
    print(f"run: in lock at {ctx.corner}, every block on transistors ({ctx.view()}), band {band}, trim {code}, "
          f"from the settling run's end, {SETTLE_FIRST} cycles settled, then {READ} read; largest step {TENC_STEP*1e12:g} ps")
    # the row reads the extracted pump and sampler in this run; with the schematic cell the
    # figure goes by another name
    print(f"{spur_figure(extracted)} = {spur_lock:.2f}")
    print(f"run: the method's floor at {ctx.corner}, the free ring at {v_lock:.4f} V with the reference's breakpoints")
    print(f"spur_100m_floor_dbc = {floor:.2f}")


def settled_state(folder, t_step, band, code, v_lock, slope, f_free, log):
    """The in-lock run's start from the settling run in folder: its held nodes
    at the end, moved by start_shift for the free ring's frequency f_free at
    the run's step, and its lock offset, the mean error over the edges before
    its phase step at t_step. Its last edges still hold the step's tail (at tt
    -3 ps against 40 ps before the step), from which the transistor loop
    crept back by 4 ps a cycle."""
    _, ref_e, div_e = read_settling(folder / "settle.txt")
    t_err, err = measure.phase_errors(ref_e, div_e, T_REF)
    _, offset = step_errors(t_err, err, t_step, before=OFFSET_EDGES)
    state = {"band": band, "code": code, "v_lock": v_lock, "slope": slope, **read_held(folder / "held.txt"),
             "offset": offset}
    state["shift"] = start_shift(state, f_free)
    log(f"settling run's end: vctrl {state['vctrl']:.5f} V (the fitted curve's lock {v_lock:.5f} V), c1n {state['c1n']:.5f}, "
        f"csa {state['csa']:.5f}, csb {state['csb']:.5f} V; feedback {offset*1e12:.1f} ps late over the {OFFSET_EDGES} edges "
        f"before the step, {lock_offset(err)*1e12:.1f} ps over the last {OFFSET_EDGES}")
    log(f"free ring at {v_lock:.5f} V with {TENC_STEP*1e12:g} ps steps: {f_free/1e9:.5f} GHz; the in-lock run starts "
        f"the filter's nodes {state['shift']*1e3:+.2f} mV from the settling run's end")
    return state


def start_shift(state, f_free):
    """The move of the filter's nodes from the settling run's end (V) that
    starts the transistor ring on its own lock voltage at the run's step:
    the fitted lock voltage, corrected by step_shift for the free ring's
    frequency f_free there, less the settling run's final vctrl. The
    phase-domain ring locks a few mV away from the transistor ring (5.4 mV
    at tt), 0.1 % of frequency."""
    return state["v_lock"] + step_shift(f_free, state["slope"]) - state["vctrl"]


def spur_figure(extracted):
    """The name of the ten-cycle run's 100 MHz spur: the row's own name only
    when the run simulated the extracted pump and sampler."""
    return "spur_100m_dbc" if extracted else "spur_100m_schematic_dbc"


def sampler_instance():
    """The name of the sampler's instance inside cp_sampler, for its capacitors' nodes."""
    text = (benchenv.LEVELS / "cp_sampler.spice").read_text()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        w = line.split()
        if w and w[0].lower().startswith("x") and [x for x in w if "=" not in x][-1].lower() == "sampler":
            return w[0].lower()
    raise pll.BenchError("cp_sampler has no sampler instance")


def transistor_deck(band, code, v_lock, vddl, lead, span, release=T_RELEASE, held=None, step=TENC_STEP):
    """The whole synthesizer on transistors, its filter and sampling capacitors
    started at v_lock, in one run. The divider is released at `release`; the
    run stops at the feedback's first rising edge after that (printed as
    'first'), places the reference's first rising edge `lead` before the next
    feedback edge and the detector's release 4 ns before that edge, and resumes
    for `span` after it. The reference and rst are sources through 50 Ohm and
    1 kOhm with 100 ps edges; only their start is set during the run. vddl is
    the corner's supply, used as the level at which fdiv is read. A divider
    that gives no edge within 40 ns of its release leaves too few edges, which
    the reader refuses. held, if given, starts C1's node and the sampling
    capacitors apart from vctrl ({'c1n', 'csa', 'csb'} in V); step is the
    largest time step."""
    xs = sampler_instance()
    held = {"c1n": v_lock, "csa": v_lock, "csb": v_lock, **(held or {})}
    s = 8 - 4                                    # M = 8: N = 32
    half = vddl / 2
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vref refs 0 pulse(0 {{vddl}} 1 100p 100p 4.9n 10n)
rref refs refin 50
vrst rsts 0 pwl(0 {{vddl}} 1 {{vddl}} 1.0001 0)
rrst rsts rst 1k
vhold holds 0 pwl(0 {{vddl}} {release*1e9:.3f}n {{vddl}} {release*1e9+0.1:.3f}n 0)
rhold holds hold 1k
vm1 m1s 0 {{vddl}}
rm1 m1s m1 1k
vm0 m0s 0 0
rm0 m0s m0 1k
vps1 ps1s 0 0
rps1 ps1s ps1 1k
vps0 ps0s 0 {{vddl}}
rps0 ps0s ps0 1k
vsb sbs 0 0
rsb sbs sb 1k
{decks.bits("b", band, 5)}
{decks.bits("t", code, 4)}
{decks.bits("s", s, 3)}
xpll vdd vddl 0 refin rst b0 b1 b2 b3 b4 t0 t1 t2 t3 s0 s1 s2 hold m1 m0 ps1 ps0 sb ref fdiv late
+ vctrl op on clkp clkn clkcmos pll_core
* loads: the clock net, the CMOS copy's 20 fF, and the logic's inputs on ref, fdiv and late
{decks.CLOCK_NET}ccmos clkcmos 0 20f
cref ref 0 10f
cfdiv fdiv 0 10f
clate late 0 5f
* the ring starts from a 100 uA, 100 ps kick
ikick 0 op pwl(0 0 10p 100u 110p 100u 120p 0)
.ic v(vctrl)={v_lock:.5f} v(xpll.c1n)={held["c1n"]:.5f} v(xpll.xcps.out)={v_lock:.5f}
+ v(xpll.xcps.{xs}.csa)={held["csa"]:.5f} v(xpll.xcps.{xs}.csb)={held["csb"]:.5f}
* rshunt: 1 Gohm from every node to ground. With 1 Tohm the whole synthesizer found no
* operating point at tt (gmin and source stepping failed at the bias's HBT); 1 nS
* takes at most 3 nA from any node, under a thousandth of the pump's charge a cycle.
.options method=trap rshunt=1e9
.control
set num_threads=1
save v(refin) v(ref) v(fdiv) v(op) v(on) v(vctrl) v(xpll.c1n) v(xpll.xcps.{xs}.csa) v(xpll.xcps.{xs}.csb) i(vdd) i(vddl)
* the reference and the detector's release are placed once the divider's first edge is known
stop when time > {release*1e9+0.2:.3f}n
tran 5p {(release + 40e-9 + T_REF + span) * 1e9:.3f}n 0 {step * 1e12:g}p
delete all
let last = length(time) - 1
if v(fdiv)[last] > {half:.4f}
  stop when v(fdiv) < {half:.4f}
  resume
  delete all
end
stop when v(fdiv) > {half:.4f}
resume
delete all
let last = length(time) - 1
let tfirst = time[last]
echo "first $&tfirst"
let tref = tfirst + {(T_REF - lead) * 1e9 - 0.05:.4f}n
let trst = tref - 3.95n
let trst2 = trst + 0.1n
alter @vref[pulse] = [ 0 {vddl:.4f} $&tref 100p 100p 4.9n 10n ]
alter @vrst[pwl] = [ 0 {vddl:.4f} $&trst {vddl:.4f} $&trst2 0 ]
let tend = tref + {span*1e9:.3f}n
stop when time > $&tend
resume
rusage time totiter traniter tranpoints accept rejected
wrdata tenc.txt v(refin) v(fdiv) v(op)-v(on) v(vctrl) v(xpll.c1n) v(xpll.xcps.{xs}.csa) v(xpll.xcps.{xs}.csb) i(vdd) i(vddl)
.endc
"""


def first_edge(text):
    """The time of the divider's first edge after its release, as the run printed it."""
    for line in text.splitlines():
        w = line.split()
        if len(w) == 2 and w[0] == "first":
            return float(w[1])
    raise pll.BenchError("the transistor run printed no first feedback edge")


def ten_cycles(ctx, log, band, code, v_lock, c1, c2, cs):
    """Ten reference cycles on transistors alone, started in lock with the feedback late."""
    names = ["ref", "fdiv", "osc", "vctrl", "c1n", "csa", "csb", "idd", "iddl"]
    e0 = LATE_START
    # eleven feedback edges after the reference starts: the run goes one period past the tenth
    # KLU: an eighth less CPU than ngspice's default solver, the same time points
    deck = ctx.deck("tenc", transistor_deck(band, code, v_lock, ctx.vddl, e0, 11 * T_REF + 1.5e-9),
                    levels=("cp_sampler", "pll_core"), solver="klu")
    out = ctx.run(deck, timeout=2400)
    t1 = first_edge(out) + T_REF - e0
    cols = measure.read_columns(deck.parent / "tenc.txt", names)
    t = cols["time"]
    ref_e = measure.edges(t, cols["ref"], ctx.vddl / 2, rising=True)
    div_e = measure.edges(t, cols["fdiv"], ctx.vddl / 2, rising=True)
    osc_e = measure.edges(t, cols["osc"], 0.0, rising=True)
    fb = div_e[div_e > t1 - 2e-9]
    if fb.size < 11:
        raise pll.BenchError(f"only {fb.size} feedback edges in the ten-cycle run")
    count = measure.count_between(osc_e, fb[0], fb[10])
    count_error = abs(count - 10 * N_LOOP)
    tr, er = measure.phase_errors(ref_e, div_e, T_REF)
    start_err = float(er[tr >= t1 - 1e-9][0])
    t_a, t_b = t1 - 1e-9, t1 + 10 * T_REF - 1e-9

    def at(name, when):
        return float(np.interp(when, t, cols[name]))

    dq = (c1 * (at("c1n", t_b) - at("c1n", t_a)) + c2 * (at("vctrl", t_b) - at("vctrl", t_a))
          + cs * (at("csa", t_b) - at("csa", t_a) + at("csb", t_b) - at("csb", t_a)))
    # a late feedback edge (positive error) wants charge that raises vctrl
    sign = 1 if dq * start_err > 0 else -1
    win = (t >= t1) & (t <= t1 + 10 * T_REF)
    p = -(np.trapezoid(cols["idd"][win], t[win]) * ctx.vdd + np.trapezoid(cols["iddl"][win], t[win]) * ctx.vddl) / (t[win][-1] - t[win][0])
    log(f"ten cycles on transistors: start error {start_err*1e12:.0f} ps, errors (ps) "
        + " ".join(f"{e*1e12:.0f}" for e in er[tr >= t1 - 1e-9][:11]))
    log(f"ten cycles: {count} oscillator cycles between feedback edges 1 and 11; net filter charge {dq*1e15:.1f} fC")
    spur = measure.ring_spur_dbc(osc_e, t1, 10, T_REF, F_REF)
    log(f"ten cycles: 100 MHz spur of the ring's phase over the ten reference periods {spur:.2f} dBc, "
        f"with the loop correcting its {start_err*1e12:.0f} ps start error")
    return count_error, sign, p * 1e3, spur


# The in-lock run: the settling run's end state, SETTLE_FIRST cycles to let the
# transistor ring take over from the phase-domain one and the sampling capacitors'
# half-rate pattern build up, then READ whole periods.
SETTLE_FIRST = 8
READ = 10
OFFSET_EDGES = 10          # edges before the settling run's step whose mean error is its lock offset
FLOOR_START = 20e-9        # the free ring's first reference edge, its tails settled
STATE_KEYS = ("band", "code", "vctrl", "c1n", "csa", "csb", "offset", "v_lock", "slope", "shift", "floor", "spur")
STARTED = STATE_KEYS[:-1]  # written once the in-lock run starts; its spur follows at the end


def read_held(path):
    """The filter's and sampler's nodes where the settling run ended: vctrl,
    c1n, csa and csb (V) at its last time point, from held.txt."""
    cols = measure.read_columns(path, ["vctrl", "c1n", "csa", "csb"])
    return {name: float(cols[name][-1]) for name in ("vctrl", "c1n", "csa", "csb")}


def lock_offset(err, edges=OFFSET_EDGES):
    """The feedback's mean phase error (s, positive late) over the last `edges`
    reference edges of a run."""
    err = np.asarray(err, dtype=float)
    if edges < 1 or err.size < edges or not np.all(np.isfinite(err[-edges:])):
        raise measure.MeasureError(f"needs {edges} finite phase errors at the run's end, has {err.size}")
    return float(np.mean(err[-edges:]))


def read_window(ref_edges, after, skip=SETTLE_FIRST):
    """The reference's rising edge that opens the read: the (skip + 1)th at or
    after `after`."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    found = ref_edges[ref_edges >= after]
    if found.size < skip + READ + 1:
        raise measure.MeasureError(f"{found.size} reference edges after {after*1e9:.3f} ns, "
                                   f"needs {skip + READ + 1} to settle {skip} and read {READ} periods")
    return float(found[skip])


def in_lock(ctx, log, band, code, state, step=TENC_STEP, tag="inlock"):
    """The whole synthesizer on transistors started where the settling run
    ended: vctrl, c1n and the sampling capacitors at their end values, all
    moved by state's shift (V, if any), and the feedback as late as the
    settling run's lock offset. Returns the 100 MHz spur (dBc) over READ whole
    periods after SETTLE_FIRST, and the phase errors (s) from the first
    compared edge."""
    names = ["ref", "fdiv", "osc", "vctrl", "c1n", "csa", "csb", "idd", "iddl"]
    lead = state["offset"]
    shift = state.get("shift", 0.0)
    held = {name: state[name] + shift for name in ("c1n", "csa", "csb")}
    span = (SETTLE_FIRST + READ) * T_REF + 1.5e-9
    deck = ctx.deck(tag, transistor_deck(band, code, state["vctrl"] + shift, ctx.vddl, lead, span, held=held, step=step),
                    levels=("cp_sampler", "pll_core"), solver="klu")
    out = ctx.run(deck, timeout=3600)
    t1 = first_edge(out) + T_REF - lead
    cols = measure.read_columns(deck.parent / "tenc.txt", names)
    t = cols["time"]
    ref_e = measure.edges(t, cols["ref"], ctx.vddl / 2, rising=True)
    div_e = measure.edges(t, cols["fdiv"], ctx.vddl / 2, rising=True)
    osc_e = measure.edges(t, cols["osc"], 0.0, rising=True)
    start = read_window(ref_e, t1 - 1e-9)
    tr, er = measure.phase_errors(ref_e, div_e, T_REF)
    er = er[tr >= t1 - 1e-9]
    spur = measure.ring_spur_dbc(osc_e, start, READ, T_REF, F_REF)
    return spur, er


def free_ring_deck(band, vc, vddl, nodeset=None, step=TENC_STEP):
    """The ring with v2i, the bias and its real loads, its control voltage held
    at vc through 1 kOhm, with no loop around it. A reference source into
    50 Ohm and 10 fF drives nothing else; it only puts its edges' breakpoints
    into the time steps, as in the loop's run. Writes freering.txt."""
    include = f".include {nodeset}\n" if nodeset else ""
    stop = FLOOR_START + (READ + 1) * T_REF
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 0
rsb sb_s sb 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vctl vcs 0 {vc:.6f}
rctl vcs vctrl 1k
{decks.bits("b", band, 5)}
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
xring vdd vddl 0 ita itb b0 b1 b2 b3 b4 sb op on ring
xdiv vdd 0 ib_div op on d4p d4n cml_div4
xc2c1 vdd vddl 0 ib_c2c1 d4p d4n dclk cml2cmos
cdclk dclk 0 15f
xbuf vdd 0 ib_buf op on clkp clkn cml_buf
{decks.CLOCK_NET}xc2c2 vdd vddl 0 ib_c2c2 op on clkcmos cml2cmos
{decks.TREE_LOAD}vref refs 0 pulse(0 {vddl:.4f} {FLOOR_START * 1e9:.3f}n 100p 100p 4.9n 10n)
rref refs refin 50
cref refin 0 10f
ikick 0 op pwl(0 0 10p {decks.KICK} 110p {decks.KICK} 120p 0)
{include}.options method=trap rshunt=1e9
.control
set num_threads=1
save v(refin) v(op) v(on)
tran 5p {stop * 1e9:.3f}n 0 {step * 1e12:g}p
rusage time totiter traniter tranpoints accept rejected
wrdata freering.txt v(refin) v(op)-v(on)
.endc
"""


def floor_spur(ctx, band, vc, step=TENC_STEP, tag="floor"):
    """The method's floor: the 100 MHz spur read, as in the loop's runs, on the
    free ring at vc over READ whole periods from the reference's first edge.
    Returns it (dBc) and the ring's frequency (Hz) over the same periods."""
    deck = ctx.deck(tag, free_ring_deck(band, vc, ctx.vddl, oscbench.nodeset(ctx), step))
    ctx.run(deck)
    cols = measure.read_columns(deck.parent / "freering.txt", ["ref", "osc"])
    t = cols["time"]
    ref_e = measure.edges(t, cols["ref"], ctx.vddl / 2, rising=True)
    osc_e = measure.edges(t, cols["osc"], 0.0, rising=True)
    if ref_e.size < 1:
        raise measure.MeasureError("the free ring's run has no reference edge")
    start = float(ref_e[0])
    spur = measure.ring_spur_dbc(osc_e, start, READ, T_REF, F_REF)
    inside = osc_e[(osc_e >= start) & (osc_e <= start + READ * T_REF)]
    return spur, measure.frequency(inside)


def step_shift(f_free, slope):
    """The move of the filter's nodes (V) that brings the ring, as the run's
    largest step integrates it, to N_LOOP reference periods: the free ring's
    frequency f_free (Hz) at the fitted lock voltage against the target, over
    the ring's gain slope (Hz/V). The settling run's ring is fitted on points
    run with shorter steps, and at 10 ps the transistor ring runs about 0.3 %
    slower (tt), 30 ps of feedback a period."""
    if not (f_free > 0 and slope > 0):
        raise measure.MeasureError("the free ring's frequency and the ring's gain must be positive")
    return (N_LOOP * F_REF - f_free) / slope


def write_state(path, state):
    """The in-lock run's start and figures, for a later run at another step:
    every key of STARTED, and the spur once there is one."""
    missing = set(STARTED) - set(state)
    if missing:
        raise measure.MeasureError(f"the in-lock state lacks {', '.join(sorted(missing))}")
    text = {key: str(int(state[key])) if key in ("band", "code") else repr(float(state[key])) for key in STATE_KEYS if key in state}
    path.write_text("".join(f"{key} {value}\n" for key, value in text.items()))


def read_state(path):
    """The state that write_state wrote, band and code as integers; the spur
    may be missing while bench loop's in-lock run goes on."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise measure.MeasureError(f"can't read {path}: {exc}") from exc
    state = {}
    for line in lines:
        w = line.split()
        if len(w) != 2 or w[0] not in STATE_KEYS:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
        try:
            state[w[0]] = int(w[1]) if w[0] in ("band", "code") else float(w[1])
        except ValueError as exc:
            raise measure.MeasureError(f"{path}: unreadable value in {line!r}") from exc
    missing = set(STARTED) - set(state)
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    return state
