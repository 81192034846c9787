"""Known answers for the bias criterion at the crossings and for the bias figures carried into decks."""
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402

CORNER = crossings.CROSSINGS["slow_cold"]


def bias_log(currents=(14.9, 15.0, 14.95, 14.96, 14.97, 14.98, 14.99), vlo=1.25, vmid=1.65, vhi=2.05):
    names = crossings.OUTPUTS
    line = "ib_* (uA) " + " ".join(f"{n} {i}" for n, i in zip(names, currents))
    return (f"{line}\nv(vlo) = {vlo:.6e}\nv(vmid) = {vmid:.6e}\nv(vhi) = {vhi:.6e}\n"
            f"v(vmid)-v(vlo) = {vmid - vlo:.6e}\nv(vhi)-v(vmid) = {vhi - vmid:.6e}\n")


# bias figures

def test_bias_figures_in_amperes_and_volts():
    figures = crossings.bias_figures(bias_log(currents=(10, 20, 30, 40, 50, 60, 70)))
    assert figures["ib_cp"] == pytest.approx(10e-6) and figures["ib_c2c2"] == pytest.approx(70e-6)
    assert figures["ib_div"] == pytest.approx(40e-6) and figures["vmid"] == pytest.approx(1.65)


def test_bias_figures_refuse_a_missing_or_garbled_line():
    with pytest.raises(crossings.JudgeError):
        crossings.bias_figures(bias_log().split("\n", 1)[1])
    with pytest.raises(crossings.JudgeError):
        crossings.bias_figures(bias_log().replace("div", "dv"))
    with pytest.raises(crossings.JudgeError):
        crossings.bias_figures(bias_log().replace("buf 14.97", "buf x"))
    with pytest.raises(crossings.JudgeError):
        crossings.bias_figures(bias_log().replace("v(vmid) = ", "v(vmid) : "))


# bias criterion

def test_bias_passes_at_any_current_with_good_presets():
    figure, ok = crossings.judge_bias(bias_log(), CORNER)
    assert ok and "ib 14.90-15.00 uA" in figure and "steps 0.400/0.400 V" in figure
    assert crossings.judge_bias(bias_log(currents=(29.0,) * 7), CORNER)[1]


def test_bias_steps_judged_either_side_and_either_way():
    assert not crossings.judge_bias(bias_log(vlo=1.30, vmid=1.65, vhi=2.05), CORNER)[1]
    assert not crossings.judge_bias(bias_log(vlo=1.20, vmid=1.65, vhi=2.05), CORNER)[1]
    assert not crossings.judge_bias(bias_log(vlo=1.25, vmid=1.65, vhi=2.00), CORNER)[1]
    assert not crossings.judge_bias(bias_log(vlo=1.25, vmid=1.65, vhi=2.10), CORNER)[1]
    assert crossings.judge_bias(bias_log(vlo=1.27, vmid=1.65, vhi=2.08), CORNER)[1]


def test_bias_presets_stay_inside_the_control_window():
    assert not crossings.judge_bias(bias_log(vlo=0.85, vmid=1.25, vhi=1.65), CORNER)[1]
    assert not crossings.judge_bias(bias_log(vlo=1.62, vmid=2.02, vhi=2.42), CORNER)[1]
    assert crossings.judge_bias(bias_log(vlo=0.95, vmid=1.35, vhi=1.75), CORNER)[1]


# carrying the bias into decks

DECK = """* test deck
iib vdd ib 20u
iibd vddb ibd 20u
vref vrefs 0 1.65
rref vrefs vref 1k
"""


def test_carry_sets_each_source_from_its_own_output(monkeypatch):
    monkeypatch.setitem(crossings.CARRIED, "t", (("iib", "20u", "ib_cp"), ("iibd", "20u", "ib_div"),
                                                 ("vref", "1.65", "vmid")))
    text = crossings.carry(DECK, "t", dict(ib_cp=14.9e-6, ib_div=29.1e-6, vmid=1.731))
    assert "iib vdd ib 1.49e-05\n" in text and "iibd vddb ibd 2.91e-05\n" in text
    assert "vref vrefs 0 1.731\n" in text and "rref vrefs vref 1k\n" in text and "20u" not in text


