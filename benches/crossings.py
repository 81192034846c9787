#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import multiprocessing
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import textwrap
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
UNIT = ROOT / "benches" / "unit"
WORK = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "runs" / "crossings.rst"

# hbt follows the transistors, res and cap are the passives
CROSSINGS = {
    "slow_cold": dict(process="ss", hbt="wcs", res="wcs", cap="wcs", temp=-40, vdd=3.135, vddl=1.14),
    "fast_hot": dict(process="ff", hbt="bcs", res="bcs", cap="bcs", temp=105, vdd=3.135, vddl=1.14),
    "ss_bcs": dict(process="ss", hbt="wcs", res="bcs", cap="bcs", temp=27, vdd=3.3, vddl=1.2),
    "ff_wcs": dict(process="ff", hbt="bcs", res="wcs", cap="wcs", temp=27, vdd=3.3, vddl=1.2),
}


# ideal sources of the decks that stand for the bias's outputs: source, value in the deck,
# and the bias_dc figure (A or V) that takes its place at a crossing
CARRIED = {
    "cp_tran": (("iib", "20u", "ib_cp"),),
    "vco_ends": (("iib", "20u", "ib_v2i"), ("iibd", "20u", "ib_div"), ("iibb", "20u", "ib_buf"),
                 ("iibc", "20u", "ib_c2c2"), ("vref", "1.65", "vmid")),
    "cml_div4_tb": (("iib", "20u", "ib_div"),),
    "cml_buf_tb": (("iib", "20u", "ib_buf"),),
}
OUTPUTS = ("cp", "v2i", "ring", "div", "buf", "c2c1", "c2c2")


def about(crossing):
    return (f"{crossing['process']} devices (hbt {crossing['hbt']}), {crossing['res']} passives, "
            f"{crossing['temp']} C, {crossing['vdd']} / {crossing['vddl']} V")


class JudgeError(ValueError):
    """A log that does not hold the lines its deck prints."""


def header(name, crossing):
    """Model and supply lines of one crossing, written as spicerun.header_for
    writes those of a locked corner."""
    proc = crossing["process"]
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[proc]
    models = spicerun.MODELS
    lines = [
        f"* corner {name}",
        f".lib {models}/cornerMOSlv.lib mos_{proc}",
        f".lib {models}/cornerMOShv.lib mos_{proc}",
        f".lib {models}/cornerRES.lib res_{crossing['res']}",
        f".lib {models}/cornerCAP.lib cap_{crossing['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{crossing['hbt']}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']}",
        f".param vddl={crossing['vddl']}",
    ]
    return "\n".join(lines) + "\n"


def tree_state():
    """The commit and the uncommitted changes of the cells and decks."""
    def git(*args):
        out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if out.returncode != 0:
            raise RuntimeError(f"git {' '.join(args)}: {out.stderr.strip()}")
        return out.stdout.rstrip("\n")
    return dict(head=git("rev-parse", "HEAD"),
                cells=git("status", "--short", "cells/", "spice/", "benches/unit/"))


def snapshot(folder):
    """Copy the netlisted leaves and hand-written levels, so that a cell
    netlisted again while the run goes on does not change it halfway."""
    folder.mkdir(parents=True, exist_ok=True)
    files = spicerun.cell_files()
    if not files:
        raise RuntimeError("no netlisted cells in build/netlist: run make netlist")
    for path in files.values():
        shutil.copy(path, folder / path.name)
    return {name: folder / path.name for name, path in files.items()}


def carry(text, deck, figures):
    """The deck with each ideal source of CARRIED set to the bias's figure."""
    for source, nominal, key in CARRIED.get(deck, ()):
        pattern = re.compile(rf"^({source}\s+\S+\s+\S+\s+){re.escape(nominal)}[ \t]*$",
                             re.IGNORECASE | re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"{deck}: no single line '{source} ... {nominal}'")
        text = pattern.sub(lambda m: f"{m.group(1)}{figures[key]:.6g}", text)
    return text


