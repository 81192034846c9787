"""The oscillator decks' nodeset: made once below NODESET_BELOW, never above."""
import pathlib
import sys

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
