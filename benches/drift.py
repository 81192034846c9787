#!/usr/bin/env python3
import argparse
import json
import math
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import benchenv  # noqa: E402
import crossings  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import oscbench  # noqa: E402
import pll  # noqa: E402
import spicerun  # noqa: E402
import tuning  # noqa: E402

ROOT = spicerun.ROOT
WORK = ROOT / "build" / "drift"
RECORD = ROOT / "doc" / "runs" / "drift.rst"
TEMPS = (-40, 105)
WINDOW = (0.9, 2.4)
M_VALUES = (4, 5, 6, 7, 8)


class PointError(RuntimeError):
    """An oscillator point that could not be simulated or read."""


class Setting(benchenv.Context):
    """A locked corner's models and supplies at another temperature, with the
    cells as netlisted when the run starts."""

    def __init__(self, process, temp, cells_text):
        locked = spicerun.corners()[process]
        self.crossing = dict(process=locked["process"], res=locked.get("res", "typ"),
                             cap=locked.get("cap", "typ"), hbt=locked.get("hbt", "typ"), temp=temp,
                             vdd=locked["vdd"], vddl=locked["params"]["vddl"])
        self.corner = f"{process}_{'m' if temp < 0 else 'p'}{abs(temp)}"
        self.folder = WORK / self.corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(crossings.header(self.corner, self.crossing))
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(cells_text)
        self.vdd = float(self.crossing["vdd"])
        self.vddl = float(self.crossing["vddl"])
        self.temp = float(temp)
        self.cpu = 0.0
        self.points = {}       # (band, vctrl) -> Hz
        self.failed = {}       # (band, vctrl) -> why
        self.decks = 0

    def run(self, path, timeout=1800, allow=()):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return spicerun.run(path, path.parent, timeout, allow)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    def frequencies(self, band, vcs):
        """The ring's frequency at band and each control voltage, running only
        the points not yet simulated here, all in one deck."""
        for v in vcs:
            if (band, v) in self.failed:
                raise PointError(self.failed[(band, v)])
        missing = tuple(v for v in vcs if (band, v) not in self.points)
        if missing:
            self.decks += 1
            path = oscbench.band_deck(self, band, missing, tag=f"osc{self.decks:03d}")
            try:
                self.run(path, allow=(decks.EDGE_NOT_YET,))
                found = oscbench.read_band(path, missing)
            except (spicerun.SimError, measure.MeasureError) as exc:
                why = f"{self.corner} band {band}: {exc}"
                for v in missing:
                    self.failed[(band, v)] = why
                raise PointError(why) from exc
            for v, f in zip(missing, found):
                self.points[(band, v)] = float(f)
        return [self.points[(band, v)] for v in vcs]


def window_margin(v_lock, window=WINDOW):
    """Distance from the lock voltage to the nearer end of the window (V);
    negative outside it."""
    low, high = window
    if not low < high:
        raise ValueError("the window's ends must rise")
    return min(v_lock - low, high - v_lock)


def lock_on_curve(vcs, fs, target):
    """Lock voltage, its margin to the window and how it was found. Inside the
    curve it is tuning.lock_point; beyond an end it is extrapolated along the
    chord of the last two points, and marked so."""
    vcs = [float(v) for v in vcs]
    fs = [float(f) for f in fs]
    if len(vcs) < 3 or len(fs) != len(vcs) or not all(math.isfinite(x) for x in vcs + fs):
        raise tuning.TuningError("a curve needs three or more finite points")
    if any(b <= a for a, b in zip(fs, fs[1:])) or any(b <= a for a, b in zip(vcs, vcs[1:])):
        raise tuning.TuningError("the curve does not rise with the control voltage")
    if fs[0] <= target <= fs[-1]:
        v, _ = tuning.lock_point(vcs, fs, target)
        how = "interpolated"
    elif target > fs[-1]:
        slope = (fs[-1] - fs[-2]) / (vcs[-1] - vcs[-2])
        v = vcs[-1] + (target - fs[-1]) / slope
        how = "extrapolated"
    else:
        slope = (fs[1] - fs[0]) / (vcs[1] - vcs[0])
        v = vcs[0] - (fs[0] - target) / slope
        how = "extrapolated"
    return v, window_margin(v), how


def presets(setting):
    vlo, vmid, vhi = pll.measure_presets(setting)
    return round(vlo, 4), round(vmid, 4), round(vhi, 4)


