import re
import shutil
from pathlib import Path

import pytest

from biax import logic_bench
from biax.logic_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/logic/biax_logic.v"
CASE = re.compile(r"^case (\w+) read (\d+) (\d+) expected (\d+) (\d+) checked (\d+) planted (\d+) mismatches (\d+)$")
FIELDS = ("read", "read_checks", "expected", "expected_checks", "checked", "planted", "mismatches")


def cases(report):
    found = {}
    for line in report:
        match = CASE.match(line)
        if match:
            name, *numbers = match.groups()
            found.setdefault(name, []).append(dict(zip(FIELDS, map(int, numbers))))
    return found


def run(folder, design=logic_bench.DESIGN, *plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic bench")
    return logic_bench.run(folder, design, plusargs)


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return run(tmp_path_factory.mktemp("rtl"))


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run make logic")
    return run(tmp_path_factory.mktemp("gates"), NETLIST)


# parsing

KNOWN = """case clean read 0 127 expected 0 127 checked 127 planted 0 mismatches 0
failures = 0
checks = 9720
unknown_outputs = 0
"""


def test_parse_reads_a_known_output():
    assert logic_bench.parse(KNOWN) == {"failures": 0, "checks": 9720, "unknown_outputs": 0}


@pytest.mark.parametrize("name, line", [
    ("failures", "failures = "),
    ("failures", "failures = 1.5"),
    ("failures", "failures=0"),
    ("failures", "failures = -1"),
    ("checks", "checks = 12 13"),
    ("unknown_outputs", "unknown_outputs = x"),
])
def test_parse_rejects_a_garbled_line(name, line):
    text = KNOWN.replace(f"{name} = ", "# ", 1) + line + "\n"
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse(text)


@pytest.mark.parametrize("name", logic_bench.FIGURES)
def test_parse_rejects_a_missing_line(name):
    text = "".join(line + "\n" for line in KNOWN.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match="printed no"):
        logic_bench.parse(text)


def test_parse_rejects_a_repeated_line():
    with pytest.raises(BenchError, match="twice"):
        logic_bench.parse(KNOWN + "failures = 0\n")


def test_runner_fails_at_the_cycle_limit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["+cycle_limit=50"]) != 0
    output = capsys.readouterr()
    assert "failures" not in output.out
    assert "limit of 50 cycles" in output.err


def test_runner_fails_when_vvp_outlasts_its_guard(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "RUN_TIMEOUT_S", 0.01)
    assert logic_bench.main([]) != 0
    output = capsys.readouterr()
    assert "failures" not in output.out
    assert "stopped after" in output.err


def test_runner_fails_on_an_unknown_case(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["+case=stuck_sideways"]) != 0
    assert "failures" not in capsys.readouterr().out


