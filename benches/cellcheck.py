#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys
import time

import numpy as np

import benchenv
import ladder
import measure
import modelmeas
import pll
import sampler
import spicerun

PERIOD = 10e-9
FIRST = 1e-9                 # the first rising edge of refin and fdiv
STEP_CYCLE = 5
CYCLES = 18
V_START = 1.65               # every filter node starts here, near vmid at every corner
EXTRACTED = benchenv.ROOT / "build" / "extracted" / "cp_sampler.spice"
DRAWN_BLOCKS = ("cp", "sampler", "nonoverlap")
PHASES = ("pma", "pmb", "sha", "shb")
SAVED = ("ref", "up", "c1n") + PHASES


class CheckError(RuntimeError):
    """A missing netlist, or a run that does not give what is asked of it."""


def extracted_cells(netlist_dir=benchenv.ROOT / "build" / "netlist", extracted=EXTRACTED):
    """The leaf cells with the extracted cp_sampler in place of the drawn
    blocks' wire loads (the flat extraction carries the real ones)."""
    if not pathlib.Path(extracted).is_file():
        raise CheckError(f"no extraction at {extracted}: run make layout and signoff extract signoff/cp_sampler.toml")
    parts = []
    for path in sorted(pathlib.Path(netlist_dir).glob("*.spice")):
        text = path.read_text()
        if path.stem in DRAWN_BLOCKS:
            text = "\n".join(line for line in text.splitlines() if not line.lower().startswith("cw_")) + "\n"
        parts.append(text)
    extraction = pathlib.Path(extracted).read_text()
    if ".subckt cp_sampler " not in extraction.lower():
        raise CheckError(f"{extracted} holds no subcircuit cp_sampler")
    return "".join(parts) + extraction


def fdiv_starts(error):
    return [FIRST + k * PERIOD + (error if k == STEP_CYCLE else 0.0) for k in range(CYCLES)]


def check_deck(vddl, nodeset, error):
    """Bench sampler's ripple deck with fdiv late by error in STEP_CYCLE and
    this check's run and saved waveforms."""
    text = sampler.ripple_deck(V_START, vddl, nodeset)
    text, found = re.subn(r"(?m)^vfdiv .*$", f"vfdiv fdiv_s 0 {modelmeas._pwl_clock(fdiv_starts(error))}", text)
    if found != 1:
        raise CheckError("bench sampler's deck has no single fdiv source")
    if nodeset is None:
        return text
    probes = " ".join(f"v({name})" if name in ("ref", "up", "c1n") else f"v(xcps.{name})" for name in SAVED)
    control = f""".control
set num_threads=1
tran 10p {CYCLES * PERIOD * 1e9:.1f}n 0 100p
wrdata check.txt {probes}
.endc"""
    text, found = re.subn(r"(?s)\.control.*\.endc", lambda _: control, text)
    if found != 1:
        raise CheckError("bench sampler's deck has no single control block")
    return re.sub(r"(?m)^\.save .*$", ".save " + probes, text)


def charge_step(t, v, t_zero, v_zero, at):
    """v less v_zero at time at (both interpolated): the difference that one
    late edge leaves on a node."""
    t, v, t_zero, v_zero = (np.asarray(x, dtype=float) for x in (t, v, t_zero, v_zero))
    for a, b in ((t, v), (t_zero, v_zero)):
        if a.ndim != 1 or a.shape != b.shape or a.size < 2:
            raise CheckError("time and value must be equal arrays of two or more points")
        if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))) or np.any(np.diff(a) < 0):
            raise CheckError("a waveform is garbled")
        if not a[0] <= at <= a[-1]:
            raise CheckError(f"a waveform does not reach {at * 1e9:.2f} ns")
    return float(np.interp(at, t, v) - np.interp(at, t_zero, v_zero))


def swap_end(t, phases, after, level):
    """The last of the phase lines' first mid-swing crossings after `after`
    (either direction): when the swap of the sampling capacitors is done."""
    t = np.asarray(t, dtype=float)
    if not phases:
        raise CheckError("no phase lines")
    ends = []
    for name, wave in phases.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise CheckError(f"phase line {name} is garbled")
        crossings = [e for rising in (True, False) for e in measure.edges(t, wave, level, rising=rising) if e > after]
        if not crossings:
            raise CheckError(f"phase line {name} does not switch after {after * 1e9:.2f} ns")
        ends.append(min(crossings))
    return max(ends)


def figures(lates, zero, vddl, vdd):
    """c1n's step (V) for each late run, and the swap timing, of one cell."""
    t_end = CYCLES * PERIOD - 0.2e-9
    steps = [charge_step(late["time"], late["c1n"], zero["time"], zero["c1n"], t_end) for late in lates]
    t = zero["time"]
    falls = measure.edges(t, zero["ref"], vddl / 2, rising=False)
    ups = measure.edges(t, zero["up"], vddl / 2, rising=True)
    swaps = []
    for fall in falls[1:STEP_CYCLE]:
        end = swap_end(t, {name: zero[name] for name in PHASES}, fall, vdd / 2)
        after = ups[ups > fall]
        if not after.size:
            raise CheckError("no pump pulse after a swap")
        swaps.append((end - fall, after[0] - end))
    delay = max(s[0] for s in swaps)
    margin = min(s[1] for s in swaps)
    return steps, delay, margin


