"""Known answers for benches/loopcheck.py: its limits, worst cases, trim rule and band search."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loopcheck  # noqa: E402
import pll  # noqa: E402

ROWS_TOML = """
[[spec]]
name = "bandwidth_min"
figure = "blocks.bw_min_mhz"
min = {bw_min}
unit = "MHz"

[[spec]]
name = "bandwidth_max"
figure = "blocks.bw_max_mhz"
max = {bw_max}
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "blocks.pm_min_deg"
min = {pm}
unit = "deg"
"""


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# limits

def test_limits_of_the_project():
    limits = loopcheck.read_limits()
    assert limits == {"bandwidth_min": ("min", 1.0), "bandwidth_max": ("max", 4.0),
                      "phase_margin": ("min", 45.0)}


def test_limits_are_read_not_typed(tmp_path):
    path = limits_file(tmp_path, ROWS_TOML.format(bw_min=1.5, bw_max=3.5, pm=50))
    assert loopcheck.read_limits(path) == {"bandwidth_min": ("min", 1.5), "bandwidth_max": ("max", 3.5),
                                           "phase_margin": ("min", 50.0)}


@pytest.mark.parametrize("text", [
    ROWS_TOML.format(bw_min=1, bw_max=4, pm=45).replace('name = "phase_margin"', 'name = "margin"'),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm=45).replace("min = 45", "max = 45"),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm='"45"'),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm="true"),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm="nan"),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm=45).replace("blocks.bw_max_mhz", "noise.jitter_ps"),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm=45).replace('unit = "deg"', 'unit = "rad"'),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm=45) + ROWS_TOML.format(bw_min=2, bw_max=4, pm=45),
    ROWS_TOML.format(bw_min=1, bw_max=4, pm=45).replace("[[spec]]", "[spec", 1),
    "",
])
def test_a_missing_or_garbled_limit_fails(tmp_path, text):
    with pytest.raises(loopcheck.CheckError):
        loopcheck.read_limits(limits_file(tmp_path, text))


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(loopcheck.CheckError):
        loopcheck.read_limits(tmp_path / "none.toml")


# worst cases and judgement

def row(band, n, pm, bw):
    return (band, n, 1.65, 17e6, 5, 37.7e-6, 1.3e6, pm, bw)


ROWS = [row(8, 16, 60.0, 2.08e6), row(19, 24, 52.5, 1.50e6), row(25, 32, 58.0, 3.20e6)]


def test_worst_in_either_order():
    want = {"bandwidth_min": (1.50, 19, 24), "bandwidth_max": (3.20, 25, 32), "phase_margin": (52.5, 19, 24)}
    for rows in (ROWS, ROWS[::-1], [ROWS[1], ROWS[2], ROWS[0]]):
        got = loopcheck.worst(rows)
        for name, (value, band, n) in want.items():
            assert got[name][0] == pytest.approx(value)
            assert got[name][1:] == (band, n)


def test_worst_needs_rows():
    with pytest.raises(loopcheck.CheckError):
        loopcheck.worst([])


LIMITS = {"bandwidth_min": ("min", 1.0), "bandwidth_max": ("max", 4.0), "phase_margin": ("min", 45.0)}


def test_judge_passes_inside():
    assert loopcheck.judge(loopcheck.worst(ROWS), LIMITS) == []


@pytest.mark.parametrize("changed, name", [
    (row(8, 16, 60.0, 0.9e6), "bandwidth_min"),
    (row(8, 16, 60.0, 4.2e6), "bandwidth_max"),
    (row(8, 16, 40.0, 2.0e6), "phase_margin"),
])
def test_judge_fails_each_row_outside(changed, name):
    for rows in (ROWS + [changed], [changed] + ROWS):
        lines = loopcheck.judge(loopcheck.worst(rows), LIMITS)
        assert len(lines) == 1
        assert lines[0].startswith(f"{loopcheck.FAIL}: {name} ")
        assert "band 8 N 16" in lines[0]


def test_judge_fails_a_number_that_is_not_one():
    figures = loopcheck.worst(ROWS)
    figures["phase_margin"] = (math.nan, 8, 16)
    assert loopcheck.judge(figures, LIMITS)[0].startswith(f"{loopcheck.FAIL}: phase_margin")


def test_judge_refuses_a_missing_figure_or_limit():
    figures = loopcheck.worst(ROWS)
    with pytest.raises(loopcheck.CheckError):
        loopcheck.judge({k: v for k, v in figures.items() if k != "bandwidth_max"}, LIMITS)
    with pytest.raises(loopcheck.CheckError):
        loopcheck.judge(figures, {k: v for k, v in LIMITS.items() if k != "phase_margin"})


# pump trim

VCS = (1.25, 1.65, 2.05)
ICP = 23.6e-6 * 1.0968 ** np.arange(16)


def trim_row(band, n, code):
    return (band, n, 1.65, 0.0, code, ICP[code], 1.3e6, 60.0, 2.0e6)


def curve_for(kvco_n, n, centre=1.6e9):
    """A straight band whose chord from vlo to vhi is kvco_n * n."""
    return tuple(centre + kvco_n * n * (v - VCS[1]) for v in VCS)


def test_trim_within_budget_passes():
    kvco_n = pll.TARGET_GAIN / ICP[5]
    code = pll.tuning.trim_code(ICP, kvco_n, pll.TARGET_GAIN)
    assert code == 5
    assert loopcheck.trim_misses([trim_row(8, 16, code)], {8: curve_for(kvco_n, 16)}, VCS, ICP) == []


def test_trim_saturated_at_either_end():
    # a band that would need half the lowest code's current, and one that would need twice the highest
    for kvco_n, code in ((2 * pll.TARGET_GAIN / ICP[0], 0), (pll.TARGET_GAIN / ICP[15] / 2, 15)):
        assert pll.tuning.trim_code(ICP, kvco_n, pll.TARGET_GAIN) == code
        lines = loopcheck.trim_misses([trim_row(8, 16, code)], {8: curve_for(kvco_n, 16)}, VCS, ICP)
        assert len(lines) == 1
        assert f"saturates at code {code} at band 8 N 16" in lines[0]
        assert ("+100.0 %" if code == 0 else "-50.0 %") in lines[0]


@pytest.mark.parametrize("ratio, fails", [(1.10, False), (0.90, False), (1.20, True), (0.80, True)])
def test_trim_budget_edges(ratio, fails):
    kvco_n = ratio * pll.TARGET_GAIN / ICP[5]
    lines = loopcheck.trim_misses([trim_row(8, 16, 5)], {8: curve_for(kvco_n, 16)}, VCS, ICP)
    assert bool(lines) == fails


def test_trim_off_target_inside_the_range():
    # the pump's codes halved from code 6 up: code 6 now gives 0.55 of its target
    icp = ICP.copy()
    icp[6:] /= 2
    kvco_n = pll.TARGET_GAIN / ICP[6]
    lines = loopcheck.trim_misses([trim_row(8, 16, 6)], {8: curve_for(kvco_n, 16)}, VCS, icp)
    assert len(lines) == 1 and "misses its target at code 6" in lines[0]


# band search

def geometric(f0=1.2e9, step=1.04):
    return lambda b: f0 * step ** b


@pytest.mark.parametrize("f0", [0.9e9, 1.2e9, 1.5e9])
def test_nearest_band_known_answer(f0):
    f_at = geometric(f0)
    for target in (1.6e9, 2.4e9, 3.2e9):
        band, asked = loopcheck.nearest_band(f_at, target)
        every = [abs(f_at(b) - target) for b in range(32)]
        assert band == int(np.argmin(every))
        assert len(asked) <= 6


def test_nearest_band_either_side_of_the_midpoint():
    # bands 10 and 11 at 2.0 and 2.1 GHz; targets just either side of 2.05 GHz
    f_at = lambda b: 2.0e9 + 0.1e9 * (b - 10)      # noqa: E731
    assert loopcheck.nearest_band(f_at, 2.04e9)[0] == 10
    assert loopcheck.nearest_band(f_at, 2.06e9)[0] == 11


def test_nearest_band_at_the_ends():
    f_at = geometric(2.0e9)
    assert loopcheck.nearest_band(f_at, 1.0e9)[0] == 0
    assert loopcheck.nearest_band(f_at, 20e9)[0] == 31


def test_nearest_band_refuses_a_bad_reading():
    with pytest.raises(loopcheck.CheckError):
        loopcheck.nearest_band(lambda b: math.nan, 2.4e9)
    with pytest.raises(loopcheck.CheckError):
        loopcheck.nearest_band(lambda b: 4.0e9 - 0.1e9 * b, 2.4e9)


# the whole check on synthetic blocks

class FakeContext:
    corner = "tt"


def synthetic(monkeypatch, r=13.7e3, sign=1, scale=1.0):
    """Blocks with the tt figures measured: 0.16 V around vmid gives 6.3 %,
    about 17 MHz/V over N."""
    monkeypatch.setattr(pll, "measure_presets", lambda ctx: (1.25, 1.65, 2.05))

    def pump(ctx, v):
        if sign < 0:
            raise pll.BenchError("a pump code gave current of the wrong sign")
        return ICP * scale, ICP * scale, ICP * scale
    monkeypatch.setattr(pll, "measure_pump", pump)
    monkeypatch.setattr(pll, "measure_filter", lambda ctx, v: (r, 30e-12, 0.707e-12))
    monkeypatch.setattr(loopcheck.leakmeas, "sampling_caps", lambda ctx, v: (0.66e-12, 0.66e-12, 620.0, 620.0))

    def bands(ctx, which, vcs, tag):
        out = {b: np.array([1.2e9 * 1.04 ** b * (1 + 0.17 * (v - 1.65)) for v in vcs]) for b in which}
        return out, {}
    monkeypatch.setattr(loopcheck.oscbench, "measure_bands", bands)


def test_check_passes_a_nominal_loop(monkeypatch):
    synthetic(monkeypatch)
    figures, fails = loopcheck.check(FakeContext(), lambda text: None)
    assert fails == []
    assert figures["phase_margin"][0] == pytest.approx(60, abs=2)
    assert 1.5 < figures["bandwidth_min"][0] <= figures["bandwidth_max"][0] < 2.6


def test_check_fails_a_resistor_a_tenth_of_its_value(monkeypatch):
    synthetic(monkeypatch, r=1.37e3)
    _, fails = loopcheck.check(FakeContext(), lambda text: None)
    assert any(line.startswith(f"{loopcheck.FAIL}: phase_margin") for line in fails)


def test_check_fails_a_pump_of_the_wrong_sign(monkeypatch):
    synthetic(monkeypatch, sign=-1)
    figures, fails = loopcheck.check(FakeContext(), lambda text: None)
    assert figures == {} and "wrong sign" in fails[0]


def test_check_fails_a_pump_the_trim_cannot_reach(monkeypatch):
    # the logic's trim reads the counts alone, so a pump four times too strong keeps its code
    synthetic(monkeypatch, scale=4.0)
    _, fails = loopcheck.check(FakeContext(), lambda text: None)
    assert any("the pump trim misses its target" in line for line in fails)


def test_check_fails_without_its_limits(monkeypatch, tmp_path):
    synthetic(monkeypatch)
    monkeypatch.setattr(loopcheck, "LIMITS", tmp_path / "none.toml")
    with pytest.raises(loopcheck.CheckError):
        loopcheck.check(FakeContext(), lambda text: None)


def test_main_exits_non_zero_with_the_says_line(monkeypatch, capsys):
    monkeypatch.setattr(loopcheck.benchenv, "Context", lambda corner: FakeContext())
    monkeypatch.setattr(sys, "argv", ["loopcheck.py", "--corner", "tt"])
    synthetic(monkeypatch)
    assert loopcheck.main() == 0
    assert "loopcheck pass at tt" in capsys.readouterr().out
    synthetic(monkeypatch, r=1.37e3)
    assert loopcheck.main() == 1
    out = capsys.readouterr().out
    assert "loopcheck FAIL: phase_margin" in out and "loopcheck pass" not in out