def drift(process, m_values, cells_text, log):
    """Rows of one process corner: for each M and each starting temperature,
    the band searched there and the lock read at the other end."""
    settings = {t: Setting(process, t, cells_text) for t in TEMPS}
    vmid = {}
    for t, s in settings.items():
        vmid[t] = presets(s)[1]
        log(f"{s.corner}: vmid {vmid[t]:.4f} V (bias)")

    searched = {}
    for t, s in settings.items():
        for m in m_values:
            target = 4 * m * tuning.F_REF
            try:
                band, asked = tuning.band_search(lambda b: s.frequencies(b, (vmid[t],))[0], target)
            except PointError as exc:
                searched[(t, m)] = (None, str(exc))
                log(f"{s.corner} M {m}: search failed: {exc}")
                continue
            searched[(t, m)] = (band, asked[band])
            log(f"{s.corner} M {m}: band {band}, {asked[band]/1e9:.4f} GHz at vmid "
                f"(asked {', '.join(str(b) for b in sorted(asked))})")

    rows = []
    for t_cal in TEMPS:
        t_run = TEMPS[1] if t_cal == TEMPS[0] else TEMPS[0]
        s = settings[t_run]
        for m in m_values:
            target = 4 * m * tuning.F_REF
            band, f_cal = searched[(t_cal, m)]
            vcs = (WINDOW[0], vmid[t_run], WINDOW[1])
            nan = float("nan")
            if band is None:
                rows.append(dict(process=process, m=m, t_cal=t_cal, t_run=t_run, band=None, f_cal=nan,
                                 fs=[nan] * 3, vcs=vcs, v_lock=nan, margin=nan, how="search failed: " + f_cal))
                continue
            try:
                fs = s.frequencies(band, vcs)
                v, margin, how = lock_on_curve(vcs, fs, target)
            except (PointError, tuning.TuningError) as exc:
                fs = [s.points.get((band, v), nan) for v in vcs]
                v, margin, how = nan, nan, f"failed: {exc}"
            rows.append(dict(process=process, m=m, t_cal=t_cal, t_run=t_run, band=band, f_cal=f_cal,
                             fs=fs, vcs=vcs, v_lock=v, margin=margin, how=how))
            log(f"{process} M {m}: band {band} from {t_cal} C, at {t_run} C "
                + " ".join(f"{f/1e9:.4f}" for f in fs) + f" GHz; lock {v:.3f} V ({how}), margin {margin:+.3f} V")
    cpu = sum(s.cpu for s in settings.values())
    points = sum(len(s.points) for s in settings.values())
    return rows, cpu, points


def tree_state():
    """The commit and the uncommitted changes of the cells and the bench code,
    since the oscillator deck and its reading live in benches/."""
    state = crossings.tree_state()
    out = subprocess.run(["git", "status", "--short", "cells/", "spice/", "benches/"], cwd=ROOT,
                         capture_output=True, text=True)
    if out.returncode != 0:
        raise RuntimeError(f"git status: {out.stderr.strip()}")
    state["cells"] = out.stdout.rstrip("\n")
    return state


def brief_error(text):
    """The setting, band and deck of a failed point and ngspice's first
    complaint, without folders."""
    for prefix in ("search failed: ", "failed: "):
        if text.startswith(prefix):
            text = text[len(prefix):]
    head = text.split(": ngspice", 1)[0]
    head = " ".join(w.rsplit("/", 1)[-1] for w in head.split(" "))
    step = re.search(r"Timestep too small; time = ([0-9.e+-]+).*?trouble with ([\w.]+?):", text)
    if step:
        return f"{head}: time step too small at {float(step.group(1))*1e9:.2f} ns in {step.group(2)}"
    return f"{head}: " + "; ".join(text.split("; ")[1:3])


def ghz(f, unit=" GHz"):
    return "none" if f != f else f"{f/1e9:.3f}{unit}"


