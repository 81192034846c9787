"""The ngspice error filter of benches/spicerun.py on iteration-limit messages."""
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

# the ten-cycle run at tt: the initial point needed gmin stepping, and each 'stop when'
# pause reports the message that the failed direct Newton left behind
RECOVERED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
12: condition met: stop  when time > 3.2e-09
doAnalyses: Too many iterations without convergence

tran simulation interrupted
13: condition met: stop  when v(fdiv) > 0.6
doAnalyses: pause requested

simulation interrupted
"""


def test_a_pause_after_gmin_stepping_is_recovered():
    assert spicerun.unrecovered(RECOVERED) == []
    assert spicerun.unrecovered(RECOVERED.replace("Dynamic gmin", "Source stepping completed\nNote: x")) == []


@pytest.mark.parametrize("text", [
    RECOVERED.replace("tran simulation interrupted", "tran simulation(s) aborted"),
    RECOVERED.replace("Note: Dynamic gmin stepping completed\n", ""),
    RECOVERED.replace("Note: Dynamic gmin stepping completed",
                      "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping"),
    RECOVERED.replace("doAnalyses: Too many", "Too many"),
    RECOVERED.replace("\ntran simulation interrupted", ""),
    "Note: Dynamic gmin stepping completed\nNote: Starting source stepping\n" + RECOVERED.split("\n", 2)[2],
])
def test_every_other_iteration_limit_fails(text):
    assert spicerun.unrecovered(text) == ["doAnalyses: Too many iterations without convergence"] or \
        spicerun.unrecovered(text) == ["Too many iterations without convergence"]


def test_run_refuses_an_unrecovered_limit(monkeypatch, tmp_path):
    monkeypatch.setattr(spicerun, "SLOT_FOLDER", tmp_path / "slots")
    deck = tmp_path / "x.sp"
    deck.write_text("* x\n.end\n")
    failing = RECOVERED.replace("tran simulation interrupted", "the run went on")

    def fake(cmd, **kwargs):
        return subprocess.CompletedProcess(cmd, 0, "Circuit: x\n", failing)
    monkeypatch.setattr(spicerun.subprocess, "run", fake)
    with pytest.raises(spicerun.SimError, match="Too many iterations"):
        spicerun.run(deck, tmp_path)

    def fine(cmd, **kwargs):
        return subprocess.CompletedProcess(cmd, 0, "Circuit: x\n", RECOVERED)
    monkeypatch.setattr(spicerun.subprocess, "run", fine)
    assert "gmin" in spicerun.run(deck, tmp_path)
