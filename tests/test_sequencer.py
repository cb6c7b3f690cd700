# -----------------------------------------------------------------------------
# test_sequencer.py: sequencer bench, reset test and their runner
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from tsuru import sequencer
from tsuru.waves import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / sequencer.RTL
MODEL = ROOT / sequencer.MODEL
BENCH = ROOT / sequencer.BENCH
RESET = ROOT / sequencer.RESET


def edited(source, folder, old, new):
    """A copy of `source` in `folder` with one exact text replaced."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {source}"
    copy = folder / source.name
    copy.write_text(text.replace(old, new))
    return copy


def run_bench(folder, rtl=RTL, bench=BENCH):
    failures = sequencer.simulate(folder, "bench", "sequencer_tb", [rtl, MODEL, bench], "failures")
    log = (folder / "bench.log").read_text()
    phase = re.search(r"^\* phase checks (\d+), failed (\d+)$", log, re.MULTILINE)
    cds = re.search(r"^\* cds checks (\d+), failed (\d+)$", log, re.MULTILINE)
    return failures, [int(x) for x in phase.groups()], [int(x) for x in cds.groups()]


def run_reset(folder, rtl=RTL):
    return sequencer.simulate(folder, "reset", "sequencer_reset_tb", [rtl, RESET], "reset_unknown")


# -----------------------------------------------------------------------------
# Result lines
# -----------------------------------------------------------------------------

def test_read_count():
    assert sequencer.read_count("* phase checks 10, failed 0\nfailures = 3\n", "failures") == 3
    assert sequencer.read_count("reset_unknown = 0", "reset_unknown") == 0
    for text in ("", "failures = \n", "failures = x\n", "failures = -1\n", "failures = 1.5\n",
                 "failures = 0\nfailures = 0\n", "failure = 0\n", "* failures = 0\n"):
        with pytest.raises(MeasureError):
            sequencer.read_count(text, "failures")


def test_exit_status_must_agree_with_count():
    assert sequencer.judge_run("failures = 0\n", 0, "failures") == 0
    assert sequencer.judge_run("failures = 4\n", 1, "failures") == 4
    for text, status in (("failures = 0\n", 1), ("failures = 4\n", 0), ("failures = 0\n", 139),
                         ("FATAL: out of memory\n", 1)):
        with pytest.raises(MeasureError):
            sequencer.judge_run(text, status, "failures")


# -----------------------------------------------------------------------------
# Benches on the tree and on broken copies
# -----------------------------------------------------------------------------

def test_tree_passes(tmp_path, capsys):
    files = ["--rtl", str(RTL), "--model", str(MODEL), "--bench", str(BENCH), "--reset", str(RESET)]
    assert sequencer.main([str(tmp_path)] + files) == 0
    out = capsys.readouterr().out
    assert re.search(r"^failures = 0$", out, re.MULTILINE)
    assert re.search(r"^reset_unknown = 0$", out, re.MULTILINE)
    log = (tmp_path / "bench.log").read_text()
    assert "* cds checks 32, failed 0" in log


def test_unset_register_is_unknown(tmp_path):
    rtl = edited(RTL, tmp_path, "            hold <= 1'b0;\n", "")
    assert run_reset(tmp_path, rtl) > 0


def test_phase_moved_by_a_tick(tmp_path):
    rtl = edited(RTL, tmp_path, "SHR_OPEN    = 42", "SHR_OPEN    = 43")
    failures, phase, _ = run_bench(tmp_path, rtl)
    assert phase[1] > 0
    assert failures >= phase[1]


def test_synchronous_reset_is_caught(tmp_path):
    rtl = edited(RTL, tmp_path, "always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n) begin\n            sel",
                 "always_ff @(posedge clk) begin\n        if (!rst_n) begin\n            sel")
    _, phase, _ = run_bench(tmp_path, rtl)
    assert phase[1] > 0


def test_swapped_row_fails_every_sample(tmp_path):
    bench = edited(BENCH, tmp_path, "sel && (row == 4'(k));\n            rst_line[k] = rst && (row == 4'(k));",
                   "sel && ((row ^ 4'd1) == 4'(k));\n            rst_line[k] = rst && ((row ^ 4'd1) == 4'(k));")
    _, phase, cds = run_bench(tmp_path, bench=bench)
    assert phase[1] == 0
    assert cds == [32, 32]


def test_wrong_sign_fails_every_sample(tmp_path):
    bench = edited(BENCH, tmp_path, "assign cds = outr - outs;", "assign cds = outs - outr;")
    _, phase, cds = run_bench(tmp_path, bench=bench)
    assert phase[1] == 0
    assert cds == [32, 32]


# -----------------------------------------------------------------------------
# Runner failures
# -----------------------------------------------------------------------------

def test_compile_error_fails(tmp_path, capsys):
    rtl = edited(RTL, tmp_path, "endmodule", "")
    assert sequencer.main([str(tmp_path), "--rtl", str(rtl)]) == 1
    out = capsys.readouterr().out
    assert "failures =" not in out
    assert "reset_unknown =" not in out


def test_missing_file_fails(tmp_path, capsys):
    assert sequencer.main([str(tmp_path), "--model", str(tmp_path / "column_model.sv")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_garbled_result_fails(tmp_path, capsys):
    reset = edited(RESET, tmp_path, '"reset_unknown = %0d"', '"reset_unknown = %0d bits"')
    assert sequencer.main([str(tmp_path), "--reset", str(reset)]) == 1
    assert "reset_unknown =" not in capsys.readouterr().out


def test_crash_fails(tmp_path):
    reset = edited(RESET, tmp_path, "        repeat (CYCLES) @(posedge clk);\n",
                   "        repeat (CYCLES) @(posedge clk);\n        $fatal(1, \"stopped\");\n")
    with pytest.raises(MeasureError):
        sequencer.simulate(tmp_path, "reset", "sequencer_reset_tb", [RTL, reset], "reset_unknown")
