"""Known answers for the noise estimate: benches/noisemeas.py, the noise budget
in model/loop.py and the worst-case pick of benches/noise.py."""
import concurrent.futures
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
erf = np.vectorize(math.erf)
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import noisemeas  # noqa: E402

F0 = 1.6e9


# phase reading

def crossings_with_shifts(f0, kicks, shifts, span, drift=0.0, tau=4e-9):
    """Rising crossings of a ring at f0 whose phase jumps by shifts[k] (rad,
    positive advances) at each kick time; drift (s) adds a start-up delay
    drift exp(-t / tau) that the reading must take up."""
    period = 1 / f0
    out, t = [], 0.3 * period
    while t < span:
        done = sum(s for (tk, _), s in zip(kicks, shifts) if tk < t)
        out.append(t - done / (2 * math.pi) * period + drift * math.exp(-t / tau))
        t += period
    return np.array(out), 0.0


def test_phase_shifts_known_answer_and_sign():
    plan = noisemeas.kick_plan(F0)
    kicks = plan["kicks"]
    shifts = np.linspace(-0.02, 0.03, len(kicks))
    crossings, _ = crossings_with_shifts(F0, kicks, shifts, plan["tstop"])
    got, phases, period = noisemeas.phase_shifts(crossings, kicks, plan["windows"])
    assert period == pytest.approx(1 / F0, rel=1e-9)
    assert np.allclose(got, shifts, atol=1e-6)
    # the phase after the last crossing, the earlier kicks' shifts included
    tk = kicks[4][0]
    want = ((tk * F0 - 0.3 + sum(shifts[:4]) / (2 * math.pi)) % 1.0) * 2 * math.pi
    assert phases[4] == pytest.approx(want, abs=1e-6)


def test_phase_shift_sign_follows_the_edges():
    """Edges that come earlier after a kick mean the ring was advanced."""
    plan = noisemeas.kick_plan(F0)
    kicks = plan["kicks"]
    early = np.full(len(kicks), 0.01)
    crossings, _ = crossings_with_shifts(F0, kicks, early, plan["tstop"])
    got, _, _ = noisemeas.phase_shifts(crossings, kicks, plan["windows"])
    assert np.all(got > 0)
    crossings, _ = crossings_with_shifts(F0, kicks, -early, plan["tstop"])
    got, _, _ = noisemeas.phase_shifts(crossings, kicks, plan["windows"])
    assert np.all(got < 0)


def test_phase_shifts_take_up_the_start_up_drift():
    """A start-up that still moves the edges by 30 ps with 4 ns, as the ring's
    bias does, must not leak into the shifts."""
    plan = noisemeas.kick_plan(F0)
    kicks = plan["kicks"]
    shifts = np.linspace(0.005, 0.01, len(kicks))
    crossings, _ = crossings_with_shifts(F0, kicks, shifts, plan["tstop"], drift=30e-12)
    got, _, _ = noisemeas.phase_shifts(crossings, kicks, plan["windows"])
    assert np.allclose(got, shifts, rtol=0.03, atol=2e-4)


def test_settled_period_reads_the_end_of_a_slow_step():
    """Periods that approach 600 ps from 610 ps with 2 ns: the settled period
    is 600 ps, where a plain mean of the same window would read over 601 ps."""
    t, edges, p = 0.0, [], 0.0
    while t < 12e-9:
        p = 600e-12 + 10e-12 * math.exp(-t / 2e-9)
        edges.append(t)
        t += p
    edges = np.array(edges)
    assert noisemeas.settled_period(edges, 0.0, 12e-9) == pytest.approx(600e-12, rel=1e-4)
    assert np.mean(np.diff(edges[edges > 4e-9])) > 600.3e-12
    with pytest.raises(noisemeas.NoiseError):
        noisemeas.settled_period(edges, 0.0, 2e-9)


