"""Known answers for the crossing headers, the crossing criteria and the drift arithmetic."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import drift  # noqa: E402
import spicerun  # noqa: E402
import tuning  # noqa: E402

VS = (0.9, 1.65, 2.4)


# crossing headers

def test_header_of_the_locked_ss_values_is_the_locked_header():
    ss = dict(process="ss", hbt="wcs", res="wcs", cap="wcs", temp=105, vdd=3.135, vddl=1.14)
    assert crossings.header("ss", ss) == spicerun.header_for("ss")


def test_header_of_a_crossing_mixes_its_own_sections():
    text = crossings.header("ss_bcs", crossings.CROSSINGS["ss_bcs"])
    assert "cornerMOSlv.lib mos_ss" in text and "cornerMOShv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert "cornerHBT.lib hbt_wcs" in text and "cornerDIO.lib dio_ss" in text
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text and ".param vddl=1.2\n" in text


def test_crossings_reach_both_ends_of_temperature_and_the_low_supply():
    cold = crossings.CROSSINGS["slow_cold"]
    hot = crossings.CROSSINGS["fast_hot"]
    assert (cold["process"], cold["temp"], cold["vdd"], cold["vddl"]) == ("ss", -40, 3.135, 1.14)
    assert (hot["process"], hot["temp"], hot["vdd"], hot["vddl"]) == ("ff", 105, 3.135, 1.14)
    assert crossings.CROSSINGS["ff_wcs"]["res"] == "wcs" and crossings.CROSSINGS["ss_bcs"]["cap"] == "bcs"


def test_header_refuses_an_unknown_process():
    bad = dict(crossings.CROSSINGS["ff_wcs"], process="fs")
    with pytest.raises(KeyError):
        crossings.header("x", bad)


# crossing criteria

TSPC = """m4 = 4.000e+00
lat4 = 4.6e-01
held4 = 1.0e-03
p4 = 3.0e-04
m5 = 5.000e+00
held5 = 1.0e-03
m6 = 6.000e+00
held6 = 1.0e-03
m7 = 7.000e+00
held7 = 1.0e-03
m8 = 8.000e+00
held8 = 2.0e-03
"""


def test_tspc_counts_pass_and_a_wrong_count_fails():
    figure, ok = crossings.judge_tspc(TSPC, crossings.CROSSINGS["slow_cold"])
    assert ok and "4.00/5.00/6.00/7.00/8.00" in figure
    figure, ok = crossings.judge_tspc(TSPC.replace("m6 = 6.000e+00", "m6 = 3.000e+00"),
                                      crossings.CROSSINGS["slow_cold"])
    assert not ok


def test_tspc_missing_line_raises():
    with pytest.raises(crossings.JudgeError):
        crossings.judge_tspc(TSPC.replace("m7 = 7.000e+00\n", ""), crossings.CROSSINGS["slow_cold"])


def leak_log(a, b):
    return "".join(f"vctrl = c1n = {v}\ni_vctrl_pa = {x}\ni_c1n_pa = {y}\n"
                   for v, x, y in zip((0.9, 2.4), a, b))


def test_leak_sums_both_nodes_and_judges_either_end():
    corner = crossings.CROSSINGS["fast_hot"]
    figure, ok = crossings.judge_leak(leak_log((30.0, 10.0), (40.0, 5.0)), corner)
    assert ok and "70 pA at 0.9 V" in figure and "15 pA at 2.4 V" in figure
    assert not crossings.judge_leak(leak_log((60.0, 10.0), (50.0, 5.0)), corner)[1]
    assert not crossings.judge_leak(leak_log((10.0, 60.0), (5.0, 50.0)), corner)[1]
    assert not crossings.judge_leak(leak_log((-60.0, 1.0), (-50.0, 1.0)), corner)[1]


def test_leak_with_one_end_missing_raises():
    with pytest.raises(crossings.JudgeError):
        crossings.judge_leak("i_vctrl_pa = 1\ni_c1n_pa = 2\n", crossings.CROSSINGS["fast_hot"])


def vco_log(f_low, f_high):
    rows = [(0, 0.9, f_low), (0, 2.4, f_low * 1.2), (31, 0.9, f_high / 1.2), (31, 2.4, f_high)]
    return "".join(f"point band={b} vc={v} f_ghz={f} vpp_diff=0.8 ring_loads_mw=30 v2i_mw=1 vce_max=1.0\n"
                   for b, v, f in rows)


def test_vco_ends_reads_the_right_corners_of_the_grid():
    corner = crossings.CROSSINGS["ss_bcs"]
    figure, ok = crossings.judge_vco(vco_log(1.5, 3.4), corner)
    assert ok and "1.500 GHz" in figure and "3.400 GHz" in figure
    assert not crossings.judge_vco(vco_log(1.7, 3.4), corner)[1]
    assert not crossings.judge_vco(vco_log(1.5, 3.1), corner)[1]


def test_a_failed_simulation_is_a_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    figure, ok = crossings.judge("tspc_div_m", "slow_cold", dict(cpu=1.0, error="x.sp: ngspice exit 1; error"))
    assert not ok and figure.startswith("simulation failed")
    log = tmp_path / "slow_cold" / "tspc_div_m" / "tspc_div_m.log"
    log.parent.mkdir(parents=True)
    log.write_text(TSPC)
    assert crossings.judge("tspc_div_m", "slow_cold", dict(cpu=1.0, error=None))[1]
    figure, ok = crossings.judge("tspc_div_m", "slow_cold", dict(cpu=1.0, error="x.sp: Error: measure"))
    assert not ok and figure.endswith("(ngspice reported errors)")


# drift arithmetic

def test_window_margin_takes_the_nearer_end():
    assert drift.window_margin(1.0) == pytest.approx(0.1)
    assert drift.window_margin(2.2) == pytest.approx(0.2)
    assert drift.window_margin(2.5) == pytest.approx(-0.1)
    assert drift.window_margin(0.7) == pytest.approx(-0.2)


def test_window_margin_refuses_a_reversed_window():
    with pytest.raises(ValueError):
        drift.window_margin(1.5, (2.4, 0.9))


def straight(v):
    return 3.0e9 + 0.4e9 * (v - 0.9)


def test_lock_inside_the_curve():
    v, margin, how = drift.lock_on_curve(VS, [straight(v) for v in VS], 3.2e9)
    assert v == pytest.approx(1.4, abs=1e-6)
    assert margin == pytest.approx(0.5, abs=1e-6)
    assert how == "interpolated"


def test_lock_beyond_either_end_is_extrapolated_with_a_negative_margin():
    fs = [straight(v) for v in VS]
    v, margin, how = drift.lock_on_curve(VS, fs, straight(2.6))
    assert v == pytest.approx(2.6, abs=1e-6) and margin == pytest.approx(-0.2, abs=1e-6)
    assert how == "extrapolated"
    v, margin, how = drift.lock_on_curve(VS, fs, straight(0.8))
    assert v == pytest.approx(0.8, abs=1e-6) and margin == pytest.approx(-0.1, abs=1e-6)


def test_lock_on_a_falling_or_garbled_curve_raises():
    fs = [straight(v) for v in VS]
    with pytest.raises(tuning.TuningError):
        drift.lock_on_curve(VS, fs[::-1], 3.2e9)
    with pytest.raises(tuning.TuningError):
        drift.lock_on_curve(VS, [fs[0], math.nan, fs[2]], 3.2e9)


def test_each_oscillator_point_is_simulated_once(monkeypatch, tmp_path):
    monkeypatch.setattr(drift, "WORK", tmp_path)
    ran = []
    monkeypatch.setattr(drift.Setting, "run", lambda self, path, timeout=1800, allow=(): ran.append(path.name))
    monkeypatch.setattr(drift.oscbench, "read_band",
                        lambda path, vcs: [1e9 * (1 + int(path.stem[-2:])) + 1e8 * v for v in vcs])
    setting = drift.Setting("tt", 105, "")
    assert setting.frequencies(3, (1.65,)) == [pytest.approx(4.165e9)]
    assert setting.frequencies(3, (0.9, 1.65, 2.4)) == [pytest.approx(f) for f in (4.09e9, 4.165e9, 4.24e9)]
    assert setting.frequencies(3, (2.4, 0.9)) == [pytest.approx(4.24e9), pytest.approx(4.09e9)]
    assert ran == ["osc001_b03.sp", "osc002_b03.sp"]
    assert "hbt_typ" in setting.header.read_text() and ".temp 105" in setting.header.read_text()


def test_a_point_that_failed_is_not_run_again(monkeypatch, tmp_path):
    monkeypatch.setattr(drift, "WORK", tmp_path)
    ran = []

    def broken(self, path, timeout=1800, allow=()):
        ran.append(path.name)
        raise spicerun.SimError("timestep too small")

    monkeypatch.setattr(drift.Setting, "run", broken)
    setting = drift.Setting("ss", -40, "")
    for _ in range(2):
        with pytest.raises(drift.PointError):
            setting.frequencies(5, (1.65,))
    assert ran == ["osc001_b05.sp"]


def div4_log(ratios):
    freqs = ("0.5e9", "1.0e9", "2.0e9", "3.2e9", "4.3e9", "5.4e9", "6.5e9", "8.0e9", "10e9")
    text = "".join(f"fin_ghz {f} ratio {r}\n" for f, r in zip(freqs, ratios))
    return text + "".join(f"{n} = 1.2\n" for n in ("vcemax_ef", "vcemax_ck", "vcemax_d", "vcemax_h", "vcemax_d2"))


def test_div4_wants_four_and_finds_the_top_that_counts():
    corner = crossings.CROSSINGS["fast_hot"]
    figure, ok = crossings.judge_div4(div4_log([4.0] * 7 + [2.0, 1.3]), corner)
    assert ok and "7 of 9" in figure
    assert not crossings.judge_div4(div4_log([4.0] * 5 + [2.0] + [4.0] * 3), corner)[1]
    assert not crossings.judge_div4(div4_log([1.0] * 9), corner)[1]


def cp_log(up, dn, lock):
    text = ""
    for v, u, d, q in zip((1.65, 0.9, 2.4), up, dn, lock):
        text += (f"out starts at {v} V\nq_up_fc = {u}\nq_dn_fc = {d}\nq_lock_fc = {q}\n"
                 f"q_up250_fc = 17\nq_dn250_fc = -17\n")
    return text


def test_cp_checks_the_sign_of_dn_and_the_worst_lock_charge():
    corner = crossings.CROSSINGS["ff_wcs"]
    assert crossings.judge_cp(cp_log((48,) * 3, (-48,) * 3, (0.1, -2.0, 3.0)), corner)[1]
    assert not crossings.judge_cp(cp_log((48,) * 3, (48,) * 3, (0.1, -2.0, 3.0)), corner)[1]
    assert not crossings.judge_cp(cp_log((48,) * 3, (-48,) * 3, (0.1, -5.0, 3.0)), corner)[1]
    assert not crossings.judge_cp(cp_log((48,) * 3, (-48,) * 3, (0.1, 2.0, 5.0)), corner)[1]
    with pytest.raises(crossings.JudgeError):
        crossings.judge_cp(cp_log((48,) * 2, (-48,) * 2, (0.1, 2.0)), corner)


def test_div4_counts_a_stopped_transient_as_a_miss():
    text = div4_log([4.0] * 9).replace("fin_ghz 1.0e9 ratio 4.0", "fin_ghz 1.0e9 ratio")
    figure, ok = crossings.judge_div4(text, crossings.CROSSINGS["fast_hot"])
    assert not ok and "no result at 1 GHz" in figure


def nov_log(vdd, flip=None):
    states = dict(crossings.MODE_STATES)
    text = "ov_a = 0.01\nov_b = 0.02\n"
    text += "".join(f"gap_{k} = 2.5e-10\n" for k in ("a1", "b1", "a2", "b2"))
    for at, (_, want) in states.items():
        text += f"t={at}n\n"
        for switch, level in want.items():
            if (at, switch) == flip:
                level = 1 - level
            text += f"{switch}_s              =  {vdd * level:.6e}\n"
    return text


def test_nov_reads_every_mode_and_catches_one_wrong_switch():
    corner = crossings.CROSSINGS["slow_cold"]
    assert crossings.judge_nov(nov_log(3.135), corner)[1]
    figure, ok = crossings.judge_nov(nov_log(3.135, flip=(168, "sha")), corner)
    assert not ok and "sha in standby" in figure
    with pytest.raises(crossings.JudgeError):
        crossings.judge_nov(nov_log(3.135).replace("t=118n\n", ""), corner)


def drift_row(process, m, margin):
    return dict(process=process, m=m, t_cal=-40, t_run=105, band=7, f_cal=1.6e9, fs=[1.5e9, 1.6e9, 1.7e9],
                vcs=(0.9, 1.65, 2.4), v_lock=0.9 + margin, margin=margin, how="interpolated")


def test_drift_record_names_the_least_margin_in_either_order(monkeypatch, tmp_path):
    monkeypatch.setattr(drift, "RECORD", tmp_path / "drift.rst")
    state = dict(head="0" * 40, cells="")
    for rows in ([drift_row("tt", 4, 0.30), drift_row("ss", 8, 0.05)],
                 [drift_row("ss", 8, 0.05), drift_row("tt", 4, 0.30)]):
        assert drift.write_record(state, rows, {"tt": (1.0, 3)}) == []
        assert "least margin is +0.050 V (ss, M = 8" in drift.RECORD.read_text()
    failed = drift.write_record(state, [drift_row("ff", 6, -0.02)], {"ff": (1.0, 3)})
    assert failed and "FAIL" in drift.RECORD.read_text()


def test_brief_error_keeps_the_deck_time_and_device():
    text = ("ff_p105 band 8: /work/x/build/drift/ff_p105/osc002_b08/osc002_b08.sp: ngspice exit 1; "
            "doAnalyses: TRAN:  Timestep too small; time = 1.4654e-09, timestep = 8.75e-24: trouble with "
            "xdiv.xqe11:npn13g2_nx_vbic-instance q.xdiv.xqe11.qnpn13g2; tran simulation(s) aborted")
    assert drift.brief_error(text) == "ff_p105 band 8: osc002_b08.sp: time step too small at 1.47 ns in xdiv.xqe11"
