"""Known answers for the parsing and arithmetic of benches/pumpmeas.py."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import decks  # noqa: E402
import pumpmeas  # noqa: E402

ICP = 46e-6
START = 0.0352   # the meter's voltage at the window's start, whatever the operating point left


def meter(q, start=START):
    """The meter's voltages at both ends of the window for a net charge q."""
    return f"{start:.7e} {start + q / pumpmeas.METER:.7e}"


def offset_text(charges, up=ICP, dn=-ICP):
    lines = ["Circuit: euclase-fabric pump_offset at tt", "Doing analysis at TEMP = 27"]
    lines += [f"iup {k} {up:.6e}" for k in range(len(charges))]
    lines += [f"idn {k} {dn:.6e}" for k in range(len(charges))]
    lines += [f"qb{k}                 =  {START + q / pumpmeas.METER:.6e} at=  1.05000e-08"
              for k, (_, q) in enumerate(charges)]
    lines += [f"charge {k} {v:.4f} {meter(q)}" for k, (v, q) in enumerate(charges)]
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
    text = offset_text(POINTS).replace(f"charge 2 1.6500 {meter(-0.15e-15)}", f"charge 2 1.6500 {START:.7e} failed")
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.offsets_from_output(text, 5)


def test_offset_not_a_number_fails():
    text = offset_text(POINTS).replace(f"charge 1 1.2500 {meter(-1.13e-15)}", f"charge 1 1.2500 {START:.7e} nan")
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
        assert f'echo "charge {k} {v:.4f} $&qa{k} $&qb{k}"' in deck
    assert "{vdd}" in deck and "{vddl}" in deck
    assert "pulse(0 {vddl} 1e-09 100p 100p 1.5e-10 1e-08)" in deck


def window_of(deck, k=0):
    """The read's start and end times and the transient's stop time."""
    lines = deck.splitlines()
    begin = float(next(line for line in lines if line.startswith(f"meas tran qa{k} ")).split("at=")[1])
    end = float(next(line for line in lines if line.startswith(f"meas tran qb{k} ")).split("at=")[1])
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2])
    return begin, end, stop


def test_offset_reads_one_whole_cycle_around_a_pulse():
    deck = pumpmeas.offset_deck((1.65,), 7)
    begin, end, stop = window_of(deck)
    assert end - begin == pytest.approx(pumpmeas.PERIOD)
    pulses = [pumpmeas.FIRST_EDGE + k * pumpmeas.PERIOD for k in range(4)]
    assert sum(begin < t < end for t in pulses) == 1
    # a find at the stop time itself is out of its interval
    assert stop > end


def test_offset_meter_known_answer_and_sign():
    rows = pumpmeas.offsets_from_output(offset_text([(1.65, 0.46e-15)] * 5), 5)
    assert rows[0][1] == pytest.approx(0.46e-15, rel=1e-5)
    assert rows[0][3] * 1e12 == pytest.approx(10.0, rel=1e-4)
    swapped = offset_text([(1.65, 0.46e-15)] * 5).replace(meter(0.46e-15), f"{START + 0.46e-3:.7e} {START:.7e}")
    rows = pumpmeas.offsets_from_output(swapped, 5)
    assert rows[0][1] == pytest.approx(-0.46e-15, rel=1e-5)


def test_offset_meter_reads_a_difference():
    low = pumpmeas.offsets_from_output(offset_text([(1.65, 0.46e-15)] * 5), 5)
    text = "\n".join(line.replace(meter(0.46e-15), meter(0.46e-15, start=-2.5))
                     for line in offset_text([(1.65, 0.46e-15)] * 5).splitlines())
    high = pumpmeas.offsets_from_output(text, 5)
    assert high[0][1] == pytest.approx(low[0][1], rel=1e-4)


def test_offset_short_charge_line_fails():
    text = offset_text(POINTS).replace(f"charge 3 2.0500 {meter(1.78e-15)}", "charge 3 2.0500 1.78e-15")
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.offsets_from_output(text, 5)


def test_every_copy_has_its_meter():
    points = (0.9, 1.25, 1.65, 2.05, 2.4)
    deck = pumpmeas.offset_deck(points, 7)
    assert "fmout 0 mout vqout 1" in deck and "cmout mout 0 1e-12" in deck
    for k in range(len(points)):
        assert f"meas tran qa{k} find v(xp{k}.mout) at=" in deck
    deck = pumpmeas.linearity_deck(pumpmeas.LINEARITY_ERRORS, 1.65, 7)
    assert "fmout 0 mout vqout 1" in deck
    for k in range(len(pumpmeas.LINEARITY_ERRORS)):
        assert f"meas tran qb{k} find v(xe{k}.mout) at=" in deck
    assert "integ" not in deck


def test_each_deck_takes_its_own_stepping():
    offset = pumpmeas.offset_deck((1.65,), 7)
    linearity = pumpmeas.linearity_deck(pumpmeas.LINEARITY_ERRORS, 1.65, 7)
    assert pumpmeas.OFFSET_STEPPING.tran() in offset
    assert pumpmeas.LINEARITY_STEPPING.tran() in linearity
    assert pumpmeas.LINEARITY_STEPPING.quiet_step == pytest.approx(25e-12)


