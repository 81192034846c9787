import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import leakmeas  # noqa: E402

VDD = 3.3
HELD = (0.9, 1.25, 1.65, 2.05, 2.4)
STANDBY = "3.3 0 3.3 3.3 0 0"


def output(currents, state=STANDBY, skip=None):
    lines = []
    for k, (v, (a, b)) in enumerate(zip(HELD, currents)):
        if k == skip:
            continue
        lines.append(f"state {k} {v:.4f} {state}")
        lines.append(f"leak {k} {v:.4f} {a:g} {b:g}")
    return "\n".join(lines)


def test_sign_the_cell_pushing_charge_in_is_positive():
    # the meters read what the source supplies; the cell's own push is the negative
    text = output([(-80e-12, -40e-12), (1e-12, 0), (0, 0), (0, 0), (0, 0)])
    got = leakmeas.parse_standby(text, HELD, VDD)
    assert got[0.9] == pytest.approx((80e-12, 40e-12))
    assert got[1.25] == pytest.approx((-1e-12, 0))


def test_worst_is_the_largest_magnitude_either_order():
    a = {1.25: (30e-12, 20e-12), 1.65: (-70e-12, 0.0), 2.05: (10e-12, 0.0)}
    b = {1.25: (-70e-12, 0.0), 1.65: (30e-12, 20e-12), 2.05: (10e-12, 0.0)}
    assert leakmeas.worst_leak(a, (1.25, 1.65, 2.05)) == (1.65, pytest.approx(-70e-12))
    assert leakmeas.worst_leak(b, (1.25, 1.65, 2.05)) == (1.25, pytest.approx(-70e-12))


def test_shown_points_are_not_judged():
    c = {0.9: (500e-12, 0.0), 1.25: (5e-12, 1e-12), 1.65: (2e-12, 0.0), 2.05: (1e-12, 0.0)}
    assert leakmeas.worst_leak(c, (1.25, 1.65, 2.05)) == (1.25, pytest.approx(6e-12))


def test_missing_point_fails():
    with pytest.raises(leakmeas.LeakError):
        leakmeas.parse_standby(output([(0, 0)] * 5, skip=2), HELD, VDD)
    with pytest.raises(leakmeas.LeakError):
        leakmeas.worst_leak({1.25: (0, 0)}, (1.25, 1.65))


def test_garbled_or_wrong_state_fails():
    with pytest.raises(leakmeas.LeakError):
        leakmeas.parse_standby(output([(0, 0)] * 5, state="0 3.3 3.3 3.3 0 0"), HELD, VDD)
    text = output([(0, 0)] * 5).replace("leak 3 2.0500 0 0", "leak 3 2.0500 nan 0")
    with pytest.raises(leakmeas.LeakError):
        leakmeas.parse_standby(text, HELD, VDD)
    text = output([(0, 0)] * 5).replace("leak 1 1.2500", "leak 1 1.6000")
    with pytest.raises(leakmeas.LeakError):
        leakmeas.parse_standby(text, HELD, VDD)


def test_series_rc_known_answer():
    r, c = 800.0, 0.6e-12

    def y(f):
        return 1 / (r + 1 / (2j * math.pi * f * c))

    got_c, got_r = leakmeas.series_rc(1e6, y(1e6), 200e6, y(200e6))
    assert got_c == pytest.approx(c, rel=1e-4)
    assert got_r == pytest.approx(r, rel=1e-6)


def test_series_rc_rejects_nonsense():
    with pytest.raises(leakmeas.LeakError):
        leakmeas.series_rc(200e6, 1j, 1e6, 1j)
    with pytest.raises(leakmeas.LeakError):
        leakmeas.series_rc(1e6, -1e-6j, 200e6, 1e-3 + 1e-3j)
    with pytest.raises(leakmeas.LeakError):
        leakmeas.series_rc(1e6, complex(float("nan"), 1), 200e6, 1j)


def test_caps_pick_each_capacitor_and_the_larger_resistance():
    r = {"pa": 700.0, "pb": 750.0, "sa": 820.0, "sb": 790.0}
    c = {"pa": 0.62e-12, "pb": 0.61e-12, "sa": 0.62e-12, "sb": 0.61e-12}
    y = {}
    for case in r:
        for f in (leakmeas.F_LOW, leakmeas.F_HIGH):
            base = 2j * math.pi * f * 20e-15
            y[(case, 0, f)] = base
            y[(case, 1, f)] = base + 1 / (r[case] + 1 / (2j * math.pi * f * c[case]))
    csa, csb, ron_share, ron_pump = leakmeas.caps_from_admittance(y)
    assert csa == pytest.approx(0.62e-12, rel=1e-3)
    assert csb == pytest.approx(0.61e-12, rel=1e-3)
    assert ron_share == pytest.approx(820.0, rel=1e-3)
    assert ron_pump == pytest.approx(750.0, rel=1e-3)


def test_caps_missing_admittance_fails():
    text = "y pa 1 1e+06 0 1e-6\ny pa 0 1e+06 0 1e-8\n"
    with pytest.raises(leakmeas.LeakError):
        leakmeas.parse_caps(text)


def test_alone_deck_takes_sources_not_the_bias():
    alone = leakmeas._standby_deck(HELD, VDD, presets=(1.25, 1.65, 2.05))
    assert "xbias" not in alone and "xlpf" not in alone
    assert "vvmid vmid_s 0 1.6500" in alone and "rib vdd ib_cp" in alone
    with_bias = leakmeas._standby_deck(HELD, VDD)
    assert "xbias" in with_bias and "xlpf" in with_bias and "rib vdd" not in with_bias


def test_deck_goes_to_gmin_stepping_without_nodesets():
    for deck in (leakmeas._standby_deck(HELD, VDD), leakmeas._standby_deck(HELD, VDD, presets=(1.25, 1.65, 2.05))):
        assert ".nodeset" not in deck and "noopiter" in deck
