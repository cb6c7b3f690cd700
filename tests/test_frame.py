import numpy as np
import pytest

from tests.helpers import frame_phases, write_table
from tsuru import frame
from tsuru.waves import MeasureError

START = 1e-6
ROWS = 4


def rows_run(gain=0.99, droop=0.05, offset=2e-3, rows=ROWS):
    """Pixels that drop at a known rate, read by an ideal CDS of known gain."""
    time = np.arange(0, START + rows * 2.5e-6 + 0.5e-6, 2e-9)
    shs, shr = frame_phases(time, START, rows)
    senses, outr, outs = [], np.zeros_like(time), np.zeros_like(time)
    swings = []
    for k in range(rows):
        t_signal = START + k * 2.5e-6 + 1.0e-6
        t_reset = t_signal + 1.1e-6
        level = 1.35 - 0.25 * (k + 1)
        sense = np.where(time < t_signal + 0.1e-6, level, 1.35 - droop * 1e6 * (time - t_signal - 0.1e-6))
        senses.append(sense)
        swing = np.interp(t_reset, time, sense) - level
        swings.append(swing)
        window = (time >= t_reset) & (time < t_reset + 0.4e-6)
        outr[window] = 1.0 + gain * swing + offset
        outs[window] = 1.0
    return time, shs, shr, outr, outs, senses, swings


def test_swing_and_error_of_known_rows():
    time, shs, shr, outr, outs, senses, swings = rows_run()
    results = frame.row_results(time, shs, shr, outr, outs, senses, START)
    assert [r["swing"] for r in results] == pytest.approx(swings, abs=1e-4)
    # droop before the reset sample is part of the swing
    assert results[0]["swing"] == pytest.approx(1.35 - 0.05 - 1.10, abs=1e-3)
    for r, swing in zip(results, swings):
        assert r["error"] == pytest.approx(-0.01 * swing + 2e-3, abs=1e-4)
    worst = max(abs(-0.01 * s + 2e-3) for s in swings)
    assert frame.frame_error_pct(results) == pytest.approx(100 * worst / 1.2, rel=0.02)


def test_swapped_outputs_change_sign():
    time, shs, shr, outr, outs, senses, swings = rows_run(gain=1.0, offset=0.0)
    results = frame.row_results(time, shs, shr, outs, outr, senses, START)
    assert results[0]["cds"] == pytest.approx(-swings[0], abs=1e-4)
    assert frame.frame_error_pct(results) > 100 * 1.9 * min(swings) / 1.2


def test_worst_row_in_either_order():
    time, shs, shr, outr, outs, senses, _ = rows_run(gain=1.0, offset=0.0)
    results = frame.row_results(time, shs, shr, outr, outs, senses, START)
    results[1]["error"], results[2]["error"] = 0.006, -0.012
    assert frame.frame_error_pct(results) == pytest.approx(1.0)
    results[1]["error"], results[2]["error"] = -0.012, 0.006
    assert frame.frame_error_pct(results) == pytest.approx(1.0)


def test_missing_row_fails():
    time, shs, shr, outr, outs, senses, _ = rows_run(rows=3)
    with pytest.raises(MeasureError):
        frame.row_results(time, shs, shr, outr, outs, senses + [senses[0]], START)


def test_reset_sample_too_late_fails():
    time, shs, shr, outr, outs, senses, _ = rows_run()
    late = np.interp(time - 0.3e-6, time, shr)
    with pytest.raises(MeasureError):
        frame.row_results(time, shs, late, outr, outs, senses, START)


def test_dark_bright_step_sign():
    results = [{"swing": 0.1}, {"swing": 1.1}, {"swing": 0.05}, {"swing": 1.0}]
    assert frame.dark_bright_step(results, [1.35, 1.34, 1.35, 1.34]) == pytest.approx(-0.01)
    assert frame.dark_bright_step(results, [1.34, 1.35, 1.34, 1.35]) == pytest.approx(0.01)
    lifted = [{"swing": r["swing"] + 0.35} for r in results]
    assert frame.dark_bright_step(lifted, [1.34, 1.35, 1.34, 1.35]) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        frame.dark_bright_step([{"swing": 0.5}, {"swing": 0.6}], [1.35, 1.34])


