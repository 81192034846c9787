import math
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))
import measure  # noqa: E402
import pllloop  # noqa: E402

T = pllloop.T_REF
F0 = 3.2e9


def wave(t, beta, drift=0.0, phase=0.4):
    """op - on of a ring at F0 with a trend and a 100 MHz phase tone of peak beta radians."""
    cycles = F0 * t + 0.5 * drift * t ** 2 + beta / (2 * math.pi) * np.sin(2 * math.pi * 1e8 * t + phase)
    return 0.3 * np.sin(2 * math.pi * cycles)


def square(t, first, late, vddl=1.2):
    """A 100 MHz clock at 0 and vddl with rising edges at first + late + k T, 100 ps edges."""
    x = np.mod(t - first - late + 50e-12, T)
    return vddl * np.clip(np.minimum(x / 100e-12, (5e-9 + 100e-12 - x) / 100e-12), 0, 1)


class FakeContext:
    """A bench context whose runs write the waveforms of a known ring instead of simulating."""

    def __init__(self, folder, beta, drift=0.0, late=-30e-12, temp=105.0):
        self.folder = folder
        self.vddl = 1.2
        self.temp = temp
        self.beta, self.drift, self.late = beta, drift, late
        self.decks = {}

    def deck(self, name, body, levels=(), solver="sparse"):
        path = self.folder / name / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        self.decks[name] = body
        return path

    def run(self, path, timeout=1800, allow=()):
        t = np.arange(0, 35e-9 + (pllloop.SETTLE_FIRST + pllloop.READ) * T, 4e-12)
        osc = wave(t, self.beta, self.drift)
        if "freering.txt" in path.read_text():
            ref = square(t, pllloop.FLOOR_START, 0.0)
            np.savetxt(path.parent / "freering.txt", np.column_stack([t, ref, t, osc]))
            return ""
        t_ref = 25e-9
        ref = square(t, t_ref, 0.0)
        fdiv = square(t, t_ref, self.late)
        flat = np.full_like(t, 1.6)
        cols = [ref, fdiv, osc, flat, flat, flat, flat, -flat * 1e-2, -flat * 1e-2]
        np.savetxt(path.parent / "tenc.txt", np.column_stack([c for v in cols for c in (t, v)]))
        # the deck prints the feedback edge one period before the first compared one
        return f"first {t_ref + self.late - T:.6e}\n"


STATE = {"band": 25, "code": 5, "vctrl": 1.6213, "c1n": 1.6209, "csa": 1.6214, "csb": 1.6211,
         "offset": -30e-12, "v_lock": 1.62, "slope": 587e6, "shift": 0.0, "spur": -60.0, "floor": -90.0}


def test_in_lock_reads_a_known_tone(tmp_path):
    ctx = FakeContext(tmp_path, 0.01)
    spur, errors = pllloop.in_lock(ctx, print, 25, 5, STATE)
    assert spur == pytest.approx(20 * math.log10(0.01 / 2), abs=0.2)
    assert errors[0] == pytest.approx(-30e-12, abs=2e-12)


def test_in_lock_twice_the_tone_reads_6_db_more(tmp_path):
    one, _ = pllloop.in_lock(FakeContext(tmp_path / "a", 0.01), print, 25, 5, STATE)
    two, _ = pllloop.in_lock(FakeContext(tmp_path / "b", 0.02), print, 25, 5, STATE)
    assert two - one == pytest.approx(6.02, abs=0.2)


def test_in_lock_removes_the_trend(tmp_path):
    plain, _ = pllloop.in_lock(FakeContext(tmp_path / "a", 0.01), print, 25, 5, STATE)
    drifting, _ = pllloop.in_lock(FakeContext(tmp_path / "b", 0.01, drift=3e15), print, 25, 5, STATE)
    assert drifting == pytest.approx(plain, abs=0.2)
    quiet, _ = pllloop.in_lock(FakeContext(tmp_path / "c", 0.0, drift=3e15), print, 25, 5, STATE)
    assert quiet < -90


