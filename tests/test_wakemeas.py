import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import wakemeas  # noqa: E402

# a two-stage stand-in with the ring's naming: diodes, tails, loads, a first stage driven by op and on
RING = """.subckt ring vdd vddl vss ita itb sb op on
XMDA ita ita da vss sg13_hv_nmos w=8u l=1u ng=1 m=1
XMDB itb itb db vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMTA1 ea1 ita ta1 vss sg13_hv_nmos w=96u l=1u ng=24 m=1
XMTB1 eb1 itb tb1 vss sg13_hv_nmos w=24u l=1u ng=6 m=1
XMTA2 ea2 ita ta2 vss sg13_hv_nmos w=96u l=1u ng=24 m=1
XQA1p n1n on ea1 vss npn13G2 Nx=2
XQA1n n1p op ea1 vss npn13G2 Nx=2
XQB2p on op eb1 vss npn13G2 Nx=1
XQA2p on n1p ea2 vss npn13G2 Nx=2
.ends
"""


def test_metered_ring_meters_every_tail_and_joins_the_first_stage():
    text, meters = wakemeas.metered_ring(RING, still=True)
    assert meters == {"ita": ["vm_xmta1", "vm_xmta2"], "itb": ["vm_xmtb1"]}
    lines = text.splitlines()
    assert lines[0] == ".subckt ring_still vdd vddl vss ita itb sb op on"
    assert "vm_xmta1 ea1 ea1_m 0" in lines
    assert "XMTA1 ea1_m ita ta1 vss sg13_hv_nmos w=96u l=1u ng=24 m=1" in lines
    assert "XQA1p n1n still_in ea1 vss npn13G2 Nx=2" in lines
    assert "XQA1n n1p still_in ea1 vss npn13G2 Nx=2" in lines
    # the cross-coupled pair of the last stage keeps its bases on op and on
    assert "XQB2p on op eb1 vss npn13G2 Nx=1" in lines
    assert "XMDA ita ita da vss sg13_hv_nmos w=8u l=1u ng=1 m=1" in lines


def test_metered_ring_that_oscillates_keeps_its_loop():
    text, _ = wakemeas.metered_ring(RING, still=False)
    assert "still_in" not in text
    assert text.splitlines()[0].startswith(".subckt ring_metered ")


def test_metered_ring_refuses_a_ring_it_cannot_read():
    with pytest.raises(wakemeas.WakeError):
        wakemeas.metered_ring(RING.replace(".subckt ring ", ".subckt other "), still=True)
    with pytest.raises(wakemeas.WakeError):
        wakemeas.metered_ring(RING.replace("XMTB1 eb1 itb", "XMTB1 eb1 ita"), still=False)
    with pytest.raises(wakemeas.WakeError):
        wakemeas.metered_ring(RING.replace("XQA1n n1p op", "XQA1n n1p n2p"), still=True)


def wake_run(tau_a=5e-9, tau_b=10e-9, final_a=6e-3, final_b=1e-3):
    t = np.concatenate([np.linspace(-10e-9, 0, 11), np.linspace(0.1e-9, 2e-6, 20000)])
    on = t > 0
    ia = np.where(on, final_a * (1 - np.exp(-np.clip(t, 0, None) / tau_a)), 1e-10)
    ib = np.where(on, final_b * (1 - np.exp(-np.clip(t, 0, None) / tau_b)), 1e-11)
    return dict(time=t, ia=ia, ib=ib)


def test_error_known_answer_and_sign():
    cols = wake_run()
    cur = wakemeas.wake_currents(cols)
    assert cur["ia_final"] == pytest.approx(6e-3)
    assert cur["ib_final"] == pytest.approx(1e-3)
    ppm = wakemeas.error_ppm(cur, 0.15e12, -0.6e12, 1.6e9)
    # at 20 ns: ia is 6 mA e^-4 short, ib 1 mA e^-2 short
    want = 1e6 * (0.15e12 * -6e-3 * np.exp(-4) + -0.6e12 * -1e-3 * np.exp(-2)) / 1.6e9
    assert wakemeas.at_time(cur["t"], ppm, 20e-9) == pytest.approx(want, rel=1e-3)
    assert want > 0     # the slow cross-pair tail leaves the ring fast
    assert wakemeas.at_time(cur["t"], ppm, 1e-6) == pytest.approx(0.0, abs=1e-3)


def test_start_and_settled_times_known_answer():
    cur = wakemeas.wake_currents(wake_run())
    # both tails above half: the slower one, 10 ns ln 2
    assert wakemeas.start_time(cur) == pytest.approx(10e-9 * np.log(2), rel=1e-2)
    t = cur["t"]
    ppm = -1e4 * np.exp(-np.clip(t, 0, None) / 10e-9) * (t >= 0)
    assert wakemeas.settled_time(t, ppm, 100.0) == pytest.approx(10e-9 * np.log(100), rel=1e-2)


def test_currents_still_moving_at_the_end_fail():
    with pytest.raises(wakemeas.WakeError, match="still move"):
        wakemeas.wake_currents(wake_run(tau_a=400e-9))


def test_error_that_never_settles_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(wakemeas.WakeError):
        wakemeas.settled_time(t, np.full(t.size, 500.0), 100.0)


def test_garbled_wake_input_fails(tmp_path):
    with pytest.raises(Exception):
        wakemeas.read_wake(tmp_path / "missing.txt")
    bad = tmp_path / "wake.txt"
    bad.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(Exception):
        wakemeas.read_wake(bad)
    cols = wake_run()
    cols["ia"][50] = np.nan
    with pytest.raises(Exception):
        wakemeas.wake_currents(cols)


