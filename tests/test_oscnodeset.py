import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import oscbench  # noqa: E402
import spicerun  # noqa: E402


class _Context:
    def __init__(self, folder, temp, writes=True):
        self.folder = folder
        self.temp = temp
        self.writes = writes
        self.runs = []

    def deck(self, name, body):
        path = self.folder / name / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        return path

    def run(self, path):
        self.runs.append(path.name)
        if self.writes:
            (path.parent / "nodeset.txt").write_text("* solution\n.ic v(op) = 1.61\n.ic v(on) = 1.62\n")
        return ""


class _Hot(_Context):
    def deck(self, name, body):
        raise AssertionError("no deck is made when hot")


def test_cold_corner_makes_the_nodeset_once(tmp_path):
    ctx = _Context(tmp_path, 27.0)
    first = oscbench.nodeset(ctx)
    assert first.read_text() == ".nodeset v(op) = 1.61\n.nodeset v(on) = 1.62\n"
    assert oscbench.nodeset(ctx) == first
    assert ctx.runs == ["osc_op.sp"]


@pytest.mark.parametrize("temp", [oscbench.NODESET_BELOW, 105.0])
def test_hot_corner_gets_none_and_runs_nothing(tmp_path, temp):
    ctx = _Hot(tmp_path, temp)
    assert oscbench.nodeset(ctx) is None
    assert ctx.runs == []


def test_limit_sits_between_the_corners(tmp_path):
    assert 27.0 < oscbench.NODESET_BELOW < 105.0
    ctx = _Context(tmp_path, oscbench.NODESET_BELOW - 0.5)
    assert oscbench.nodeset(ctx) is not None
    assert ctx.runs == ["osc_op.sp"]


def test_cold_run_without_node_voltages_fails(tmp_path):
    with pytest.raises(spicerun.SimError):
        oscbench.nodeset(_Context(tmp_path, -40.0, writes=False))


def test_context_without_temperature_fails(tmp_path):
    ctx = _Context(tmp_path, 27.0)
    del ctx.temp
    with pytest.raises(AttributeError):
        oscbench.nodeset(ctx)


def test_at_one_voltage_runs_each_band_once(monkeypatch):
    runs = []

    def fake(ctx, bands, vcs, tag="osc"):
        runs.append((tuple(bands), tuple(vcs), tag))
        return {b: np.array([1e9 * (1 + b)]) for b in bands}, {}

    monkeypatch.setattr(oscbench, "measure_bands", fake)
    frequency, found = oscbench.at_one_voltage(None, 1.65, "search")
    assert frequency(3) == 4e9 and frequency(0) == 1e9 and frequency(3) == 4e9
    assert runs == [((3,), (1.65,), "search"), ((0,), (1.65,), "search")]
    assert found == {3: 4e9, 0: 1e9}
