"""Bench logic: the Icarus reset test and the self-checking bench of the logic.

Prints `unknown_outputs = N` (outputs still unknown after reset) and
`failures = N` (failed checks of the bench, each miss listed by name). Exits
non-zero when Icarus is missing, a compile fails, a simulation crashes or a
run prints nothing that can be read."""
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_nominal.params"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = sorted((ROOT / "model").glob("*.sv"))
BENCH = ROOT / "benches" / "logic"
CASE_TIMEOUT_S = 900

# (testbench, case, plusargs)
CASES = [
    ("count", "reset_fdiv_stopped", []),
    ("count", "count_50mhz", ["+fdiv_hz=50e6"]),
    ("count", "count_98p4mhz", ["+fdiv_hz=98.4e6"]),
    ("count", "count_300mhz", ["+fdiv_hz=300e6"]),
    ("count", "search_350mhz", ["+fdiv_hz=350e6"]),
    ("count", "registers", ["+fdiv_hz=150e6"]),
    ("bench", "r2_scale", ["+scale=0.80", "+m=8"]),
    ("bench", "r2_scale", ["+scale=1.23", "+m=4"]),
    ("bench", "r2_unreachable", ["+scale=0.70", "+m=8"]),
    ("bench", "acq_timeout", []),
] + [
    ("bench", "band_edge", [f"+m={m}", f"+point={point}"]) for m in range(4, 9) for point in (-1, 0, 1)
] + [
    ("bench", "m_change", []),
    ("bench", "r7_standby", ["+m=8"]),
    ("bench", "r7_standby", ["+m=4"]),
    ("bench", "s1_kick", []),
    ("bench", "lol_recal", []),
    ("bench", "overrides", []),
    ("bench", "s1_offset", ["+offset=14e-15"]),
    ("bench", "s1_offset", ["+offset=-14e-15"]),
    ("bench", "s2_m_in_standby", []),
    ("bench", "s3_skew", []),
] + [
    ("bench", "wake_offset", [f"+m={m}"]) for m in range(4, 9)
]

CHECK_LINE = re.compile(r"^(PASS|FAIL) (.+?): (.*)$")
DONE_LINE = re.compile(r"^done (\S+): (\d+) checks$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")
SURVEY_LINE = re.compile(r"^reset (.+): (\d+) unknown$")
WAKE_LINE = re.compile(r"^wake (\d+) (\d+) (-?\d+\.\d+)$")
WAKE_PHASES = 16


class BenchError(RuntimeError):
    pass


def parse_reset(text):
    """Total of unknown output bits from the reset test's output."""
    totals = [int(m.group(1)) for m in map(UNKNOWN_LINE.match, text.splitlines()) if m]
    surveys = [int(m.group(2)) for m in map(SURVEY_LINE.match, text.splitlines()) if m]
    if len(totals) != 1:
        raise BenchError(f"reset test printed {len(totals)} unknown_outputs lines, expected one")
    if len(surveys) != 4 or sum(surveys) != totals[0]:
        raise BenchError(f"reset test surveys {surveys} do not add up to {totals[0]}")
    return totals[0]


def parse_case(text, case):
    """(passed, missed) check names of one run; the run must end with its done line."""
    passed, missed = [], []
    done = None
    for line in text.splitlines():
        m = CHECK_LINE.match(line)
        if m:
            (passed if m.group(1) == "PASS" else missed).append(f"{m.group(2)}: {m.group(3)}")
            continue
        m = DONE_LINE.match(line)
        if m:
            if m.group(1) != case or done is not None:
                raise BenchError(f"case {case}: unexpected line '{line}'")
            done = int(m.group(2))
    if done is None:
        raise BenchError(f"case {case} did not finish (no done line)")
    if done == 0 or done != len(passed) + len(missed):
        raise BenchError(f"case {case}: {len(passed) + len(missed)} check lines, the bench counted {done}")
    return passed, missed