def test_in_lock_starts_from_the_settling_runs_end(tmp_path):
    ctx = FakeContext(tmp_path, 0.01)
    pllloop.in_lock(ctx, print, 25, 5, STATE, step=5e-12)
    body = ctx.decks["inlock"]
    assert ".ic v(vctrl)=1.62130 v(xpll.c1n)=1.62090 v(xpll.xcps.out)=1.62130" in body
    assert "csa)=1.62140" in body and "csb)=1.62110" in body
    assert " 0 5p\n" in body
    # feedback 30 ps early: the reference crosses 30 ps after the next feedback edge, its
    # ramp starting 50 ps before that
    assert "let tref = tfirst + 9.9800n" in body


def test_in_lock_moves_every_held_node_by_the_shift(tmp_path):
    ctx = FakeContext(tmp_path, 0.01)
    pllloop.in_lock(ctx, print, 25, 5, {**STATE, "shift": 0.0164})
    body = ctx.decks["inlock"]
    assert ".ic v(vctrl)=1.63770 v(xpll.c1n)=1.63730 v(xpll.xcps.out)=1.63770" in body
    assert "csa)=1.63780" in body and "csb)=1.63750" in body


def test_step_shift_known_answer_and_sign():
    # 0.3 % slow at 587 MHz/V: the nodes go 16.35 mV up; a fast ring takes them down
    assert pllloop.step_shift(3.1904e9, 587e6) == pytest.approx(9.6e6 / 587e6)
    assert pllloop.step_shift(3.2096e9, 587e6) == pytest.approx(-9.6e6 / 587e6)
    with pytest.raises(measure.MeasureError):
        pllloop.step_shift(3.19e9, 0.0)
    with pytest.raises(measure.MeasureError):
        pllloop.step_shift(0.0, 587e6)


def test_start_shift_lands_on_the_transistor_rings_lock():
    # settled 5 mV above the fitted lock, ring 0.3 % slow: start 16.35 - 5 mV from the end
    state = {**STATE, "vctrl": 1.625, "v_lock": 1.62}
    assert pllloop.start_shift(state, 3.1904e9) == pytest.approx(9.6e6 / 587e6 - 0.005)
    assert pllloop.start_shift({**state, "vctrl": 1.615}, 3.2e9) == pytest.approx(0.005)


def test_floor_reads_a_known_tone_and_its_step(tmp_path):
    ctx = FakeContext(tmp_path, 0.02)
    got, f_free = pllloop.floor_spur(ctx, 25, 1.62, step=5e-12)
    assert got == pytest.approx(20 * math.log10(0.01), abs=0.2)
    assert f_free == pytest.approx(F0, rel=2e-5)
    assert "vctl vcs 0 1.620000" in ctx.decks["floor"]
    assert " 0 5p\n" in ctx.decks["floor"]
    assert "pulse(0 1.2000 20.000n 100p 100p 4.9n 10n)" in ctx.decks["floor"]


def test_the_ten_cycles_deck_is_unchanged_without_a_held_state():
    plain = pllloop.transistor_deck(25, 5, 1.62, 1.2, 0.5e-9, 111.5e-9)
    same = pllloop.transistor_deck(25, 5, 1.62, 1.2, 0.5e-9, 111.5e-9, held={"c1n": 1.62, "csa": 1.62, "csb": 1.62})
    assert plain == same
    assert " 0 10p\n" in plain