def test_phase_shifts_refuse_bad_input():
    plan = noisemeas.kick_plan(F0)
    kicks = plan["kicks"]
    crossings, _ = crossings_with_shifts(F0, kicks, np.zeros(len(kicks)), plan["tstop"])
    with pytest.raises(noisemeas.NoiseError):
        noisemeas.phase_shifts(crossings[:40], kicks, plan["windows"])     # later windows empty
    with pytest.raises(noisemeas.NoiseError):
        noisemeas.phase_shifts(crossings[::-1], kicks, plan["windows"])
    with pytest.raises(noisemeas.NoiseError):
        noisemeas.phase_shifts(crossings, kicks, plan["windows"][:-1])


def write_kick_run(path, plan, shifts, cap, swing, sens_a, sens_b):
    """A synthetic kick.txt: a sine ring at F0 whose phase jumps by shifts at
    each kick and whose frequency steps by sens * TUNE_STEP at each tuning step;
    the kicked node swings by swing and jumps by q / cap at each kick."""
    t = np.arange(0, plan["tstop"], 1e-12)
    freq = np.full_like(t, F0)
    (ta, _, _), (tb, _, _) = plan["tune"]
    freq[t >= ta] += sens_a * noisemeas.TUNE_STEP
    freq[t >= tb] += sens_b * noisemeas.TUNE_STEP
    phase = 2 * math.pi * np.cumsum(freq) * 1e-12
    node = np.zeros_like(t)
    for (tk, q), s in zip(plan["kicks"], shifts):
        phase += np.where(t >= tk, s, 0.0)
        node += q / cap * 0.5 * (1 + erf((t - tk) / noisemeas.KICK_WIDTH))
    vd = np.sin(phase)
    vn = 3.0 + swing * np.sin(phase) + node
    np.savetxt(path, np.column_stack([t, vd, t, vn]))


def test_read_kicks_known_answer(tmp_path):
    plan = noisemeas.kick_plan(F0)
    gamma = lambda x: 0.05 + 0.4 * np.cos(x - 1.0) + 0.1 * np.cos(2 * x)   # noqa: E731
    qmax = 300e-15 * 0.1
    # each kick's phase is the ring's, with the shifts of the kicks before it
    shifts = []
    for tk, q in plan["kicks"]:
        x = 2 * math.pi * tk * F0 + sum(shifts)
        shifts.append(float(gamma(x)) * q / qmax)
    path = tmp_path / "kick.txt"
    write_kick_run(path, plan, shifts, 300e-15, 0.1, 4e12, -2e13)
    res = noisemeas.read_kicks(path, plan)
    assert res["f0"] == pytest.approx(F0, rel=1e-6)
    assert res["qmax"] == pytest.approx(qmax, rel=0.02)
    assert res["s_rms"] * qmax == pytest.approx(math.sqrt(0.05 ** 2 + 0.4 ** 2 / 2 + 0.1 ** 2 / 2), rel=0.03)
    assert res["a0"] * qmax == pytest.approx(0.05, abs=0.01)
    assert res["sens_a"] == pytest.approx(4e12, rel=0.02)
    assert res["sens_b"] == pytest.approx(-2e13, rel=0.02)
    assert res["linear_dev"] < 0.1


def test_read_kicks_refuses_a_missing_or_garbled_file(tmp_path):
    plan = noisemeas.kick_plan(F0)
    with pytest.raises(measure.MeasureError):
        noisemeas.read_kicks(tmp_path / "none.txt", plan)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n1e-12 2 1e-12\n")
    with pytest.raises(measure.MeasureError):
        noisemeas.read_kicks(bad, plan)


def test_fourier_fit_known_answer():
    x = np.linspace(0, 2 * math.pi, 16, endpoint=False) + 0.1
    y = 0.3 + 0.5 * np.cos(x) + 0.2 * np.sin(2 * x)
    a0, a, b = noisemeas.fourier_fit(x, y, 5)
    assert a0 == pytest.approx(0.3)
    assert a[0] == pytest.approx(0.5) and b[1] == pytest.approx(0.2)
    assert abs(a[1]) < 1e-9 and abs(b[0]) < 1e-9


# spectra and hand checks

