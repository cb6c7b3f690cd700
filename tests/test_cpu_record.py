import os

import pytest

from tsuru import cpu_probe, cpu_record
from tsuru.waves import MeasureError


def write_log(root, bench, run, text, name="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def cpu(user, system):
    return f"CPU: {user:.2f} s user, {system:.2f} s system\n"


def test_user_and_system_add_up_per_bench(tmp_path):
    config = tmp_path / "tsuru"
    write_log(config, "gain", "tt_sample_1", "x\n" + cpu(12.5, 0.5))
    write_log(config, "gain", "tt_sample_2", cpu(7.0, 1.0))
    write_log(config, "noise", "tt", cpu(1.0, 0.25))
    table, missing = cpu_record.record([config])
    assert missing == []
    assert sum(table["gain and offset"]["tsuru:gain"]) == pytest.approx(21.0)
    assert table["noise, loops, supply"]["tsuru:noise"] == [pytest.approx(1.25)]


def test_command_line_stands_for_its_children(tmp_path):
    # the command's own line holds its ngspice runs, which are not added again
    config = tmp_path / "tsuru"
    run = write_log(config, "psrr", "tt", cpu(30.0, 2.0), name="command.log")
    (run / "both").mkdir()
    (run / "both" / "run.log").write_text(cpu(25.0, 1.0))
    table, _ = cpu_record.record([config])
    assert table["rejection"]["tsuru:psrr"] == [pytest.approx(32.0)]


def test_core_and_faults_count_against_the_last_group(tmp_path):
    core = tmp_path / "core"
    write_log(core, "loop_core", "tt", cpu(2.0, 0.0))
    column = tmp_path / "tsuru"
    fault = column / "faults" / "buffer_cc_digit" / "run"
    write_log(fault, "loop_buf", "tt", cpu(3.0, 0.0))
    table, _ = cpu_record.record([core, column])
    group = table["faults, core, logic"]
    assert group["core:loop_core"] == [pytest.approx(2.0)]
    assert group["tsuru:loop_buf (fault)"] == [pytest.approx(3.0)]


def test_over_budget_is_printed_not_failed(tmp_path, capsys):
    config = tmp_path / "tsuru"
    write_log(config, "vboot", "tt", cpu(150.0, 0.0))
    write_log(config, "vboot", "ff_cold", cpu(60.0, 0.0))
    assert cpu_record.main([str(config)]) == 0
    out = capsys.readouterr().out
    assert "noise, loops, supply: 210 s of 200 s budget, over" in out


def test_run_without_cpu_line_fails(tmp_path, capsys):
    config = tmp_path / "tsuru"
    write_log(config, "vboot", "tt", "Total analysis time (seconds) = 4\n")
    write_log(config, "gain", "tt", cpu(5.0, 0.0))
    assert cpu_record.main([str(config)]) == 1
    assert "no CPU line" in capsys.readouterr().err


def test_garbled_cpu_line_fails(tmp_path):
    config = tmp_path / "tsuru"
    write_log(config, "vboot", "tt", "CPU: 4 s user\n")
    _, missing = cpu_record.record([config])
    assert len(missing) == 1


def test_unknown_bench_fails(tmp_path):
    config = tmp_path / "tsuru"
    write_log(config, "overexposure", "tt", cpu(1.0, 0.0))
    with pytest.raises(MeasureError):
        cpu_record.record([config])


def test_no_runs_fails(tmp_path):
    assert cpu_record.main([str(tmp_path / "tsuru")]) == 1


def test_probe_finds_no_ngspice_above_pytest():
    assert cpu_probe.ngspice_cpu(os.getpid()) is None
