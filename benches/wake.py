#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import multiprocessing
import pathlib
import subprocess
import sys
import textwrap
import time

import numpy as np

import benchenv
import decks
import measure
import pll
import spicerun
import tuning
import wakemeas

RECORD = benchenv.ROOT / "doc" / "runs" / "wake.rst"
TEMP = 105.0
TARGET = 1.6e9             # the band nearest this at the bias's vmid; M = 4
STANDBY_S = 20e-9          # sb falls here
KICK_S = 2e-9              # after sb falls: the kick that stands for the noise a real ring starts from
SETTLED_S = (300e-9, 400e-9)   # the reference: the ring's mean frequency here, after sb falls
HALF_WINDOW_S = 10e-9
READ_AT_S = (30e-9, 50e-9, 75e-9, 100e-9, 150e-9, 200e-9)


class WakeRunError(RuntimeError):
    pass


def whole_deck(band, vctrl, release_s, off):
    """Every block that wakes with sb, on transistors: sb falls at STANDBY_S,
    tspc_div (M = 4) is released release_s later, and the run ends at the
    end of SETTLED_S."""
    t_end = STANDBY_S + SETTLED_S[1]
    f_max = 1.3 * decks.band_guess(band)
    step = f"{min(7.0, 1e12 / (50 * f_max)):.2f}p"
    t_kick = STANDBY_S + KICK_S
    t_release = STANDBY_S + release_s
    offs = "".join(f"alter @{name}[off]=1\n" for name in off)
    return f"""
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsb sb_s 0 pwl(0 {{vddl}} {STANDBY_S:.4g} {{vddl}} {STANDBY_S + 100e-12:.4g} 0)
rsb sb_s sb 1k
vhold hold_s 0 pwl(0 {{vddl}} {t_release:.5g} {{vddl}} {t_release + 100e-12:.5g} 0)
rhold hold_s hold 1k
xbias vdd vddl 0 sb ib_cp ib_v2i ib_ring ib_div ib_buf ib_c2c1 ib_c2c2 vlo vmid vhi bias
xdcp ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xdrg ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vctl vcs 0 {vctrl:.5f}
rctl vcs vctrl 1k
{decks.bits("b", band, 5)}
{decks.bits("s", 0, 3)}
xv2i vdd 0 vctrl vmid ib_v2i ita itb v2i
xring vdd vddl 0 ita itb b0 b1 b2 b3 b4 sb op on ring
xdiv vdd 0 ib_div op on d4p d4n cml_div4
xc2c1 vdd vddl 0 ib_c2c1 d4p d4n dclk cml2cmos
xtspc vddl 0 dclk s0 s1 s2 hold fdiv tspc_div
cfdiv fdiv 0 15f
xbuf vdd 0 ib_buf op on clkp clkn cml_buf
{decks.CLOCK_NET}xc2c2 vdd vddl 0 ib_c2c2 op on clkcmos cml2cmos
{decks.TREE_LOAD}ikick 0 op pwl(0 0 {t_kick:.4g} 0 {t_kick + 10e-12:.4g} {decks.KICK} {t_kick + 110e-12:.4g} {decks.KICK} {t_kick + 120e-12:.4g} 0)
.options method=trap rshunt=1e12
.control
set num_threads=1
{offs}tran {step} {t_end:.5g} 0 {step}
wrdata whole.txt v(op)-v(on) v(fdiv)
echo "whole done"
.endc
"""


def window_errors(t, vd, reference_s=SETTLED_S, at=READ_AT_S, half=HALF_WINDOW_S):
    """The ring's mean frequency over each window at +-half around the times
    of at (s after sb falls), in ppm of its mean over reference_s; also that
    reference (Hz) and the ring's first rising edge."""
    swung = np.asarray(vd) < -decks.SWING
    if not swung.any():
        raise WakeRunError("the ring did not oscillate")
    # the balanced standby point leaves vd within picovolts of zero, where it crosses at random
    rising = measure.edges(t, vd, 0.0, rising=True)
    rising = rising[rising > t[np.argmax(swung)]]
    if rising.size < 10:
        raise WakeRunError("the ring did not oscillate")

    def mean_f(a, b):
        inside = rising[(rising >= a) & (rising <= b)]
        if inside.size < 4:
            raise WakeRunError(f"fewer than four edges between {a * 1e9:.0f} and {b * 1e9:.0f} ns")
        return measure.frequency(inside)

    f_ref = mean_f(*reference_s)
    return {x: 1e6 * (mean_f(x - half, x + half) / f_ref - 1) for x in at}, f_ref, float(rising[0])


