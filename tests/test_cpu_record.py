import os

import pytest

from tsuru import cpu_probe, cpu_record
from tsuru.cpu import LINE, print_own_cpu
from tsuru.waves import MeasureError


def write_log(root, bench, run, text, name="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def cpu(user, system, wall=100.0):
    return f"CPU: {user:.2f} s user, {system:.2f} s system, {wall:.2f} s wall\n"


def test_user_and_system_add_up_per_bench(tmp_path):
    config = tmp_path / "tsuru"
    write_log(config, "gain", "tt_sample_1", "x\n" + cpu(12.5, 0.5, 30.0))
    write_log(config, "gain", "tt_sample_2", cpu(7.0, 1.0, 9.0))
    write_log(config, "noise", "tt", cpu(1.0, 0.25, 2.0))
    table, missing = cpu_record.record([config])
    assert missing == []
    gain = table["gain and offset"]["tsuru:gain"]
    assert sum(t[0] for t in gain) == pytest.approx(21.0)
    assert sum(t[1] for t in gain) == pytest.approx(39.0)
    assert table["noise, loops, supply"]["tsuru:noise"] == [(pytest.approx(1.25), pytest.approx(2.0))]


def test_command_line_stands_for_its_children(tmp_path):
    # the command's own line holds its ngspice runs, which are not added again
    config = tmp_path / "tsuru"
    run = write_log(config, "psrr", "tt", cpu(30.0, 2.0), name="command.log")
    (run / "both").mkdir()
    (run / "both" / "run.log").write_text(cpu(25.0, 1.0))
    table, _ = cpu_record.record([config])
    assert table["rejection"]["tsuru:psrr"][0][0] == pytest.approx(32.0)


def test_core_and_faults_count_against_the_last_group(tmp_path):
    core = tmp_path / "core"
    write_log(core, "loop_core", "tt", cpu(2.0, 0.0))
    column = tmp_path / "tsuru"
    fault = column / "faults" / "buffer_cc_digit" / "run"
    write_log(fault, "loop_buf", "tt", cpu(3.0, 0.0))
    table, _ = cpu_record.record([core, column])
    group = table["faults, core, logic"]
    assert group["core:loop_core"][0][0] == pytest.approx(2.0)
    assert group["tsuru:loop_buf (fault)"][0][0] == pytest.approx(3.0)


def test_over_budget_is_printed_not_failed(tmp_path, capsys):
    config = tmp_path / "tsuru"
    write_log(config, "vboot", "tt", cpu(250.0, 0.0))
    write_log(config, "vboot", "ff_cold", cpu(60.0, 0.0))
    assert cpu_record.main([str(config)]) == 0
    out = capsys.readouterr().out
    assert "noise, loops, supply: 310 CPU s of 300 s budget, over" in out


def test_run_without_cpu_line_fails(tmp_path, capsys):
    config = tmp_path / "tsuru"
    write_log(config, "vboot", "tt", "Total analysis time (seconds) = 4\n")
    write_log(config, "gain", "tt", cpu(5.0, 0.0))
    assert cpu_record.main([str(config)]) == 1
    assert "no CPU line" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["CPU: 4 s user\n", "CPU: 4.00 s user, 1.00 s system\n",
                                  "CPU: 4.00 s user, x s system, 9.00 s wall\n"])
def test_garbled_cpu_line_fails(tmp_path, line):
    config = tmp_path / "tsuru"
    write_log(config, "vboot", "tt", line)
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
    assert cpu_probe.ngspice_times(os.getpid()) is None


def test_own_wall_time_is_since_this_process_started(capsys):
    print_own_cpu()
    user, system, wall = (float(x) for x in LINE.findall(capsys.readouterr().out)[0])
    assert 0 < wall < 3600
    assert user + system < wall * os.cpu_count()
