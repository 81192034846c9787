import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cellcheck  # noqa: E402

VDD = 3.3
VDDL = 1.2


def ramp(t, at, low, high, width=100e-12):
    return low + (high - low) * np.clip((t - at) / width + 0.5, 0.0, 1.0)


def test_charge_step_is_the_difference_at_the_time_asked():
    t = np.linspace(0, 180e-9, 1801)
    late = 1.65 + 0.98e-3 * (t > 52e-9)
    zero = np.full_like(t, 1.65)
    assert cellcheck.charge_step(t, late, t, zero, 170e-9) == pytest.approx(0.98e-3, rel=1e-9)
    assert cellcheck.charge_step(t, zero, t, late, 170e-9) == pytest.approx(-0.98e-3, rel=1e-9)


def test_charge_step_refuses_garbled_or_short_runs():
    t = np.linspace(0, 180e-9, 181)
    v = np.full_like(t, 1.65)
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(cellcheck.CheckError):
        cellcheck.charge_step(t, bad, t, v, 170e-9)
    with pytest.raises(cellcheck.CheckError):
        cellcheck.charge_step(t[::-1], v, t, v, 170e-9)
    with pytest.raises(cellcheck.CheckError):
        cellcheck.charge_step(t[:100], v[:100], t, v, 170e-9)
    with pytest.raises(cellcheck.CheckError):
        cellcheck.charge_step(t, v[:-1], t, v, 170e-9)


def phases(t, first, last):
    return {"pma": ramp(t, first, VDD, 0.0), "pmb": ramp(t, last, 0.0, VDD),
            "sha": ramp(t, last - 0.1e-9, 0.0, VDD), "shb": ramp(t, first + 0.05e-9, VDD, 0.0)}


def test_swap_end_is_the_last_line_in_either_order():
    t = np.linspace(0, 20e-9, 20001)
    waves = phases(t, 7.5e-9, 10.9e-9)
    assert cellcheck.swap_end(t, waves, 6.2e-9, VDD / 2) == pytest.approx(10.9e-9, abs=2e-12)
    reordered = dict(reversed(list(waves.items())))
    assert cellcheck.swap_end(t, reordered, 6.2e-9, VDD / 2) == pytest.approx(10.9e-9, abs=2e-12)
    swapped = phases(t, 10.9e-9, 7.5e-9)
    assert cellcheck.swap_end(t, swapped, 6.2e-9, VDD / 2) == pytest.approx(10.95e-9, abs=2e-12)


def test_swap_end_ignores_crossings_before_the_fall():
    t = np.linspace(0, 20e-9, 20001)
    waves = phases(t, 7.5e-9, 7.8e-9)
    waves["pmb"] = ramp(t, 3e-9, VDD, 0.0) + ramp(t, 7.8e-9, 0.0, VDD)
    assert cellcheck.swap_end(t, waves, 6.2e-9, VDD / 2) == pytest.approx(7.8e-9, abs=2e-12)


def test_swap_end_refuses_a_line_that_never_switches():
    t = np.linspace(0, 20e-9, 2001)
    waves = phases(t, 7.5e-9, 7.8e-9)
    waves["sha"] = np.zeros_like(t)
    with pytest.raises(cellcheck.CheckError):
        cellcheck.swap_end(t, waves, 6.2e-9, VDD / 2)
    with pytest.raises(cellcheck.CheckError):
        cellcheck.swap_end(t, {}, 6.2e-9, VDD / 2)


def synthetic_run(swap_delay, step):
    """A run with ref falling at 6 ns each period, UP rising at 11.3 ns each
    period and the phases done swap_delay after each fall."""
    t = np.linspace(0, cellcheck.CYCLES * cellcheck.PERIOD, 90001)
    period = cellcheck.PERIOD
    ref = np.zeros_like(t)
    up = np.zeros_like(t)
    toggle = np.zeros_like(t)
    for k in range(cellcheck.CYCLES):
        ref += ramp(t, k * period + 1.2e-9, 0, VDDL) - ramp(t, k * period + 6.2e-9, 0, VDDL)
        up += ramp(t, k * period + 1.3e-9, 0, VDDL) - ramp(t, k * period + 1.6e-9, 0, VDDL)
        toggle += ramp(t, k * period + 6.2e-9 + swap_delay, 0, 1) * (1 if k % 2 == 0 else -1)
    line = VDD * toggle
    run = {"time": t, "ref": ref, "up": up, "c1n": 1.65 + step * (t > 52e-9),
           "pma": VDD - line, "pmb": line, "sha": line, "shb": VDD - line}
    return run


def test_figures_give_the_steps_the_delay_and_the_margin():
    zero = synthetic_run(4.6e-9, 0.0)
    small = synthetic_run(4.6e-9, 0.16e-3)
    large = synthetic_run(4.6e-9, 0.69e-3)
    steps, delay, margin = cellcheck.figures((small, large), zero, VDDL, VDD)
    assert steps == pytest.approx([0.16e-3, 0.69e-3], rel=1e-6)
    assert delay == pytest.approx(4.6e-9, abs=5e-12)
    assert margin == pytest.approx(11.3e-9 - 6.2e-9 - 4.6e-9, abs=5e-12)


def test_extracted_cells_leave_out_the_drawn_blocks_wire_loads(tmp_path):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    (netlists / "cp.spice").write_text(".subckt cp a b\nxm a b a b dev\ncw_out a vss 10f m=1\n.ends\n")
    (netlists / "ring.spice").write_text(".subckt ring a\ncw_op a vss 20f m=1\n.ends\n")
    extraction = tmp_path / "cp_sampler.spice"
    extraction.write_text(".subckt cp_sampler a b\nCw0 a b 1f\n.ends cp_sampler\n")
    text = cellcheck.extracted_cells(netlists, extraction)
    assert "cw_out" not in text
    assert "cw_op a vss 20f" in text
    assert text.rstrip().endswith(".ends cp_sampler")


def test_extracted_cells_refuse_a_missing_or_wrong_extraction(tmp_path):
    with pytest.raises(cellcheck.CheckError):
        cellcheck.extracted_cells(tmp_path, tmp_path / "none.spice")
    wrong = tmp_path / "cp_sampler.spice"
    wrong.write_text(".subckt other a\n.ends\n")
    with pytest.raises(cellcheck.CheckError):
        cellcheck.extracted_cells(tmp_path, wrong)


def test_the_late_edge_is_in_its_cycle_only():
    late = cellcheck.check_deck(VDDL, None, 500e-12)
    aligned = cellcheck.check_deck(VDDL, None, 0.0)
    assert "5.1500e-08" in late and "5.1500e-08" not in aligned
    assert "5.1000e-08" in aligned and "5.1000e-08" not in late
    assert "4.1000e-08" in late and "6.1000e-08" in late
