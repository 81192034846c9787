import math
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import decks  # noqa: E402
import measure  # noqa: E402
import oscbench  # noqa: E402


def _write(folder, f, tstop, residue, amplitude=0.2, step=5e-12):
    t = np.arange(0.0, tstop, step)
    vd = amplitude * np.sin(2 * math.pi * f * t)
    vd[0] = residue
    np.savetxt(folder / "osc_0.txt", np.column_stack([t, vd, t, 0.6 * (1 + np.sign(vd))]))


@pytest.mark.parametrize("residue", [-3e-12, 3e-12])
def test_residue_of_either_sign_gives_the_same_start(tmp_path, residue):
    _write(tmp_path, 1e9, 8e-9, residue)
    level = oscbench.read_levels(tmp_path / "osc_b00.sp", (1.0,))[0]
    # the first rising crossing after the first swing below -SWING is at 1 ns
    assert level["start"] == pytest.approx((1 + decks.START_PERIODS) * 1e-9, abs=5e-12)
    assert oscbench.read_band(tmp_path / "osc_b00.sp", (1.0,))[0] == pytest.approx(1e9, rel=1e-4)


def test_negative_residue_no_longer_adds_an_edge(tmp_path):
    _write(tmp_path, 2e9, 4e-9, -3e-12)
    t, vd = np.loadtxt(tmp_path / "osc_0.txt")[:, :2].T
    every = measure.edges(t, vd, 0.0, rising=True)
    level = oscbench.read_levels(tmp_path / "osc_b00.sp", (1.0,))[0]
    assert every[0] < 5e-12
    assert level["rising"][0] == pytest.approx(every[1 + decks.START_PERIODS], abs=1e-15)


def test_ring_that_never_swings_fails(tmp_path):
    _write(tmp_path, 1e9, 8e-9, -3e-12, amplitude=0.04)
    with pytest.raises(measure.MeasureError, match="did not oscillate"):
        oscbench.read_levels(tmp_path / "osc_b00.sp", (1.0,))