def parse_wake(text, m):
    """Offsets (ps) of the first compared edges after each wake at one M, one for
    every ring phase, in phase order."""
    offsets = {}
    for line in text.splitlines():
        if not line.startswith("wake "):
            continue
        match = WAKE_LINE.match(line)
        if not match:
            raise BenchError(f"M {m}: unreadable wake line '{line}'")
        if int(match.group(1)) != m:
            raise BenchError(f"M {m}: wake line of M {match.group(1)}")
        phase = int(match.group(2))
        if phase in offsets:
            raise BenchError(f"M {m}: phase {phase} printed twice")
        offsets[phase] = float(match.group(3))
    if sorted(offsets) != list(range(WAKE_PHASES)):
        raise BenchError(f"M {m}: wake offsets for phases {sorted(offsets)}, expected 0 to {WAKE_PHASES - 1}")
    return [offsets[k] for k in range(WAKE_PHASES)]


def worst_offset(offsets):
    """The offset of largest magnitude over {M: [offset, ...]}, with its M and phase."""
    if not offsets or any(not values for values in offsets.values()):
        raise BenchError("no wake offsets")
    return max(((value, m, phase) for m, values in offsets.items() for phase, value in enumerate(values)),
               key=lambda row: abs(row[0]))


def tools():
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if not path]
    if missing:
        raise BenchError(f"not found: {', '.join(missing)}")
    return found["iverilog"], found["vvp"]


def compile_bench(iverilog, top, sources, out):
    result = subprocess.run([iverilog, "-g2012", "-o", str(out), "-s", top] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return out


def simulate(vvp, image, args, log):
    with spicerun.core_slot() as slot:
        result = subprocess.run([vvp, "-n", str(image)] + args, capture_output=True, text=True,
                                timeout=CASE_TIMEOUT_S, pass_fds=(slot,))
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{image.name} {' '.join(args)} exited {result.returncode} (see {log})")
    return result.stdout


def main():
    start = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = tools()
    if not RTL or not MODEL or not PARAMS.exists():
        raise BenchError("rtl/*.sv, model/*.sv or tests/cases/model_nominal.params missing")

    reset_image = compile_bench(iverilog, "reset_tb", [BENCH / "reset_tb.sv"] + RTL, work / "reset.vvp")
    count_image = compile_bench(iverilog, "count_tb", [BENCH / "count_tb.sv"] + RTL, work / "count.vvp")
    bench_image = compile_bench(iverilog, "bench_tb", [BENCH / "bench_tb.sv"] + MODEL + RTL, work / "bench.vvp")

    text = simulate(vvp, reset_image, [], work / "reset.log")
    unknown = parse_reset(text)
    for line in text.splitlines():
        if SURVEY_LINE.match(line):
            print(line)

    images = {"count": count_image, "bench": bench_image}

    texts = {}

    def run(index):
        bench, case, args = CASES[index]
        args = [f"+case={case}", f"+params={PARAMS}", "+quiet"] + args
        texts[index] = simulate(vvp, images[bench], args, work / f"case{index:02d}_{case}.log")
        return parse_case(texts[index], case)

    jobs = max(1, min(4, (os.cpu_count() or 1) // 2))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run, range(len(CASES))))

    offsets = {}
    for index, (_, case, args) in enumerate(CASES):
        if case == "wake_offset":
            m = int(args[0].split("=")[1])
            offsets[m] = parse_wake(texts[index], m)
            print(f"wake offsets at M {m} over {WAKE_PHASES} ring phases: "
                  f"{min(offsets[m]):.1f} to {max(offsets[m]):.1f} ps")
    worst, worst_m, worst_phase = worst_offset(offsets)

    passed = sum(len(p) for p, _ in results)
    missed = [name for _, m in results for name in m]
    for name in missed:
        print(f"miss: {name}")
    print(f"{len(CASES)} runs, {passed + len(missed)} checks, {len(missed)} failed")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(missed)}")
    print(f"run: first compared edges after wake, M = 4 to 8 and {WAKE_PHASES} ring phases each "
          f"(real-number model around the RTL, nominal parameters); worst at M {worst_m}, phase {worst_phase}")
    print(f"wake_offset_ps = {abs(worst):.1f}")
    print(f"wall time: logic - {time.time() - start:.0f} s, cpu {spicerun.cpu_seconds():.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