def test_read_held_takes_the_last_point(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    cols = [1.6 + t, 1.5 + t, 1.4 + t, 1.3 + t]
    np.savetxt(tmp_path / "held.txt", np.column_stack([c for v in cols for c in (t, v)]))
    held = pllloop.read_held(tmp_path / "held.txt")
    assert held == pytest.approx({"vctrl": 1.600001, "c1n": 1.500001, "csa": 1.400001, "csb": 1.300001})
    with pytest.raises(measure.MeasureError):
        pllloop.read_held(tmp_path / "missing.txt")
    np.savetxt(tmp_path / "short.txt", np.column_stack([t, cols[0], t, cols[1]]))
    with pytest.raises(measure.MeasureError):
        pllloop.read_held(tmp_path / "short.txt")


def test_lock_offset_is_the_mean_of_the_last_edges():
    err = np.concatenate([np.full(30, 400e-12), np.linspace(-40e-12, -20e-12, 10)])
    assert pllloop.lock_offset(err) == pytest.approx(-30e-12)
    assert pllloop.lock_offset(-err) == pytest.approx(30e-12)
    with pytest.raises(measure.MeasureError):
        pllloop.lock_offset(err[:9])
    with pytest.raises(measure.MeasureError):
        pllloop.lock_offset(np.append(err, np.nan))


def test_read_window_skips_the_settling_cycles():
    need = pllloop.SETTLE_FIRST + pllloop.READ + 1
    edges = 25e-9 + T * np.arange(need)
    assert pllloop.read_window(edges, 24e-9) == pytest.approx(25e-9 + pllloop.SETTLE_FIRST * T)
    with pytest.raises(measure.MeasureError):
        pllloop.read_window(edges[:need - 1], 24e-9)
    with pytest.raises(measure.MeasureError):
        pllloop.read_window(edges, 26e-9)


def test_state_round_trip_and_refusals(tmp_path):
    path = tmp_path / "inlock_state.txt"
    # numbers from numpy, as the bench has them
    pllloop.write_state(path, {**STATE, "slope": np.float64(587e6), "band": np.int64(25)})
    assert pllloop.read_state(path) == STATE
    pllloop.write_state(path, STATE)
    assert pllloop.read_state(path) == STATE
    assert isinstance(pllloop.read_state(path)["band"], int)
    started = {k: v for k, v in STATE.items() if k != "spur"}
    pllloop.write_state(path, started)
    assert pllloop.read_state(path) == started
    with pytest.raises(measure.MeasureError):
        pllloop.write_state(path, {k: v for k, v in STATE.items() if k != "offset"})
    pllloop.write_state(path, STATE)
    path.write_text(path.read_text().replace("offset", "offsett"))
    with pytest.raises(measure.MeasureError):
        pllloop.read_state(path)
    with pytest.raises(measure.MeasureError):
        pllloop.read_state(tmp_path / "missing.txt")


def settling_files(folder, before, after, t_step=205e-9):
    """settle.txt with the feedback `before` late ahead of t_step and `after`
    late past it, and held.txt ending at known voltages."""
    t = np.arange(0, 400e-9, 10e-12)
    ref = square(t, 5e-9, 0.0)
    fdiv = np.where(t < t_step, square(t, 5e-9, before), square(t, 5e-9, after))
    zero = np.zeros_like(t)
    cols = [ref, fdiv, zero + 1.7, zero, zero, zero, ref, zero]
    np.savetxt(folder / "settle.txt", np.column_stack([c for v in cols for c in (t, v)]))
    held = [zero + 1.7265, zero + 1.7269, zero + 1.7263, zero + 1.7265]
    np.savetxt(folder / "held.txt", np.column_stack([c for v in held for c in (t, v)]))


def test_settled_state_takes_the_offset_before_the_step(tmp_path):
    settling_files(tmp_path, 40e-12, -3e-12)
    state = pllloop.settled_state(tmp_path, 205e-9, 25, 5, 1.7211, 587e6, 3.1904e9, print)
    assert state["offset"] == pytest.approx(40e-12, abs=1e-12)
    assert state["vctrl"] == pytest.approx(1.7265) and state["c1n"] == pytest.approx(1.7269)
    assert state["shift"] == pytest.approx(1.7211 + 9.6e6 / 587e6 - 1.7265)
    settling_files(tmp_path, -25e-12, 60e-12)
    assert pllloop.settled_state(tmp_path, 205e-9, 25, 5, 1.7211, 587e6, 3.2e9, print)["offset"] == pytest.approx(-25e-12, abs=1e-12)


def test_settled_state_needs_edges_before_the_step(tmp_path):
    settling_files(tmp_path, 40e-12, -3e-12)
    with pytest.raises(measure.MeasureError):
        pllloop.settled_state(tmp_path, 60e-9, 25, 5, 1.7211, 587e6, 3.19e9, print)
    (tmp_path / "held.txt").unlink()
    with pytest.raises(measure.MeasureError):
        pllloop.settled_state(tmp_path, 205e-9, 25, 5, 1.7211, 587e6, 3.19e9, print)
