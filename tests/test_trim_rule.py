"""The logic's pump-trim rule in Python (benches/tuning.py) against the RTL itself in Icarus."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tuning  # noqa: E402


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    target = tmp_path_factory.mktemp("trim") / "trim.vvp"
    sources = [ROOT / "tests" / "rtl" / "trim_rule_tb.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "trim_rule_tb", "-o", str(target)] + [str(p) for p in sources],
                   check=True, capture_output=True, text=True)
    return target


def rtl_trim(vvp, low, high):
    out = subprocess.run(["vvp", "-n", str(vvp), f"+low={low}", f"+high={high}"], check=True,
                         capture_output=True, text=True).stdout
    codes = [int(line.split()[1]) for line in out.splitlines() if line.startswith("trim ")]
    assert len(codes) == 1, out
    return codes[0]


# each limit and one count over it, a falling count, and both ends of the range
CASES = [(240, 240 + tuning.trim_limit(c) + extra) for c in (15, 11, 7, 4, 1) for extra in (0, 1)]
CASES += [(250, 245), (256, 256), (180, 330)]


@pytest.mark.parametrize("low,high", CASES)
def test_python_rule_equals_rtl(rtl, low, high):
    assert tuning.rtl_trim(low, high) == rtl_trim(rtl, low, high)


def test_rule_known_answers():
    assert [tuning.trim_limit(c) for c in (1, 7, 15)] == [52, 29, 14]
    assert tuning.trim_limit(0) == 0
    assert tuning.rtl_trim(240, 269) == 7
    assert tuning.rtl_trim(240, 270) == 6
    assert tuning.rtl_trim(200, 300) == 0
    assert tuning.rtl_trim(260, 250) == 15


def test_window_counts():
    # 3.2 GHz on N 32 is 100 MHz: exactly 256 edges in 256 cycles
    assert tuning.window_counts(3.2e9, 32) == (256,)
    assert tuning.window_counts(3.01e9, 32) == (240, 241)
    assert tuning.rtl_trim_codes(3.01e9, 3.3e9, 32) == sorted({tuning.rtl_trim(a, 264) for a in (240, 241)})
    # a steeper band gets a lower code
    assert max(tuning.rtl_trim_codes(2.9e9, 3.5e9, 32)) < min(tuning.rtl_trim_codes(3.1e9, 3.3e9, 32))


@pytest.mark.parametrize("low,high", [(-1, 250), (250.5, 260), (250, None)])
def test_rule_refuses_garbled_counts(low, high):
    with pytest.raises((tuning.TuningError, TypeError)):
        tuning.rtl_trim(low, high)


def test_counts_refuse_nonsense():
    with pytest.raises(tuning.TuningError):
        tuning.window_counts(0.0, 32)
    with pytest.raises(tuning.TuningError):
        tuning.rtl_trim_code(3.0e9, 3.3e9, 0)