def test_carry_refuses_a_missing_or_repeated_source(monkeypatch):
    monkeypatch.setitem(crossings.CARRIED, "t", (("iib", "20u", "ib_cp"),))
    with pytest.raises(ValueError):
        crossings.carry(DECK.replace("iib vdd ib 20u", "iib vdd ib 25u"), "t", dict(ib_cp=1e-5))
    with pytest.raises(ValueError):
        crossings.carry(DECK + "iib vdd ib2 20u\n", "t", dict(ib_cp=1e-5))


def test_every_carried_source_is_in_its_deck():
    figures = {f"ib_{n}": 1e-5 for n in crossings.OUTPUTS}
    figures.update(vlo=1.0, vmid=1.5, vhi=2.0)
    for deck in crossings.CARRIED:
        text = crossings.carry((crossings.UNIT / f"{deck}.sp").read_text(), deck, figures)
        assert text.lower().count(" 1e-05\n") == sum(s[2].startswith("ib_") for s in crossings.CARRIED[deck])


def test_carried_text_shows_range_and_vref():
    assert crossings.carried_text(dict(ib_cp=14.94e-6)) == "ib 14.9 uA"
    assert crossings.carried_text(dict(ib_a=29.0e-6, ib_b=14.9e-6, vmid=1.7312)) == "ib 14.9-29.0 uA, vref 1.731 V"


# running a crossing

def test_a_receiver_is_not_run_without_bias_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    ran = []

    def fake(deck, crossing_name, copies, figures=None):
        ran.append((deck, figures))
        folder = tmp_path / crossing_name / deck
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{deck}.log").write_text("error\n" if deck == "bias_dc" else "")
        return dict(cpu=1.0, error="x: ngspice exit 1" if deck == "bias_dc" else None)

    monkeypatch.setattr(crossings, "simulate", fake)
    runs = crossings.run_crossing("slow_cold", ["bias_dc", "pfd_late", "cp_tran"], {}, dict(head="h", cells=""))
    assert [d for d, _ in ran] == ["bias_dc", "pfd_late"]
    assert runs["cp_tran"]["error"].startswith("not run") and runs["cp_tran"]["cpu"] == 0.0
    figure, ok = crossings.judge("cp_tran", "slow_cold", runs["cp_tran"])
    assert not ok and figure.startswith("simulation failed") and "no bias figures" in figure
    saved = json.loads((tmp_path / "slow_cold" / "run.json").read_text())
    assert set(saved["runs"]) == {"bias_dc", "pfd_late", "cp_tran"}


