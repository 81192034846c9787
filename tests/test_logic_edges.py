import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASE = "r2_scale"
ARGS = [f"+case={CASE}", f"+params={logic.PARAMS}", "+quiet", "+scale=0.80", "+m=8"]
CHECK = "r2_scale modes at falling edges:"


def run_case(tmp_path, rtl):
    iverilog, vvp = logic.tools()
    image = logic.compile_bench(iverilog, "bench_tb", [logic.BENCH / "bench_tb.sv"] + logic.MODEL + rtl,
                                tmp_path / "bench.vvp")
    return logic.parse_case(logic.simulate(vvp, image, ARGS, tmp_path / "bench.log"), CASE)


def mutant(tmp_path, old, new):
    source = (ROOT / "rtl" / "euclase_sequencer.sv").read_text()
    assert source.count(old) == 1
    path = tmp_path / "euclase_sequencer.sv"
    path.write_text(source.replace(old, new))
    return [p for p in logic.RTL if p.name != path.name] + [path]


def test_modes_change_only_at_falling_edges(tmp_path):
    passed, missed = run_case(tmp_path, logic.RTL)
    assert [p for p in passed if p.startswith(CHECK)] and not missed


def test_mode_taken_at_the_rising_edge_is_caught(tmp_path):
    rtl = mutant(tmp_path, "      mode       <= mode_request;\n", "      mode       <= mode;\n")
    rtl_text = rtl[-1].read_text().replace("  assign msel ", "  always @(posedge clk) mode <= mode_request;\n  assign msel ")
    rtl[-1].write_text(rtl_text)
    passed, missed = run_case(tmp_path, rtl)
    assert [m for m in missed if m.startswith(CHECK)]


def test_preset_select_without_its_falling_edge_flop_is_caught(tmp_path):
    rtl = mutant(tmp_path, "      preset_sel <= preset_request;\n", "      preset_sel <= preset_sel;\n")
    rtl_text = rtl[-1].read_text().replace("  assign msel ", "  always @(preset_request) preset_sel = preset_request;\n  assign msel ")
    rtl[-1].write_text(rtl_text)
    passed, missed = run_case(tmp_path, rtl)
    assert [m for m in missed if m.startswith(CHECK)]
