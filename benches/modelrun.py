import concurrent.futures
import math
import pathlib
import resource
import subprocess

import numpy as np

import spicerun

ROOT = pathlib.Path(__file__).resolve().parent.parent
M_VALUES = (4, 5, 6, 7, 8)
START_PHASES = (0, 1, 2, 3)
PPM_LIMIT = 100.0
HOLD_S = 1.0e-6            # a settled figure needs this long in band before the run ends
BASELINE_EDGES = 20
TIMEOUT_S = 600

SCALARS = ("ref_period_s", "ref_skew_s", "ref_jitter_s", "seed", "pfd_reset_s", "late_after_s",
           "tspc_delay_s", "r", "c1", "c2", "cs", "ron", "r_preset", "vlo", "vmid", "vhi",
           "q_offset_vlo", "q_offset_vmid", "q_offset_vhi", "leak_a", "ring_scale", "tune_tau_s",
           "wake_start_s", "time_step_s", "lock_bound_s", "m", "start_phase")
TABLES = (("icp_", 16), ("pump_shape_", 4), ("f_vlo_", 32), ("f_vmid_", 32), ("f_vhi_", 32), ("wake_ppm_", 8))
# the pump's current from these times into a lone switch's pulse, as a share of icp
SHAPE_TIMES_S = (50e-12, 100e-12, 250e-12, 500e-12)
# the model's wake table: the ring's frequency error (ppm) at these times after sb falls
WAKE_TIMES_S = (10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 300e-9, 500e-9, 1000e-9)

# Run settings, and what no block bench can measure (doc/model.rst, Parameters).
# Where no wake is run (cold start, phase step) the ring starts 2 ns after sb
# falls, exactly on frequency; bench standby gives its measured wake (relock_us).
SETTINGS = dict(ref_period_s=10e-9, ref_jitter_s=0.0, seed=1, ring_scale=1.0, wake_start_s=2e-9,
                time_step_s=0.25e-9, lock_bound_s=1.5e-9, m=8, start_phase=0,
                **{f"wake_ppm_{k}": 0.0 for k in range(len(WAKE_TIMES_S))},
                **{f"pump_shape_{k}": 1.0 for k in range(len(SHAPE_TIMES_S))})

# Measured at the bench's own corner and given by name to params_from_blocks
MEASURED = ("pfd_reset_s", "late_after_s", "ref_skew_s", "tspc_delay_s", "ron", "r_preset",
            "q_offset_vlo", "q_offset_vmid", "q_offset_vhi", "leak_a", "tune_tau_s")


class ModelError(RuntimeError):
    pass


def parameter_names():
    names = list(SCALARS)
    for prefix, size in TABLES:
        names += [f"{prefix}{k}" for k in range(size)]
    return names


def params_from_blocks(presets, icp, filter_values, curves, **measured):
    """A parameter set from bench blocks' measurements (pll.blocks): presets
    (vlo, vmid, vhi), Icp per code, (R, C1, C2, Cs), {band: f at vlo, vmid,
    vhi} and every name of MEASURED; SETTINGS for the rest."""
    if sorted(curves) != list(range(32)):
        raise ModelError("the tuning curves must cover bands 0 to 31")
    return _with_curves(_base(presets, icp, filter_values), curves, measured)


def params_for_bands(presets, icp, filter_values, curves, **measured):
    """As params_from_blocks for a run that keeps to the bands measured (the
    logic skips its calibration): other bands' tables hold zeros, and the model
    stops with an error if it ever selects one."""
    if not curves or not set(curves) <= set(range(32)):
        raise ModelError("the tuning curves must name bands within 0 to 31")
    params = _base(presets, icp, filter_values)
    for b in range(32):
        params[f"f_vlo_{b}"] = params[f"f_vmid_{b}"] = params[f"f_vhi_{b}"] = 0.0
    return _with_curves(params, curves, measured)


def _base(presets, icp, filter_values):
    params = dict(SETTINGS)
    params["vlo"], params["vmid"], params["vhi"] = (float(v) for v in presets)
    params["r"], params["c1"], params["c2"], params["cs"] = (float(v) for v in filter_values)
    if len(icp) != 16:
        raise ModelError(f"{len(icp)} pump codes, 16 needed")
    for k, value in enumerate(icp):
        params[f"icp_{k}"] = float(value)
    return params


def _with_curves(params, curves, measured):
    missing = [name for name in MEASURED if name not in measured]
    if missing:
        raise ModelError("not measured: " + " ".join(missing))
    unknown = sorted(set(measured) - set(MEASURED))
    if unknown:
        raise ModelError("not a measured parameter: " + " ".join(unknown))
    for b, fs in curves.items():
        if len(fs) != 3:
            raise ModelError(f"band {b}: three frequencies needed (vlo, vmid, vhi)")
        params[f"f_vlo_{b}"], params[f"f_vmid_{b}"], params[f"f_vhi_{b}"] = (float(f) for f in fs)
    params.update(measured)
    return params


