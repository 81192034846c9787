import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import decks  # noqa: E402
import measure  # noqa: E402
import oscbench  # noqa: E402

CELLS = """* cells
.subckt pair vdd vss a b
* xq0 a b vss vss npn13G2 nx=1
XQ1 a b e vss npn13G2 nx = 2
XQ2 b a
+ e vss npn13G2 Nx={2*1}
XM1 e b vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends pair
.subckt ring vdd vss op on
xstage1 vdd vss op on pair
xstage2 vdd vss on op pair
XMT t op vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends ring
.subckt bias vdd vss vq
XQ1 vq vq vss vss npn13G2 nx=1
.ends bias
"""

BODY = """
xbias vdd 0 vq bias
xring vdd 0 op on ring
xq9 op on 0 0 npn13G2 nx=1
"""


def test_every_hbt_is_named_by_its_path():
    assert decks.bipolar_devices(CELLS, BODY) == [
        "q.xbias.xq1.qnpn13g2",
        "q.xring.xstage1.xq1.qnpn13g2", "q.xring.xstage1.xq2.qnpn13g2",
        "q.xring.xstage2.xq1.qnpn13g2", "q.xring.xstage2.xq2.qnpn13g2",
        "q.xq9.qnpn13g2"]


def test_a_subcircuit_that_is_not_placed_gives_nothing():
    assert decks.bipolar_devices(CELLS, "xring vdd 0 op on ring\n") == [
        "q.xring.xstage1.xq1.qnpn13g2", "q.xring.xstage1.xq2.qnpn13g2",
        "q.xring.xstage2.xq1.qnpn13g2", "q.xring.xstage2.xq2.qnpn13g2"]
    assert decks.bipolar_devices(CELLS, "r1 a b 1k\n") == []


def test_control_lines_are_not_instances():
    body = BODY + ".control\nxq8 op on 0 0 npn13G2\n.endc\nxq7 op on 0 0 npn13G2\n"
    assert decks.bipolar_devices(CELLS, body)[-2:] == ["q.xq9.qnpn13g2", "q.xq7.qnpn13g2"]


def test_an_unknown_kit_bipolar_fails():
    with pytest.raises(ValueError, match="npn13g2v"):
        decks.bipolar_devices(CELLS, "xq3 c b e 0 npn13G2v nx=1\n")


def test_an_instance_without_a_subcircuit_fails():
    with pytest.raises(ValueError, match="without a subcircuit"):
        decks.bipolar_devices(CELLS, "xbad nx=1\n")


def test_a_subcircuit_that_places_itself_fails():
    loop = ".subckt loop a\nxinner a loop\n.ends loop\n"
    with pytest.raises(ValueError, match="deeper"):
        decks.bipolar_devices(loop, "xouter a loop\n")


def test_each_point_sets_the_devices_off_after_its_reset():
    off = ["q.xa.qnpn13g2", "q.xb.qnpn13g2"]
    lines = decks.oscillator(10, (0.9, 1.65, 2.4), nodeset="/x/ns.spice", off=off).splitlines()
    resets = [k for k, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 3
    for k in resets:
        assert lines[k + 1:k + 3] == ["alter @q.xa.qnpn13g2[off]=1", "alter @q.xb.qnpn13g2[off]=1"]
        assert lines[k - 1].startswith("alterparam vc=")
    assert sum(line.startswith("alter @") for line in lines) == 6
    assert ".include /x/ns.spice" in lines


def test_no_devices_no_alter():
    body = decks.oscillator(10, (0.9, 1.65), nodeset="/x/ns.spice")
    assert "alter @" not in body


class _Context:
    def __init__(self, folder, cells, temp=105.0):
        self.folder = folder
        self.temp = temp
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(cells)

    def deck(self, name, body):
        path = self.folder / name / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        return path


def test_band_deck_with_a_nodeset_starts_the_deck_hbts_off(tmp_path):
    ctx = _Context(tmp_path, CELLS)
    body = oscbench.band_deck(ctx, 5, (1.0, 2.0), "t", nodeset=tmp_path / "ns.spice").read_text()
    names = ["q.xbias.xq1.qnpn13g2", "q.xring.xstage1.xq1.qnpn13g2", "q.xring.xstage1.xq2.qnpn13g2",
             "q.xring.xstage2.xq1.qnpn13g2", "q.xring.xstage2.xq2.qnpn13g2"]
    assert [line for line in body.splitlines() if line.startswith("alter @")] == [f"alter @{n}[off]=1" for n in names] * 2
    assert ctx.oscillator_bipolars == names


def test_band_deck_without_a_nodeset_sets_nothing_off(tmp_path):
    ctx = _Context(tmp_path, CELLS)
    body = oscbench.band_deck(ctx, 5, (1.0,), "t").read_text()
    assert "alter @" not in body


@pytest.mark.parametrize("temp, count", [(-40.0, 0), (27.0, 0), (oscbench.OFF_FROM - 0.5, 0),
                                         (oscbench.OFF_FROM, 5), (105.0, 5)])
def test_only_a_hot_corner_sets_the_hbts_off(tmp_path, temp, count):
    ctx = _Context(tmp_path, CELLS, temp)
    body = oscbench.band_deck(ctx, 5, (1.0,), "t", nodeset=tmp_path / "ns.spice").read_text()
    assert sum(line.startswith("alter @") for line in body.splitlines()) == count
    assert f".include {tmp_path / 'ns.spice'}" in body


def test_off_from_sits_between_the_corners():
    assert 27.0 < oscbench.OFF_FROM < 105.0


def test_band_deck_fails_when_the_cells_have_no_hbt(tmp_path):
    ctx = _Context(tmp_path, "* nothing\n.subckt ring a\n.ends ring\n")
    with pytest.raises(measure.MeasureError, match="no kit HBT"):
        oscbench.band_deck(ctx, 5, (1.0,), "t", nodeset=tmp_path / "ns.spice")


def test_band_deck_fails_without_the_cells_file(tmp_path):
    ctx = _Context(tmp_path, CELLS)
    ctx.netlist.unlink()
    with pytest.raises(OSError):
        oscbench.band_deck(ctx, 5, (1.0,), "t", nodeset=tmp_path / "ns.spice")


def test_off_devices_are_none_below_off_from_and_read_no_cells(tmp_path):
    ctx = _Context(tmp_path, CELLS, 27.0)
    ctx.netlist.unlink()
    assert oscbench.off_devices(ctx) == ()


def test_off_devices_are_found_once(tmp_path):
    ctx = _Context(tmp_path, CELLS)
    first = oscbench.off_devices(ctx)
    ctx.netlist.write_text("garbled")
    assert oscbench.off_devices(ctx) == first
    assert len(first) == 5