def test_spectrum_squares_and_refuses_negative(tmp_path):
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([[1e4, 1e5], [2e-12, 3e-12]]))
    f, (s,) = noisemeas.spectrum(good)
    assert np.allclose(s, [4e-24, 9e-24])
    bad = tmp_path / "bad.txt"
    np.savetxt(bad, np.column_stack([[1e4, 1e5], [2e-12, float("nan")]]))
    with pytest.raises(noisemeas.NoiseError):
        noisemeas.spectrum(bad)
    with pytest.raises(measure.MeasureError):
        noisemeas.spectrum(tmp_path / "missing.txt")


def synthetic_noise(s_node, s_a=0.0, s_b=0.0, s_sum=None, s_tail=0.0):
    f = np.logspace(4, 11, 71)
    flat = lambda v: np.full_like(f, v)   # noqa: E731
    return dict(f=f, tank=[flat(s_node)] * 6, tails=[(flat(s_tail), flat(0.0))] * 6,
                s_a=flat(s_a), s_b=flat(s_b), s_sum=flat(s_a + s_b if s_sum is None else s_sum),
                op={"xmta1": (6e-3, 1.6e-3), "xmtb1": (1e-3, 2.6e-4), "xmda": (5e-4, 1.3e-4),
                    "xmdb": (1e-4, 2.2e-5), "xqa1p": (0.03, 8e-4), "xqa1n": (0.03, 8e-4),
                    "xqb1n": (0.005, 1.3e-4)},
                balance=[3.1, 3.1, 3.1, 3.1, 1.17, 1.06])


def test_ring_phase_noise_white_nodes_known_answer():
    """White node noise S0 at six nodes and s(x) = a0 + c1 cos x: the nodes
    give 6 (a0^2 + c1^2 / 2) S0 / (2 pi f)^2 (Hajimiri, 2 L(f))."""
    s0, a0, c1 = 4e-22, 1e12, 8e12
    kicks = dict(f0=F0, a0=a0, a=np.array([c1, 0, 0, 0, 0]), b=np.zeros(5), sens_a=0.0, sens_b=0.0)
    f = np.array([1e5, 1e6, 1e7])
    parts = noisemeas.ring_phase_noise(f, kicks, synthetic_noise(s0))
    want = 6 * (a0 ** 2 + c1 ** 2 / 2) * s0 / (2 * math.pi * f) ** 2
    assert np.allclose(parts["ring nodes"], want, rtol=1e-6)
    assert np.all(parts["ring tuning"] == 0) and np.all(parts["ring tails"] == 0)


def test_ring_phase_noise_tuning_known_answer_and_correlation():
    """A tuning current noise Sa with sensitivity Fa gives Fa^2 Sa / f^2; fully
    correlated ita and itb with opposite sensitivities cancel."""
    f = np.array([1e5, 1e6])
    kicks = dict(f0=F0, a0=0.0, a=np.zeros(5), b=np.zeros(5), sens_a=5e12, sens_b=0.0)
    parts = noisemeas.ring_phase_noise(f, kicks, synthetic_noise(0.0, s_a=1e-22))
    assert np.allclose(parts["ring tuning"], 5e12 ** 2 * 1e-22 / f ** 2, rtol=1e-6)
    kicks.update(sens_b=-5e12)
    same = synthetic_noise(0.0, s_a=1e-22, s_b=1e-22, s_sum=4e-22)
    parts = noisemeas.ring_phase_noise(f, kicks, same)
    assert np.allclose(parts["ring tuning"], 0.0, atol=1e-30)


def test_ring_phase_noise_tail_is_taken_out_of_the_nodes():
    """A tail's noise reaches the nodes' baseband term only through its own
    path: a quarter of it at the sense, times four, through the mirror."""
    f = np.array([1e6])
    kicks = dict(f0=F0, a0=1e12, a=np.zeros(5), b=np.zeros(5), sens_a=5e12, sens_b=0.0)
    parts = noisemeas.ring_phase_noise(f, kicks, synthetic_noise(1e-23, s_tail=1e-23))
    assert parts["ring nodes"][0] == pytest.approx(0.0, abs=1e-30)
    per_stage = (5e12 * (5e-4 / 6e-3) / 3) ** 2 * 4e-23 / 1e12
    assert parts["ring tails"][0] == pytest.approx(3 * per_stage, rel=1e-6)


