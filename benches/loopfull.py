#!/usr/bin/env python3
"""make loop-full: the all-transistor loop at one corner, settling from preset codes.

Every block on transistors, ring and dividers too. The band and trim come from
the same search and rule as bench loop; the filter starts at vmid (the preset)
and the feedback 1 ns late; ping-pong runs until settled. The result, a failure
too, and the CPU time go to doc/runs/loop_full_CORNER.txt. Too long for CI
(euclase-fabric: design review, R9); run by hand."""
import argparse
import os
import pathlib
import resource
import sys
import time

import numpy as np

import benchenv
import measure
import oscbench
import pll
import pllloop
import tuning


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--us", type=float, default=4.0, help="simulated time after the first edge, us")
    args = ap.parse_args()
    ctx = benchenv.Context(args.corner)
    lines = []

    def log(text):
        print(text, flush=True)
        lines.append(text)

    start = time.time()
    record = benchenv.ROOT / "doc" / "runs" / f"loop_full_{args.corner}.txt"
    try:
        vlo, vmid, vhi = pll.measure_presets(ctx)
        target = pllloop.N_LOOP * pllloop.F_REF
        band, _ = tuning.band_search(lambda b: oscbench.measure_bands(ctx, [b], (vmid,), tag="search")[0][b][0], target)
        vcs = (0.9, vlo, vmid, vhi, 2.4)
        curves, _ = oscbench.measure_bands(ctx, [band], vcs, tag="fit")
        icp, _, _ = pll.measure_pump(ctx, vmid)
        fs = curves[band]
        code = tuning.trim_code(icp, (fs[3] - fs[1]) / (vcs[3] - vcs[1]) / pllloop.N_LOOP, pll.TARGET_GAIN)
        log(f"loop-full at {args.corner}: band {band}, trim {code}, start at vmid {vmid:.3f} V, feedback 1 ns late, "
            f"{args.us:g} us after the first edge")
        levels = ("cp_sampler", "pll_core")
        a = ctx.deck("full_free", pllloop.transistor_deck(band, code, vmid, 0.0, 45e-9, False), levels=levels)
        ctx.run(a, timeout=3600)
        cols = measure.read_columns(a.parent / "tenc.txt", ["ref", "fdiv", "osc", "vctrl", "c1n", "csa", "csb", "idd", "iddl"])
        div_e = measure.edges(cols["time"], cols["fdiv"], ctx.vddl / 2, rising=True)
        t1 = float(div_e[div_e > 25e-9][0]) - 1e-9
        t_stop = t1 + args.us * 1e-6
        b = ctx.deck("full", pllloop.transistor_deck(band, code, vmid, t1, t_stop, True), levels=levels)
        ctx.run(b, timeout=6 * 3600)
        cols = measure.read_columns(b.parent / "tenc.txt", ["ref", "fdiv", "osc", "vctrl", "c1n", "csa", "csb", "idd", "iddl"])
        t = cols["time"]
        tr, er = measure.phase_errors(measure.edges(t, cols["ref"], ctx.vddl / 2),
                                      measure.edges(t, cols["fdiv"], ctx.vddl / 2), pllloop.T_REF)
        er = er[tr >= t1 - 1e-9]
        log("phase error every 20 cycles (ps): " + " ".join(f"{e*1e12:.0f}" for e in er[::20]))
        log(f"lock_phase_ps (last 30 cycles) = {measure.worst_offset(er, 30)*1e12:.2f}")
        verdict = "settled" if measure.worst_offset(er, 30) < 100e-12 else "NOT settled within the run"
        log(f"result: {verdict}")
    except Exception as exc:      # a failure is recorded too
        log(f"result: FAILED: {type(exc).__name__}: {exc}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"wall time {time.time() - start:.0f} s; ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s; host {os.cpu_count()} cores")
    record.write_text("make loop-full (benches/loopfull.py): all-transistor loop, schematic\n"
                      f"run on {time.strftime('%Y-%m-%d')}\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