def with_pump_shape(params, shape):
    """params with the pump's shape (pump_shape_k at SHAPE_TIMES_S) in place of
    a straight line."""
    if len(shape) != len(SHAPE_TIMES_S) or not all(math.isfinite(x) and x > 0 for x in shape):
        raise ModelError(f"the pump's shape needs {len(SHAPE_TIMES_S)} positive shares, not {shape}")
    return dict(params, **{f"pump_shape_{k}": float(x) for k, x in enumerate(shape)})


def write_params(params, path):
    names = parameter_names()
    missing = [n for n in names if n not in params]
    if missing:
        raise ModelError("parameters missing: " + " ".join(missing))
    unknown = sorted(set(params) - set(names))
    if unknown:
        raise ModelError("unknown parameters: " + " ".join(unknown))
    lines = []
    for name in names:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite: {value}")
        lines.append(f"{name} {value!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number}: expected 'name value': {line!r}")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: {text!r} is not finite")
        if name in params:
            raise ModelError(f"{path} line {number}: {name} given twice")
        params[name] = value
    return params


def compile_model(folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "model").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.sv"))
    if not any(p.name == "euclase_logic.sv" for p in sources):
        raise ModelError("rtl/euclase_logic.sv is missing")
    target = folder / "model.vvp"
    cmd = ["iverilog", "-g2012", "-s", "euclase_run", "-o", str(target)] + [str(p) for p in sources]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ModelError(f"iverilog did not run: {exc}") from None
    if done.returncode != 0 or not target.exists():
        raise ModelError("the model did not compile:\n" + done.stdout + done.stderr)
    return target


class Run:
    """One run's lines: events, detector compares, cycles, codes at lock."""

    def __init__(self, text):
        self.events = []
        edges, cycles = [], []
        self.codes = []
        self.failed = []
        self.assertions = None
        self.end_s = None
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] == "edge" and len(words) == 3:
                    edges.append((float(words[1]) * 1e-9, float(words[2]) * 1e-12))
                elif words[0] == "cycle" and len(words) == 5:
                    cycles.append((float(words[1]) * 1e-9, float(words[2]), float(words[3]), int(words[4])))
                elif words[0] == "event" and len(words) == 3:
                    self.events.append((words[1], float(words[2]) * 1e-9))
                elif words[0] == "codes" and len(words) == 6:
                    self.codes.append(dict(t=float(words[1]) * 1e-9, band=int(words[2]), trim=int(words[3]),
                                           m=int(words[4]), vctrl=float(words[5])))
                elif words[0] == "assertion" and words[1:2] == ["failed:"]:
                    self.failed.append(line)
                elif words[0] == "assertions" and len(words) == 2:
                    self.assertions = int(words[1])
                elif words[0] == "result" and len(words) == 3:
                    self.end_s = float(words[2]) * 1e-9
                elif "$finish called" in line:
                    pass
                else:
                    raise ValueError
            except ValueError:
                raise ModelError(f"model output line {number} not understood: {line!r}") from None
        if self.end_s is None:
            raise ModelError("the model printed no result line")
        if self.assertions is None:
            raise ModelError("the model printed no assertion count")
        if self.failed or self.assertions:
            raise ModelError(f"{max(self.assertions, len(self.failed))} model assertions failed: "
                             + "; ".join(self.failed[:5]))
        self.edges = np.array(edges).reshape(-1, 2)
        self.cycles = np.array([c[:3] for c in cycles]).reshape(-1, 3)
        self.lock = np.array([c[3] for c in cycles], dtype=int)

    def event(self, name, last=False):
        times = [t for n, t in self.events if n == name]
        if not times:
            raise ModelError(f"the run has no event {name}")
        return times[-1] if last else times[0]

    def has(self, name):
        return any(n == name for n, _ in self.events)