def test_hand_checks_read_one_for_the_hand_figure():
    n = synthetic_noise(0.0)
    kt4 = 4 * noisemeas.BOLTZMANN * 300.15
    r_load = (3.3 - 3.1) / (8e-4 + 1.3e-4)
    mos = kt4 * 2 / 3 * 6e-3 / 4
    hbt = 2 * noisemeas.ELECTRON * 8e-4 / 4
    res = kt4 / r_load
    n["check"] = tuple(np.full_like(n["f"], v) for v in (mos, hbt, res))
    checks = noisemeas.hand_checks(n, 3.3, 27.0)
    assert all(v == pytest.approx(1.0, rel=1e-6) for v in checks.values())
    n["check"] = tuple(np.full_like(n["f"], v) for v in (2 * mos, hbt, res / 2))
    checks = noisemeas.hand_checks(n, 3.3, 27.0)
    assert checks["tail 4kT(2/3)gm"] == pytest.approx(2.0) and checks["load 4kT/R"] == pytest.approx(0.5)


def test_on_time_reading():
    assert noisemeas.read_on_time("x\non time 4.7e-10 4.4e-10\n") == (4.7e-10, 4.4e-10)
    for text in ("", "on time 4.7e-10\n", "on time 4.7e-10 -1e-10\n", "on time abc 1e-10\n"):
        with pytest.raises(noisemeas.NoiseError):
            noisemeas.read_on_time(text)


# the noise budget in model/loop.py

def nominal():
    return loop.Loop(icp=48e-6, kvco_n=13.3e6)


def test_flat_phase_noise_integrates_analytically():
    f = loop.offsets()
    s0 = 1e-12
    want = math.sqrt(s0 * (50e6 - 100e3)) / (2 * math.pi * 3.2e9)
    assert loop.jitter(f, np.full_like(f, s0), 3.2e9) == pytest.approx(want, rel=1e-3)
    # the same noise at half the carrier is twice the time
    assert loop.jitter(f, np.full_like(f, s0), 1.6e9) == pytest.approx(2 * want, rel=1e-3)


def test_jitter_refuses_a_short_band_or_a_bad_density():
    f = np.logspace(5, 7, 50)
    with pytest.raises(ValueError):
        loop.jitter(f, np.full_like(f, 1e-12), 3.2e9)
    f = loop.offsets()
    s = np.full_like(f, 1e-12)
    s[3] = -1e-12
    with pytest.raises(ValueError):
        loop.jitter(f, s, 3.2e9)
    s[3] = float("nan")
    with pytest.raises(ValueError):
        loop.jitter(f, s, 3.2e9)


def test_loop_high_passes_the_ring():
    """1/f^2 ring noise: untouched far above the bandwidth, held down well
    inside it, and less jitter closed than open."""
    lp = nominal()
    f = loop.offsets()
    ring = 1e2 / f ** 2
    out = loop.output_phase_noise(lp, f, 32, vco=ring)["oscillator"]
    assert out[-1] == pytest.approx(ring[-1], rel=0.05)
    assert out[0] < 0.01 * ring[0]
    assert loop.jitter(f, out, 3.2e9) < 0.5 * loop.jitter(f, ring, 3.2e9)


def test_pump_noise_in_band_known_answer():
    """Inside the bandwidth the pump's current noise reads as timing at the
    detector, e = i T / Icp, times 2 pi f_out: a slip of 2 pi either way is
    a factor of 39 here."""
    lp = nominal()
    f = np.array([1e4])
    s_i = 1e-24
    out = loop.output_phase_noise(lp, f, 32, pump=np.full_like(f, s_i))["pump"][0]
    want = (2 * math.pi * 3.2e9) ** 2 * s_i * (lp.t_ref / lp.icp) ** 2
    assert out == pytest.approx(want, rel=0.05)


