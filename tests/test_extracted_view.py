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
    assert pll.relock_figure(benchenv.drawn_cell_extracted(EXTRACTED)) == "relock_us"
    assert pll.relock_figure(benchenv.drawn_cell_extracted(SCHEMATIC)) == "relock_schematic_us"


def test_the_run_lines_name_the_view(tmp_path):
    ctx = benchenv.Context.__new__(benchenv.Context)
    for text, view in ((EXTRACTED, "cp_sampler extracted, the rest schematic"), (SCHEMATIC, "schematic")):
        ctx.netlist = tmp_path / "cells.spice"
        ctx.netlist.write_text(text)
        assert ctx.view() == view
