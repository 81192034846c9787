import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ladder  # noqa: E402

SLOPE = 52e-6          # A
Q0 = 0.4e-15           # C
CSA, CSB = 760e-15, 740e-15
WIRE = 20e-15
TAU = 0.35e-9


def share(t, at, charge, tau=TAU):
    """Charge that a share starting at `at` has passed by t."""
    return charge * (1 - np.exp(-np.clip(t - at, 0.0, None) / tau))


def runs(response, csa=CSA, csb=CSB, tau=TAU, carry=0.2, swap_at=6.5e-9):
    """A ladder run as the meter would read it. The path pumped in a cycle
    shares from swap_at after its edge pair to the next swap, all that it
    holds but the carry, which the pump's output node hands to the next path;
    the aligned charge differs between the paths. vctrl's steps draw the
    sharing path's capacitor (path A pumps in even cycles) and the cell's
    wire at once, the other path's at its swap, and the output node's deficit
    a cycle later."""
    t = np.arange(0, ladder.cycles() * ladder.PERIOD + ladder.FIRST, 5e-12)
    errors = dict(zip(ladder.error_cycles(), ladder.ERRORS))
    run = np.zeros_like(t)
    up, down = ladder.step_cycles()
    caps = {0: csa, 1: csb}
    output = carry / (1 - carry) * (csa + csb) / 2
    held = 0.0
    for k in range(ladder.cycles()):
        swap = ladder.FIRST + k * ladder.PERIOD + swap_at
        aligned = (0.3e-15 if k % 2 else -0.3e-15)
        held += response(errors.get(k, 0.0))
        if k == up + 1:
            held -= output * ladder.STEP_V
        if k == down + 1:
            held += output * ladder.STEP_V
        run += share(t, swap, aligned + (1 - carry) * held, tau=tau)
        held *= carry
    for cycle, dv in ((up, ladder.STEP_V), (down, -ladder.STEP_V)):
        at = ladder.FIRST + cycle * ladder.PERIOD + ladder.STEP_AT
        run -= share(t, at, (caps[(cycle - 1) % 2] + WIRE) * dv, tau=0.05e-9)
        swap = ladder.FIRST + cycle * ladder.PERIOD + swap_at
        run -= share(t, swap, caps[cycle % 2] * dv, tau=tau)
    t_up = ladder.FIRST + up * ladder.PERIOD + ladder.STEP_AT
    t_down = ladder.FIRST + down * ladder.PERIOD + ladder.STEP_AT
    a_first = (up - 1) % 2 == 0          # A shares when the step comes
    a_from = t_up if a_first else ladder.FIRST + up * ladder.PERIOD + swap_at
    csa_wave = 1.65 + ladder.STEP_V * ((t > a_from) & (t < t_down))
    return dict(time=t, mq=run / ladder.METER, csa=csa_wave, csb=np.full_like(t, 1.65))


def linear(e):
    return Q0 + SLOPE * e


def test_ladder_reads_a_known_slope_and_offset():
    found = ladder.figures(runs(linear))
    assert [r[0] for r in found["rows"]] == list(ladder.ERRORS)
    for e, q, step in found["rows"]:
        assert step == pytest.approx(SLOPE * e, rel=3e-3, abs=3e-18)
    assert found["slope"] == pytest.approx(SLOPE, rel=3e-3)
    assert found["carry"] == pytest.approx(0.2, rel=1e-2)
    assert found["odd"] < 1e-2
    assert found["chords"][500e-12] == pytest.approx(SLOPE, rel=3e-3)


def test_a_late_swap_is_read_the_same():
    # at ss the drawn cell swaps 4.3 ns after ref falls, just before the next edge pair
    found = ladder.figures(runs(linear, swap_at=9.3e-9))
    assert found["slope"] == pytest.approx(SLOPE, rel=3e-3)
    assert found["csa"] == pytest.approx(CSA, rel=5e-3)
    assert found["csb"] == pytest.approx(CSB, rel=5e-3)


def test_the_carry_is_read_not_assumed():
    for carry in (0.1, 0.3):
        found = ladder.figures(runs(linear, carry=carry))
        assert found["carry"] == pytest.approx(carry, rel=1e-2)
        assert found["slope"] == pytest.approx(SLOPE, rel=3e-3)
        mean = (CSA + CSB) / 2
        assert found["output"] == pytest.approx(carry / (1 - carry) * mean, rel=3e-2)
    # read without the carry, the late and early sides would differ
    run = runs(linear, carry=0.3)
    bare = ladder.ladder_charges(run, 0.0)
    _, _, odd, _, _ = ladder.ladder_figures([(e, s) for e, _, s in bare])
    assert odd > 0.1


def test_ladder_slope_is_read_within_its_span_only():
    # steeper beyond 50 ps: the slope where the loop sits must not see it
    bent = [(e, SLOPE * e if abs(e) <= 50e-12 else SLOPE * e * 0.7) for e in ladder.ERRORS]
    slope, _, _, _, chords = ladder.ladder_figures(bent)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert chords[500e-12] == pytest.approx(0.7 * SLOPE, rel=1e-9)


def test_ladder_catches_a_factor_of_two_and_a_swapped_sign():
    doubled = [(e, 2 * SLOPE * e) for e in ladder.ERRORS]
    assert ladder.ladder_figures(doubled)[0] == pytest.approx(2 * SLOPE, rel=1e-9)
    swapped = [(e, -SLOPE * e) for e in ladder.ERRORS]
    with pytest.raises(ladder.LadderError):
        ladder.ladder_figures(swapped)


