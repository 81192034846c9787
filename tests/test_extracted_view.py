import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))
import benchenv  # noqa: E402
import pll  # noqa: E402
import pllloop  # noqa: E402

SCHEMATIC = ".subckt cp vdd out\nxm out vdd out vdd dev\n.ends\n.subckt sampler out vctrl\n.ends\n"
EXTRACTED = SCHEMATIC + "* cp_sampler, extracted by Magic\n.subckt cp_sampler vdd vddl vss\nX0 a b c d dev\n.ends\n"


def test_the_row_name_only_with_the_extraction():
    assert benchenv.drawn_cell_extracted(EXTRACTED)
    assert pllloop.spur_figure(benchenv.drawn_cell_extracted(EXTRACTED)) == "spur_100m_dbc"
    assert not benchenv.drawn_cell_extracted(SCHEMATIC)
    assert pllloop.spur_figure(benchenv.drawn_cell_extracted(SCHEMATIC)) == "spur_100m_schematic_dbc"


def test_an_instance_or_comment_is_not_the_extraction():
    text = SCHEMATIC + "xcps vdd vddl 0 cp_sampler\n* .subckt cp_sampler in a comment\n"
    assert not benchenv.drawn_cell_extracted(text)
    assert benchenv.drawn_cell_extracted(SCHEMATIC + ".SUBCKT CP_SAMPLER vdd\n.ends\n")


def test_a_cut_off_extraction_fails():
    with pytest.raises(ValueError):
        benchenv.drawn_cell_extracted(SCHEMATIC + ".subckt cp_sampler vdd vddl vss\nX0 a b c d dev\n")
    with pytest.raises(TypeError):
        benchenv.drawn_cell_extracted(None)


def test_the_relock_row_only_with_the_extraction():
    assert pll.relock_figure(benchenv.drawn_cell_extracted(EXTRACTED), True) == "relock_us"
    assert pll.relock_figure(benchenv.drawn_cell_extracted(EXTRACTED), False) == "relock_unaligned_us"
    assert pll.relock_figure(benchenv.drawn_cell_extracted(SCHEMATIC), True) == "relock_schematic_us"


def test_the_run_lines_name_the_view(tmp_path):
    ctx = benchenv.Context.__new__(benchenv.Context)
    for text, view in ((EXTRACTED, "cp_sampler extracted, the rest schematic"), (SCHEMATIC, "schematic")):
        ctx.netlist = tmp_path / "cells.spice"
        ctx.netlist.write_text(text)
        assert ctx.view() == view


def test_the_divider_counts_as_realigned_within_half_a_ring_period():
    # half a ring period is 312.5 ps at M = 4 (1.6 GHz) and 156.25 ps at M = 8 (3.2 GHz)
    assert pll.half_ring_period_ps(4) == pytest.approx(312.5)
    assert pll.half_ring_period_ps(8) == pytest.approx(156.25)
    inside = [dict(m=4, first_error_ps=-300.0), dict(m=8, first_error_ps=150.0)]
    assert pll.divider_realigned(inside)
    # 200 ps is inside at M = 4 but not at M = 8, whichever comes first
    for cases in ([dict(m=4, first_error_ps=200.0), dict(m=8, first_error_ps=-200.0)],
                  [dict(m=8, first_error_ps=-200.0), dict(m=4, first_error_ps=200.0)]):
        assert not pll.divider_realigned(cases)
    assert not pll.divider_realigned([dict(m=4, first_error_ps=1113.0)])


def test_a_wake_without_cases_fails():
    with pytest.raises(pll.BenchError):
        pll.divider_realigned([])