def test_resistor_noise_far_out_known_answer():
    """Far above the bandwidth the resistor's noise divides onto C2 and
    frequency-modulates the oscillator: (Kvco / f)^2 |Z2 / (R + Z1 + Z2)|^2 4kTR."""
    lp = nominal()
    f = np.array([40e6])
    s_v = 4 * noisemeas.BOLTZMANN * 300 * lp.r
    out = loop.output_phase_noise(lp, f, 32, resistor=np.full_like(f, s_v))["filter resistor"][0]
    w = 2 * math.pi * f[0]
    z2 = 1 / (w * (lp.c2 + 2 * lp.cs))
    want = (13.3e6 * 32 / f[0]) ** 2 * s_v * z2 ** 2 / (lp.r ** 2 + z2 ** 2)
    assert out == pytest.approx(want, rel=0.1)


def test_timing_noise_sums_by_name():
    lp = nominal()
    f = loop.offsets()
    parts = loop.output_phase_noise(lp, f, 16, timing={"a": np.full_like(f, 1e-30), "b": np.full_like(f, 3e-30)})
    assert np.allclose(parts["b"], 3 * parts["a"])


# the worst of the two frequencies

def test_worst_in_either_order():
    assert noise.worst({16: 3e-12, 32: 5e-12}) == (32, 5e-12)
    assert noise.worst({32: 5e-12, 16: 7e-12}) == (16, 7e-12)
    with pytest.raises(Exception):
        noise.worst({})


def test_read_frequencies_known_answer_and_short_run(tmp_path):
    """A ring at 2 GHz whose period starts 2 % long and settles with 1.5 ns."""
    t, edges = 0.3e-9, []
    while t < 9e-9:
        edges.append(t)
        t += 0.5e-9 * (1 + 0.02 * math.exp(-t / 1.5e-9))
    grid = np.arange(edges[0], edges[-1], 2e-12)
    phase = np.interp(grid, edges, np.arange(len(edges)))
    np.savetxt(tmp_path / "freq_0.txt", np.column_stack([grid, np.sin(2 * math.pi * phase)]))
    f = noisemeas.read_frequencies(tmp_path, (1.6,))
    assert f[0] == pytest.approx(2e9, rel=2e-4)
    short = grid < 4e-9
    np.savetxt(tmp_path / "freq_0.txt", np.column_stack([grid[short], np.sin(2 * math.pi * phase[short])]))
    with pytest.raises(noisemeas.NoiseError):
        noisemeas.read_frequencies(tmp_path, (1.6,))


@pytest.mark.parametrize("f0", [1.0e9, 1.6e9, 3.2e9, 5.5e9])
def test_kick_plan_windows_hold_a_cycle(f0):
    plan = noisemeas.kick_plan(f0)
    period = 1 / f0
    times = np.array([tk for tk, _ in plan["kicks"]])
    charges = [q for _, q in plan["kicks"]]
    assert charges.count(noisemeas.KICK_SMALL) == noisemeas.KICK_PHASES
    assert charges.count(noisemeas.KICK_LARGE) == len(noisemeas.KICK_REPEATS)
    assert np.all(np.diff(times) > 0)
    windows = plan["windows"]
    assert len(windows) == len(times) + 1
    assert windows[0][1] < times[0]
    for k, (lo, hi) in enumerate(windows[1:]):
        assert hi - lo >= period * (1 - 1e-9)
        assert lo >= times[k] + noisemeas.KICK_SETTLE * period * (1 - 1e-9)
        if k + 1 < times.size:
            assert hi < times[k + 1]
    assert windows[-1][1] < plan["tune"][0][0]


def test_search_runs_each_band_once(monkeypatch):
    runs = []

    def bands(ctx, which, vcs, tag="osc"):
        runs.extend(which)
        return {b: np.array([1e9 * (1 + 0.04 * b) for _ in vcs]) for b in which}, None

    monkeypatch.setattr(noise.oscbench, "measure_bands", bands)
    search = noise.BandSearch(None, 1.65)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        got = list(pool.map(search, [16, 24, 16, 8, 24, 16]))
    assert sorted(runs) == [8, 16, 24]
    assert got[0] == got[2] == pytest.approx(1.64e9) and got[3] == pytest.approx(1.32e9)
