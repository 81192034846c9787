"""Known answers for the parsing and arithmetic of benches/pumpmeas.py."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pumpmeas  # noqa: E402

ICP = 46e-6


def offset_text(charges, up=ICP, dn=-ICP):
    lines = ["Circuit: euclase-fabric pump_offset at tt", "Doing analysis at TEMP = 27"]
    lines += [f"iup {k} {up:.6e}" for k in range(len(charges))]
    lines += [f"idn {k} {dn:.6e}" for k in range(len(charges))]
    lines += [f"q{k}                  =  {q:.6e} from=  1.00000e-08 to=  2.00000e-08"
              for k, (_, q) in enumerate(charges)]
    lines += [f"charge {k} {v:.4f} {q:.6e}" for k, (v, q) in enumerate(charges)]
    return "\n".join(lines) + "\n"


POINTS = [(0.9, -2.16e-15), (1.25, -1.13e-15), (1.65, -0.15e-15), (2.05, 1.78e-15), (2.4, 0.92e-15)]


# equal pulses

def test_offset_rows_known_answer():
    rows = pumpmeas.offsets_from_output(offset_text(POINTS), 5)
    assert [r[0] for r in rows] == [0.9, 1.25, 1.65, 2.05, 2.4]
    assert rows[0][2] == pytest.approx(ICP)
    assert rows[0][3] == pytest.approx(-2.16e-15 / ICP)
    assert rows[3][3] == pytest.approx(1.78e-15 / ICP)


def test_offset_icp_is_the_mean_of_up_and_dn():
    rows = pumpmeas.offsets_from_output(offset_text(POINTS, up=40e-6, dn=-50e-6), 5)
    assert rows[2][2] == pytest.approx(45e-6)


def test_worst_offset_either_sign_and_either_order():
    rows = pumpmeas.offsets_from_output(offset_text(POINTS), 5)
    assert pumpmeas.worst_offset(rows) == pytest.approx(2.16e-15 / ICP)
    assert pumpmeas.worst_offset(rows[::-1]) == pytest.approx(2.16e-15 / ICP)
    flipped = [(v, -q) for v, q in POINTS]
    rows = pumpmeas.offsets_from_output(offset_text(flipped), 5)
    assert pumpmeas.worst_offset(rows) == pytest.approx(2.16e-15 / ICP)
    assert pumpmeas.worst_offset(rows[::-1]) == pytest.approx(2.16e-15 / ICP)


def test_offset_in_ps_is_not_off_by_two():
    rows = pumpmeas.offsets_from_output(offset_text([(1.65, 0.92e-15)] * 5), 5)
    assert pumpmeas.worst_offset(rows) * 1e12 == pytest.approx(20.0)


def test_offset_missing_point_fails():
    text = "\n".join(line for line in offset_text(POINTS).splitlines() if not line.startswith("charge 3"))
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.offsets_from_output(text, 5)


def test_offset_failed_measure_fails():
    text = offset_text(POINTS).replace("charge 2 1.6500 -1.500000e-16", "charge 2 1.6500 failed")
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.offsets_from_output(text, 5)


def test_offset_not_a_number_fails():
    text = offset_text(POINTS).replace("charge 1 1.2500 -1.130000e-15", "charge 1 1.2500 nan")
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.offsets_from_output(text, 5)


def test_offset_wrong_current_sign_fails():
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.offsets_from_output(offset_text(POINTS, up=-ICP, dn=ICP), 5)


def test_offset_empty_output_fails():
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.offsets_from_output("", 5)
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.worst_offset([])


def test_offset_deck_has_every_point():
    deck = pumpmeas.offset_deck((0.9, 1.25, 1.65, 2.05, 2.4), 7)
    for k, v in enumerate((0.9, 1.25, 1.65, 2.05, 2.4)):
        assert f"xp{k} " in deck and f"vout={v:.4f}" in deck
        assert f'echo "charge {k} {v:.4f} $&q{k}"' in deck
    assert "{vdd}" in deck and "{vddl}" in deck
    assert "pulse(0 {vddl} 4.95n 100p 100p 1.5e-10 10n)" in deck


# detector and pump

def line(slope, zero, errors=pumpmeas.LINEARITY_ERRORS):
    return [(dt, slope * (dt - zero)) for dt in errors]


def charge_text(pairs):
    return "\n".join(f"netcharge {k} {dt:.4g} {q:.6e}" for k, (dt, q) in enumerate(pairs)) + "\n"


def test_linearity_straight_line():
    slope, deviation, wrong, zero = pumpmeas.linearity_figures(line(ICP, 3e-12))
    assert slope == pytest.approx(ICP, rel=1e-6)
    assert deviation == pytest.approx(0, abs=1e-9)
    assert wrong == 0
    assert zero == pytest.approx(-3e-12, rel=1e-6)


def test_linearity_dead_zone_counts_wrong_points():
    pairs = [(dt, 0.0 if abs(dt) < 10e-12 else ICP * dt) for dt in pumpmeas.LINEARITY_ERRORS]
    slope, deviation, wrong, zero = pumpmeas.linearity_figures(pairs)
    assert wrong == 2
    assert deviation > 0.04


def test_linearity_worst_deviation_either_order():
    pairs = line(ICP, 0.0)
    pairs[1] = (pairs[1][0], pairs[1][1] + 0.2 * ICP * 50e-12)
    pairs[7] = (pairs[7][0], pairs[7][1] - 0.1 * ICP * 50e-12)
    forward = pumpmeas.linearity_figures(pairs)
    backward = pumpmeas.linearity_figures(pairs[::-1])
    assert forward[1] == pytest.approx(backward[1])
    assert 0.15 < forward[1] < 0.25


def test_linearity_gain_not_off_by_two():
    slope, _, _, _ = pumpmeas.linearity_figures(line(2 * ICP, 0.0))
    assert slope == pytest.approx(2 * ICP, rel=1e-6)


def test_linearity_reversed_sign_fails():
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.linearity_figures(line(-ICP, 0.0))


def test_linearity_needs_zero_and_both_signs():
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.linearity_figures(line(ICP, 0.0, errors=(5e-12, 10e-12, 20e-12)))
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.linearity_figures(line(ICP, 0.0, errors=(-5e-12, 5e-12, 10e-12)))


def test_charges_known_answer_and_garbled():
    pairs = line(ICP, 0.0)
    got = pumpmeas.charges_from_output(charge_text(pairs), pumpmeas.LINEARITY_ERRORS)
    assert [g[0] for g in got] == list(pumpmeas.LINEARITY_ERRORS)
    assert got[-1][1] == pytest.approx(ICP * 50e-12, rel=1e-5)
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.charges_from_output(charge_text(pairs[:-1]), pumpmeas.LINEARITY_ERRORS)
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.charges_from_output(charge_text(pairs).replace("netcharge 4 0", "netcharge 4 x"),
                                     pumpmeas.LINEARITY_ERRORS)
    swapped = [(-dt, q) for dt, q in pairs]
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.charges_from_output(charge_text(swapped), pumpmeas.LINEARITY_ERRORS)


# late flag

def late_text(lag_set, lead_set, vddl=1.2, errors=pumpmeas.LATE_ERRORS):
    lines = []
    for e in errors:
        lines.append(f"late lag {e:.4g} {vddl if e >= lag_set - 1e-13 else 0.001:.4g}")
        lines.append(f"late lead {e:.4g} {vddl if e >= lead_set - 1e-13 else 0.001:.4g}")
    return "\n".join(lines) + "\n"


class FakeContext:
    """Stands in for benchenv.Context: hands back a canned ngspice output."""
    vddl = 1.2

    def __init__(self, text):
        self.text = text
        self.decks = []

    def deck(self, name, body):
        self.decks.append((name, body))
        return name

    def run(self, path):
        return self.text


def test_late_thresholds_known_answer():
    flags = pumpmeas.late_flags_from_output(late_text(0.9e-9, 1.2e-9), pumpmeas.LATE_ERRORS, 1.2)
    sides = pumpmeas.late_thresholds(flags, pumpmeas.LATE_ERRORS)
    assert sides["lag"] == pytest.approx((0.8e-9, 0.9e-9))
    assert sides["lead"] == pytest.approx((1.1e-9, 1.2e-9))


def test_late_threshold_worst_either_side():
    clear, set_ = pumpmeas.late_threshold_ns(FakeContext(late_text(0.9e-9, 1.2e-9)), log=lambda s: None)
    assert (clear, set_) == pytest.approx((0.8, 1.2))
    clear, set_ = pumpmeas.late_threshold_ns(FakeContext(late_text(1.2e-9, 0.9e-9)), log=lambda s: None)
    assert (clear, set_) == pytest.approx((0.8, 1.2))


def test_late_flag_read_against_the_supply():
    text = late_text(1.0e-9, 1.0e-9, vddl=0.7)
    flags = pumpmeas.late_flags_from_output(text, pumpmeas.LATE_ERRORS, 1.2)
    assert pumpmeas.late_thresholds(flags, pumpmeas.LATE_ERRORS)["lag"] == pytest.approx((0.9e-9, 1.0e-9))
    flags = pumpmeas.late_flags_from_output(text, pumpmeas.LATE_ERRORS, 1.6)
    assert set(flags.values()) == {0}


def test_late_never_set_or_set_again_fails():
    never = pumpmeas.late_flags_from_output(late_text(5e-9, 1e-9), pumpmeas.LATE_ERRORS, 1.2)
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.late_thresholds(never, pumpmeas.LATE_ERRORS)
    bumpy = pumpmeas.late_flags_from_output(late_text(0.8e-9, 0.8e-9), pumpmeas.LATE_ERRORS, 1.2)
    bumpy[("lead", round(1.4e-9, 12))] = 0
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.late_thresholds(bumpy, pumpmeas.LATE_ERRORS)


def test_late_missing_or_garbled_fails():
    text = late_text(1e-9, 1e-9)
    short = "\n".join(text.splitlines()[:-1])
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.late_flags_from_output(short, pumpmeas.LATE_ERRORS, 1.2)
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.late_flags_from_output(text.replace("late lag 1e-09 1.2", "late lag 1e-09 high"),
                                        pumpmeas.LATE_ERRORS, 1.2)
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.late_flags_from_output(text.replace("late lead 1e-09", "late side 1e-09"),
                                        pumpmeas.LATE_ERRORS, 1.2)


def test_late_deck_has_both_signs():
    deck = pumpmeas.late_deck(pumpmeas.LATE_ERRORS)
    assert deck.count("latepoint dt=") == 2 * len(pumpmeas.LATE_ERRORS)
    assert "xl0 vdl lead0 latepoint dt=9.4e-09" in deck
    assert "xg0 vdl lag0 latepoint dt=6e-10" in deck


# whole functions on canned output

def test_static_offsets_end_to_end():
    ctx = FakeContext(offset_text(POINTS))
    worst = pumpmeas.static_offsets(ctx, 1.25, 1.65, 2.05, 7, log=lambda s: None)
    assert worst == pytest.approx(2.16e-15 / ICP * 1e12)
    assert "vout=1.2500" in ctx.decks[0][1]


def test_linearity_end_to_end():
    ctx = FakeContext(charge_text(line(ICP, -4e-12)))
    figures = pumpmeas.detector_pump_linearity(ctx, 1.65, 7, log=lambda s: None)
    assert figures["slope_ua"] == pytest.approx(46, rel=1e-4)
    assert figures["zero_ps"] == pytest.approx(4, rel=1e-3)
    assert figures["wrong_sign"] == 0