def ratio_rows(ladders):
    """(error, schematic step, extraction step, their ratio) at every ladder error but the aligned one."""
    rows = []
    for (e, _, sch), (e_ext, _, ext) in zip(ladders["schematic"]["rows"], ladders["extraction"]["rows"]):
        if e != e_ext:
            raise CheckError("the two ladders are not at the same errors")
        if e == 0:
            continue
        if sch == 0 or (sch > 0) != (e > 0):
            raise CheckError(f"the schematic's charge at {e * 1e12:+.0f} ps has the wrong sign or none")
        rows.append((e, sch, ext, ext / sch))
    return rows


def main():
    ap = argparse.ArgumentParser(description="cp_sampler as drawn against its schematic in the loop's own deck")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--finer", action="store_true", help="the ladder with finer steps, to check that it has converged")
    args = ap.parse_args()
    start = time.time()
    ctx = benchenv.Context(args.corner)
    cells = {"schematic": ctx.netlist.read_text(), "extraction": extracted_cells()}
    stepping = ladder.STEPPING.finer() if args.finer else ladder.STEPPING
    vmid = pll.measure_presets(ctx)[1]

    paths = {}
    for cell, text in cells.items():
        ctx.netlist = ctx.folder / f"cells_{cell}.spice"
        ctx.netlist.write_text(text)
        paths[cell] = ctx.deck(f"{cell}_op", check_deck(ctx.vddl, None, 0.0), levels=("cp_sampler",))
    ctx.run_many(list(paths.values()))
    runs = {}
    for cell in cells:
        ctx.netlist = ctx.folder / f"cells_{cell}.spice"
        nodeset = sampler.nodeset_lines(paths[cell].parent)
        runs[cell] = ctx.deck(f"{cell}_aligned", check_deck(ctx.vddl, nodeset, 0.0), levels=("cp_sampler",))
    ctx.run_many(list(runs.values()))

    ladders = {}
    for cell in cells:
        ctx.netlist = ctx.folder / f"cells_{cell}.spice"
        zero = measure.read_columns(runs[cell].parent / "check.txt", list(SAVED))
        _, delay, margin = figures([], zero, ctx.vddl, ctx.vdd)
        ladders[cell] = ladder.measure_ladder(ctx, vmid, sampler.RESET_CODE, tag=f"{cell}_ladder", stepping=stepping)
        found = ladders[cell]
        print(f"{cell}: swap done {delay * 1e9:.2f} ns after ref falls, {margin * 1e9:.2f} ns before the next UP; "
              f"ladder slope {found['slope'] * 1e6:.2f} uA within +-{ladder.SLOPE_SPAN * 1e12:.0f} ps, signs differ "
              f"by {100 * found['odd']:.2f} % from {ladder.ODD_FROM * 1e12:.0f} ps and {found['floor'] * 1e15:.3f} fC "
              f"below; carry {100 * found['carry']:.1f} %; aligned charge {np.mean(found['aligned']) * 1e15:+.3f} fC; "
              f"CsA {found['csa'] * 1e15:.1f} fF, CsB {found['csb'] * 1e15:.1f} fF, share switch {found['ron']:.0f} Ohm")
    print("fdiv late (ps), charge beside the aligned run on the schematic and the extraction (fC), ratio:")
    for e, sch, ext, ratio in ratio_rows(ladders):
        print(f"  {e * 1e12:+5.0f}  {sch * 1e15:+8.3f}  {ext * 1e15:+8.3f}  {ratio:.3f}")
    print(f"run: cellcheck at {ctx.corner} (pfd, cp_sampler, lpf, v2i and bias; trim {sampler.RESET_CODE}; "
          f"vctrl held at vmid {vmid:.3f} V for the ladder; {stepping})")
    by_error = {row[0]: row[3] for row in ratio_rows(ladders)}
    print(f"charge_ratio_slope = {ladders['extraction']['slope'] / ladders['schematic']['slope']:.3f}")
    for e in (100e-12, -100e-12, 500e-12, -500e-12):
        sign = "late" if e > 0 else "early"
        print(f"charge_ratio_{abs(e) * 1e12:.0f}ps_{sign} = {by_error[e]:.3f}")
    print(f"odd_schematic_pct = {100 * ladders['schematic']['odd']:.2f}")
    print(f"odd_schematic_floor_fc = {ladders['schematic']['floor'] * 1e15:.3f}")
    print(spicerun.cost_line("cellcheck", ctx.corner, time.time() - start))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:      # a check that can't finish must fail
        print(f"cellcheck failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        sys.exit(1)
