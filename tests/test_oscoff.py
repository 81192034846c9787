import pathlib
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import decks  # noqa: E402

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