def test_mean_power_of_known_supplies():
    time = np.linspace(0, 10e-6, 1001)
    supplies = [(np.full_like(time, 3.3), np.full_like(time, -30e-6)),
                (np.full_like(time, 1.2), np.where(time < 5e-6, -10e-6, 0.0))]
    assert frame.mean_power(time, supplies, 0, 10e-6) == pytest.approx(99e-6 + 6e-6, rel=1e-3)
    assert frame.mean_power(time, supplies, 6e-6, 10e-6) == pytest.approx(99e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        frame.mean_power(time, supplies, 5e-6, 20e-6)


def test_well_gap_either_sign():
    time = np.linspace(0, 10e-6, 1001)
    avdd = np.full_like(time, 3.0)
    low = 3.0 - np.where((time > 4e-6) & (time < 6e-6), 0.024, 0.001)
    assert frame.well_gap(time, avdd, low, 1e-6, 9e-6) == pytest.approx(0.024)
    high = 3.0 + np.where((time > 4e-6) & (time < 6e-6), 0.012, 0.001)
    assert frame.well_gap(time, avdd, high, 1e-6, 9e-6) == pytest.approx(0.012)
    assert frame.well_gap(time, avdd, low, 7e-6, 9e-6) == pytest.approx(0.001)
    with pytest.raises(MeasureError):
        frame.well_gap(time, avdd, low, 5e-6, 12e-6)


def test_settle_time_of_known_step():
    time = np.linspace(0, 10e-6, 10001)
    target = np.full_like(time, 1.4)
    col = 1.4 * (1 - np.exp(-time / 1e-6))
    t = frame.settle_time(time, col, target, 0.01, 9e-6)
    assert t == pytest.approx(1e-6 * np.log(140), rel=2e-3)
    with pytest.raises(MeasureError):
        frame.settle_time(time, col, target, 0.01, 2e-6)


def test_main_reads_files_and_fails_on_garbage(tmp_path, capsys):
    rows = 16
    time, shs, shr, outr, outs, senses, _ = rows_run(gain=1.0, offset=1e-3, rows=rows)
    col = np.minimum(1.4, time * 1e6)
    vrst = np.full_like(time, 1.4)
    senses = [s.copy() for s in senses]
    write_table(tmp_path / "frame.txt", time, shs, shr, outr, outs, col, vrst, *senses)
    write_table(tmp_path / "power.txt", time, np.full_like(time, 3.3), np.full_like(time, -100e-6),
                np.full_like(time, 1.2), np.zeros_like(time))
    vwell = 3.3 - 0.004 * np.exp(-time / 5e-6)
    write_table(tmp_path / "well.txt", time, np.full_like(time, 3.3), vwell)
    status = frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6"])
    out = capsys.readouterr().out
    assert status == 0, out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["power_uw"]) == pytest.approx(330, rel=1e-3)
    assert float(printed["frame_err_pct"]) == pytest.approx(100 * 1e-3 / 1.2, rel=0.1)
    assert float(printed["powerup_us"]) == pytest.approx(1.39, abs=0.01)
    assert float(printed["well_gap_mv"]) == pytest.approx(4 * np.exp(-START / 5e-6), rel=1e-3)

    (tmp_path / "well.txt").unlink()
    assert frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6"]) == 1
    write_table(tmp_path / "well.txt", time, np.full_like(time, 3.3), vwell)

    (tmp_path / "power.txt").write_text("1 2 3\n4 five 6\n")
    assert frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6"]) == 1
    (tmp_path / "power.txt").unlink()
    assert frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6"]) == 1