def corner_run(corner, release_s):
    start = time.time()
    ctx = benchenv.Context(corner)
    ctx.folder = benchenv.ROOT / "build" / "wake" / corner
    ctx.folder.mkdir(parents=True, exist_ok=True)
    ctx.temp = TEMP
    ctx.header.write_text("\n".join(line for line in spicerun.header_for(corner).splitlines()
                                    if not line.startswith(".temp")) + f"\n.temp {TEMP:g}\n")
    row = dict(corner=corner, failure=None, commit=tree_state()[0], dirty=tree_state()[1])
    try:
        _, vmid, _ = pll.measure_presets(ctx)
        band = decks.band_near(TARGET)
        row.update(band=band, vctrl=vmid)
        cells = ctx.netlist.read_text()
        body = whole_deck(band, vmid, release_s, ())
        path = ctx.deck("whole", whole_deck(band, vmid, release_s, decks.bipolar_devices(cells, body)))
        row.update(cheap_run(ctx, band, vmid))
        row["whole_cpu"] = run_timed(ctx, path)
        cols = measure.read_columns(path.parent / "whole.txt", ["vd", "fdiv"])
        t = cols["time"] - STANDBY_S
        errors, f_ref, first = window_errors(t, cols["vd"], at=read_times(release_s))
        row.update(errors=errors, f_ref=f_ref, first_edge=first)
        fdiv = measure.edges(t, cols["fdiv"], ctx.vddl / 2, rising=True)
        fdiv = fdiv[fdiv > release_s]
        row["fdiv_ratio"] = f_ref / measure.frequency(fdiv) if fdiv.size >= 3 else float("nan")
    except Exception as exc:  # a failed corner is recorded as such
        row["failure"] = f"{type(exc).__name__}: {exc}"
    row["wall"] = time.time() - start
    saved = dict(row)
    for key in ("errors", "cheap"):
        if key in saved:
            saved[key] = {f"{x:.4e}": v for x, v in saved[key].items()}
    (ctx.folder / "row.json").write_text(json.dumps(saved, indent=1))
    return row


def saved_row(corner):
    row = json.loads((benchenv.ROOT / "build" / "wake" / corner / "row.json").read_text())
    for key in ("errors", "cheap"):
        if key in row:
            row[key] = {float(x): v for x, v in row[key].items()}
    return row


def run_timed(ctx, path):
    before = spicerun.cpu_seconds()
    ctx.run(path, timeout=6 * 3600)
    return spicerun.cpu_seconds() - before


def cheap_run(ctx, band, vctrl):
    before = spicerun.cpu_seconds()
    w = pll.wake_estimate(ctx, band, vctrl, tag="cheap")
    t, ppm = w["currents"]["t"], w["ppm"]
    offsets = np.linspace(-HALF_WINDOW_S, HALF_WINDOW_S, 21)
    at = {x: float(np.mean([wakemeas.at_time(t, ppm, x + d) for d in offsets])) for x in read_times(release_of())}
    return dict(cheap=at, cheap_start=wakemeas.start_time(w["currents"]), cheap_cpu=spicerun.cpu_seconds() - before)


def tree_state():
    """The commit and the uncommitted changes to cells/, spice/, benches/ and rtl/."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, cwd=benchenv.ROOT).stdout.strip()
    dirty = subprocess.run(["git", "status", "--short", "cells", "spice", "benches", "rtl"], capture_output=True,
                           text=True, cwd=benchenv.ROOT).stdout.strip() or "none"
    return head, dirty


def table(rows):
    widths = [max(len(str(r[k])) for r in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows[1:]]
    return "\n".join(lines + [rule])


def write_record(rows, release_s, wait, note=""):
    states = {(r["commit"], r["dirty"]) for r in rows}
    if len(states) != 1:
        raise WakeRunError("the corners' runs were made at different states of the tree")
    head, dirty = states.pop()
    times = read_times(release_s)
    results = [("corner", "band", "vctrl", "ring", "run") + tuple(f"{x * 1e9:.0f} ns" for x in times)]
    costs = [("corner", "whole run CPU (s)", "cheap estimate CPU (s)", "wall (s)")]
    failures = []
    for r in rows:
        if r["failure"]:
            failures.append(f"{r['corner']}: {r['failure']}")
            results.append((r["corner"], r.get("band", "-"), "-", "-", "failed") + ("-",) * len(times))
        else:
            results.append((r["corner"], r["band"], f"{r['vctrl']:.3f} V", f"{r['f_ref'] / 1e9:.4f} GHz", "transistors")
                           + tuple(f"{r['errors'][x]:+.1f}" for x in times))
            results.append(("", "", "", "", "cheap estimate") + tuple(f"{r['cheap'][x]:+.1f}" for x in times))
        costs.append((r["corner"], f"{r.get('whole_cpu', float('nan')):.0f}", f"{r.get('cheap_cpu', float('nan')):.0f}",
                      f"{r['wall']:.0f}"))
    starts = "\n".join(f"* {r['corner']}: the first rising edge of the ring {r['first_edge'] * 1e9:.1f} ns after sb "
                       f"falls (kicked at {KICK_S * 1e9:.0f} ns); the cheap estimate starts the ring at "
                       f"{r['cheap_start'] * 1e9:.1f} ns; the ring over fdiv after the release "
                       f"{r['fdiv_ratio']:.3f} (16 expected)" for r in rows if not r["failure"])
    text = f"""Wake on transistors