def test_runner_fails_when_the_design_does_not_compile(tmp_path, monkeypatch, capsys):
    design = tmp_path / "broken.sv"
    design.write_text(logic_bench.DESIGN.read_text().replace("endmodule", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--design", str(design)]) != 0
    assert "failures" not in capsys.readouterr().out


def test_runner_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["+case=clean"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines if " = " in line] == list(logic_bench.FIGURES)


# the design against its reference

def test_rtl_matches_the_reference(rtl):
    report, figures = rtl
    assert figures["failures"] == 0
    assert figures["checks"] >= 127
    assert figures["unknown_outputs"] == 0
    for name, reads in cases(report).items():
        for read in reads:
            assert read["read"] == read["expected"], name
            assert read["read_checks"] == read["expected_checks"], name


def test_gate_netlist_matches_the_reference(gates):
    report, figures = gates
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    found = cases(report)
    assert {"clean", "stuck_low", "stuck_high", "idle_low", "idle_high", "saturated"} <= set(found)
    assert found["stuck_low"][0]["read"] == 127
    assert found["stuck_low"][0]["read_checks"] == 127
    assert [read["read"] for read in found["saturated"]] == [255, 255, 255]
    assert [read["read_checks"] for read in found["saturated"]] == [255, 255, 255]


# the reference's own counts, which the bench never types in

def test_reference_counts(rtl):
    found = cases(rtl[0])
    for name in ("clean", "idle_low", "idle_high", "long", "late"):
        assert found[name][0]["expected"] == 0, name

    # the check count is the checks made, up to 255
    for name, reads in found.items():
        for read in reads:
            if name != "scan" or read is not reads[1]:
                assert read["expected_checks"] == min(read["checked"], 255), name
    assert found["clean"][0]["expected_checks"] == 127
    for name in ("stuck_low", "stuck_high"):
        assert found[name][0]["checked"] == 127
        assert found[name][0]["expected"] == 127, name
    for name in ("stuck_low_long", "stuck_high_long"):
        assert found[name][0]["expected"] == 255, name
    assert found["long"][0]["checked"] >= 8 * 127

    # a lone wrong bit fails its own check and the two that use it as a tap
    planted = found["planted"][0]
    assert planted["planted"] == 3
    assert planted["expected"] == 3 * planted["planted"]

    # the count restarts after either input alone drops
    assert [read["expected"] for read in found["reset_mid_run"]] == [127, 127]

    # past 255 the count reads 255, also after the counter's own second wrap
    saturated = found["saturated"]
    assert [read["expected"] for read in saturated] == [255, 255, 255]
    assert [read["expected_checks"] for read in saturated] == [255, 255, 255]
    assert saturated[0]["checked"] == 255
    assert saturated[2]["checked"] > 2 * 256

    # the pattern shifted in comes back out, and the count goes on from its own
    # value, with the flip planted during the shift counted
    scans = found["scan"]
    assert (scans[1]["expected"], scans[1]["expected_checks"]) == (0xA5, 0xC3)
    assert scans[0]["expected"] == 3 * 2
    assert scans[2]["planted"] == 3
    assert scans[2]["expected"] == 3 * scans[2]["planted"]


@pytest.mark.parametrize("delay_ps", [100, 1500, 2500, 3900])
def test_planted_errors_at_any_decision_delay(tmp_path, delay_ps):
    report, figures = run(tmp_path, logic_bench.DESIGN, "+case=planted", f"+delay_ps={delay_ps}", "+flips=20,45,90")
    planted = cases(report)["planted"][0]
    assert figures["failures"] == 0
    assert planted["planted"] == 3
    assert planted["read"] == planted["expected"] == 9
    assert planted["read_checks"] == planted["expected_checks"] == 127


# designs with known errors, patched in a scratch copy

CLOCK_GATE = """  sky130_fd_sc_hd__dlclkp_4 clock_gate (
      .CLK (clk),
      .GATE(test_en),
      .GCLK(gated_clk)
  );"""
CHAIN_LOAD = "{errors | {8{saturated}}, checks | {8{checks_saturated}}}"
CHECK = "warm && ((captured != predicted) || all_zero)"
SCAN_CHAIN_RESET = """  always_ff @(negedge gated_clk or negedge fall_reset_n) begin
    if (!fall_reset_n) scan_chain <= 16'd0;
    else if (scan_en)"""

ERRORS = {
    "all_zero_not_counted": ([("((captured != predicted) || all_zero)", "(captured != predicted)")], "failures"),
    "scan_least_bit_first": ([
        ("scan_chain <= {scan_chain[14:0], scan_in};", "scan_chain <= {scan_in, scan_chain[15:1]};"),
        ("assign scan_out = scan_chain[15];", "assign scan_out = scan_chain[0];"),
    ], "failures"),
    "scan_in_lost": ([("scan_chain <= {scan_chain[14:0], scan_in};", "scan_chain <= {scan_chain[14:0], 1'b0};")],
                     "failures"),
    "counts_swapped": ([(CHAIN_LOAD, "{checks | {8{checks_saturated}}, errors | {8{saturated}}}")], "failures"),
    "counter_wraps": ([("{errors | {8{saturated}}, ", "{errors, ")], "failures"),
    "carry_one_count_late": ([("(errors[3:0] == 4'd14)", "(errors[3:0] == 4'd15)")], "failures"),
    "checks_wrap": ([("checks | {8{checks_saturated}}}", "checks}")], "failures"),
    "checks_carry_one_count_late": ([("(checks[3:0] == 4'd14)", "(checks[3:0] == 4'd15)")], "failures"),
    "checks_from_release": ([("    end else if (checking) begin\n", "    end else begin\n")], "failures"),
    "checks_without_reset": ([("      checks           <= 8'd0;\n", "")], "unknown_outputs"),
    "mismatch_not_registered": ([
        ("  logic       mismatch;\n", f"  logic       mismatch;\n\n  assign mismatch = {CHECK};\n"),
        ("      mismatch  <= 1'b0;\n", ""),
        (f"      mismatch  <= {CHECK};\n", ""),
    ], "failures"),
    "check_held_during_scan": ([
        ("      captured  <= sampled;\n", "      if (!scan_en) captured <= sampled;\n"),
        ("      history   <= {history[5:0], captured};\n",
         "      if (!scan_en) history <= {history[5:0], captured};\n"),
    ], "failures"),
    "scan_loads_counter": ([
        ("    end else if (mismatch) begin\n",
         "    end else if (scan_en) begin\n      errors <= {errors[6:0], scan_in};\n"
         "    end else if (mismatch) begin\n"),
    ], "failures"),
    "one_stage_rise_synchroniser": ([("rise_reset_n = rise_sync[1];", "rise_reset_n = rise_sync[0];")], "failures"),
    "one_stage_fall_synchroniser": ([("fall_reset_n = fall_sync[1];", "fall_reset_n = fall_sync[0];")], "failures"),
    "inj_n_not_inverted": ([("inj_n       <= ~generator_bit;", "inj_n       <= generator_bit;")], "failures"),
    "clock_gate_without_latch": ([(CLOCK_GATE, "  assign gated_clk = clk & test_en;")], "failures"),
    "short_warm_up": ([("localparam int WarmUpBits = 16;", "localparam int WarmUpBits = 8;")], "failures"),
    "counter_without_reset": ([("      errors    <= 8'd0;\n", "")], "unknown_outputs"),
    "saturated_without_reset": ([("      saturated <= 1'b0;\n", "")], "unknown_outputs"),
    "scan_chain_without_reset": ([(SCAN_CHAIN_RESET, "  always_ff @(negedge gated_clk) begin\n    if (scan_en)")],
                                 "unknown_outputs"),
    "generator_without_reset": ([("      generator_n <= 7'd0;\n", "")], "unknown_outputs"),
    "injector_without_reset": ([("      inj_p       <= 1'b0;\n", "")], "unknown_outputs"),
}


@pytest.mark.parametrize("name", ERRORS)
def test_bench_catches_a_known_error(tmp_path, name):
    replacements, figure = ERRORS[name]
    source = logic_bench.DESIGN.read_text()
    for old, new in replacements:
        assert source.count(old) == 1, "the design no longer has the line this error replaces"
        source = source.replace(old, new)
    design = tmp_path / "biax_logic.sv"
    design.write_text(source)
    _, figures = run(tmp_path, design)
    assert figures[figure] > 0
