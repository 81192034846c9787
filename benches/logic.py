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
]

CHECK_LINE = re.compile(r"^(PASS|FAIL) (.+?): (.*)$")
DONE_LINE = re.compile(r"^done (\S+): (\d+) checks$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")
SURVEY_LINE = re.compile(r"^reset (.+): (\d+) unknown$")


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

    def run(index):
        bench, case, args = CASES[index]
        args = [f"+case={case}", f"+params={PARAMS}", "+quiet"] + args
        return parse_case(simulate(vvp, images[bench], args, work / f"case{index:02d}_{case}.log"), case)

    jobs = max(1, min(4, (os.cpu_count() or 1) // 2))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(run, range(len(CASES))))

    passed = sum(len(p) for p, _ in results)
    missed = [name for _, m in results for name in m]
    for name in missed:
        print(f"miss: {name}")
    print(f"{len(CASES)} runs, {passed + len(missed)} checks, {len(missed)} failed")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(missed)}")
    print(f"wall time: logic - {time.time() - start:.0f} s, cpu {spicerun.cpu_seconds():.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
