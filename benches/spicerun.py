import contextlib
import fcntl
import os
import re
import pathlib
import resource
import shutil
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "euclase.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# One lock file a core, shared by every simulator launch on the machine, so that
# benches run side by side never put more simulators than cores on it.
SLOT_FOLDER = pathlib.Path("/tmp/euclase-fabric-slots")
SLOT_POLL = 0.2


class SimError(RuntimeError):
    """An ngspice run that failed: a crash, an error line, a time-out or a missing figure."""


def corners():
    """The locked corners, by name."""
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in data["corner"]}


def header_for(name):
    """The model and supply lines of one locked corner, as sign-off writes them."""
    c = corners()[name]
    proc = c["process"]
    res = c.get("res", "typ")
    cap = c.get("cap", "typ")
    hbt = c.get("hbt", "typ")
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[proc]
    lines = [
        f"* corner {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{proc}",
        f".lib {MODELS}/cornerMOShv.lib mos_{proc}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    for key, value in c.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def prepare(folder):
    """A run folder with the kit's .spiceinit beside the deck (OSDI models)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(PDK_ROOT)
    return env


def _try_slots(folder, count):
    for k in range(count):
        fd = os.open(folder / f"slot{k}", os.O_RDWR | os.O_CREAT, 0o666)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(fd)
            continue
        return k, fd
    return None, None


@contextlib.contextmanager
def core_slot(count=None, folder=None):
    """Hold one of the machine's core slots for the length of the block; yields
    the open lock file's descriptor.

    Waits until a slot is free. The lock is an flock on the slot's file, so it
    ends with the last process holding the descriptor: pass it to the child
    (subprocess pass_fds) to keep the slot taken until the child ends, even if
    the caller dies first."""
    count = count or os.cpu_count() or 1
    folder = pathlib.Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    with contextlib.suppress(PermissionError):
        folder.chmod(0o777)
    while True:
        _, fd = _try_slots(folder, count)
        if fd is not None:
            break
        time.sleep(SLOT_POLL)
    try:
        yield fd
    finally:
        os.close(fd)


def nodeset_file(folder):
    """The node voltages that ngspice's wrnodev wrote to folder/nodeset.txt, as
    .nodeset lines in folder/nodeset.spice, a starting guess for another
    run's operating point."""
    folder = pathlib.Path(folder)
    try:
        text = (folder / "nodeset.txt").read_text()
    except OSError as exc:
        raise SimError(f"{folder}: no node voltages written: {exc}") from exc
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise SimError(f"{folder}: the operating point wrote no node voltages")
    out = folder / "nodeset.spice"
    out.write_text("\n".join(lines) + "\n")
    return out


def cpu_seconds():
    """CPU time of this process and every child it has waited for, in seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cost_line(bench, corner, wall):
    """The line every bench prints at its end: wall time and the CPU time of
    the bench and every simulation it ran."""
    return f"wall time: {bench} {corner} {wall:.0f} s, cpu {cpu_seconds():.0f} s"


def run(deck, folder, timeout=1800, allow=()):
    """Run one deck (a path) in its folder with one thread; return its output.

    The run first takes a core slot (core_slot), waiting for one if every core
    is busy; the time-out counts from the start of the simulation. Raises
    SimError on a non-zero exit, a time-out or an error line, so that a run
    that can't finish is never read as a result. Error lines that match a
    pattern of allow (compiled regular expressions) are left to the caller,
    which must judge each of them."""
    folder = prepare(folder)
    deck = pathlib.Path(deck)
    with core_slot() as slot:
        try:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                                  capture_output=True, text=True, timeout=timeout, pass_fds=(slot,))
        except subprocess.TimeoutExpired as exc:
            raise SimError(f"{deck}: time-out after {timeout} s") from exc
    out = proc.stdout + proc.stderr
    (folder / (deck.stem + ".log")).write_text(out)
    bad = [line for line in out.splitlines()
           if (line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
               or "timestep too small" in line.lower()) and not any(p.search(line) for p in allow)]
    bad += unrecovered(out)
    if proc.returncode != 0 or bad:
        raise SimError(f"{deck}: ngspice exit {proc.returncode}; " + "; ".join(bad[:5]))
    return out


ITERATION_LIMIT = "too many iterations without convergence"
STEPPING_DONE = ("gmin stepping completed", "source stepping completed", "transient op finished successfully")
STEPPING_TRIED = ("starting dynamic gmin stepping", "starting true gmin stepping", "starting spice3 gmin stepping",
                  "starting source stepping", "transient op started", "stepping failed", "transient op failed")


def unrecovered(text):
    """Iteration-limit lines of an ngspice output that the run did not recover from.

    ngspice sets this message when Newton's method gives up on an operating
    point, and keeps it after gmin or source stepping has then found the point,
    so the next pause of a 'stop when' reports it again ('doAnalyses: ...'
    followed by 'simulation interrupted'). Such a line is recovered when the
    last stepping note before it is a completion and the analysis was only
    paused. Any other iteration-limit line is a failure."""
    lines = [line.strip() for line in text.splitlines()]
    bad = []
    for k, line in enumerate(lines):
        if ITERATION_LIMIT not in line.lower():
            continue
        last = None
        for earlier in reversed(lines[:k]):
            low = earlier.lower()
            if any(note in low for note in STEPPING_DONE):
                last = "done"
                break
            if any(note in low for note in STEPPING_TRIED):
                last = "tried"
                break
        following = next((later for later in lines[k + 1:] if later), "")
        paused = following.lower().endswith("simulation interrupted")
        if not (line.lower().startswith("doanalyses:") and last == "done" and paused):
            bad.append(line)
    return bad


def measures(text):
    """The 'name = value' lines of ngspice's meas and print output, as floats.

    A measure that failed prints 'failed' and is left out, so that a caller
    that needs it sees it missing rather than reading a stale value."""
    found = {}
    for line in text.splitlines():
        if "=" not in line or "failed" in line.lower():
            continue
        left, _, right = line.partition("=")
        name = left.strip().lower()
        token = right.strip().split()
        if not name or not token or " " in name:
            continue
        try:
            found[name] = float(token[0])
        except ValueError:
            continue
    return found


def _instances(text):
    """Names of the subcircuits that X lines of a netlist instantiate."""
    names = []
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        if plain:
            names.append(plain[-1].lower())
    return names


def cell_files():
    """Every netlisted leaf and hand-written level, by subcircuit name."""
    found = {}
    for folder in (ROOT / "build" / "netlist", ROOT / "spice"):
        for path in sorted(folder.glob("*.spice")):
            found[path.stem.lower()] = path
    return found


def cells_used(text):
    """The project's netlist files that a deck needs, leaves first."""
    files = cell_files()
    order, seen = [], set()

    def visit(name):
        if name in seen or name not in files:
            return
        seen.add(name)
        for inner in _instances(files[name].read_text()):
            visit(inner)
        order.append(files[name])

    for name in _instances(text):
        visit(name)
    return order