def test_overexposed_row_left_out_of_the_error():
    time, shs, shr, outr, outs, senses, _ = rows_run(gain=1.0, offset=0.0)
    results = frame.row_results(time, shs, shr, outr, outs, senses, START)
    results[1]["error"] = 0.3
    judged = frame.judged_rows(results, overexposed=[1])
    assert [r["row"] for r in judged] == [0, 2, 3]
    assert frame.frame_error_pct(judged) < 0.1
    judged = frame.judged_rows(results, overexposed=[2])
    assert frame.frame_error_pct(judged) == pytest.approx(25.0)


def test_frame_short_of_full_scale_fails():
    time, shs, shr, outr, outs, senses, swings = rows_run()
    results = frame.row_results(time, shs, shr, outr, outs, senses, START)
    largest = max(swings)
    assert frame.judged_rows(results, min_span=largest - 0.01)
    with pytest.raises(MeasureError):
        frame.judged_rows(results, min_span=largest + 0.01)
    # leaving out the largest row must not hide a short frame
    top = swings.index(largest)
    with pytest.raises(MeasureError):
        frame.judged_rows(results, overexposed=[top], min_span=largest - 0.01)


def test_overexposed_row_out_of_range_fails():
    time, shs, shr, outr, outs, senses, _ = rows_run()
    results = frame.row_results(time, shs, shr, outr, outs, senses, START)
    with pytest.raises(MeasureError):
        frame.judged_rows(results, overexposed=[ROWS])


# -----------------------------------------------------------------------------
# Overexposure
# -----------------------------------------------------------------------------

def errors(*values):
    return [{"row": k, "error": v} for k, v in enumerate(values)]


def test_neighbour_error_worst_in_either_order():
    results = errors(0.001, 0.5, -0.006, 0.002, 0.4, 0.012, 0.0)
    assert frame.neighbour_error_pct(results, [1, 4]) == pytest.approx(1.0)
    results = errors(0.001, 0.5, 0.012, 0.002, 0.4, -0.006, 0.0)
    assert frame.neighbour_error_pct(results, [1, 4]) == pytest.approx(1.0)
    # an overexposed row is never its neighbour's judge
    assert frame.neighbour_error_pct(errors(0.0, 0.5, 0.4, 0.003), [1, 2]) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        frame.neighbour_error_pct(errors(0.5, 0.4), [0, 1])


def test_next_frame_error_needs_every_overexposed_row():
    next_results = errors(0.0, -0.024, 0.0, 0.0, 0.006)
    assert frame.next_frame_error_pct(next_results, [1, 4]) == pytest.approx(2.0)
    assert frame.next_frame_error_pct(next_results, [4, 1]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        frame.next_frame_error_pct(next_results[:3], [1, 4])
    with pytest.raises(MeasureError):
        frame.next_frame_error_pct(next_results, [])


def test_lowest_level_after_start():
    time = np.linspace(0, 10e-6, 1001)
    first = np.where(time < 2e-6, -0.5, 0.3)
    second = 0.2 - 0.01 * time * 1e6
    assert frame.lowest_level(time, [first, second], 3e-6) == pytest.approx(0.1)
    assert frame.lowest_level(time, [first, second], 0.0) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        frame.lowest_level(time, [first], 12e-6)


def test_main_reads_overexposed_and_next_frame(tmp_path, capsys):
    rows = 16
    time, shs, shr, outr, outs, senses, _ = rows_run(gain=0.99, offset=0.0, rows=rows + 2)
    next_start = START + rows * 2.5e-6
    pixels = senses[:rows]
    for k in range(2):
        pixels[k] = np.where(time < next_start, senses[k], senses[rows + k])
    col = np.minimum(1.4, time * 1e6)
    vrst = np.full_like(time, 1.4)
    write_table(tmp_path / "frame.txt", time, shs, shr, outr, outs, col, vrst, *pixels)
    write_table(tmp_path / "power.txt", time, np.full_like(time, 3.3), np.full_like(time, -100e-6),
                np.full_like(time, 1.2), np.zeros_like(time))
    write_table(tmp_path / "well.txt", time, np.full_like(time, 3.3), np.full_like(time, 3.29))
    status = frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6",
                         "--overexposed", "1", "--next-rows", "2"])
    out = capsys.readouterr().out
    assert status == 0, out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    swing = [1.35 - 0.05 - (1.35 - 0.25 * (k + 1)) for k in range(rows + 2)]
    assert float(printed["neighbour_err_pct"]) == pytest.approx(
        100 * 0.01 * max(swing[0], swing[2]) / 1.2, rel=0.02)
    assert float(printed["next_frame_err_pct"]) == pytest.approx(100 * 0.01 * swing[rows + 1] / 1.2, rel=0.02)
    assert float(printed["overexposed_cds_mv"]) == pytest.approx(1e3 * 0.99 * swing[1], rel=1e-3)
    assert float(printed["sense_floor_mv"]) < 1e3 * (1.35 - 0.25 * rows)

    # a next frame that the run does not reach fails
    assert frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6",
                       "--overexposed", "1", "--next-rows", "3"]) == 1

    # dark rows after an overexposed one need their reference row, and must be dark
    assert frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6",
                       "--overexposed", "1", "--dark-after", "2"]) == 1
    assert frame.main([str(tmp_path), "--start", str(START), "--init", "3e-6",
                       "--overexposed", "1", "--dark-after", "2", "--dark-reference", "4"]) == 1