def settle_time(t, ppm, limit=PPM_LIMIT, after=0.0, hold=HOLD_S):
    """Time of the first sample after `after` from which |ppm| stays within
    limit to the end; the run must end with at least `hold` seconds in band."""
    t = np.asarray(t, dtype=float)
    ppm = np.asarray(ppm, dtype=float)
    if t.shape != ppm.shape or t.size == 0 or not np.all(np.isfinite(ppm)):
        raise ModelError("no frequency samples to judge")
    keep = t > after
    t, ppm = t[keep], ppm[keep]
    if t.size == 0:
        raise ModelError("no frequency samples after the start")
    outside = np.nonzero(np.abs(ppm) > limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= t.size or t[-1] - t[first] < hold:
        raise ModelError(f"the frequency does not stay within {limit:g} ppm for {hold*1e6:g} us before the run ends")
    return float(t[first])


def step_difference_pct(a, b, step_s):
    """Largest difference of two phase-error sequences after the same step, in
    percent of the step."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or a.size == 0 or not step_s:
        raise ModelError("two phase-error sequences of equal length and a step are needed")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ModelError("a phase-error sequence is not finite")
    return float(np.max(np.abs(a - b)) / abs(step_s) * 100.0)


def run_case(vvp, folder, name, args, timeout=None):
    """Run the compiled model on folder/NAME.params; returns its Run."""
    folder = pathlib.Path(folder).resolve()
    cmd = ["vvp", "-n", str(vvp), f"+params={name}.params"] + list(args)
    try:
        with spicerun.core_slot() as slot:
            done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, pass_fds=(slot,),
                                  timeout=TIMEOUT_S if timeout is None else timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"case {name} timed out") from None
    except OSError as exc:
        raise ModelError(f"vvp did not run: {exc}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise ModelError(f"case {name} failed: " + " / ".join(tail))
    return Run(done.stdout)


def _run_cases(folder, cases, workers):
    """Each case is (name, params, plusargs); returns {name: Run} and the CPU seconds taken."""
    folder = pathlib.Path(folder).resolve()
    vvp = compile_model(folder)

    def one(case):
        name, params, args = case
        write_params(params, folder / f"{name}.params")
        return name, run_case(vvp, folder, name, args)

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max(1, int(workers))) as pool:
        runs = dict(pool.map(one, cases))
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    return runs, cpu


def _lock_time(run):
    """The last rise of lock, which must still be held at the end."""
    rise = run.event("lock_rise", last=True)
    if any(n == "lock_fall" and t > rise for n, t in run.events):
        raise ModelError("lock falls again before the run ends")
    if run.has("cal_fail"):
        raise ModelError("the calibration failed")
    return rise


def coldstart_us(params, folder, workers=1, run_us=60.0):
    """Cold start from reset, worst over M = 4..8: time from the reset's release
    to the logic's lock, and to within 100 ppm in frequency."""
    cases = [(f"cold_m{m}", dict(params, m=m), ["+scenario=coldstart", f"+run_us={run_us:g}"])
             for m in M_VALUES]
    runs, cpu = _run_cases(folder, cases, workers)
    rows = []
    for m in M_VALUES:
        run = runs[f"cold_m{m}"]
        t0 = run.event("reset_release")
        lock = _lock_time(run) - t0
        ppm = settle_time(run.cycles[:, 0], run.cycles[:, 1], after=t0) - t0
        codes = run.codes[-1]
        rows.append(dict(m=m, lock_us=lock * 1e6, ppm_us=ppm * 1e6, band=codes["band"], trim=codes["trim"],
                         vctrl=codes["vctrl"]))
    return dict(coldstart_us=max(r["lock_us"] for r in rows), ppm_us=max(r["ppm_us"] for r in rows),
                cases=rows, cpu_s=cpu)


def wake_params(wake):
    """The model's wake parameters from a measured wake: a dict with start_s
    (s after sb falls) and ppm, the ring's error at each of WAKE_TIMES_S."""
    try:
        start, ppm = float(wake["start_s"]), [float(x) for x in wake["ppm"]]
    except (KeyError, TypeError, ValueError):
        raise ModelError("a wake needs start_s and a ppm for each wake time") from None
    if len(ppm) != len(WAKE_TIMES_S):
        raise ModelError(f"{len(ppm)} wake errors, {len(WAKE_TIMES_S)} needed")
    if not (math.isfinite(start) and start >= 0 and all(math.isfinite(x) for x in ppm)):
        raise ModelError("the wake's start or an error is not a finite number, or the start is negative")
    if start >= WAKE_TIMES_S[-1]:
        raise ModelError(f"the ring starts {start * 1e9:.0f} ns after sb falls, past the wake table")
    return dict(wake_start_s=start, **{f"wake_ppm_{k}": x for k, x in enumerate(ppm)})


def relock_us(params, folder, leak_a, wake, workers=1, standby_us=10000.0, after_us=8.0, full_reference=False,
              codes=None):
    """Standby of standby_us with the filter leaking leak_a, then the time from
    the wake write to within 100 ppm in frequency, worst over M = 4..8 and
    over cml_div4's four start phases. The ring wakes as wake gives
    (wake_params). Each case is a cold start first, or, with codes
    ({M: (band, trim)}), an acquisition on those held codes."""
    params = dict(params, **wake_params(wake))
    cases = []
    for m in M_VALUES:
        for phase in START_PHASES:
            args = ["+scenario=relock", f"+standby_us={standby_us:g}", f"+after_us={after_us:g}"]
            if full_reference:
                args.append("+full_standby")
            if codes is not None:
                band, trim = codes[m]
                args += [f"+band={int(band)}", f"+trim={int(trim)}"]
            cases.append((f"relock_m{m}_p{phase}", dict(params, m=m, start_phase=phase, leak_a=leak_a), args))
    runs, cpu = _run_cases(folder, cases, workers)
    rows = []
    for m in M_VALUES:
        for phase in START_PHASES:
            run = runs[f"relock_m{m}_p{phase}"]
            wake = run.event("wake")
            relock = settle_time(run.cycles[:, 0], run.cycles[:, 1], after=wake) - wake
            before = run.cycles[run.cycles[:, 0] < run.event("standby")]
            after = run.cycles[run.cycles[:, 0] > wake]
            if before.size == 0 or after.size == 0:
                raise ModelError(f"case m {m} phase {phase}: no cycles on one side of the standby")
            first = run.edges[run.edges[:, 0] > wake]
            if first.size == 0:
                raise ModelError(f"case m {m} phase {phase}: no detector compare after the wake")
            rows.append(dict(m=m, phase=phase, relock_us=relock * 1e6, first_error_ps=first[0, 1] * 1e12,
                             droop_mv=(before[-1, 2] - after[0, 2]) * 1e3))
    return dict(relock_us=max(r["relock_us"] for r in rows), cases=rows, cpu_s=cpu)


def phase_step(params, folder, step_s, cycles, band=None, trim=None, settle_us=3.0):
    """From lock in ping-pong, the feedback stepped by step_s (positive: later);
    the phase error at each of the next `cycles` detector compares, less the
    mean error of the compares before the step. With band and trim given the
    logic skips its calibration and uses them."""
    args = ["+scenario=step", f"+step_ps={step_s * 1e12:.6f}", f"+cycles={int(cycles)}",
            f"+settle_us={settle_us:g}"]
    if band is not None and trim is not None:
        args += [f"+band={int(band)}", f"+trim={int(trim)}"]
    runs, cpu = _run_cases(folder, [("step", dict(params), args)], 1)
    run = runs["step"]
    t_step = run.event("step")
    before = run.edges[run.edges[:, 0] < t_step][-BASELINE_EDGES:]
    after = run.edges[run.edges[:, 0] > t_step][:cycles]
    if len(before) < BASELINE_EDGES or len(after) < cycles:
        raise ModelError(f"{len(before)} compares before and {len(after)} after the step")
    offset = float(np.mean(before[:, 1]))
    return dict(error_s=after[:, 1] - offset, offset_s=offset, time_s=after[:, 0],
                codes=run.codes[-1] if run.codes else None, cpu_s=cpu)


def main():
    import argparse
    ap = argparse.ArgumentParser(description="the model's figures for one parameter file")
    ap.add_argument("params", help="parameter file, one 'name value' a line")
    ap.add_argument("--folder", default=str(ROOT / "build" / "model"), help="run folder")
    ap.add_argument("--leak", type=float, default=100e-12, help="standby leakage (A)")
    ap.add_argument("--workers", type=int, default=1)
    args = ap.parse_args()
    params = read_params(args.params)
    folder = pathlib.Path(args.folder)
    cold = coldstart_us(params, folder / "cold", args.workers)
    for row in cold["cases"]:
        print(f"  M {row['m']}: band {row['band']}, trim {row['trim']}, lock {row['lock_us']:.2f} us, "
              f"100 ppm {row['ppm_us']:.2f} us, vctrl {row['vctrl']:.3f} V")
    print(f"coldstart_us = {cold['coldstart_us']:.3f}")
    print(f"coldstart_ppm_us = {cold['ppm_us']:.3f}")
    wake = dict(start_s=params["wake_start_s"], ppm=[params[f"wake_ppm_{k}"] for k in range(len(WAKE_TIMES_S))])
    relock = relock_us(params, folder / "relock", args.leak, wake, args.workers)
    worst = max(relock["cases"], key=lambda r: r["relock_us"])
    print(f"  worst relock at M {worst['m']}, start phase {worst['phase']}: first error "
          f"{worst['first_error_ps']:.0f} ps, droop {worst['droop_mv']:.1f} mV")
    print(f"relock_us = {relock['relock_us']:.3f}")
    print(f"cpu: cold start {cold['cpu_s']:.1f} s, relock {relock['cpu_s']:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except ModelError as exc:
        print(f"model failed: {exc}")
        raise SystemExit(1)