===================

The ring's wake from standby was run on transistors by ``python3
benches/wake.py`` (``make wake``), outside CI, at commit {head}, with
these uncommitted changes to cells/, spice/, benches/ and rtl/ at the time::

{textwrap.indent(dirty, '  ')}

Each run holds the bias, v2i, the ring with its real loads (cml_div4 with
cml2cmos and tspc_div at M = 4, cml_buf on the clock net, cml2cmos for
clkcmos on the fabric's load) from their operating point in standby at
{TEMP:g} C. sb falls at {STANDBY_S * 1e9:.0f} ns and tspc_div is released
WAKE_WAIT = {wait} reference cycles ({release_s * 1e9:.0f} ns) later. The
control voltage is the bias's own vmid through 1 kOhm, and the band is the
one whose rough frequency is nearest 1.6 GHz. A 400 uA kick of 100 ps into op
{KICK_S * 1e9:.0f} ns after sb falls stands for the noise that starts a real
ring. Every figure is from the schematic with estimated wire loads.

The error is the ring's mean frequency over 20 ns around each time after sb
falls, in ppm of its mean over {SETTLED_S[0] * 1e9:.0f} to
{SETTLED_S[1] * 1e9:.0f} ns. The cheap estimate is bench standby's method
(pll.wake_estimate) at the same corner, band and control voltage: bias, v2i
and the still ring from standby, turned into frequency by the ring's
sensitivities, averaged over the same windows.

Results (ppm)
-------------

{table(results)}

{starts}

"""
    if failures:
        text += "Failed corners:\n\n" + "\n".join(f"* {f}" for f in failures) + "\n\n"
    if note.strip():
        text += note.strip() + "\n\n"
    text += f"""CPU time
--------

CPU time of each corner's simulators (one ngspice thread each); the corners ran side by side, each in its own process, the cheap estimate's four decks side by side before the whole run.

{table(costs)}
"""
    RECORD.write_text(text)
    return failures


def read_times(release_s):
    """The windows read: READ_AT_S and the release."""
    return tuple(sorted(set(READ_AT_S) | {release_s}))


def release_of():
    """The release after sb falls (s): WAKE_WAIT reference cycles of the logic's top."""
    return wakemeas.rtl_wake_wait((benchenv.ROOT / "rtl" / "euclase_logic.sv").read_text()) / tuning.F_REF


def main():
    ap = argparse.ArgumentParser(description="the whole wake from standby on transistors at 105 C; writes doc/runs/wake.rst")
    ap.add_argument("--corner", action="append", choices=["tt", "ss", "ff"], help="one corner (repeat for more)")
    ap.add_argument("--judge-only", action="store_true", help="write the record again from the last runs' results")
    ap.add_argument("--note", type=pathlib.Path, help="text on the results, written into the record")
    args = ap.parse_args()
    corners = args.corner or ["tt", "ss", "ff"]
    wait = wakemeas.rtl_wake_wait((benchenv.ROOT / "rtl" / "euclase_logic.sv").read_text())
    release_s = release_of()
    if args.judge_only:
        rows = [saved_row(c) for c in corners]
    else:
        # a process a corner, so that each counts its own simulators' CPU time
        context = multiprocessing.get_context("fork")
        with concurrent.futures.ProcessPoolExecutor(len(corners), mp_context=context) as pool:
            rows = list(pool.map(corner_run, corners, [release_s] * len(corners)))
    note = args.note.read_text() if args.note else ""
    failures = write_record(rows, release_s, wait, note)
    print(RECORD.read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