def node_columns(moves):
    t = np.linspace(-10e-9, 300e-9, 311)
    cols = {"time": t}
    for node, move in zip(wakemeas.FILTERED, moves):
        cols[node.replace(".", "_")] = 1.2 + np.where(t > 50e-9, move, 0.0)
    return cols


def test_node_steps_known_answer_and_worst_in_either_order():
    steps = wakemeas.node_steps(node_columns([2e-6, -9e-6, 0.0, 1e-6]), 200e-9)
    assert steps[wakemeas.FILTERED[0]] == pytest.approx(2e-6, abs=1e-9)
    assert wakemeas.worst_step(steps) == (wakemeas.FILTERED[1], pytest.approx(-9e-6, abs=1e-9))
    steps = wakemeas.node_steps(node_columns([-9e-6, 2e-6, 0.0, 1e-6]), 200e-9)
    assert wakemeas.worst_step(steps) == (wakemeas.FILTERED[0], pytest.approx(-9e-6, abs=1e-9))
    with pytest.raises(wakemeas.WakeError):
        wakemeas.worst_step({})


def test_plate_moves_read_only_the_off_bits():
    t = np.linspace(-10e-9, 300e-9, 311)
    cols = {"time": t}
    for k, node in enumerate(wakemeas.PLATES):
        cols[node.replace(".", "_")] = np.where(t > 0, -0.19 * np.exp(-t / 40e-9) * (k + 1), 0.0)
    got = wakemeas.plate_moves(cols, 0b10010, 200e-9)
    assert sorted(got) == [1, 4]
    assert got[4] == pytest.approx(-0.19 * 5 * np.exp(-5), rel=1e-3)
    assert wakemeas.plate_moves(cols, 0, 200e-9) == {}


def test_standby_power_known_answer():
    t = np.linspace(-10e-9, 100e-9, 111)
    cols = dict(time=t, idd_bias=np.full(t.size, -300e-6), idd_v2i=np.full(t.size, -200e-6),
                idd_ring=np.full(t.size, -1e-9), iddl=np.full(t.size, -1e-9))
    power, parts = wakemeas.standby_power(cols, 3.3, 1.2)
    assert power == pytest.approx(3.3 * 500.001e-6 + 1.2e-9)
    assert parts["idd_v2i"] == pytest.approx(200e-6)
    cols["idd_v2i"] = np.full(t.size, 200e-6)
    with pytest.raises(wakemeas.WakeError):
        wakemeas.standby_power(cols, 3.3, 1.2)


def test_sensitivities_known_answer_in_either_order():
    sa, sb = 0.15e12, -0.6e12

    def point(ia, ib):
        return 1.6e9 + sa * (ia - 6e-3) + sb * (ib - 1e-3), ia, ib

    base = point(6e-3, 1e-3)
    probe_a, probe_b = point(5.6e-3, 1.01e-3), point(6.02e-3, 0.85e-3)
    assert wakemeas.sensitivities(base, probe_a, probe_b) == (pytest.approx(sa), pytest.approx(sb))
    assert wakemeas.sensitivities(base, probe_b, probe_a) == (pytest.approx(sa), pytest.approx(sb))
    with pytest.raises(wakemeas.WakeError):
        wakemeas.sensitivities(base, probe_a, probe_a)


def test_read_point_known_frequency(tmp_path):
    t = np.arange(0, 15e-9, 2e-12)
    f = 1.6e9
    vd = 0.3 * np.sin(2 * np.pi * f * t)
    ia, ib = np.full(t.size, 6e-3), np.full(t.size, 1e-3)
    path = tmp_path / "osc_0.txt"
    np.savetxt(path, np.column_stack([t, vd, t, vd, t, ia, t, ib]))
    got_f, got_a, got_b = wakemeas.read_point(path)
    assert got_f == pytest.approx(f, rel=1e-4)
    assert (got_a, got_b) == (pytest.approx(6e-3), pytest.approx(1e-3))
    np.savetxt(path, np.column_stack([t, np.zeros(t.size), t, vd, t, ia, t, ib]))
    with pytest.raises(wakemeas.WakeError):
        wakemeas.read_point(path)


def test_sensitivity_deck_needs_the_oscillator_lines():
    ring, meters = wakemeas.metered_ring(RING, still=False)
    body = "xring vdd vddl 0 ita itb b0 b1 b2 b3 b4 sb op on ring\nwrdata osc_0.txt v(op)-v(on) v(clkcmos)\n"
    deck = wakemeas.sensitivity_deck(body, ring, meters, ("ita", 5e-6))
    assert "ring_metered" in deck and "iprobe ita 0 5e-06" in deck
    assert "let ia = i(v.xring.vm_xmta1) + i(v.xring.vm_xmta2)" in deck
    with pytest.raises(wakemeas.WakeError):
        wakemeas.sensitivity_deck(body.replace("sb op on", "op on"), ring, meters, ("ita", 5e-6))


def test_wake_wait_read_from_the_logic():
    assert wakemeas.rtl_wake_wait("  parameter int WAKE_WAIT    = 12,\n") == 12
    with pytest.raises(wakemeas.WakeError):
        wakemeas.rtl_wake_wait("parameter int BIAS_WAIT = 200\n")
    with pytest.raises(wakemeas.WakeError):
        wakemeas.rtl_wake_wait("parameter int WAKE_WAIT = 1\nparameter int WAKE_WAIT = 2\n")
