import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wakerelease  # noqa: E402

NS = 1e-9
REFS = [1 * NS, 11 * NS, 21 * NS, 31 * NS]


def test_first_pair_known_answer_late_and_early():
    late = wakerelease.first_pair(REFS, [21.4 * NS, 31.12 * NS, 41.1 * NS], 26 * NS, 31 * NS)
    early = wakerelease.first_pair(REFS, [21.4 * NS, 30.85 * NS, 40.9 * NS], 26 * NS, 31 * NS)
    assert late == pytest.approx(0.12 * NS)
    assert early == pytest.approx(-0.15 * NS)


def test_first_pair_skips_the_edge_inside_the_detector_reset():
    # the gate edge at 21.4 ns would read as a 9.6 ns error against 31 ns
    assert wakerelease.first_pair(REFS, [21.4 * NS, 31.0 * NS], 26 * NS, 31 * NS) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("refs, fdiv", [
    ([], [31 * NS]),
    (REFS, []),
    (REFS, [21.4 * NS]),
    (REFS, [21.4 * NS, 36.5 * NS]),
    ([1 * NS, 11 * NS, 21 * NS], [31.1 * NS]),
])
def test_first_pair_refuses_what_it_cannot_pair(refs, fdiv):
    with pytest.raises(wakerelease.ReleaseError):
        wakerelease.first_pair(refs, fdiv, 26 * NS, 31 * NS)


def test_worst_by_magnitude_both_orders():
    assert wakerelease.worst([-0.2 * NS, 0.1 * NS]) == -0.2 * NS
    assert wakerelease.worst([0.1 * NS, -0.2 * NS]) == -0.2 * NS
    assert wakerelease.worst([0.3 * NS, -0.2 * NS]) == 0.3 * NS


@pytest.mark.parametrize("values", [[], [float("nan")], [0.1 * NS, float("inf")]])
def test_worst_refuses_missing_values(values):
    with pytest.raises(wakerelease.ReleaseError):
        wakerelease.worst(values)


def synthetic_run(path, fdiv_rises, late_high=False, f_ring=3.2e9):
    t = np.arange(0, 36.6 * NS, 2e-12)
    refin = np.where(((t - 1 * NS) % (10 * NS) < 5 * NS) & (t >= 1 * NS), 1.2, 0.0)
    fdiv = np.zeros_like(t)
    for rise in fdiv_rises:
        fdiv[(t >= rise) & (t < rise + 1 * NS)] = 1.2
    osc = 0.3 * np.sin(2 * np.pi * f_ring * t)
    late = np.full_like(t, 1.2 if late_high else 0.0)
    hold = np.where((t >= 16 * NS) & (t < 21.2 * NS), 1.2, 0.0)
    rst = np.where(t < 26 * NS, 1.2, 0.0)
    # wrdata's layout: a time column before every vector
    np.savetxt(path, np.column_stack([c for v in (refin, fdiv, osc, late, hold, rst) for c in (t, v)]))


def test_read_known_answer(tmp_path):
    path = tmp_path / "release.txt"
    synthetic_run(path, [16.5 * NS, 31.1 * NS])
    res = wakerelease.read(path, 1.2, 26 * NS, 31 * NS)
    assert res["offset"] == pytest.approx(0.1 * NS, abs=3e-12)
    assert res["f_before"] == pytest.approx(3.2e9, rel=1e-3)
    assert res["f_after"] == pytest.approx(3.2e9, rel=1e-3)
    assert res["early_edges"] == 0
    assert res["release"] == pytest.approx(21.2 * NS, abs=3e-12)
    assert not res["late"]


def test_read_sees_the_late_flag_and_early_edges(tmp_path):
    path = tmp_path / "release.txt"
    synthetic_run(path, [16.5 * NS, 31.1 * NS], late_high=True)
    assert wakerelease.read(path, 1.2, 26 * NS, 31 * NS)["late"]
    synthetic_run(path, [16.5 * NS, 22.5 * NS, 31.1 * NS])
    assert wakerelease.read(path, 1.2, 26 * NS, 31 * NS)["early_edges"] == 1


def test_read_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "release.txt"
    path.write_text("0 0 0\n1 x 2\n")
    with pytest.raises(Exception):
        wakerelease.read(path, 1.2, 26 * NS, 31 * NS)
    with pytest.raises(Exception):
        wakerelease.read(tmp_path / "missing.txt", 1.2, 26 * NS, 31 * NS)