def test_a_receiver_gets_the_bias_figures_of_its_crossing(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    given = {}

    def fake(deck, crossing_name, copies, figures=None):
        given[deck] = figures
        folder = tmp_path / crossing_name / deck
        folder.mkdir(parents=True, exist_ok=True)
        log = bias_log(currents=(21, 22, 23, 24, 25, 26, 27)) if deck == "bias_dc" else ""
        (folder / f"{deck}.log").write_text(log)
        return dict(cpu=1.0, error=None)

    monkeypatch.setattr(crossings, "simulate", fake)
    runs = crossings.run_crossing("fast_hot", ["bias_dc", "cml_div4_tb"], {}, dict(head="h", cells=""))
    assert given["cml_div4_tb"]["ib_div"] == pytest.approx(24e-6)
    assert runs["cml_div4_tb"]["carried"] == {"ib_div": pytest.approx(24e-6)}



# the pump's band

def cp_log(q_up, q_dn, q_lock, q250):
    starts = "".join(f"out starts at {v} V\n" for v in (1.65, 0.9, 2.4))
    rows = "".join(f"q_up_fc = {q_up}\nq_dn_fc = {-q_dn}\nq_lock_fc = {q_lock}\n"
                   f"q_up250_fc = {q250}\nq_dn250_fc = {-q250}\n" for _ in range(3))
    return starts + rows


def test_pump_band_holds_in_both_directions():
    assert crossings.judge_cp(cp_log(48, 48, 1.0, 12), CORNER)[1]
    assert not crossings.judge_cp(cp_log(70, 48, 1.0, 12), CORNER)[1]
    assert not crossings.judge_cp(cp_log(48, 70, 1.0, 12), CORNER)[1]
    assert not crossings.judge_cp(cp_log(30, 48, 1.0, 12), CORNER)[1]
    assert not crossings.judge_cp(cp_log(48, 30, 1.0, 12), CORNER)[1]
    assert not crossings.judge_cp(cp_log(48, 48, 5.0, 12), CORNER)[1]
    assert not crossings.judge_cp(cp_log(48, 48, -5.0, 12), CORNER)[1]
    assert not crossings.judge_cp(cp_log(48, 48, 1.0, 4), CORNER)[1]


def test_pump_log_with_a_missing_start_fails():
    with pytest.raises(crossings.JudgeError):
        crossings.judge_cp(cp_log(48, 48, 1.0, 12).replace("out starts at 0.9 V\n", ""), CORNER)


# cml2cmos and cml_buf, as their decks print

def c2c_log(duty_30=49.5, duty_wake=49.4, vce=1.31):
    return (f"from 2n: duty_pct 50.9 rise_ps 28.7 fall_ps 27.7\n"
            f"from 30n: duty_pct {duty_30} rise_ps 28.8 fall_ps 27.6\n"
            f"vce_qe1_max         =  1.14e+00 at=  1.2e-09\nvce_qe2_max         =  1.14e+00 at=  1.1e-09\n"
            f"vce_qa1_max         =  {vce} at=  1.3e-09\nvce_qa2_max         =  1.31e+00 at=  2.7e-09\n"
            f"vce_qd_max          =  7.8e-01 at=  1.4e-09\nvce_qa1_sb          =  1.32e+00 at=  2.9e-08\n"
            f"vce_qa2_sb          =  1.32e+00 at=  2.9e-08\nwake + 100 ns: duty_pct {duty_wake}\n")


def test_c2c_reads_duty_after_settling_and_after_wake():
    figure, ok = crossings.judge_c2c(c2c_log(), CORNER)
    assert ok and "49.5 % after 30 ns" in figure and "49.4 % 100 ns after wake" in figure and "V_CE 1.32 V" in figure
    assert not crossings.judge_c2c(c2c_log(duty_30=56.0), CORNER)[1]
    assert not crossings.judge_c2c(c2c_log(duty_30=44.0), CORNER)[1]
    assert not crossings.judge_c2c(c2c_log(duty_wake=56.0), CORNER)[1]
    assert not crossings.judge_c2c(c2c_log(duty_wake=44.0), CORNER)[1]
    assert not crossings.judge_c2c(c2c_log(vce=1.6), CORNER)[1]
    figure, ok = crossings.judge_c2c(c2c_log(duty_30=-275.4), CORNER)
    assert not ok and "no duty (edges missing) after 30 ns" in figure


def test_c2c_without_the_wake_line_or_a_number_fails():
    with pytest.raises(crossings.JudgeError):
        crossings.judge_c2c(c2c_log().replace("wake + 100 ns: duty_pct 49.4\n", ""), CORNER)
    with pytest.raises(ValueError):
        crossings.judge_c2c(c2c_log(duty_30="nan%x"), CORNER)


def buf_log(swing_32=0.51, vce=0.88):
    out = ""
    for f, s in ((1.6e9, 0.57), (3.2e9, swing_32), (4.3e9, 0.45)):
        out += (f"vce_qo1_max = 0.70 at= 1e-08\nvce_qo2_max = 0.70 at= 1e-08\n"
                f"vce_qe1_max = {vce} at= 1e-09\nvce_qe2_max = 0.86 at= 1e-09\n"
                f"fin_ghz {f:g} swing_se_v {s} {s + 0.01} pmw 11.0\n")
    return out.replace("fin_ghz 3.2e+09", "fin_ghz 3.2e9")


def test_buf_reads_the_smaller_side_at_three_point_two_gigahertz():
    figure, ok = crossings.judge_buf(buf_log(), CORNER)
    assert ok and "510 mV a side" in figure and "V_CE 0.88 V" in figure
    assert not crossings.judge_buf(buf_log(swing_32=0.29), CORNER)[1]
    assert not crossings.judge_buf(buf_log(vce=1.55), CORNER)[1]
    with pytest.raises(crossings.JudgeError):
        crossings.judge_buf(buf_log().replace("vce_qe2_max = 0.86 at= 1e-09\n", "", 1), CORNER)