def compose(deck, crossing_name, copies, figures=None):
    text = (UNIT / f"{deck}.sp").read_text()
    if deck in CARRIED:
        if figures is None:
            raise ValueError(f"{deck}: no bias figures at {crossing_name}")
        text = carry(text, deck, figures)
    parts = [f"* {deck} at {crossing_name}", header(crossing_name, CROSSINGS[crossing_name])]
    parts += [f".include {copies[path.stem.lower()]}" for path in spicerun.cells_used(text)]
    parts.append(text)
    return "\n".join(parts) + "\n"


def simulate(deck, crossing_name, copies, figures=None):
    """Run one deck; its log, CPU seconds of ngspice and any failure."""
    folder = WORK / crossing_name / deck
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    path = folder / f"{deck}.sp"
    try:
        path.write_text(compose(deck, crossing_name, copies, figures))
    except ValueError as exc:
        return dict(cpu=0.0, error=f"not run; {exc}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    error = None
    try:
        spicerun.run(path, folder, timeout=3600)
    except spicerun.SimError as exc:
        error = str(exc)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return dict(cpu=cpu, error=error)


# reading the logs

def values(text):
    """Every 'name = value' line, in order, as (name, value)."""
    found = []
    for line in text.splitlines():
        if "=" not in line or "failed" in line.lower():
            continue
        left, _, right = line.partition("=")
        name = left.strip().lower()
        words = right.split()
        if not name or " " in name or not words:
            continue
        try:
            found.append((name, float(words[0])))
        except ValueError:
            continue
    return found


def last(text, name):
    hits = [v for n, v in values(text) if n == name]
    if not hits:
        raise JudgeError(f"no value of {name}")
    return hits[-1]


def each(text, name, count):
    hits = [v for n, v in values(text) if n == name]
    if len(hits) != count:
        raise JudgeError(f"{len(hits)} values of {name}, {count} expected")
    return hits


def echo_rows(text, first, count):
    """Lines that start with the word first, split into words."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [first]]
    if len(rows) != count:
        raise JudgeError(f"{len(rows)} lines starting '{first}', {count} expected")
    return rows


def keyed(words):
    """name=value words of one echo line."""
    out = {}
    for w in words:
        if "=" in w:
            k, _, v = w.partition("=")
            out[k] = float(v)
    return out


# each block's criterion, giving (figure, passed)

def bias_figures(text):
    """ib_* (A) and the presets (V) of a bias_dc log, by name."""
    rows = [line.split() for line in text.splitlines() if line.startswith("ib_* (uA)")]
    if len(rows) != 1:
        raise JudgeError(f"{len(rows)} ib_* lines, 1 expected")
    words = rows[0][2:]
    if tuple(words[0::2]) != OUTPUTS or len(words) != 2 * len(OUTPUTS):
        raise JudgeError(f"ib_* line names {words[0::2]}")
    try:
        figures = {f"ib_{name}": float(value) * 1e-6 for name, value in zip(words[0::2], words[1::2])}
    except ValueError as exc:
        raise JudgeError(f"ib_* line: {exc}") from exc
    for name in ("vlo", "vmid", "vhi"):
        figures[name] = each(text, f"v({name})", 1)[0]
    return figures


def judge_bias(text, crossing):
    figures = bias_figures(text)
    currents = [figures[f"ib_{name}"] * 1e6 for name in OUTPUTS]
    vlo, vmid, vhi = figures["vlo"], figures["vmid"], figures["vhi"]
    steps = (vmid - vlo, vhi - vmid)
    ok = all(0.36 <= s <= 0.44 for s in steps) and vlo >= 0.9 and vhi <= 2.4
    figure = (f"ib {min(currents):.2f}-{max(currents):.2f} uA, vlo/vmid/vhi "
              f"{vlo:.3f}/{vmid:.3f}/{vhi:.3f} V, steps {steps[0]:.3f}/{steps[1]:.3f} V")
    return figure, ok


def judge_pfd(text, crossing):
    vddl = crossing["vddl"]
    late = {k: last(text, f"late_{k}") for k in "abcde"}
    want = dict(a=1, b=0, c=0, d=0, e=1)
    got = {k: int(v > vddl / 2) for k, v in late.items()}
    held = all(last(text, f"lmin_{k}") > vddl / 2 if want[k] else last(text, f"lmax_{k}") < vddl / 2
               for k in "abcde")
    pulse = (last(text, "rstpulse_up") * 1e12, last(text, "rstpulse_dn") * 1e12)
    ok = got == want and held and all(150 <= p <= 400 for p in pulse)
    figure = (f"late a..e {''.join(str(got[k]) for k in 'abcde')}, reset pulse "
              f"{pulse[0]:.0f}/{pulse[1]:.0f} ps")
    return figure, ok


def judge_cp(text, crossing):
    starts = [float(line.split()[3]) for line in text.splitlines() if line.startswith("out starts at")]
    if starts != [1.65, 0.9, 2.4]:
        raise JudgeError(f"start voltages {starts}")
    q = {n: each(text, n, 3) for n in ("q_up_fc", "q_dn_fc", "q_lock_fc", "q_up250_fc", "q_dn250_fc")}
    ok = True
    for k in range(3):
        ok &= 36.0 <= q["q_up_fc"][k] <= 60.0 and 36.0 <= -q["q_dn_fc"][k] <= 60.0
        ok &= q["q_up250_fc"][k] > 5.0 and -q["q_dn250_fc"][k] > 5.0
        ok &= abs(q["q_lock_fc"][k]) <= 4.8
    figure = ("1 ns UP/DN " + ", ".join(f"{u:.1f}/{-d:.1f}" for u, d in zip(q["q_up_fc"], q["q_dn_fc"]))
              + " fC, lock net " + "/".join(f"{x:+.2f}" for x in q["q_lock_fc"]) + " fC (out 1.65/0.9/2.4 V)")
    return figure, ok


def judge_leak(text, crossing):
    a = each(text, "i_vctrl_pa", 2)
    b = each(text, "i_c1n_pa", 2)
    total = [x + y for x, y in zip(a, b)]
    ok = all(abs(t) < 100.0 for t in total)
    return f"vctrl + C1 lose {total[0]:.3g} pA at 0.9 V, {total[1]:.3g} pA at 2.4 V", ok


# switch states (high = on) that the mode table fixes, read late in each mode
MODE_STATES = {
    35: ("preset vmid", dict(pre=1, pmid=1, plo=0, phi=0, sha=1, shb=1, cpoff=1)),
    118: ("transparent", dict(pma=1, sha=1, shb=1, pmb=0, pre=0, cpoff=0)),
    168: ("standby", dict(pma=1, pmb=1, sha=0, shb=0, pre=0, cpoff=1, sbh=1)),
    198: ("preset vhi", dict(pre=1, phi=1, pmid=0, plo=0, sha=1, shb=1, cpoff=1)),
}


def judge_nov(text, crossing):
    vdd = crossing["vdd"]
    states, current = {}, None
    for line in text.splitlines():
        if line.startswith("t=") and line.strip().endswith("n"):
            current = states.setdefault(int(float(line.strip()[2:-1])), {})
        elif current is not None:
            for name, value in values(line):
                if name.endswith("_s"):
                    current[name[:-2]] = value
    wrong = []
    for at, (mode, want) in MODE_STATES.items():
        if at not in states:
            raise JudgeError(f"no states at {at} ns")
        for switch, level in want.items():
            if switch not in states[at]:
                raise JudgeError(f"no {switch} at {at} ns")
            if int(states[at][switch] > vdd / 2) != level:
                wrong.append(f"{switch} in {mode}")
    gaps = [last(text, f"gap_{s}") * 1e12 for s in ("a1", "b1", "a2", "b2")]
    overlap = max(last(text, "ov_a"), last(text, "ov_b"))
    ok = not wrong and all(150 <= g <= 300 for g in gaps) and overlap < 0.5
    figure = f"gap {min(gaps):.0f}-{max(gaps):.0f} ps, overlap {overlap*1e3:.0f} mV"
    if wrong:
        figure += ", wrong: " + ", ".join(wrong)
    return figure, ok


def judge_vco(text, crossing):
    rows = [keyed(w) for w in echo_rows(text, "point", 4)]
    f = {(int(r["band"]), r["vc"]): r["f_ghz"] for r in rows}
    if set(f) != {(0, 0.9), (0, 2.4), (31, 0.9), (31, 2.4)}:
        raise JudgeError(f"points {sorted(f)}")
    vce = max(r["vce_max"] for r in rows)
    swing = min(r["vpp_diff"] for r in rows)
    ok = f[(0, 0.9)] <= 1.6 and f[(31, 2.4)] >= 3.2 and vce <= 1.5 and swing > 0.2
    figure = f"band 0 at 0.9 V {f[(0, 0.9)]:.3f} GHz, band 31 at 2.4 V {f[(31, 2.4)]:.3f} GHz, V_CE {vce:.2f} V"
    return figure, ok


def judge_div4(text, crossing):
    rows = echo_rows(text, "fin_ghz", 9)
    # ratio is 4 when it divides right (the deck divides the period ratio by 4 again); a
    # transient that stopped prints none
    ratio = {float(w[1]): float(w[3]) if len(w) > 3 else float("nan") for w in rows}
    needed = [fin for fin in ratio if fin <= 5.6e9]
    right = [fin for fin in ratio if abs(ratio[fin] - 4) <= 0.04]
    bad = [fin for fin in needed if fin not in right]
    vce = max(last(text, n) for n in ("vcemax_ef", "vcemax_ck", "vcemax_d", "vcemax_h", "vcemax_d2"))
    ok = not bad and vce <= 1.5
    figure = f"divides by 4 at {len(right)} of {len(ratio)} inputs, 0.5-10 GHz"
    wrong = [fin for fin in bad if ratio[fin] == ratio[fin]]
    missing = [fin for fin in bad if ratio[fin] != ratio[fin]]
    if wrong:
        figure += ", wrong at " + ", ".join(f"{fin/1e9:g}" for fin in wrong) + " GHz"
    if missing:
        figure += ", no result at " + ", ".join(f"{fin/1e9:g}" for fin in missing) + " GHz"
    return figure + f", V_CE {vce:.2f} V", ok


def judge_c2c(text, crossing):
    duty = {}
    for label, first in (("30 ns", "from 30n:"), ("wake", "wake + 100 ns:")):
        rows = [line[len(first):].split() for line in text.splitlines() if line.startswith(first)]
        if len(rows) != 1 or rows[0][:1] != ["duty_pct"]:
            raise JudgeError(f"{len(rows)} lines '{first} duty_pct', 1 expected")
        duty[label] = float(rows[0][1])
    vce = max(last(text, n) for n in ("vce_qe1_max", "vce_qe2_max", "vce_qa1_max", "vce_qa2_max",
                                      "vce_qd_max", "vce_qa1_sb", "vce_qa2_sb"))
    ok = all(45.0 <= d <= 55.0 for d in duty.values()) and vce <= 1.5
    # a duty outside 0-100 % comes from edges that the deck's measures did not find
    shown = {k: f"{d:.1f} %" if 0.0 <= d <= 100.0 else "no duty (edges missing)" for k, d in duty.items()}
    figure = f"duty at 3.2 GHz {shown['30 ns']} after 30 ns, {shown['wake']} 100 ns after wake, V_CE {vce:.2f} V"
    return figure, ok


def judge_tspc(text, crossing):
    counts = [last(text, f"m{k}") for k in range(4, 9)]
    held = max(last(text, f"held{k}") for k in range(4, 9))
    ok = all(abs(c - k) < 0.01 for c, k in zip(counts, range(4, 9))) and held < 0.1 * crossing["vddl"]
    figure = "M 4..8 counts " + "/".join(f"{c:.2f}" for c in counts) + f", fdiv in hold {held*1e3:.0f} mV"
    return figure, ok


def judge_buf(text, crossing):
    rows = echo_rows(text, "fin_ghz", 3)
    swing = {float(w[1]): min(float(w[3]), float(w[4])) for w in rows}
    if 3.2e9 not in swing:
        raise JudgeError("no 3.2 GHz row")
    vce = max(v for n in ("vce_qo1_max", "vce_qo2_max", "vce_qe1_max", "vce_qe2_max") for v in each(text, n, 3))
    ok = swing[3.2e9] >= 0.3 and vce <= 1.5
    return f"swing at 3.2 GHz {swing[3.2e9]*1e3:.0f} mV a side, V_CE {vce:.2f} V", ok


# block, deck, criterion as the record states it, judge
DECKS = (
    ("bias", "bias_dc", "Both preset steps are within 0.36-0.44 V (the bias notes' 10 %), and vlo and "
     "vhi lie inside the control window of 0.9-2.4 V. The bias notes set no tolerance on ib_*. Its "
     "figures are carried into the decks named above, so a shift of the current is judged by the "
     "blocks that receive it", judge_bias),
    ("pfd", "pfd_late", "The late flag is set for 4 ns of either sign and held through the cycle, and clear "
     "for 0.5 ns and in lock, as the deck reads it. The reset pulse is 150-400 ps (the plan's)", judge_pfd),
    ("cp", "cp_tran", "With out at 1.65, 0.9 and 2.4 V, 1 ns UP and DN pulses give 36-60 fC, lone 250 ps "
     "pulses give over 5 fC, and equal 250 ps pulses leave a net charge within 4.8 fC (100 ps at 48 uA, "
     "the lock row's bound on static phase). The 36-60 fC band is set for this run and holds whatever "
     "ib the bias gives, since the trim was planned around 48 uA at code 7",
     judge_cp),
    ("sampler", "samp_leak", "vctrl and C1's node together lose under 100 pA in standby at 0.9 and 2.4 V (the "
     "leakage budget)",
     judge_leak),
    ("nonoverlap", "nov_modes", "The switches are in the mode table's states in preset, transparent, "
     "standby and preset to vhi, the gap is 150-300 ps (the plan's), and the lower gate of each Cs stays "
     "under 0.5 V through the swaps (the deck's)", judge_nov),
    ("ring, v2i", "vco_ends", "Band 0 at 0.9 V runs at most at 1.6 GHz and band 31 at 2.4 V at least at "
     "3.2 GHz (the band rows), each oscillating with over 0.2 V differential, and V_CE is at most 1.5 V", judge_vco),
    ("cml_div4", "cml_div4_tb", "It divides by 4 (within 1 %) at every input of the deck up to 5.4 GHz "
     "(the plan's top at ff), with V_CE at most 1.5 V", judge_div4),
    ("cml2cmos", "cml2cmos_tb", "Driven at 3.2 GHz, the duty over eight periods is 45-55 % (the plan's) "
     "from 30 ns on and 100 ns after a wake from standby, and V_CE is at most 1.5 V in use and in standby",
     judge_c2c),
    ("tspc_div", "tspc_div_m", "Each of M = 4..8 counts within 0.01 cycle at 1.35 GHz, and fdiv stays under "
     "a tenth of vddl in hold", judge_tspc),
    ("cml_buf", "cml_buf_tb", "The far end of the clock net swings at least 300 mV a side at 3.2 GHz (the "
     "cml_buf notes' limit), with V_CE at most 1.5 V", judge_buf),
)


def judge(deck, crossing_name, run):
    """Figure and verdict of one run. A deck whose meas lines failed (ngspice
    prints them as errors) is still read, since a block that stops toggling
    shows up that way; the run then never passes."""
    block, _, _, rule = next(d for d in DECKS if d[1] == deck)
    log = WORK / crossing_name / deck / f"{deck}.log"
    try:
        figure, ok = rule(log.read_text(), CROSSINGS[crossing_name])
    except (JudgeError, OSError, ValueError, IndexError, KeyError) as exc:
        if run["error"]:
            return "simulation failed: " + run["error"].split(";", 1)[-1].strip()[:100], False
        return f"log not readable: {exc}", False
    if run.get("carried"):
        figure += ", fed " + carried_text(run["carried"])
    if run["error"]:
        return figure + " (ngspice reported errors)", False
    return figure, ok


def carried_text(carried):
    """The bias figures a deck ran with, in short."""
    currents = [v * 1e6 for k, v in carried.items() if k.startswith("ib_")]
    parts = []
    if currents:
        low, high = min(currents), max(currents)
        parts.append(f"ib {low:.1f} uA" if f"{low:.1f}" == f"{high:.1f}" else f"ib {low:.1f}-{high:.1f} uA")
    if "vmid" in carried:
        parts.append(f"vref {carried['vmid']:.3f} V")
    return ", ".join(parts)


# running one crossing

def state_file(crossing_name):
    return WORK / crossing_name / "run.json"


def run_crossing(crossing_name, decks, copies, state):
    """Every deck at one crossing, one at a time, bias_dc first; the runs by deck.
    A deck that takes the bias's figures is not run when bias_dc gave none."""
    runs, figures, reason = {}, None, "bias_dc not run"
    for deck in decks:
        start = time.time()
        if deck in CARRIED and figures is None:
            run = dict(cpu=0.0, error=f"not run; {reason}")
        else:
            run = simulate(deck, crossing_name, copies, figures)
            if deck in CARRIED:
                run["carried"] = {key: figures[key] for _, _, key in CARRIED[deck]}
        if deck == "bias_dc":
            try:
                figures = bias_figures((WORK / crossing_name / deck / f"{deck}.log").read_text())
            except (JudgeError, OSError) as exc:
                reason = f"no bias figures ({exc})"
        run["wall"] = time.time() - start
        runs[deck] = run
        print(f"{deck} at {crossing_name}: {'failed' if run['error'] else 'ran'}, "
              f"{run['cpu']:.0f} s CPU, {run['wall']:.0f} s wall", flush=True)
        state_file(crossing_name).write_text(json.dumps(dict(state=state, runs=runs), indent=1))
    return runs


# the record

def table(rows):
    widths = [max(len(r[k]) for r in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows[1:]]
    return "\n".join(lines + [rule])


def tree_text(states, order):
    """The commit and changed files the crossings ran on, once if they agree."""
    distinct = {json.dumps(states[c], sort_keys=True) for c in order}
    groups = [(order, states[order[0]])] if len(distinct) == 1 else [([c], states[c]) for c in order]
    parts = []
    for names, state in groups:
        changed = state["cells"] or "none"
        where = "The run was made" if len(groups) == 1 else f"{names[0]} ran"
        parts.append(f"{where} at commit {state['head']}. Uncommitted changes to cells/,\n"
                     "spice/ and benches/unit/ at the time (``git status --short``)::\n\n"
                     + "\n".join("  " + line for line in changed.splitlines()))
    return "\n\n".join(parts)


def write_record(states, runs, order, note=""):
    results = [("block", "deck", "crossing", "figure", "result")]
    failed = []
    for crossing_name in order:
        for block, deck, _, _ in DECKS:
            if deck not in runs.get(crossing_name, {}):
                continue
            figure, ok = judge(deck, crossing_name, runs[crossing_name][deck])
            results.append((block, deck, crossing_name, figure, "pass" if ok else "FAIL"))
            if not ok:
                failed.append(f"{block} ({deck}) at {crossing_name}")
    crossings = [("crossing", "models and supplies")] + [(c, about(CROSSINGS[c])) for c in order]
    rules = "\n".join(f"{deck}\n" + textwrap.fill(rule + ".", 96, initial_indent="  ", subsequent_indent="  ")
                      for _, deck, rule, _ in DECKS)
    cpu = [("deck",) + tuple(order)]
    for _, deck, _, _ in DECKS:
        if any(deck in runs.get(c, {}) for c in order):
            cpu.append((deck,) + tuple(f"{runs[c][deck]['cpu']:.0f}" if deck in runs.get(c, {}) else "-"
                                       for c in order))
    cpu.append(("all",) + tuple(f"{sum(r['cpu'] for r in runs.get(c, {}).values()):.0f}" for c in order))
    total = sum(r["cpu"] for c in order for r in runs.get(c, {}).values())
    text = f"""Crossings
=========

Each block's shortest unit bench was run once at the crossings of the
specification's ranges, outside CI, by ``python3 benches/crossings.py``
(``make crossings``). The decks are the unit decks in benches/unit/ as they
stood, with a corner header of the crossing in place of a locked corner's and
the netlisted cells copied at the start of the run. Every figure is from the
schematic with estimated wire loads (no extracted layout).

{tree_text(states, order)}

{table(crossings)}

The decks of the pump, the ring with its loads, cml_div4 and cml_buf feed ib
from an ideal source, and vco_ends feeds v2i's vref (vmid) from one. At a
crossing each of these takes the figure that bias_dc gave at the same crossing
(the output that feeds that block) in place of the deck's 20 uA or 1.65 V, so
a shift of the bias reaches the blocks that receive it. cml2cmos_tb carries
the bias itself. The other decks take no bias.

The criterion of each deck is the one its own deck or the block's design notes
give, or a limit of the project where the notes give none. A deck whose
transient stopped, or whose measures found no edge, fails and shows what it
printed.

{rules}

Results
-------

{table(results)}

"""
    if failed:
        text += f"{len(failed)} of {len(results) - 1} cases fail.\n\n"
    else:
        text += "No block broke or missed at any crossing.\n\n"
    if note.strip():
        text += note.strip() + "\n\n"
    text += f"""CPU time
--------

ngspice's CPU time in seconds, one deck at a time with one thread (two
crossings side by side), {total / 60:.1f} CPU-minutes in all.

{table(cpu)}
"""
    RECORD.write_text(text)
    return failed


def main():
    ap = argparse.ArgumentParser(description="Each block's shortest unit bench at the crossings of the specification's ranges")
    ap.add_argument("--crossing", action="append", choices=list(CROSSINGS),
                    help="one crossing (repeat for more); all by default")
    ap.add_argument("--deck", action="append", choices=[d[1] for d in DECKS],
                    help="one deck (repeat for more); all by default")
    ap.add_argument("--judge-only", action="store_true", help="read the logs of the last run again")
    ap.add_argument("--note", type=pathlib.Path,
                    help="text on the failures' causes, kept with the run and written into the record")
    args = ap.parse_args()
    note_file = WORK / "note.rst"

    if args.judge_only:
        order = [c for c in (args.crossing or CROSSINGS) if state_file(c).exists()]
        if not order:
            raise SystemExit(f"no runs under {WORK}")
        saved = {c: json.loads(state_file(c).read_text()) for c in order}
        states = {c: saved[c]["state"] for c in order}
        runs = {c: saved[c]["runs"] for c in order}
    else:
        order = args.crossing or list(CROSSINGS)
        decks = [d[1] for d in DECKS if d[1] in (args.deck or [d[1] for d in DECKS])]
        if any(d in CARRIED for d in decks) and "bias_dc" not in decks:
            decks.insert(0, "bias_dc")
        state = tree_state()
        copies = snapshot(WORK / "cells")
        note_file.unlink(missing_ok=True)
        states = {c: state for c in order}
        context = multiprocessing.get_context("fork")
        with concurrent.futures.ProcessPoolExecutor(max_workers=2, mp_context=context) as pool:
            jobs = {c: pool.submit(run_crossing, c, decks, copies, state) for c in order}
            runs = {c: job.result() for c, job in jobs.items()}
    if args.note:
        note_file.write_text(args.note.read_text())
    note = note_file.read_text() if note_file.exists() else ""

    failed = write_record(states, runs, order, note)
    for line in RECORD.read_text().split("Results\n-------\n", 1)[1].split("CPU time")[0].splitlines():
        print(line)
    print(f"{len(failed)} block-crossing cases failed; record in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
