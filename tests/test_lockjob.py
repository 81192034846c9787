"""The main job's reading of a loop run (benches/lockjob.py), on a saved run's lines."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lockjob  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lock_tt_signoff.txt"
LOG_END = "wall time: loop tt 1500 s, cpu 2900 s\n"


def saved():
    return CASE.read_text()


def test_rows_of_the_loop_bench():
    rows = lockjob.bench_rows()
    assert "lock_typical" in rows and "lock" in rows and "spur_ref" in rows
    assert "bandwidth_min" not in rows


def test_a_locked_run_with_a_pending_row_ends_locked():
    locked, lines = lockjob.summary(saved(), LOG_END, lockjob.bench_rows())
    assert locked
    assert any(line.startswith("  spur_ref: NOT MET") for line in lines)
    assert any(line.startswith("  lock_typical: met") for line in lines)


def test_an_unmet_lock_row_fails():
    text = "\n".join(line.replace("met on the schematic", "missed on the schematic")
                     if line.startswith("row lock,") else line for line in saved().splitlines())
    locked, lines = lockjob.summary(text, LOG_END, lockjob.bench_rows())
    assert not locked
    assert "  lock: NOT MET (missed on the schematic); not on signoff/pending" in lines


def test_a_lock_row_without_a_line_fails():
    text = "\n".join(line for line in saved().splitlines() if not line.startswith("row lock_typical,"))
    locked, lines = lockjob.summary(text, LOG_END, lockjob.bench_rows())
    assert not locked


@pytest.mark.parametrize("log", ["", "bench failed: SimError: x\n"])
def test_a_bench_that_did_not_finish_fails(log):
    with pytest.raises(lockjob.JobError):
        lockjob.summary(saved(), log, lockjob.bench_rows())


def test_a_garbled_row_line_fails():
    with pytest.raises(lockjob.JobError):
        lockjob.summary(saved() + "row lock\n", LOG_END, lockjob.bench_rows())


def test_pending_reasons_name_the_open_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n"
                       "euclase:spec:spur_ref       the row reads the extracted cell\n"
                       "euclase:spec:flow_route     bench flow is not built yet\n"
                       "run_cost                    over the CPU aimed at\n")
    reasons = lockjob.pending_reasons(pending)
    assert reasons == {"spur_ref": "the row reads the extracted cell", "flow_route": "bench flow is not built yet"}
    locked, lines = lockjob.summary(saved(), LOG_END, lockjob.bench_rows(), reasons)
    assert "  spur_ref: NOT MET (not measured); pending: the row reads the extracted cell" in lines


def test_the_pending_list_reads():
    reasons = lockjob.pending_reasons()
    assert all(reason for reason in reasons.values())


class FakeSim:
    """signoff sim as the job sees it: its printed lines and its exit status."""

    def __init__(self, text, code):
        self.stdout = iter(text.splitlines(keepends=True))
        self.returncode = code

    def wait(self):
        return self.returncode


def settled_run(folder, lag=20e-12):
    """A loop run's folder: the bench's log and a settling run's waveforms."""
    tt = folder / "signoff" / "euclase.sim.loop" / "spec" / "loop" / "tt"
    (tt / "settle").mkdir(parents=True)
    (tt / "command.log").write_text("lock_phase_ps = 20\n" + LOG_END)
    t = np.arange(0, 2e-6, 0.1e-9)
    ref = np.where((t % 10e-9) < 5e-9, 1.2, 0.0)
    fdiv = np.where(((t - lag) % 10e-9) < 5e-9, 1.2, 0.0)
    columns = [ref, fdiv, np.full_like(t, 1.6), t * 3.2e9, np.zeros_like(t), np.zeros_like(t), ref, np.zeros_like(t)]
    np.savetxt(tt / "settle" / "settle.txt", np.column_stack([c for v in columns for c in (t, v)]))


def test_main_ends_0_with_its_plot_when_signoff_sim_ends_non_zero(monkeypatch, tmp_path, capsys):
    settled_run(tmp_path)
    monkeypatch.setattr(lockjob, "BUILD", tmp_path)
    monkeypatch.setattr(lockjob, "PLOT", tmp_path / "plots" / "lock_tt.png")
    monkeypatch.setattr(lockjob, "start_sim", lambda: FakeSim(saved(), 1))
    assert lockjob.main() == 0
    assert (tmp_path / "plots" / "lock_tt.png").stat().st_size > 1000
    out = capsys.readouterr().out
    assert "spur_ref: NOT MET" in out and "the loop locked at tt" in out


def test_main_ends_1_when_the_bench_did_not_finish(monkeypatch, tmp_path, capsys):
    settled_run(tmp_path)
    (tmp_path / "signoff" / "euclase.sim.loop" / "spec" / "loop" / "tt" / "command.log").write_text("bench failed\n")
    monkeypatch.setattr(lockjob, "BUILD", tmp_path)
    monkeypatch.setattr(lockjob, "start_sim", lambda: FakeSim(saved(), 1))
    assert lockjob.main() == 1
    assert "did not run to its end" in capsys.readouterr().out


def test_the_log_is_followed_by_whole_lines(tmp_path):
    log = tmp_path / "command.log"
    follower = lockjob.LogFollower(log)
    assert follower.new_lines() == []
    log.write_text("presets at tt: vlo 1.249 V\nsettling ru")
    assert follower.new_lines() == ["presets at tt: vlo 1.249 V"]
    assert follower.new_lines() == []
    with open(log, "a") as handle:
        handle.write("n: lock at 1.2 us\nlock_phase_ps = 14\n")
    assert follower.new_lines() == ["settling run: lock at 1.2 us", "lock_phase_ps = 14"]


def test_follow_prints_the_bench_log_and_keeps_signoffs_lines(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("presets at tt: vlo 1.249 V\n" + LOG_END)
    text = lockjob.follow(FakeSim("row lock, met\nSIGNOFF line\n", 0), log, poll=0.01)
    assert text == "row lock, met\nSIGNOFF line\n"
    out = capsys.readouterr().out
    assert "min] presets at tt: vlo 1.249 V" in out and "row lock, met" in out
