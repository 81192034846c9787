"""Known answers for model/loop.py, the loop's equations."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402


def test_gain_convention_known_answer():
    """40 uA, 14 kohm, 13.3 MHz/V: fc about 1.2 MHz (Kvco in Hz/V, no 2 pi).

    A factor-2 pi slip in the gain (Kvco taken in rad/s/V) gives about 7 MHz or an
    unstable loop, and a slip the other way about 0.2 MHz: both fail here."""
    fc, pm, bw = loop.Loop(icp=40e-6, kvco_n=13.3e6).figures()
    assert 1.0e6 < fc < 1.4e6
    assert fc == pytest.approx(loop.continuous_fc(40e-6, 14e3, 13.3e6), rel=0.1)


def test_slipped_gain_is_caught():
    """The known answer's window holds neither slip: x 2 pi reads about 5.3 MHz
    (PM 40 deg), / 2 pi about 0.2 MHz."""
    for k in (13.3e6 * 2 * math.pi, 13.3e6 / (2 * math.pi)):
        fc, _, _ = loop.Loop(icp=40e-6, kvco_n=k).figures()
        assert not 1.0e6 < fc < 1.4e6


def test_plan_figures_at_nominal():
    """The plan's exact discrete figures at 48 uA and 13.3 MHz/V: fc 1.35 MHz,
    PM 61 deg, closed-loop bandwidth 2.1 MHz."""
    fc, pm, bw = loop.Loop(icp=48e-6, kvco_n=13.3e6).figures()
    assert fc == pytest.approx(1.35e6, rel=0.05)
    assert pm == pytest.approx(61, abs=2)
    assert bw == pytest.approx(2.1e6, rel=0.05)


def test_bandwidth_grows_with_gain_in_either_order():
    lo = loop.Loop(icp=24e-6, kvco_n=13.3e6).figures()[2]
    hi = loop.Loop(icp=96e-6, kvco_n=13.3e6).figures()[2]
    assert lo < hi
    assert 1.0e6 < lo < 1.3e6 and 3.5e6 < hi < 4.5e6


def test_step_response_settles_with_the_right_sign():
    e = loop.step_response(loop.Loop(icp=48e-6, kvco_n=13.3e6), 1e-9, 400)
    assert e[0] == pytest.approx(1e-9)
    assert abs(e[-1]) < 1e-12
    # a late edge is pulled earlier: the error falls before it can overshoot
    assert e[5] < e[0]


def test_unstable_loop_is_refused():
    assert max(abs(loop.Loop(icp=10e-3, kvco_n=13.3e6).poles())) > 1
    with pytest.raises(ValueError):
        loop.Loop(icp=10e-3, kvco_n=13.3e6).figures()


def test_the_output_node_delays_charge_and_costs_phase():
    # a third of each cycle's charge handed to the next path lags by about a cycle
    bare = loop.Loop(icp=48e-6, kvco_n=13.3e6).figures()
    held = loop.Loop(icp=48e-6, kvco_n=13.3e6, cout=0.3e-12).figures()
    assert held[1] < bare[1] - 1.0
    assert held[1] > bare[1] - 10.0
    assert held[0] == pytest.approx(bare[0], rel=0.1)
