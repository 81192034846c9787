import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import benchenv  # noqa: E402


def context(tmp_path, cells):
    ctx = benchenv.Context.__new__(benchenv.Context)
    ctx.corner = "tt"
    ctx.folder = tmp_path
    ctx.header = tmp_path / "header.spice"
    ctx.netlist = tmp_path / "cells.spice"
    ctx.netlist.write_text(cells)
    return ctx


def test_level_included_when_the_cells_lack_it(tmp_path):
    ctx = context(tmp_path, ".subckt cp vdd out\n.ends\n")
    text = ctx.deck("d", "* body", levels=("cp_sampler",)).read_text()
    assert "spice/cp_sampler.spice" in text


def test_extracted_level_is_not_included_again(tmp_path):
    ctx = context(tmp_path, ".SUBCKT cp_sampler vdd vddl vss\n.ends\n.subckt cp vdd out\n.ends\n")
    text = ctx.deck("d", "* body", levels=("cp_sampler",)).read_text()
    assert "spice/cp_sampler.spice" not in text


def test_probes_into_an_extracted_level_take_flat_names(tmp_path):
    ctx = context(tmp_path, ".subckt cp_sampler vdd vddl vss\n.ends\n")
    body = ".ic v(xpll.xcps.xsamp.csa)=1 v(xcps.xnov.qm1)=2 v(xcps.out)=3"
    text = ctx.deck("d", body, levels=("cp_sampler",)).read_text()
    assert "v(xpll.xcps.xsamp_csa)=1 v(xcps.xnov_qm1)=2 v(xcps.out)=3" in text


def test_probes_left_alone_with_the_schematic(tmp_path):
    ctx = context(tmp_path, ".subckt sampler vdd\n.ends\n")
    body = ".ic v(xpll.xcps.xsamp.csa)=1"
    assert body in ctx.deck("d", body, levels=("cp_sampler",)).read_text()