def test_reset_level_extrapolated_to_the_release():
    time = np.linspace(0, 4e-6, 40001)
    reset_at = 3e-6
    release = reset_at - 0.43e-6
    slope = -0.1e6
    sense = np.where(time < release, 1.395, 1.395 + slope * (time - release))
    results = [{"reset_at": reset_at}]
    assert frame.reset_levels(time, [sense], results)[0] == pytest.approx(1.395, abs=1e-6)
    # a release taken 20 ns early reads the droop of those 20 ns as level
    early = frame.reset_levels(time, [sense], results, release_before=0.45e-6)[0]
    assert early == pytest.approx(1.395 - slope * 20e-9, abs=1e-6)


def swung(*pairs):
    return [{"row": k, "swing": s, "error": e} for k, (s, e) in enumerate(pairs)]


def test_dark_after_overexposed_against_its_reference():
    # rows 2 and 5 follow overexposed rows 1 and 4; row 7 follows bright row 6
    rows = swung((0.9, 0.0), (1.2, 0.08), (0.02, 0.0062), (1.23, 0.004), (1.3, -0.02),
                 (0.03, 0.0011), (1.25, 0.0016), (0.05, 0.0002))
    assert frame.dark_after_error_pct(rows, [2, 5], 7, [1, 4]) == pytest.approx(0.5)
    assert frame.dark_after_error_pct(rows, [5, 2], 7, [4, 1]) == pytest.approx(0.5)
    rows[2]["error"], rows[5]["error"] = 0.0011, 0.0062
    assert frame.dark_after_error_pct(rows, [2, 5], 7, [1, 4]) == pytest.approx(0.5)
    # a low read counts as much as a high one
    rows[5]["error"] = -0.0058
    assert frame.dark_after_error_pct(rows, [2, 5], 7, [1, 4]) == pytest.approx(0.5)


def test_dark_after_overexposed_fails_on_wrong_rows():
    rows = swung((0.9, 0.0), (1.2, 0.08), (0.02, 0.0062), (1.23, 0.004), (0.6, 0.0),
                 (0.03, 0.0011), (1.25, 0.0016), (0.05, 0.0002))
    with pytest.raises(MeasureError):
        frame.dark_after_error_pct(rows, [3], 7, [2])        # row 3 is lit
    with pytest.raises(MeasureError):
        frame.dark_after_error_pct(rows, [5], 7, [1])        # row 4 is not overexposed
    with pytest.raises(MeasureError):
        frame.dark_after_error_pct(rows, [2], 5, [1])        # row 4 is not bright
    with pytest.raises(MeasureError):
        frame.dark_after_error_pct(rows, [2], 2, [1])        # reference after an overexposed row
    with pytest.raises(MeasureError):
        frame.dark_after_error_pct(rows, [2], 8, [1])
    with pytest.raises(MeasureError):
        frame.dark_after_error_pct(rows, [], 7, [1])
