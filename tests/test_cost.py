"""Known answers for the sign-off run's cost: core slots, CPU time, the
oscillator's reading and the settling run's length and step response."""
import math
import pathlib
import subprocess
import sys
import time

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))
import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import oscbench  # noqa: E402
import pllloop  # noqa: E402
import spicerun  # noqa: E402

HOLDER = """
import sys
sys.path.insert(0, {benches!r})
import spicerun
with spicerun.core_slot(count=1, folder={folder!r}):
    print("held", flush=True)
    sys.stdin.readline()
"""


def _holder(folder):
    code = HOLDER.format(benches=str(BENCHES), folder=str(folder))
    proc = subprocess.Popen([sys.executable, "-c", code], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert proc.stdout.readline().strip() == "held"
    return proc


# core slots

def test_two_processes_cannot_hold_one_slot(tmp_path):
    first = _holder(tmp_path)
    try:
        k, fd = spicerun._try_slots(tmp_path, 1)
        assert fd is None and k is None
    finally:
        first.stdin.close()
        first.wait(timeout=30)
    k, fd = spicerun._try_slots(tmp_path, 1)
    assert k == 0 and fd is not None


def test_a_killed_holder_frees_its_slot(tmp_path):
    first = _holder(tmp_path)
    first.kill()
    first.wait(timeout=30)
    with spicerun.core_slot(count=1, folder=tmp_path) as fd:
        assert fd >= 0


def test_a_second_slot_is_taken_while_the_first_is_held(tmp_path):
    first = _holder(tmp_path)
    try:
        k, fd = spicerun._try_slots(tmp_path, 2)
        assert k == 1
    finally:
        first.stdin.close()
        first.wait(timeout=30)


def test_threads_of_one_process_meter_each_other(tmp_path):
    with spicerun.core_slot(count=1, folder=tmp_path):
        k, fd = spicerun._try_slots(tmp_path, 1)
        assert fd is None


def test_a_waiter_gets_the_slot_once_it_is_freed(tmp_path):
    first = _holder(tmp_path)
    waiter = subprocess.Popen([sys.executable, "-c", HOLDER.format(benches=str(BENCHES), folder=str(tmp_path))],
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    time.sleep(1.0)
    assert waiter.poll() is None
    first.stdin.close()
    first.wait(timeout=30)
    assert waiter.stdout.readline().strip() == "held"
    waiter.stdin.close()
    waiter.wait(timeout=30)


# CPU time

def test_cpu_seconds_counts_a_child_that_was_waited_for():
    before = spicerun.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5: pass"],
                   check=True)
    spent = spicerun.cpu_seconds() - before
    assert 0.4 < spent < 2.0


def test_cost_line_names_bench_corner_wall_and_cpu():
    line = spicerun.cost_line("loop", "ss", 12.4)
    words = line.split()
    assert words[:5] == ["wall", "time:", "loop", "ss", "12"]
    assert words[5:7] == ["s,", "cpu"] and words[-1] == "s"
    assert float(words[7]) >= 0


# oscillator reading

def _write_level(folder, k, f, tstop, start=0.0, chirp=0.0, step=5e-12):
    t = np.arange(0.0, tstop, step)
    phase = f * t + 0.5 * chirp * t * t
    vd = 0.2 * np.sin(2 * math.pi * (phase - f * start))
    cmos = 0.6 * (1 + np.sign(vd))
    rows = np.column_stack([t, vd, t, cmos])
    np.savetxt(folder / f"osc_{k}.txt", rows)


def test_read_band_known_frequencies_in_order(tmp_path):
    deck = tmp_path / "osc_b07.sp"
    _write_level(tmp_path, 0, 1.5e9, 8e-9)
    _write_level(tmp_path, 1, 3.0e9, 4e-9)
    fs = oscbench.read_band(deck, (0.9, 2.4))
    assert fs[0] == pytest.approx(1.5e9, rel=1e-4)
    assert fs[1] == pytest.approx(3.0e9, rel=1e-4)


def test_read_levels_starts_after_the_start_up(tmp_path):
    _write_level(tmp_path, 0, 1e9, 8e-9)
    level = oscbench.read_levels(tmp_path / "osc_b00.sp", (1.0,))[0]
    # the sine's first rising crossing after t = 0 is at 1 ns
    assert level["start"] == pytest.approx((1 + decks.START_PERIODS) * 1e-9, abs=5e-12)
    assert set(level) >= {"time", "vd", "clkcmos", "start"}


def test_read_band_refuses_a_ring_still_settling(tmp_path):
    _write_level(tmp_path, 0, 1e9, 8e-9, chirp=0.05e9 / 1e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        oscbench.read_band(tmp_path / "osc_b00.sp", (1.0,))


def test_read_band_refuses_a_short_run(tmp_path):
    _write_level(tmp_path, 0, 1e9, 5.5e-9)
    with pytest.raises(measure.MeasureError, match="rising edges"):
        oscbench.read_band(tmp_path / "osc_b00.sp", (1.0,))


def test_read_band_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        oscbench.read_band(tmp_path / "osc_b00.sp", (1.0,))
    (tmp_path / "osc_0.txt").write_text("0 0.1 0\n1e-12 garbled 1e-12\n")
    with pytest.raises(measure.MeasureError):
        oscbench.read_band(tmp_path / "osc_b00.sp", (1.0,))


def test_oscillator_sizes_later_levels_from_earlier_ones():
    body = decks.oscillator(10, (0.9, 1.65, 2.4))
    first = (decks.START_PERIODS + decks.READ_PERIODS + 1) / (decks.SLOWEST * decks.band_guess(10))
    assert body.count(f"let tstop = {first:.4e}") == 1
    later = f"let tstop = tdone + {decks.SPARE / decks.READ_PERIODS:.4f} * (tdone - tread)"
    assert body.count(later) == 2
    falling = decks.oscillator(10, (2.4, 0.9))
    assert falling.count(f"let tstop = {first:.4e}") == 2
    assert "tdone" in falling and later not in falling


def test_oscillator_stops_early_at_a_guess_and_runs_on_otherwise():
    body = decks.oscillator(10, (0.9, 1.65, 2.4))
    guess = (decks.START_PERIODS + decks.READ_PERIODS + 2) / (decks.FAST_GUESS * decks.band_guess(10))
    first = (decks.START_PERIODS + decks.READ_PERIODS + 1) / (decks.SLOWEST * decks.band_guess(10))
    assert guess < guess * decks.FAST_GUESS / decks.SLOW_GUESS < first
    assert body.count(f"let guess = {guess:.4e}") == 1
    assert body.count(f"let retry = {guess * decks.FAST_GUESS / decks.SLOW_GUESS:.4e}") == 1
    # later points guess their predecessor's length, then one of its periods more
    assert body.count("let guess = tdone") == 2
    assert body.count(f"let retry = tdone + {1 / decks.READ_PERIODS:.4f} * (tdone - tread)") == 2
    assert body.count("stop when time > $&guess") == 3 and body.count("stop when time > $&retry") == 3
    assert body.count("resume") == 6
    # the last edge is the reading's: START + READ + 1 rising crossings after the swing
    end = decks.START_PERIODS + decks.READ_PERIODS + 1
    assert f"meas tran tdone when vd=0 rise={end} td=$&tswing" in body
    assert f"meas tran tread when vd=0 rise={decks.START_PERIODS + 1} td=$&tswing" in body


def test_oscillator_with_a_span_runs_whole():
    body = decks.oscillator(25, (1.5,), span=40e-9)
    assert "let tstop = 4.0000e-08" in body
    assert "let guess" not in body and "resume" not in body


def test_only_a_late_edge_measure_is_left_to_the_reader():
    assert decks.EDGE_NOT_YET.match("Error: measure  tdone  when(WHEN) : out of interval")
    assert decks.EDGE_NOT_YET.match("Error: measure  tswing  when(WHEN) : out of interval")
    assert not decks.EDGE_NOT_YET.match("Error: measure  idd  avg : out of interval")
    assert not decks.EDGE_NOT_YET.match("Error: timestep too small")


def test_oscillator_writes_the_cmos_copy_and_reads_its_nodeset():
    body = decks.oscillator(3, (1.0,), nodeset="/x/nodeset.spice")
    assert "wrdata osc_0.txt v(op)-v(on) v(clkcmos)" in body
    assert ".include /x/nodeset.spice" in body
    assert "wrnodev nodeset.txt" in decks.oscillator_op()


# settling run

LOOP = loop.Loop(icp=48e-6, kvco_n=13.3e6)


def test_settle_cycles_agrees_with_the_step_response():
    tolerance = 25e-12
    response = loop.step_response(LOOP, 500e-12, 400)
    late = np.nonzero(np.abs(response) > tolerance)[0]
    assert pllloop.settle_cycles(LOOP, [0, 0, 0, 500e-12, 0], tolerance) == late[-1] + 1


def test_a_faster_loop_settles_sooner_and_a_larger_step_later():
    fast = loop.Loop(icp=96e-6, kvco_n=13.3e6)
    base = pllloop.settle_cycles(LOOP, [0, 0, 0, 500e-12, 0], 25e-12)
    assert pllloop.settle_cycles(fast, [0, 0, 0, 500e-12, 0], 25e-12) < base
    assert pllloop.settle_cycles(LOOP, [0, 0, 0, 1e-9, 0], 25e-12) > base
    assert pllloop.settle_cycles(LOOP, [0, 0, 0, -500e-12, 0], 25e-12) == base


def test_run_lengths_carry_the_margin():
    before, after = pllloop.run_lengths(LOOP, 0.0)
    raw = pllloop.settle_cycles(LOOP, [0, 0, 0, pllloop.STEP, 0], pllloop.SETTLED * pllloop.STEP)
    assert after == max(pllloop.LAST + 10, math.ceil(pllloop.MARGIN * raw))
    assert before > after


def test_step_errors_known_answer_and_round_trip(tmp_path):
    t = np.arange(40) * 10e-9
    err = np.where(t < 203e-9, -7e-12, 493e-12 * np.exp(-(t - 205e-9) / 50e-9) - 7e-12)
    after, offset = pllloop.step_errors(t, err, 203e-9)
    assert offset == pytest.approx(-7e-12)
    assert after.size == 19 and after[0] == pytest.approx(err[21])
    path = tmp_path / "step_errors.txt"
    pllloop.write_step(path, t, err, 203e-9)
    back, back_offset = pllloop.read_step(path)
    assert back_offset == pytest.approx(offset, rel=1e-6)
    assert np.allclose(back, after, rtol=1e-6)


def test_step_errors_refuse_too_few_edges():
    t = np.arange(5) * 10e-9
    with pytest.raises(measure.MeasureError):
        pllloop.step_errors(t, np.zeros(5), 30e-9)


def test_read_step_refuses_a_garbled_or_short_file(tmp_path):
    path = tmp_path / "step_errors.txt"
    path.write_text("# offset before the step 1e-12\n0 5e-10\n2 4e-10\n")
    with pytest.raises(measure.MeasureError):
        pllloop.read_step(path)
    path.write_text("0 5e-10\n1 4e-10\n")
    with pytest.raises(measure.MeasureError):
        pllloop.read_step(path)
    path.write_text("# offset before the step 1e-12\n0 5e-10\n1 garbled\n")
    with pytest.raises(ValueError):
        pllloop.read_step(path)


def test_first_edge_is_read_or_refused():
    assert pllloop.first_edge("x\nfirst 1.3421E-08\n") == pytest.approx(13.421e-9)
    with pytest.raises(Exception, match="first"):
        pllloop.first_edge("no such line\n")


class _Corner:
    vddl = 1.2


def test_the_phase_step_moves_the_feedback_later_by_the_step():
    deck = pllloop.settling_deck(_Corner(), 5, 7, [0.0, 3.2], 0.0, 0.1, "", 50, 50, nodeset="ns.spice")
    lines = deck.splitlines()
    alter = next(l for l in lines if l.strip().startswith("alter @vkick[pwl]")).split()
    shift = float(alter[alter.index("$&k1") + 1])
    assert alter[-1] == "]" and alter[-2] == f"{shift:.6f}"
    # the divider's output phase is delayed by shift cycles of fdiv: later, by STEP
    assert shift * pllloop.T_REF == pytest.approx(pllloop.STEP, rel=1e-4)
    model = (pllloop.benchenv.ROOT / "benches" / "models" / "ring_div_phase.spice").read_text()
    assert "v(phi)+phi0-v(shift)" in model
    assert "xosc fghz fdivb vddl 0 runs shift ring_div_phase" in deck


def test_the_operating_point_deck_holds_the_logic_outputs_low():
    deck = pllloop.settling_deck(_Corner(), 5, 7, [0.0, 3.2], 0.0, 0.1, "", 50, 50)
    assert "d_cosim" not in deck and "wrnodev nodeset.txt" in deck
    for name in ("m1o", "rsto", "runo", "t0o"):
        assert f"v{name} {name} 0 0" in deck
    full = pllloop.settling_deck(_Corner(), 5, 7, [0.0, 3.2], 0.0, 0.1, "", 50, 50, nodeset="ns.spice")
    assert "d_cosim" in full and ".include ns.spice" in full and "+band=5" in full and "+trim=7" in full


def test_run_events_read_or_refused():
    assert pllloop.run_events("lock 8.0015e-07\nstep 2.0e-06\n") == (pytest.approx(800.15e-9), pytest.approx(2e-6))
    with pytest.raises(Exception, match="lock"):
        pllloop.run_events("no lock within 400 cycles\n")


def _swaps(first, second, before=0.030):
    t = np.arange(0, 100e-9, 50e-12)
    falls = 5.05e-9 + 10e-9 * np.arange(10)
    v = np.full_like(t, 1.6)
    v += before * (t > falls[1])
    v += first * (t > falls[3] + 0.3e-9)
    v += second * (t > falls[4] + 0.3e-9)
    return t, v, falls


@pytest.mark.parametrize("first, second", [(0.012, -0.005), (-0.005, 0.012)])
def test_handover_step_takes_the_largest_swap_after_the_handover(first, second):
    t, v, falls = _swaps(first, second)
    assert pllloop.handover_step(t, v, falls, 30e-9, shares=4) == pytest.approx(0.012, abs=1e-6)


def test_handover_step_refuses_too_few_swaps():
    t, v, falls = _swaps(0.01, 0.0)
    with pytest.raises(measure.MeasureError):
        pllloop.handover_step(t, v, falls, 80e-9, shares=4)


def test_reversals_are_read_from_the_shim_lines():
    text = ("Error: time reversal (1.30192e-07->1.301874251e-07) in Icarus Shim VPI!\n"
            " Reference value :  1.6e-07Error: time reversal (1.60192e-07->1.601874254e-07) in Icarus Shim VPI!\n")
    assert pllloop.reversals(text) == [(1.30192e-07, 1.301874251e-07), (1.60192e-07, 1.601874254e-07)]
    assert pllloop.reversals("no such line\n") == []


def _seen_text(changes):
    return "".join(f"logic_in {t*1e9:.4f} {bits}\n" for t, bits in changes)


def test_inputs_seen_reads_each_edge_with_its_direction():
    text = _seen_text([(0.0, "xxx"), (0.0, "000"), (100.06e-9, "100"), (101.0e-9, "110"),
                       (105.06e-9, "010"), (106.0e-9, "011"), (107.0e-9, "001")])
    seen = pllloop.inputs_seen("noise " + text)
    assert list(seen[("ref", True)]) == pytest.approx([100.06e-9])
    assert list(seen[("ref", False)]) == pytest.approx([105.06e-9])
    assert list(seen[("fdiv", True)]) == pytest.approx([101.0e-9])
    assert list(seen[("fdiv", False)]) == pytest.approx([107.0e-9])
    assert list(seen[("late", True)]) == pytest.approx([106.0e-9])
    assert seen[("late", False)].size == 0
    # the inputs start low: a first line with ref high is its rising edge
    first = pllloop.inputs_seen(_seen_text([(0.06e-9, "100"), (5.06e-9, "000")]))
    assert list(first[("ref", True)]) == pytest.approx([0.06e-9])
    assert list(first[("ref", False)]) == pytest.approx([5.06e-9])
    # late high at the operating point: its first fall is an edge, its start is not
    started = pllloop.inputs_seen(_seen_text([(0.18e-9, "101"), (15.4e-9, "000")]), initial="001")
    assert list(started[("ref", True)]) == pytest.approx([0.18e-9])
    assert started[("late", True)].size == 0
    assert list(started[("late", False)]) == pytest.approx([15.4e-9])
    with pytest.raises(measure.MeasureError):
        pllloop.inputs_seen(_seen_text([(1e-9, "100")]), initial="0x0")


def test_inputs_seen_refuses_missing_garbled_and_unknown_lines():
    with pytest.raises(measure.MeasureError):
        pllloop.inputs_seen("no such line\n")
    with pytest.raises(measure.MeasureError):
        pllloop.inputs_seen("logic_in 1.0 0000\n")
    with pytest.raises(measure.MeasureError):
        pllloop.inputs_seen("logic_in 1.0 000\nlogic_in 2.0 0x0\n")
    with pytest.raises(measure.MeasureError):
        pllloop.inputs_seen("logic_in 1.0 000\nlogic_in abc 100\n")


def _analog(ref_rises):
    keys = [(n, r) for n in pllloop.INPUTS for r in (True, False)]
    out = {k: np.array([]) for k in keys}
    out[("ref", True)] = np.array(ref_rises)
    return out


def test_an_edge_seen_on_time_passes_and_late_missing_or_extra_fails():
    analog = _analog([100.0e-9, 110.0e-9, 120.0e-9])
    on_time = _analog([100.0e-9 + 12e-12, 110.0e-9 + 40e-12, 120.0e-9 + 10e-12])
    assert pllloop.check_inputs_seen(on_time, analog, 200e-9) == pytest.approx(30e-12)
    late = _analog([100.0e-9 + 10e-12, 110.0e-9 + 275e-12, 120.0e-9 + 10e-12])
    with pytest.raises(Exception, match="rising edge of ref"):
        pllloop.check_inputs_seen(late, analog, 200e-9)
    early = _analog([100.0e-9 + 10e-12, 110.0e-9 - 245e-12, 120.0e-9 + 10e-12])
    with pytest.raises(Exception, match="rising edge of ref"):
        pllloop.check_inputs_seen(early, analog, 200e-9)
    with pytest.raises(Exception, match="saw 2 rising edges of ref"):
        pllloop.check_inputs_seen(_analog([100.01e-9, 120.01e-9]), analog, 200e-9)
    with pytest.raises(Exception, match="saw 4 rising edges of ref"):
        pllloop.check_inputs_seen(_analog([100.01e-9, 105e-9, 110.01e-9, 120.01e-9]), analog, 200e-9)


def test_an_edge_at_the_end_of_the_run_need_not_be_seen():
    analog = _analog([100.0e-9, 199.8e-9])
    seen = _analog([100.0e-9 + 10e-12])
    assert pllloop.check_inputs_seen(seen, analog, 200e-9) == pytest.approx(0.0)


def test_model_error_known_answer_in_both_orders():
    model = loop.step_response(LOOP, 500e-12, 100)
    shifted = model.copy()
    shifted[10] += 60e-12
    shifted[20] -= 25e-12
    assert pllloop.model_error_pct(shifted - 7e-12, -7e-12, model) == pytest.approx(12.0)
    assert pllloop.model_error_pct(model - 7e-12, -7e-12, shifted) == pytest.approx(12.0)
    assert pllloop.model_error_pct(model[:60], 0.0, model) == pytest.approx(0.0, abs=1e-9)


def test_model_error_refuses_short_responses():
    with pytest.raises(measure.MeasureError):
        pllloop.model_error_pct(np.zeros(10), 0.0, np.zeros(100))


def test_last_periods_spans_exactly_the_window():
    t = np.array([0.0, 0.3, 1.1, 1.7, 2.6, 3.0])
    y = 2 * t
    tw, yw = pllloop.last_periods(t, y, 2.0)
    assert tw[0] == pytest.approx(1.0) and tw[-1] == pytest.approx(3.0)
    assert list(yw) == pytest.approx(list(2 * tw))
    assert measure.spur_from_phase(*pllloop.last_periods(np.linspace(0, 25e-9, 1001) + 0.013e-9,
                                                         np.zeros(1001), 20e-9), 100e6) == -400.0
    with pytest.raises(measure.MeasureError):
        pllloop.last_periods(t, y, 5.0)


# the solver line of a deck

def _hand_context(tmp_path, monkeypatch):
    import benchenv
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    ctx = benchenv.Context.__new__(benchenv.Context)
    ctx.corner, ctx.folder = "tt", tmp_path
    ctx.header, ctx.netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    return ctx


def test_deck_takes_klu_only_when_asked(tmp_path, monkeypatch):
    ctx = _hand_context(tmp_path, monkeypatch)
    klu = ctx.deck("a", "vx x 0 1\n", solver="klu").read_text()
    default = ctx.deck("b", "vx x 0 1\n").read_text()
    assert ".options klu" in klu.splitlines()
    assert not [line for line in default.splitlines() if line.startswith(".options")]


def test_deck_refuses_an_unknown_solver(tmp_path, monkeypatch):
    ctx = _hand_context(tmp_path, monkeypatch)
    with pytest.raises(ValueError):
        ctx.deck("c", "vx x 0 1\n", solver="KLU ")


def test_only_the_loops_long_runs_take_klu():
    """KLU failed an oscillator point's operating point at ss and breaks .noise:
    the settling run, the ten cycles and the in-lock run ask for it, nothing else does."""
    asking = {}
    for path in sorted(BENCHES.glob("*.py")):
        text = path.read_text()
        count = text.count('solver="klu"')
        if count:
            asking[path.name] = count
    assert asking == {"pllloop.py": 3}
    text = (BENCHES / "pllloop.py").read_text()
    for name in ('ctx.deck("settle", ', 'ctx.deck("tenc", ', 'ctx.deck(tag, transistor_deck('):
        call = text[text.index(name):]
        assert 'solver="klu"' in call[:call.index(")\n")]
