import concurrent.futures
import os
import pathlib
import re
import sys

import spicerun

ROOT = spicerun.ROOT
LEVELS = ROOT / "spice"

# The lines each solver adds to a deck.
SOLVERS = {"klu": [".options klu"], "sparse": []}


def jobs():
    """Decks one bench may run at once."""
    text = os.environ.get("EUCLASE_JOBS", "")
    if not text:
        return os.cpu_count() or 1
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"EUCLASE_JOBS must be a positive whole number, not {text!r}")
    return int(text)


def flattened(body, level):
    """body with each net path through an instance of level's blocks written
    as an extracted flat netlist names it: .xsamp.csa becomes .xsamp_csa."""
    for line in (LEVELS / f"{level}.spice").read_text().lower().splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            body = re.sub(rf"\.{words[0]}\.", f".{words[0]}_", body, flags=re.IGNORECASE)
    return body


def drawn_cell_extracted(netlist_text):
    """Whether the cells hold cp_sampler's flat extraction (signoff lists the
    drawn cell's layout) rather than only its three blocks' schematics."""
    head = re.search(r"(?im)^\.subckt\s+cp_sampler\s", netlist_text)
    if head is None:
        return False
    # a cut-off extraction would otherwise pass for the drawn cell
    if re.search(r"(?im)^\.ends\b", netlist_text[head.end():]) is None:
        raise ValueError("cp_sampler's extraction in the cells has no .ends")
    return True


class Context:
    def __init__(self, corner=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddl = float(os.environ["SIGNOFF_VDDL"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            if corner is None:
                raise SystemExit("outside signoff, name a corner: --corner tt")
            c = spicerun.corners()[corner]
            self.corner = corner
            self.folder = ROOT / "build" / "hand" / pathlib.Path(sys.argv[0]).stem / corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(spicerun.header_for(corner))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(p.read_text() for p in
                                            sorted((ROOT / "build" / "netlist").glob("*.spice"))))
            self.vdd = float(c["vdd"])
            self.vddl = float(c["params"]["vddl"])
            self.temp = float(c["temp"])

    def view(self):
        """How the cells give cp_sampler: its extraction or the schematics."""
        if drawn_cell_extracted(self.netlist.read_text()):
            return "cp_sampler extracted, the rest schematic"
        return "schematic"

    def deck(self, name, body, levels=(), solver="sparse"):
        """Write deck NAME in a folder of its own: header, cells, levels, solver, body.

        solver is "sparse" (ngspice's default, Sparse 1.3) or "klu" (KLU).
        KLU gives the same time points for an eighth less CPU on the loop's two
        long runs, and about a twentieth on an oscillator point, but it failed
        an oscillator point's operating point at ss that Sparse finds, and it
        breaks .noise (doc/design_notes/cost.rst): only the decks that ask for
        it take it."""
        if solver not in SOLVERS:
            raise ValueError(f"solver must be one of {', '.join(SOLVERS)}, not {solver!r}")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        parts = [f"* euclase-fabric {name} at {self.corner}",
                 f".include {self.header}", f".include {self.netlist}"]
        # A level that the cells already hold is an extracted one, flat: it is not
        # included again, and a probe of a net in one of its blocks (x.xsamp.csa)
        # takes the extracted net's name (x.xsamp_csa).
        cells = self.netlist.read_text().lower() if levels else ""
        for level in levels:
            if f".subckt {level} " in cells:
                body = flattened(body, level)
            else:
                parts.append(f".include {LEVELS / (level + '.spice')}")
        parts += SOLVERS[solver]
        parts.append(body)
        path = folder / f"{name}.sp"
        path.write_text("\n".join(parts) + "\n.end\n")
        return path

    def run(self, path, timeout=1800, allow=()):
        return spicerun.run(path, path.parent, timeout, allow)

    def run_many(self, paths, timeout=1800, allow=()):
        """Run decks side by side, one ngspice thread each; outputs in order.
        allow: error lines left to the caller, as in spicerun.run."""
        workers = max(1, min(len(paths), jobs()))
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            return list(pool.map(lambda p: self.run(p, timeout, allow), paths))
