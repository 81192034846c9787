#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys
import time

import benchenv
import measure
import pllloop
import spicerun

# The figure must hold within this when the largest step is halved (dB).
TOLERANCE = 1.0


def bench_context(corner, folder):
    """A context on the cells and header of bench loop's run in folder, so that
    the repeat simulates the same view (the extraction in place then)."""
    ctx = benchenv.Context(corner)
    ctx.header = folder / "header.spice"
    ctx.netlist = folder / "cells.spice"
    for path in (ctx.header, ctx.netlist):
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run bench loop at {corner} first")
    return ctx


def main():
    ap = argparse.ArgumentParser(description="make spur-step: the in-lock spur and its floor again at half the largest step")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--folder", help="bench loop's run folder (default: that of signoff sim at the corner)")
    args = ap.parse_args()
    folder = pathlib.Path(args.folder or benchenv.ROOT / "build" / "signoff" / "euclase.sim.loop" / "spec" / "loop" / args.corner)
    state = pllloop.read_state(folder / "inlock_state.txt")
    ctx = bench_context(args.corner, folder)
    step = pllloop.TENC_STEP / 2
    lines = []

    def log(text):
        print(text, flush=True)
        lines.append(text)

    start = time.time()
    log(f"bench loop's run: {folder.relative_to(benchenv.ROOT) if folder.is_relative_to(benchenv.ROOT) else folder}, "
        f"{ctx.view()}; band {state['band']}, trim {state['code']}, start vctrl {state['vctrl']:.5f} V, "
        f"feedback {state['offset']*1e12:.1f} ps late")
    verdict = "FAILED"
    try:
        floor, f_free = pllloop.floor_spur(ctx, state["band"], state["v_lock"], step=step, tag="floor_half")
        shift = pllloop.start_shift(state, f_free)
        log(f"free ring at {state['v_lock']:.5f} V with {step*1e12:g} ps steps: {f_free/1e9:.5f} GHz; the filter's nodes "
            f"start {shift*1e3:+.2f} mV from the settling run's end ({state['shift']*1e3:+.2f} mV at {pllloop.TENC_STEP*1e12:g} ps)")
        spur, errors = pllloop.in_lock(ctx, log, state["band"], state["code"], {**state, "shift": shift}, step=step, tag="inlock_half")
        log("in-lock errors at the half step (ps): " + " ".join(f"{e*1e12:.0f}" for e in errors[:pllloop.SETTLE_FIRST + pllloop.READ + 1]))
        # bench loop writes its own in-lock figure at its end, which may come after the start here
        full = pllloop.read_state(folder / "inlock_state.txt")
        if "spur" not in full:
            raise measure.MeasureError("bench loop's run has not written its in-lock spur: it has not finished")
        log(f"{'figure':<22}{pllloop.TENC_STEP*1e12:>8g} ps{step*1e12:>8g} ps{'change':>10}")
        for name, at_full, half in (("spur_100m_dbc", full["spur"], spur), ("spur_100m_floor_dbc", full["floor"], floor)):
            log(f"{name:<22}{at_full:>11.2f}{half:>11.2f}{half - at_full:>10.2f}")
        held = abs(spur - full["spur"]) <= TOLERANCE
        verdict = f"{'holds' if held else 'does NOT hold'} within {TOLERANCE:g} dB"
    except Exception as exc:      # a failure is recorded too
        log(f"FAILED: {type(exc).__name__}: {exc}")
    log(f"result: spur_100m_dbc {verdict} at half the largest step")
    log(spicerun.cost_line("spur-step", args.corner, time.time() - start) + f"; host {os.cpu_count()} cores")
    record = benchenv.ROOT / "doc" / "runs" / f"spur_step_{args.corner}.txt"
    record.write_text(f"make spur-step CORNER={args.corner} (benches/spurstep.py), run on {time.strftime('%Y-%m-%d')}\n"
                      + "\n".join(lines) + "\n")
    return 0 if verdict.startswith("holds") else 1


if __name__ == "__main__":
    sys.exit(main())