def test_odd_part_is_found_either_way_round():
    # the late side gives more than the early side, then the other way round
    for late, early in ((1.2, 1.0), (1.0, 1.2)):
        rows = [(e, SLOPE * e * (late if e > 0 else early)) for e in ladder.ERRORS]
        _, _, odd, _, _ = ladder.ladder_figures(rows)
        # the slope is the mean of the two sides'
        assert odd == pytest.approx(0.2 / 1.1, rel=1e-6)


def test_small_errors_are_judged_in_charge():
    # 0.02 fC more on the early side at 5 and 10 ps, exact beyond
    rows = [(e, SLOPE * e - (0.02e-15 if -10e-12 <= e < 0 else 0.0)) for e in ladder.ERRORS]
    _, _, odd, floor, _ = ladder.ladder_figures(rows)
    assert odd == pytest.approx(0.0, abs=1e-9)
    assert floor == pytest.approx(0.02e-15, rel=1e-6)


def test_ladder_refuses_garbled_or_one_sided_rows():
    good = [(e, SLOPE * e) for e in ladder.ERRORS]
    with pytest.raises(ladder.LadderError):
        ladder.ladder_figures([r for r in good if r[0] >= 0])
    with pytest.raises(ladder.LadderError):
        ladder.ladder_figures([r for r in good if r[0] != 0])
    with pytest.raises(ladder.LadderError):
        ladder.ladder_figures(good[:3] + [(ladder.ERRORS[3], float("nan"))] + good[4:])


def test_sampling_caps_wire_and_switch_from_vctrl_steps():
    run = runs(linear)
    csa, csb, wire, _, ron = ladder.sampling_steps(run, ladder.carry(run))
    assert csa == pytest.approx(CSA, rel=5e-3)
    assert csb == pytest.approx(CSB, rel=5e-3)
    assert wire == pytest.approx(WIRE, rel=0.15)
    assert ron == pytest.approx(TAU / min(CSA, CSB), rel=2e-2)


def test_sampling_caps_follow_the_paths_in_both_orders():
    run = runs(linear, csa=CSB, csb=CSA)
    csa, csb, _, _, _ = ladder.sampling_steps(run, ladder.carry(run))
    assert csa == pytest.approx(CSB, rel=5e-3)
    assert csb == pytest.approx(CSA, rel=5e-3)


def test_share_time_constant_is_read_not_assumed():
    for tau in (0.3e-9, 0.45e-9):
        up, _ = ladder.step_cycles()
        start = ladder.FIRST + up * ladder.PERIOD
        got = ladder.share_time_constant(runs(linear, tau=tau), start + ladder.SWAP_AFTER, ladder.boundary(up + 1), -1)
        assert got == pytest.approx(tau, rel=2e-2)


def test_a_missing_short_or_garbled_run_output_raises(tmp_path):
    with pytest.raises(Exception):
        ladder.read_run(tmp_path / "ladder.txt")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{k * 1e-9:g} 0 {k * 1e-9:g} 1.65 {k * 1e-9:g} 1.65" for k in range(20)) + "\n")
    with pytest.raises(ladder.LadderError):
        ladder.read_run(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 1.65\n1e-9 0 1e-9 1.65\n")
    with pytest.raises(Exception):
        ladder.read_run(garbled)
    still = runs(linear, csa=0.0, csb=0.0)
    with pytest.raises(ladder.LadderError):
        ladder.sampling_steps(still, 0.2)


def test_pump_shape_of_a_known_curve():
    # 60 uA for the first 100 ps, then 40 uA: the spans read 60, 40 and 40 uA
    def bent(e):
        a = abs(e)
        q = 60e-6 * min(a, 100e-12) + 40e-6 * max(0.0, a - 100e-12)
        return q if e >= 0 else -q
    rows = [(e, bent(e), bent(e)) for e in ladder.ERRORS]
    shape = ladder.pump_shape(rows, 60e-6, 36e-6)
    assert shape == pytest.approx([1.0, 40 / 60, 40 / 60, 36 / 60], rel=1e-9)
    larger = ladder.pump_shape([(e, 1.5 * q, 1.5 * s) for e, q, s in rows], 60e-6, 36e-6)
    assert larger[:2] == pytest.approx([1.5, 1.0], rel=1e-9)
    with pytest.raises(ladder.LadderError):
        ladder.pump_shape([r for r in rows if r[0] != -250e-12], 60e-6, 36e-6)
    with pytest.raises(ladder.LadderError):
        ladder.pump_shape([(e, -q, -s) for e, q, s in rows], 60e-6, 36e-6)


def test_reading_follows_the_swap():
    early = runs(linear, swap_at=6.5e-9)
    late = runs(linear, swap_at=9.3e-9)
    assert ladder.swap_time(early) == pytest.approx(6.5e-9, abs=20e-12)
    assert ladder.swap_time(late) == pytest.approx(9.3e-9, abs=20e-12)
    assert ladder.reading(early) == ladder.EARLY
    assert ladder.reading(late) == ladder.LATE


def test_a_share_still_under_way_is_read_late():
    # the swap leaves room for the early reading, but a slow share runs on past it
    run = runs(linear, swap_at=8.3e-9, tau=1.0e-9)
    assert ladder.reading(run) == ladder.EARLY
    with pytest.raises(ladder.LadderError):
        ladder.carry(run, offset=ladder.EARLY)
    found = ladder.figures(run)
    assert found["reading"] == ladder.LATE
    assert found["slope"] == pytest.approx(SLOPE, rel=1e-2)
    assert found["carry"] == pytest.approx(0.2, rel=0.1)