def test_finer_stepping_halves_the_step_and_tightens_reltol():
    base = pumpmeas.Stepping()
    fine = base.finer()
    assert fine.quiet_step == pytest.approx(base.quiet_step / 2)
    assert fine.guide_hz == pytest.approx(2 * base.guide_hz)
    assert fine.reltol == pytest.approx(base.reltol / 10)
    deck = pumpmeas.linearity_deck(pumpmeas.LINEARITY_ERRORS, 1.65, 7, fine)
    assert f"reltol={fine.reltol:.3g}" in deck
    assert f"sin(0 1 {fine.guide_hz:.4g} " in deck
    assert window_of(deck)[2] > window_of(deck)[1]
    step = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    assert float(step[1]) == pytest.approx(base.quiet_step / 2) and float(step[4]) == pytest.approx(base.quiet_step / 2)


# detector and pump

def line(slope, zero, errors=pumpmeas.LINEARITY_ERRORS):
    return [(dt, slope * (dt - zero)) for dt in errors]


def charge_text(pairs):
    return "\n".join(f"netcharge {k} {dt:.4g} {meter(q)}" for k, (dt, q) in enumerate(pairs)) + "\n"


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
    pairs[5] = (pairs[5][0], pairs[5][1] - 0.1 * ICP * 50e-12)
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
        pumpmeas.charges_from_output(charge_text(pairs).replace("netcharge 3 0", "netcharge 3 x"),
                                     pumpmeas.LINEARITY_ERRORS)
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.charges_from_output(charge_text(pairs).replace(meter(pairs[2][1]), f"{pairs[2][1]:.6e}"),
                                     pumpmeas.LINEARITY_ERRORS)
    swapped = [(-dt, q) for dt, q in pairs]
    with pytest.raises(pumpmeas.PumpMeasureError):
        pumpmeas.charges_from_output(charge_text(swapped), pumpmeas.LINEARITY_ERRORS)


class FakeContext:
    """Stands in for benchenv.Context: hands back canned ngspice output by deck name."""
    corner = "tt"
    vddl = 1.2

    def __init__(self, text, by_name=None):
        self.text = text
        self.by_name = by_name or {}
        self.decks = []

    def deck(self, name, body):
        self.decks.append((name, body))
        return name

    def run(self, path):
        return self.by_name.get(path, self.text)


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


# the command bench

def bench_outputs():
    return {"presets": "presets 1.25 1.65 2.05\n",
            "pump_offset": offset_text(POINTS),
            "pump_linearity": charge_text(line(ICP, -4e-12))}


def run_main(monkeypatch, capsys, ctx, part):
    monkeypatch.setattr(pumpmeas.benchenv, "Context", lambda corner=None: ctx)
    monkeypatch.setattr(sys, "argv", ["pumpmeas.py", part])
    code = pumpmeas.main()
    return code, capsys.readouterr().out


def figures_of(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_main_prints_every_figure_after_its_run_line(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, FakeContext("", bench_outputs()), "offset")
    assert code == 0
    lines = out.splitlines()
    assert figures_of(out) == {"pump_offset_ps": pytest.approx(2.16e-15 / ICP * 1e12, abs=0.01)}
    assert any(line.startswith("run: ") for line in lines[:next(k for k, x in enumerate(lines) if x.startswith("pump_"))])
    assert lines[-1].startswith("wall time: pump tt ")
    code, out = run_main(monkeypatch, capsys, FakeContext("", bench_outputs()), "linearity")
    assert code == 0
    lines = out.splitlines()
    figures = figures_of(out)
    assert set(figures) == {"pump_deviation_pct", "pump_wrong_sign", "pump_zero_ps"}
    assert figures["pump_deviation_pct"] == pytest.approx(0, abs=0.01)
    assert figures["pump_wrong_sign"] == 0
    assert figures["pump_zero_ps"] == pytest.approx(4, abs=0.01)
    index = next(k for k, line in enumerate(lines) if line.startswith("pump_deviation_pct"))
    assert any(line.startswith("run: ") for line in lines[:index])
    assert lines[-1].startswith("wall time: pumpdet tt ")


def test_main_fails_when_a_run_gives_nothing(monkeypatch, capsys):
    outputs = bench_outputs()
    outputs["pump_linearity"] = "Error: simulation interrupted\n"
    with pytest.raises(pumpmeas.PumpMeasureError):
        run_main(monkeypatch, capsys, FakeContext("", outputs), "linearity")


def test_main_fails_when_a_simulation_fails(monkeypatch, capsys):
    class Failing(FakeContext):
        def run(self, path):
            if path == "pump_offset":
                raise pumpmeas.spicerun.SimError("ngspice exit 1")
            return super().run(path)

    with pytest.raises(pumpmeas.spicerun.SimError):
        run_main(monkeypatch, capsys, Failing("", bench_outputs()), "offset")


def test_main_refuses_an_unknown_part(monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run_main(monkeypatch, capsys, FakeContext("", bench_outputs()), "both")
