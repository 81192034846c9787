"""Known answers for benches/modelmeas.py and the gathering of the model's parameters (benches/pll.py)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import modelmeas  # noqa: E402
import modelrun  # noqa: E402
import pll  # noqa: E402
import pumpmeas  # noqa: E402

VDDL = 1.2


def detector_text(set_late=0.95e-9, set_early=0.85e-9, reset=250e-12, skew=113e-12, flip=None):
    """The detector run's lines: late set from the given error on, each sign."""
    lines = ["Circuit: euclase-fabric model_detector at tt"]
    for k in range(modelmeas.cycles()):
        error = modelmeas.LADDER[k - modelmeas.ALIGNED] if k >= modelmeas.ALIGNED else 0.0
        a = VDDL if k >= modelmeas.ALIGNED and error >= set_late else 0.0
        b = VDDL if k >= modelmeas.ALIGNED and error >= set_early else 0.0
        if flip == k:
            a = VDDL - a
        lines.append(f"late {k} {a:.4e} {b:.4e}")
    lines.append(f"pulse {reset:.4e} {reset * 0.97:.4e} {skew:.4e} 0.6")
    return "\n".join(lines) + "\n"


def test_detector_known_answer():
    reset, late, early, skew = modelmeas.detector_figures(detector_text(), VDDL)
    assert reset == pytest.approx(250e-12 * 0.985)
    assert late == pytest.approx(0.90e-9)
    assert early == pytest.approx(0.80e-9)
    assert skew == pytest.approx(113e-12)
    # each sign is read from its own detector
    _, late, early, _ = modelmeas.detector_figures(detector_text(set_late=0.85e-9, set_early=0.95e-9), VDDL)
    assert (late, early) == (pytest.approx(0.80e-9), pytest.approx(0.90e-9))


@pytest.mark.parametrize("text", [
    "",
    detector_text(set_late=2e-9),                               # never sets
    detector_text(set_late=0.1e-9),                             # always set
    detector_text(flip=modelmeas.ALIGNED + 10),                 # clears again
    detector_text(flip=1),                                      # set while aligned
    detector_text().replace("pulse", "pulse 1"),
    detector_text().replace("late 5 ", "late 5 x"),
    "\n".join(detector_text().splitlines()[:-2]),
])
def test_detector_refuses_garbled_runs(text):
    with pytest.raises(modelmeas.ModelMeasureError):
        modelmeas.detector_figures(text, VDDL)


def test_threshold_between_clear_and_set():
    assert modelmeas.threshold([1.0, 2.0, 3.0], [False, False, True]) == 2.5
    assert modelmeas.threshold([1.0, 2.0, 3.0], [False, True, True]) == 1.5


def divider_text(delays=(340e-12, 344e-12, 342e-12)):
    return "".join(f"divider {k + 1} {10e-9 * k + 5e-9:.6e} {10e-9 * k + 5e-9 + d:.6e}\n" for k, d in enumerate(delays))


def test_divider_known_answer():
    assert modelmeas.divider_delay(divider_text()) == pytest.approx(342e-12)
    assert modelmeas.divider_delay(divider_text((684e-12,) * 3)) == pytest.approx(684e-12)


@pytest.mark.parametrize("text", ["", divider_text()[:-30], divider_text((340e-12, -5e-12, 342e-12)),
                                  divider_text((340e-12, 0.9e-9, 342e-12))])
def test_divider_refuses_garbled_runs(text):
    with pytest.raises(modelmeas.ModelMeasureError):
        modelmeas.divider_delay(text)


def preset_text(resistances=(1200.0, 1300.0, 1500.0)):
    return "".join(f"preset {k} {2 / r:.6e} 1.2e-8\n" for k, r in enumerate(resistances))


def test_preset_known_answer_and_worst_either_order():
    assert modelmeas.preset_resistance(preset_text())[0] == pytest.approx(1500.0)
    assert modelmeas.preset_resistance(preset_text((1500.0, 1300.0, 1200.0)))[0] == pytest.approx(1500.0)
    assert modelmeas.preset_resistance(preset_text((750.0,) * 3))[0] == pytest.approx(750.0)


@pytest.mark.parametrize("text", ["", preset_text()[:-20], preset_text((1200.0, -1300.0, 1500.0)),
                                  preset_text().replace("preset 1", "preset x")])
def test_preset_refuses_garbled_runs(text):
    with pytest.raises(modelmeas.ModelMeasureError):
        modelmeas.preset_resistance(text)


# gathering at two corners

def offset_text(charges, icp=46e-6):
    lines = [f"iup {k} {icp:.6e}" for k in range(3)] + [f"idn {k} {-icp:.6e}" for k in range(3)]
    lines += [f"charge {k} {v:.4f} 0.0 {q / pumpmeas.METER:.7e}" for k, (v, q) in enumerate(charges)]
    return "\n".join(lines) + "\n"


class FakeContext:
    """A corner whose four runs give the texts asked, and a standby leakage."""

    def __init__(self, corner, texts, leak_pa):
        self.corner, self.vddl, self.temp = corner, VDDL, 27.0
        self.texts, self.leak_pa = texts, leak_pa

    def deck(self, name, body, levels=(), solver="sparse"):
        assert body.strip(), name
        return pathlib.Path(name)

    def view(self):
        return "schematic"

    def run_many(self, paths, timeout=1800, allow=()):
        return [self.texts[str(p)] for p in paths]


def corner(name, scale, leak_pa):
    presets = (1.25, 1.65, 2.05)
    texts = {"model_detector": detector_text(set_late=0.95e-9 * scale, set_early=0.95e-9 * scale,
                                             reset=250e-12 * scale, skew=113e-12 * scale),
             "model_divider": divider_text(tuple(d * scale for d in (340e-12, 344e-12, 342e-12))),
             "model_preset": preset_text(tuple(r * scale for r in (1200.0, 1300.0, 1500.0))),
             "model_offset": offset_text([(v, q * scale) for v, q in zip(presets, (-0.3e-15, -0.4e-15, 0.1e-15))])}
    return FakeContext(name, texts, leak_pa), presets


def test_each_corner_takes_its_own_blocks(monkeypatch):
    leaks = {}
    monkeypatch.setattr(pll.leakmeas, "standby_leak_pa", lambda ctx, *v: (ctx.leak_pa, leaks.setdefault(ctx.corner, v)))
    found = {}
    for name, scale, leak in (("tt", 1.0, 6.0), ("ss", 1.4, 5.0)):
        ctx, presets = corner(name, scale, leak)
        found[name] = pll.model_blocks(ctx, presets, 600.0 * scale, lambda text: None)
    # the benches add tune_tau_s from their own step of the ring
    blocks = set(modelrun.MEASURED) - {"tune_tau_s"}
    assert set(found["tt"]) == blocks
    for key in blocks:
        assert found["ss"][key] != found["tt"][key], key
    tt = found["tt"]
    assert tt["pfd_reset_s"] == pytest.approx(250e-12 * 0.985)
    assert tt["late_after_s"] == pytest.approx(0.90e-9 + 250e-12 * 0.985)
    assert tt["tspc_delay_s"] == pytest.approx(342e-12)
    assert tt["r_preset"] == pytest.approx(1500.0)
    assert tt["q_offset_vmid"] == pytest.approx(-0.4e-15)
    assert tt["leak_a"] == pytest.approx(6e-12)
    assert tt["ron"] == 600.0
