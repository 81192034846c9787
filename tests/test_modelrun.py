"""The real-number model and its driver (benches/modelrun.py)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import modelrun  # noqa: E402
import tuning  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
WAKE = dict(start_s=5e-9, ppm=[-70000.0, -2000.0, -30.0, -20.0, -9.0, -5.0, -1.0, 0.0])
BAND, TRIM, M = 24, 8, 8


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return modelrun.compile_model(folder), folder


def nominal():
    return modelrun.read_params(NOMINAL)


def measured(params):
    return {name: params[name] for name in modelrun.MEASURED}


def equations_for(params, band, trim, m):
    """model/loop.py's loop for the same blocks, at the band's local slope where it locks."""
    vs = (params["vlo"], params["vmid"], params["vhi"])
    fs = (params[f"f_vlo_{band}"], params[f"f_vmid_{band}"], params[f"f_vhi_{band}"])
    _, slope = tuning.lock_point(vs, fs, 4 * m / params["ref_period_s"])
    return loop.Loop(icp=params[f"icp_{trim}"], kvco_n=params["ring_scale"] * slope / (4 * m),
                     r=params["r"], c1=params["c1"], c2=params["c2"], cs=params["cs"], ron=params["ron"],
                     t_ref=params["ref_period_s"], swap=0.5 + params["ref_skew_s"] / params["ref_period_s"],
                     tune_tau=params["tune_tau_s"])


# parameter files

def test_params_round_trip(tmp_path):
    params = nominal()
    assert len(params) == len(modelrun.parameter_names())
    modelrun.write_params(params, tmp_path / "p.params")
    assert modelrun.read_params(tmp_path / "p.params") == params


def test_writer_refuses_missing_unknown_and_garbled(tmp_path):
    params = nominal()
    del params["cs"]
    with pytest.raises(modelrun.ModelError, match="missing: cs"):
        modelrun.write_params(params, tmp_path / "p.params")
    for name, value in (("cs", "0.6p"), ("cs", float("nan")), ("cs", None)):
        with pytest.raises(modelrun.ModelError):
            modelrun.write_params(dict(nominal(), **{name: value}), tmp_path / "p.params")
    with pytest.raises(modelrun.ModelError, match="unknown"):
        modelrun.write_params(dict(nominal(), cs2=1e-12), tmp_path / "p.params")


def test_reader_refuses_garbled_lines(tmp_path):
    for text in ("r 14e3x\n", "r\n", "r 14e3 ohm\n", "r 1\nr 2\n", "r inf\n"):
        (tmp_path / "p.params").write_text(text)
        with pytest.raises(modelrun.ModelError):
            modelrun.read_params(tmp_path / "p.params")


@pytest.mark.parametrize("name", ["cs", "tune_tau_s"])
def test_model_stops_on_a_missing_parameter(compiled, name):
    vvp, folder = compiled
    lines = [l for l in NOMINAL.read_text().splitlines() if not l.startswith(name + " ")]
    (folder / f"missing_{name}.params").write_text("\n".join(lines) + "\n")
    with pytest.raises(modelrun.ModelError, match=f"parameter {name} missing"):
        modelrun.run_case(vvp, folder, f"missing_{name}", ["+scenario=coldstart", "+run_us=1"])


@pytest.mark.parametrize("line, bad, message", [
    ("c1 30e-12", "c1 30e-12F", "not a number"),
    ("tune_tau_s 2.65e-9", "tune_tau_s 2.65ns", "not a number"),
    ("tune_tau_s 2.65e-9", "tune_tau_s -2.65e-9", "tune_tau_s = .* must be zero or positive"),
])
def test_model_stops_on_a_garbled_value(compiled, line, bad, message):
    vvp, folder = compiled
    text = NOMINAL.read_text().replace(f"\n{line}\n", f"\n{bad}\n")
    assert f"\n{bad}\n" in text
    (folder / "garbled.params").write_text(text)
    with pytest.raises(modelrun.ModelError, match=message):
        modelrun.run_case(vvp, folder, "garbled", ["+scenario=coldstart", "+run_us=1"])


def test_model_run_that_times_out_fails(compiled):
    vvp, folder = compiled
    modelrun.write_params(nominal(), folder / "slow.params")
    with pytest.raises(modelrun.ModelError, match="timed out"):
        modelrun.run_case(vvp, folder, "slow", ["+scenario=coldstart", "+run_us=1000"], timeout=0.2)


def test_failed_compile_is_an_error(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "model" / "broken.sv").write_text("module broken; real x = ; endmodule\n")
    (tmp_path / "rtl" / "euclase_logic.sv").write_text("module euclase_logic; endmodule\n")
    monkeypatch.setattr(modelrun, "ROOT", tmp_path)
    with pytest.raises(modelrun.ModelError, match="did not compile"):
        modelrun.compile_model(tmp_path / "build")


# known answers against model/loop.py

def test_phase_step_agrees_with_the_loop_equations(tmp_path):
    params = nominal()
    step, cycles = 200e-12, 80
    got = modelrun.phase_step(params, tmp_path, step, cycles, band=BAND, trim=TRIM)
    want = loop.step_response(equations_for(params, BAND, TRIM, M), step, cycles)
    assert got["error_s"][0] == pytest.approx(step, rel=0.01)
    assert abs(got["offset_s"]) < 1e-12
    assert modelrun.step_difference_pct(got["error_s"], want, step) < 2.0
    # the known answer is tight enough to see a loop gain off by 2 or a slipped sign
    for wrong in (dict(icp=2 * params[f"icp_{TRIM}"]), dict(icp=0.5 * params[f"icp_{TRIM}"])):
        other = equations_for(params, BAND, TRIM, M)
        other.icp = wrong["icp"]
        assert modelrun.step_difference_pct(got["error_s"], loop.step_response(other, step, cycles), step) > 10
    assert got["error_s"][10] < got["error_s"][0]


def test_phase_step_follows_the_tuning_lag(tmp_path):
    """With 3 ns poles the model agrees with the equations to 0.4 %, and differs
    from them by 4.4 % with the poles left out and 3.6 % with tau doubled."""
    params = dict(nominal(), tune_tau_s=3e-9)
    step, cycles = 200e-12, 80
    got = modelrun.phase_step(params, tmp_path, step, cycles, band=BAND, trim=TRIM)
    want = equations_for(params, BAND, TRIM, M)
    assert want.tune_tau == 3e-9
    assert modelrun.step_difference_pct(got["error_s"], loop.step_response(want, step, cycles), step) < 2.0
    for tau in (0.0, 6e-9):
        other = equations_for(dict(params, tune_tau_s=tau), BAND, TRIM, M)
        assert modelrun.step_difference_pct(got["error_s"], loop.step_response(other, step, cycles), step) > 3.0


def test_offset_charge_sets_the_static_phase(tmp_path):
    q = 2e-15
    params = dict(nominal(), q_offset_vlo=q, q_offset_vmid=q, q_offset_vhi=q)
    got = modelrun.phase_step(params, tmp_path, 100e-12, 20, band=BAND, trim=TRIM)
    # net UP charge a cycle is balanced by the feedback coming early
    assert got["offset_s"] == pytest.approx(-q / params[f"icp_{TRIM}"], abs=1e-12)


def test_a_run_kept_to_measured_bands(tmp_path):
    params = nominal()
    presets = (params["vlo"], params["vmid"], params["vhi"])
    icp = [params[f"icp_{k}"] for k in range(16)]
    filt = (params["r"], params["c1"], params["c2"], params["cs"])
    curves = {BAND: tuple(params[f"f_{v}_{BAND}"] for v in ("vlo", "vmid", "vhi"))}
    few = modelrun.params_for_bands(presets, icp, filt, curves, **measured(params))
    assert few["f_vmid_3"] == 0.0 and few[f"f_vmid_{BAND}"] == params[f"f_vmid_{BAND}"]
    got = modelrun.phase_step(few, tmp_path / "kept", 200e-12, 40, band=BAND, trim=TRIM)
    full = modelrun.phase_step(params, tmp_path / "full", 200e-12, 40, band=BAND, trim=TRIM)
    assert np.allclose(got["error_s"], full["error_s"], atol=1e-13)
    # a band left out of the tables must stop the model, never run at 0 Hz
    with pytest.raises(modelrun.ModelError):
        modelrun.phase_step(few, tmp_path / "other", 200e-12, 40, band=BAND - 1, trim=TRIM)
    with pytest.raises(modelrun.ModelError):
        modelrun.params_for_bands(presets, icp, filt, {40: curves[BAND]})


# measurements

def test_settle_time_known_answer():
    t = np.arange(400) * 10e-9
    ppm = np.where(t < 1.5e-6, 400.0, 20.0)
    ppm[100] = -150.0
    assert modelrun.settle_time(t, ppm) == pytest.approx(1.5e-6)
    assert modelrun.settle_time(t, -ppm) == pytest.approx(1.5e-6)
    assert modelrun.settle_time(t, ppm, after=2e-6) == pytest.approx(2.01e-6)


def test_settle_time_refuses_a_run_that_never_settles():
    t = np.arange(400) * 10e-9
    with pytest.raises(modelrun.ModelError):
        modelrun.settle_time(t, np.where(t < 3.5e-6, 400.0, 20.0))
    with pytest.raises(modelrun.ModelError):
        modelrun.settle_time(t, np.full(t.size, np.nan))
    with pytest.raises(modelrun.ModelError):
        modelrun.settle_time([], [])


def test_step_difference_known_answer_and_bad_input():
    a = np.array([500e-12, 400e-12, 300e-12])
    b = np.array([500e-12, 350e-12, 310e-12])
    assert modelrun.step_difference_pct(a, b, 500e-12) == pytest.approx(10.0)
    assert modelrun.step_difference_pct(b, a, 500e-12) == pytest.approx(10.0)
    with pytest.raises(modelrun.ModelError):
        modelrun.step_difference_pct(a, b[:2], 500e-12)
    with pytest.raises(modelrun.ModelError):
        modelrun.step_difference_pct(a, np.array([np.nan, 0, 0]), 500e-12)


def run_text(lock_ns, settle_ns, scenario="coldstart"):
    lines = ["event reset_release 30.0", "event enable 95.0"]
    for k in range(1, 6000):
        t = 30.0 + 10.0 * k
        lines.append(f"cycle {t:.1f} {500.0 if t < settle_ns else 10.0} 1.7 {int(t >= lock_ns)}")
        lines.append(f"edge {t:.1f} 0.0")
        if abs(t - lock_ns) < 5:
            lines += [f"event lock_rise {t:.1f}", f"codes {t:.1f} 20 7 8 1.71"]
    lines += ["assertions 0", f"result {scenario} 60030.0"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1])
def test_coldstart_takes_the_worst_case_in_either_order(monkeypatch, order):
    locks = [17000.0, 25030.0, 19000.0, 18000.0, 21000.0][::order]

    def fake(folder, cases, workers):
        return {name: modelrun.Run(run_text(lock, lock - 500.0)) for (name, _, _), lock in zip(cases, locks)}, 0.0

    monkeypatch.setattr(modelrun, "_run_cases", fake)
    got = modelrun.coldstart_us(nominal(), "unused")
    assert got["coldstart_us"] == pytest.approx(25.0, abs=0.011)
    assert got["ppm_us"] == pytest.approx(24.5, abs=0.011)


def test_run_output_that_is_garbled_or_short_fails():
    good = run_text(17000.0, 16500.0)
    modelrun.Run(good)
    for bad in (good.replace("cycle 40.0 500.0", "cycle 40.0 5x0.0"),
                good.replace("result coldstart 60030.0\n", ""),
                good.replace("assertions 0", "assertions 1"),
                good.replace("assertions 0", "assertion failed: stale_cs 1.0 ns CsA joins 30 mV\nassertions 0"),
                good + "unexpected line\n"):
        with pytest.raises(modelrun.ModelError):
            modelrun.Run(bad)


def test_lock_that_falls_again_or_calibration_failure_is_an_error():
    text = run_text(17000.0, 16500.0)
    with pytest.raises(modelrun.ModelError, match="falls"):
        modelrun._lock_time(modelrun.Run(text.replace("assertions 0", "event lock_fall 30000.0\nassertions 0")))
    with pytest.raises(modelrun.ModelError, match="failed"):
        modelrun._lock_time(modelrun.Run(text.replace("assertions 0", "event cal_fail 30000.0\nassertions 0")))


def relock_text(settle_ns):
    lines = ["event reset_release 30.0", "event enable 95.0", "event lock_rise 17000.0",
             "codes 17000.0 20 7 8 1.71", "event standby 20000.0"]
    for k in range(1, 1000):
        t = 10.0 * k
        if t < 20000.0:
            lines.append(f"cycle {t:.1f} 10.0 1.71 1")
    lines.append("event wake 10020000.0")
    for k in range(1, 800):
        t = 10020000.0 + 10.0 * k
        lines.append(f"cycle {t:.1f} {900.0 if t < 10020000.0 + settle_ns else -20.0} 1.68 0")
        lines.append(f"edge {t:.1f} {1500.0 if k == 1 else 0.0}")
    lines += ["assertions 0", "result relock 10028000.0"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1])
def test_relock_takes_the_worst_case_in_either_order(monkeypatch, order):
    settles = ([800.0] * 19 + [2500.0])[::order]

    def fake(folder, cases, workers):
        return {name: modelrun.Run(relock_text(s)) for (name, _, _), s in zip(cases, settles)}, 0.0

    monkeypatch.setattr(modelrun, "_run_cases", fake)
    got = modelrun.relock_us(nominal(), "unused", 100e-12, WAKE)
    assert got["relock_us"] == pytest.approx(2.5, abs=0.011)
    assert len(got["cases"]) == 20


def test_relock_without_a_wake_fails(monkeypatch):
    def fake(folder, cases, workers):
        text = relock_text(800.0).replace("event wake 10020000.0\n", "")
        return {name: modelrun.Run(text) for name, _, _ in cases}, 0.0

    monkeypatch.setattr(modelrun, "_run_cases", fake)
    with pytest.raises(modelrun.ModelError, match="wake"):
        modelrun.relock_us(nominal(), "unused", 100e-12, WAKE)


def test_wake_params_known_answer_and_bad_input():
    got = modelrun.wake_params(WAKE)
    assert got["wake_start_s"] == 5e-9
    assert [got[f"wake_ppm_{k}"] for k in range(8)] == WAKE["ppm"]
    for bad in (dict(WAKE, ppm=WAKE["ppm"][:7]), dict(WAKE, start_s=-1e-9), dict(WAKE, start_s=2e-6),
                dict(WAKE, ppm=["x"] * 8), dict(WAKE, ppm=[float("nan")] * 8), {"ppm": WAKE["ppm"]}):
        with pytest.raises(modelrun.ModelError):
            modelrun.wake_params(bad)


def test_the_model_follows_the_measured_wake(tmp_path, monkeypatch):
    """A ring that runs 5 % slow until 500 ns after sb falls relocks about
    1 us later than one that wakes on frequency (M = 8, one start phase)."""
    monkeypatch.setattr(modelrun, "M_VALUES", (8,))
    monkeypatch.setattr(modelrun, "START_PHASES", (0,))
    params = nominal()
    on = modelrun.relock_us(params, tmp_path / "on", 100e-12, dict(start_s=5e-9, ppm=[0.0] * 8),
                            standby_us=5.0, after_us=4.0)
    late = modelrun.relock_us(params, tmp_path / "late", 100e-12, dict(start_s=5e-9, ppm=[-50000.0] * 7 + [0.0]),
                              standby_us=5.0, after_us=4.0)
    assert 0.0 < on["relock_us"] < 2.0
    assert late["relock_us"] > on["relock_us"] + 0.5


def test_params_from_block_measurements(tmp_path):
    p = nominal()
    curves = {b: (p[f"f_vlo_{b}"], p[f"f_vmid_{b}"], p[f"f_vhi_{b}"]) for b in range(32)}
    icp = [p[f"icp_{k}"] for k in range(16)]
    built = modelrun.params_from_blocks((p["vlo"], p["vmid"], p["vhi"]), icp,
                                        (p["r"], p["c1"], p["c2"], p["cs"]), curves,
                                        **dict(measured(p), leak_a=120e-12))
    modelrun.write_params(built, tmp_path / "b.params")
    assert built["leak_a"] == 120e-12
    assert all(built[k] == v for k, v in p.items() if k != "leak_a")
    # every measured parameter must be given: none falls back to a plan value
    for name in modelrun.MEASURED:
        given = measured(p)
        del given[name]
        with pytest.raises(modelrun.ModelError, match="not measured: " + name):
            modelrun.params_from_blocks((p["vlo"], p["vmid"], p["vhi"]), icp,
                                        (p["r"], p["c1"], p["c2"], p["cs"]), curves, **given)
    with pytest.raises(modelrun.ModelError, match="not a measured parameter"):
        modelrun.params_from_blocks((p["vlo"], p["vmid"], p["vhi"]), icp, (p["r"], p["c1"], p["c2"], p["cs"]),
                                    curves, **dict(measured(p), ring_scale=1.1))
    with pytest.raises(modelrun.ModelError, match="bands 0 to 31"):
        modelrun.params_from_blocks((1.25, 1.65, 2.05), icp, (14e3, 30e-12, 0.7e-12, 0.6e-12),
                                    {b: curves[b] for b in range(31)})
    with pytest.raises(modelrun.ModelError, match="16 needed"):
        modelrun.params_from_blocks((1.25, 1.65, 2.05), icp[:15], (14e3, 30e-12, 0.7e-12, 0.6e-12), curves)


def test_pump_shape_slows_a_large_step_only(tmp_path):
    params = nominal()
    weak = modelrun.with_pump_shape(params, [0.5, 0.5, 0.5, 0.5])
    large = [modelrun.phase_step(p, tmp_path / name, 500e-12, 10, band=BAND, trim=TRIM)["error_s"]
             for p, name in ((params, "large_linear"), (weak, "large_weak"))]
    # a 500 ps error keeps 50 ps at the slope and 450 ps at half of it
    first = [e[0] - e[1] for e in large]
    assert first[1] == pytest.approx(first[0] * (50 + 0.5 * 450) / 500, rel=0.1)
    small = [modelrun.phase_step(p, tmp_path / name, 40e-12, 10, band=BAND, trim=TRIM)["error_s"]
             for p, name in ((params, "small_linear"), (weak, "small_weak"))]
    assert small[1] == pytest.approx(small[0], abs=0.5e-12)
    with pytest.raises(modelrun.ModelError):
        modelrun.with_pump_shape(params, [1.0, 1.0, -0.5, 1.0])
    with pytest.raises(modelrun.ModelError):
        modelrun.with_pump_shape(params, [1.0, 1.0])
