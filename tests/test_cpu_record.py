import pytest

from tsuru import cpu_record


def write_log(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_times_add_up_per_bench(tmp_path, capsys):
    write_log(tmp_path, "gain", "tt_sample_1", "x\nTotal analysis time (seconds) = 12.5\n")
    write_log(tmp_path, "gain", "tt_sample_2", "Total analysis time (seconds) = 7.5\n")
    write_log(tmp_path, "noise", "tt", "Total analysis time (seconds) = 1\n"
              "Total analysis time (seconds) = 2\n")
    times = cpu_record.bench_times(tmp_path)
    assert sum(times["gain"]) == pytest.approx(20.0)
    assert times["noise"] == [pytest.approx(3.0)]
    write_log(tmp_path, "psrr", "tt/clean_a", "Total analysis time (seconds) = 4\n")
    write_log(tmp_path, "psrr", "tt/row_a_0", "Total analysis time (seconds) = 6\n")
    assert cpu_record.bench_times(tmp_path)["psrr"] == [pytest.approx(10.0)]
    assert cpu_record.main([str(tmp_path)]) == 0
    assert "gain" in capsys.readouterr().out


def test_run_without_time_is_counted_apart(tmp_path, capsys):
    write_log(tmp_path, "vboot", "tt", "no time here\n")
    assert cpu_record.bench_times(tmp_path)["vboot"] == [None]
    cpu_record.main([str(tmp_path)])
    assert "print no time" in capsys.readouterr().out


def test_no_logs_fails(tmp_path):
    assert cpu_record.main([str(tmp_path)]) == 1