def write_record(state, rows, cost):
    table_rows = [("corner", "M", "band", "searched at", "f at vmid there", "read at",
                   "f at 0.9 / vmid / 2.4 V", "lock", "margin", "result")]
    failed, reasons = [], []
    for r in rows:
        ok = r["margin"] >= 0
        if r["v_lock"] == r["v_lock"]:
            lock = f"{r['v_lock']:.3f} V"
        else:
            lock = "no search" if r["band"] is None else "no curve"
            why = brief_error(r["how"])
            if why not in reasons:
                reasons.append(why)
        if r["how"] == "extrapolated":
            lock += " (extrapolated)"
        table_rows.append((r["process"], str(r["m"]), "none" if r["band"] is None else str(r["band"]),
                           f"{r['t_cal']} C",
                           ghz(r["f_cal"]), f"{r['t_run']} C",
                           " / ".join(ghz(f, "") for f in r["fs"]) + " GHz", lock,
                           "none" if r["margin"] != r["margin"] else f"{r['margin']:+.3f} V",
                           "pass" if ok else "FAIL"))
        if not ok:
            failed.append(f"{r['process']}, M = {r['m']}, searched at {r['t_cal']} C and read at {r['t_run']} C")
    cpu_rows = [("corner", "oscillator points", "ngspice CPU (s)")]
    for process, (cpu, points) in cost.items():
        cpu_rows.append((process, str(points), f"{cpu:.0f}"))
    cpu_rows.append(("all", str(sum(p for _, p in cost.values())), f"{sum(c for c, _ in cost.values()):.0f}"))
    changed = state["cells"] or "none"
    text = f"""Temperature drift after the band search
=======================================

The band search runs once, at whatever temperature the die has when the
loop is calibrated, and the codes are kept while the die warms or cools. This
record takes the worst case of that: the band that the search picks at one
end of the temperature range (-40 C or 105 C), then the lock voltage that the
same band needs at the other end. It was made by ``python3 benches/drift.py``
(``make drift``) for the tt, ss and ff corners (each with its own passives,
HBT corner and supplies, at both temperatures) and M = 4 to 8.

The search is tuning.band_search on the transistor ring (ring, v2i, bias and
the three real loads, the oscillator deck of bench vco) at the bias's own vmid
at that temperature. At the other temperature the kept band is run at
0.9 V, that temperature's vmid and 2.4 V, and the target is met on the
quadratic through the three points (tuning.lock_point). A target beyond the
curve's ends has its lock voltage extrapolated along the last chord and is a
failure. The margin is the distance to the nearer end of the control window
(0.9 to 2.4 V). Every figure is from the schematic with estimated wire loads.

The run was made at commit {state['head']}. Uncommitted changes to cells/,
spice/ and benches/ at the time (``git status --short``)::

{chr(10).join('  ' + line for line in changed.splitlines())}
{state.get('note', '')}
Results
-------

{crossings.table(table_rows)}

"""
    measured = [r for r in rows if r["margin"] == r["margin"]]
    if measured:
        worst = min(measured, key=lambda r: r["margin"])
        text += (f"The least margin is {worst['margin']:+.3f} V ({worst['process']}, M = {worst['m']}, band "
                 f"{worst['band']} searched at {worst['t_cal']} C and read at {worst['t_run']} C).\n\n")
    if reasons:
        text += ("Oscillator points that could not be simulated, as ngspice reported them:\n\n"
                 + "".join(f"* {why}\n" for why in reasons) + "\n")
    if failed:
        text += f"{len(failed)} of {len(rows)} cases fail.\n\n"
    else:
        text += "Every lock voltage lies inside the window.\n\n"
    text += f"""CPU time
--------

ngspice's CPU time, one deck at a time with one thread, with each oscillator
point simulated once.

{crossings.table(cpu_rows)}
"""
    RECORD.write_text(text)
    return failed


def main():
    ap = argparse.ArgumentParser(description='The band chosen at one end of the temperature range, read at the other')
    ap.add_argument("--process", action="append", choices=["tt", "ss", "ff"],
                    help="one process corner (repeat for more); all by default")
    ap.add_argument("--m", action="append", type=int, choices=M_VALUES, help="one M (repeat for more)")
    ap.add_argument("--judge-only", action="store_true", help="write the record again from the last run")
    args = ap.parse_args()
    saved = WORK / "rows.json"
    if args.judge_only:
        data = json.loads(saved.read_text())
        state, rows, cost = data["state"], data["rows"], data["cost"]
    else:
        processes = args.process or ["tt", "ss", "ff"]
        m_values = tuple(sorted(args.m)) if args.m else M_VALUES
        state = tree_state()
        netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
        if not netlists:
            raise SystemExit("no netlisted cells in build/netlist: run make netlist")
        cells_text = "".join(p.read_text() for p in netlists)
        rows, cost = [], {}
        for process in processes:
            start = time.time()
            found, cpu, points = drift(process, m_values, cells_text, print)
            rows += found
            cost[process] = (cpu, points)
            print(f"{process}: {points} points, {cpu:.0f} s CPU, {time.time() - start:.0f} s wall", flush=True)
            saved.write_text(json.dumps(dict(state=state, rows=rows, cost=cost), indent=1))
    failed = write_record(state, rows, cost)
    print(f"{len(failed)} of {len(rows)} cases fail; record in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a run that can't finish must fail, never write a partial pass
        print(f"drift failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
