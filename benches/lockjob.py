#!/usr/bin/env python3
import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "euclase.toml"
BENCH = "loop"
CORNER = "tt"
LOCK_ROWS = ("lock_typical", "lock")
BUILD = ROOT / "build"
PLOT = BUILD / "plots" / "lock_tt.png"
PENDING = ROOT / "signoff" / "pending"


class JobError(RuntimeError):
    """A run whose outputs are missing or can't be read."""


def bench_rows(config=CONFIG):
    """Names of the rows whose figure the bench prints, from the configuration
    and the files it includes."""
    rows, seen = [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads(path.read_text())
        rows.extend(spec["name"] for spec in data.get("spec", [])
                    if str(spec.get("figure", "")).startswith(BENCH + "."))
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(ROOT / name)

    read(pathlib.Path(config))
    if not rows:
        raise JobError(f"no row of {config} reads bench {BENCH}")
    return sorted(rows)


def row_status(text):
    """{row: status} from the lines signoff sim prints for each row
    ('row NAME, STATUS: figure ...')."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        name, comma, rest = line[4:].partition(",")
        status = rest.partition(":")[0].strip()
        if not comma or not name.strip() or " " in name.strip() or not status:
            raise JobError(f"garbled row line from signoff sim: {line!r}")
        found[name.strip()] = status
    return found


def pending_reasons(path=PENDING):
    """{row: reason} of the configuration's rows on the pending list."""
    reasons = {}
    for line in pathlib.Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("euclase:spec:"):
            reasons[key.split(":")[2]] = reason.strip()
    return reasons


def summary(sim_text, log_text, rows, pending=None):
    """(locked, lines): whether every lock row is met, and a line for each row
    of the bench with signoff's own status. A row that signoff printed nothing
    for is unmet."""
    if f"wall time: {BENCH} {CORNER}" not in log_text:
        raise JobError(f"bench {BENCH} did not run to its end")
    missing = [name for name in LOCK_ROWS if name not in rows]
    if missing:
        raise JobError("the configuration has no row " + ", ".join(missing))
    status = row_status(sim_text)
    pending = pending or {}
    lines, locked = [], True
    for name in rows:
        state = status.get(name, "no status printed")
        met = state.startswith("met")
        if met:
            lines.append(f"  {name}: {state}")
        else:
            why = f"; pending: {pending[name]}" if name in pending else "; not on signoff/pending"
            lines.append(f"  {name}: NOT MET ({state}){why}")
        if name in LOCK_ROWS and not met:
            locked = False
    return locked, lines


class LogFollower:
    """The complete lines that a growing log has gained since the last call."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.offset = 0

    def new_lines(self):
        try:
            with open(self.path, "rb") as handle:
                handle.seek(self.offset)
                data = handle.read()
        except FileNotFoundError:
            return []
        end = data.rfind(b"\n") + 1
        self.offset += end
        return data[:end].decode(errors="replace").splitlines()


def start_sim():
    # the bench's log is followed while it runs, so its prints must not wait in a buffer
    shutil.rmtree(BUILD / "signoff" / f"euclase.sim.{BENCH}", ignore_errors=True)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--corner", CORNER]
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=dict(os.environ, PYTHONUNBUFFERED="1"))


def follow(sim, log, poll=5.0):
    """signoff sim's own lines, printed as they come, with the bench's log
    printed line by line as it grows (each with the minutes since the start)."""
    printed = []

    def read_sim():
        for line in sim.stdout:
            print(line, end="", flush=True)
            printed.append(line)

    reader = threading.Thread(target=read_sim)
    reader.start()
    follower, start = LogFollower(log), time.time()
    while True:
        reader.join(poll)
        for line in follower.new_lines():
            print(f"  [{(time.time() - start) / 60:5.1f} min] {line}", flush=True)
        if not reader.is_alive():
            break
    sim.wait()
    return "".join(printed)


def main():
    folder = BUILD / "signoff" / f"euclase.sim.{BENCH}"
    log = folder / "spec" / BENCH / CORNER / "command.log"
    print(f"lock job: signoff sim {CONFIG.relative_to(ROOT)} {BENCH} --corner {CORNER}: the extraction of the drawn "
          f"cp_sampler, the blocks measured at {CORNER}, then the settling run under the logic and ten reference "
          f"cycles on transistors (about 15 minutes on 8 cores); the bench's log follows as it is written", flush=True)
    sim = start_sim()
    printed = follow(sim, log)

    # signoff sim ends non-zero while any of the bench's rows prints no value, so
    # whether the loop locked is read from its table, row by row
    try:
        locked, lines = summary(printed, log.read_text() if log.exists() else "", bench_rows(),
                                pending_reasons())
    except JobError as exc:
        print(f"lock job failed: {exc} (signoff sim ended {sim.returncode}; see {log})")
        return 1
    sys.path.insert(0, str(ROOT / "benches"))
    import plot_lock
    print(f"lock job: drawing {PLOT}", flush=True)
    plot_lock.draw(log.parent, PLOT)
    print(f"rows of bench {BENCH} at {CORNER} (signoff sim ended {sim.returncode}):")
    print("\n".join(lines))
    if not locked:
        print("lock job: the loop did not lock")
        return 1
    print(f"lock job: the loop locked at {CORNER}; plot {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
