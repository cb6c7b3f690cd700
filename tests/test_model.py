import math
from pathlib import Path

import numpy as np
import pytest

from tests.helpers import write_table
from tsuru import model
from tsuru.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = {
    "foot": (-2e-4, 0.9995, 1e-4),
    "foot_tau": 40e-9, "rise": 5e6, "fall": 7e6,
    "aperture": 3e-9, "switch_tau": 6e-9,
    "pedestal": (-2e-3, 1e-3, 0.0), "feedthrough": 2e-3, "droop": (1e-4, -2e-4),
    "buffer": (1e-4, 0.999, 0.0), "buffer_tau": 30e-9, "buffer_slew": 2.5e6,
    "reset_drop": 8e-3, "floor": 0.05, "memory": 2e-3, "knee": 0.8,
    "bloom": (2e-8, 0.04), "eclipse_floor": 1.31, "eclipse_hold": 80e-9,
}
LIGHTS = (53.4e-9, 13.35e-9, 5.34e-9)
LEVELS = [1.35, 1.35, 1.15, 0.95, 0.75, 0.55, 0.35, 0.15, 1.35,
          0.75, 1.35, 0.30, 1.35, 0.45, 1.35, 0.10, 1.35, -0.30]
RESET_LEVEL = 1.38
RELEASE = 49.1e-6


def toward(value, target, tau, rise, fall, dt):
    step = (target - value) * (1 - math.exp(-dt / tau))
    return value + min(max(step, -fall * dt), rise * dt)


def block_run(path, blocks=BLOCKS, dt=0.2e-9, levels=LEVELS, drift=0.0):
    """A block run of known blocks, written as tsuru.model reads it: the
    reads of benches/model/blocks.sp, the last one held low through the
    clamp's pulse, then pixel 1's reset release. The lit pixels stand where
    their reset devices carry their light, moving by `drift` over the run."""
    time = np.arange(0, RELEASE + 0.5e-6, dt)
    starts = [3.5e-6 + 2.5e-6 * k for k in range(len(levels))]
    phase = np.zeros_like(time)
    sense = np.full_like(time, RESET_LEVEL)
    for start, level in zip(starts, levels):
        phase[(time >= start) & (time < start + 1e-6)] = 1.2
        sense[(time >= start) & (time < start + 1.1e-6)] = level
    sense[(time >= starts[-1]) & (time < starts[-1] + 1.95e-6)] = levels[-1]
    clk = 3.3 / 1.2 * np.interp(time - blocks["aperture"], time, phase, left=0.0)
    pulse = (time >= starts[-1] + 1.1e-6) & (time < starts[-1] + 1.7e-6)
    drive = np.where(pulse, 3.3, 0.0)
    held = (time >= starts[-1] + 1.1e-6) & (time < starts[-1] + 1.7e-6 + blocks["eclipse_hold"])
    foot = np.maximum(np.polyval(blocks["foot"][::-1], sense), blocks["floor"])
    foot = np.where(held, np.maximum(foot, blocks["eclipse_floor"]), foot)
    col, cs, out = (np.zeros_like(time) for _ in range(3))
    col[0] = cs[0] = foot[0]
    out[0] = np.polyval(blocks["buffer"][::-1], cs[0])
    closed = False
    start = cs[0]
    for n in range(1, len(time)):
        col[n] = toward(col[n - 1], foot[n], blocks["foot_tau"], blocks["rise"], blocks["fall"], dt)
        now = clk[n] > 1.65
        if now and not closed:
            start = cs[n - 1]
        if now:
            cs[n] = cs[n - 1] + (col[n] - cs[n - 1]) * (1 - math.exp(-dt / blocks["switch_tau"]))
        elif closed:
            # a large upward step since closing moves the held sample
            step = cs[n - 1] - start
            cs[n] = (cs[n - 1] + np.polyval(blocks["pedestal"][::-1], cs[n - 1])
                     + blocks["memory"] * max(step - blocks["knee"], 0.0))
        else:
            cs[n] = (cs[n - 1] + blocks["feedthrough"] * (col[n] - col[n - 1])
                     + np.polyval(blocks["droop"][::-1], cs[n - 1]) * 1e6 * dt)
        closed = now
        target = np.polyval(blocks["buffer"][::-1], cs[n])
        out[n] = toward(out[n - 1], target, blocks["buffer_tau"], blocks["buffer_slew"],
                        blocks["buffer_slew"], dt)
    vrst = np.full_like(time, 1.40)
    rst1 = np.where(time < RELEASE, 3.3, 0.0)
    sense1 = np.where(time < RELEASE, 1.40, 1.40 - blocks["reset_drop"])
    current, slope = blocks["bloom"]
    lit = [np.full_like(time, slope * math.log(current / light)) + drift * time / time[-1]
           for light in LIGHTS]
    lights = [np.full_like(time, light) for light in LIGHTS]
    keep = slice(None, None, 5)
    write_table(path, time[keep], *(wave[keep] for wave in
                                    (phase, sense, col, cs, out, clk, sense1, vrst, rst1, drive,
                                     *lit, *lights)))
    return path


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    path = block_run(tmp_path_factory.mktemp("blocks") / "blocks.txt")
    return model.fit_blocks(path)


def test_fit_recovers_static_blocks(fitted):
    parameters, figures = fitted
    assert parameters["FOOT_1"] == pytest.approx(0.9995, abs=2e-5)
    assert figures["foot_gain"] == pytest.approx(0.9995 + 2 * 1e-4 * 0.75, abs=2e-5)
    assert figures["buffer_gain"] == pytest.approx(0.999, abs=2e-5)
    assert figures["pedestal_mv"] == pytest.approx(-2.0 + 0.75, abs=0.02)
    assert figures["pedestal_slope_ppm"] == pytest.approx(1000, abs=30)
    assert parameters["FEEDTHROUGH"] == pytest.approx(2e-3, rel=0.05)
    assert figures["droop_uv_us"] == pytest.approx(1e6 * (1e-4 - 2e-4 * 0.75), rel=0.05)
    assert parameters["RESET_DROP"] == pytest.approx(8e-3, abs=1e-5)
    assert parameters["COL_FLOOR"] == pytest.approx(0.05, abs=1e-4)


def test_fit_recovers_the_memory_of_an_upward_step(fitted):
    parameters, figures = fitted
    assert parameters["HOLD_MEMORY"] == pytest.approx(2e-3, rel=0.05)
    assert parameters["MEMORY_KNEE"] == pytest.approx(0.8, abs=0.02)
    assert figures["fit_residual_uv"] < 20


def test_fit_recovers_both_clamps(fitted):
    parameters, figures = fitted
    assert parameters["BLOOM_CURRENT"] == pytest.approx(2e-8, rel=1e-6)
    assert parameters["BLOOM_SLOPE"] == pytest.approx(0.04, rel=1e-6)
    assert figures["bloom_floor_mv"] == pytest.approx(1e3 * 0.04 * math.log(2e-8 / 53.4e-9), abs=1e-6)
    assert figures["bloom_residual_mv"] < 1e-6
    assert parameters["ECLIPSE_FLOOR"] == pytest.approx(1.31, abs=3e-4)
    assert parameters["ECLIPSE_HOLD_NS"] == pytest.approx(80, abs=1.5)


def test_unsettled_lit_node_fails(tmp_path):
    with pytest.raises(MeasureError, match="still moves"):
        model.fit_blocks(block_run(tmp_path / "blocks.txt", dt=0.5e-9, drift=0.05))


def test_clamp_that_holds_past_the_sense_step_fails(tmp_path):
    blocks = dict(BLOCKS, eclipse_hold=400e-9)
    with pytest.raises(MeasureError, match="leave"):
        model.fit_blocks(block_run(tmp_path / "blocks.txt", blocks, dt=0.5e-9))


def test_bloom_fit_needs_currents_that_differ():
    time = np.linspace(0, 50e-6, 101)
    senses = [np.full_like(time, -0.07)] * 3
    with pytest.raises(MeasureError, match="e-fold"):
        model.bloom_fit(time, senses, [np.full_like(time, 53.4e-9)] * 3)
    with pytest.raises(MeasureError, match="3 wanted"):
        model.bloom_fit(time, senses[:2], [np.full_like(time, 53.4e-9)] * 2)


def test_fit_without_memory_finds_none(tmp_path):
    blocks = dict(BLOCKS, memory=0.0)
    parameters, _ = model.fit_blocks(block_run(tmp_path / "blocks.txt", blocks, dt=0.5e-9))
    assert abs(parameters["HOLD_MEMORY"]) < 5e-5
    assert parameters["PEDESTAL_0"] == pytest.approx(-2e-3, abs=2e-5)


def test_run_without_upward_steps_fails(tmp_path):
    falling = [1.35, 1.35, 1.15, 0.95, 0.75, 0.55, 0.35, 0.15, 0.10, -0.30]
    with pytest.raises(MeasureError, match="upward"):
        model.fit_blocks(block_run(tmp_path / "blocks.txt", dt=0.5e-9, levels=falling))


def test_run_without_clip_read_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.fit_blocks(block_run(tmp_path / "blocks.txt", dt=0.5e-9, levels=LEVELS[:-1]))


def test_fit_recovers_dynamics_with_unequal_edges(fitted):
    parameters, _ = fitted
    assert parameters["FOOT_RISE"] == pytest.approx(5.0, rel=0.03)
    assert parameters["FOOT_FALL"] == pytest.approx(7.0, rel=0.03)
    assert parameters["FOOT_TAU_NS"] == pytest.approx(40, rel=0.1)
    assert parameters["SWITCH_TAU_NS"] == pytest.approx(6, rel=0.15)
    assert parameters["BUFFER_TAU_NS"] == pytest.approx(30, rel=0.15)
    assert parameters["BUFFER_SLEW"] == pytest.approx(2.5, rel=0.05)
    assert parameters["APERTURE_NS"] == pytest.approx(3, abs=0.3)


def test_swapped_edges_follow(tmp_path):
    blocks = dict(BLOCKS, rise=7e6, fall=5e6)
    parameters, _ = model.fit_blocks(block_run(tmp_path / "blocks.txt", blocks, dt=0.5e-9))
    assert parameters["FOOT_RISE"] == pytest.approx(7.0, rel=0.05)
    assert parameters["FOOT_FALL"] == pytest.approx(5.0, rel=0.05)


def test_missing_or_garbled_block_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path / "blocks.txt")
    (tmp_path / "blocks.txt").write_text("0 1 2\n1 2 x\n")
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path / "blocks.txt")


def test_run_without_reads_fails(tmp_path):
    time = np.arange(0, 10e-6, 1e-9)
    flat = np.zeros_like(time)
    write_table(tmp_path / "blocks.txt", time, *([flat] * 16))
    with pytest.raises(MeasureError):
        model.fit_blocks(tmp_path / "blocks.txt")


def test_fit_file_holds_every_parameter(tmp_path, fitted):
    parameters, _ = fitted
    model.write_fit(parameters, tmp_path / "fit.svh", "tt")
    text = (tmp_path / "fit.svh").read_text()
    for name in parameters:
        assert f"localparam real {name} " in text
    with pytest.raises(MeasureError):
        model.write_fit(dict(parameters, FOOT_1=float("nan")), tmp_path / "bad.svh", "tt")


GAIN_ROWS = [0.641, 1.241, 0.0]


def model_table(path, gain=0.998, offset=1e-3, bow=0.0, drop=None, dark_error=0.0):
    lines = ["frame row swing cds"]
    for frame in range(19):
        for row in range(16):
            if (frame, row) == drop:
                continue
            if 1 <= frame <= 16:
                swing = 0.005 + 1.24 * ((frame - 1) * 16 + row) / 255
            elif frame == 18:
                swing = GAIN_ROWS[row] if row < 3 else 0.0
            else:
                swing = 0.07 * row
            cds = gain * swing + offset + bow * (swing - 0.625) ** 2
            if (frame, row) == (18, 2):
                cds += dark_error
            lines.append(f"{frame} {row} {swing:.9f} {cds:.9f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_figures_of_a_known_ramp(tmp_path):
    figures = model.model_figures(model.read_model(model_table(tmp_path / "m.txt")))
    assert figures["gain"] == pytest.approx(0.998, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["inl_ppm_fs"] == pytest.approx(0, abs=1e-3)
    worst = max(abs(-0.002 * 0.07 * row + 1e-3) for row in range(16))
    assert figures["frame_err_pct"] == pytest.approx(100 * worst / 1.2, rel=1e-6)
    assert figures["row_gain"] == pytest.approx(0.998, abs=1e-9)


def test_row_gain_follows_an_error_of_the_dark_row(tmp_path):
    figures = model.model_figures(model.read_model(model_table(tmp_path / "m.txt",
                                                               dark_error=-1e-3)))
    centred = np.array(GAIN_ROWS) - np.mean(GAIN_ROWS)
    expected = 0.998 - 1e-3 * centred[2] / np.sum(centred ** 2)
    assert figures["row_gain"] == pytest.approx(expected, abs=1e-9)
    assert figures["gain"] == pytest.approx(0.998, abs=1e-9)


def test_model_nonlinearity_of_a_bow(tmp_path):
    bowed = model.model_figures(model.read_model(model_table(tmp_path / "m.txt", bow=1e-3)))
    # The best line through a parabola of sag c h^2 over +/- h misses its
    # ends by two thirds of the sag.
    sag = 1e-3 * 0.62 ** 2
    assert bowed["inl_ppm_fs"] == pytest.approx(1e6 * 2 / 3 * sag / 1.2, rel=0.01)


def test_missing_read_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.model_figures(model.read_model(model_table(tmp_path / "m.txt", drop=(5, 3))))
    with pytest.raises(MeasureError):
        model.model_figures(model.read_model(model_table(tmp_path / "m.txt", drop=(18, 1))))
    (tmp_path / "bad.txt").write_text("frame row swing cds\n0 0 0.1\n")
    with pytest.raises(MeasureError):
        model.read_model(tmp_path / "bad.txt")
    with pytest.raises(MeasureError):
        model.read_model(tmp_path / "none.txt")


@pytest.mark.parametrize("model_gain, transistor_gain", [(0.9990, 0.9995), (0.9995, 0.9990)])
def test_gain_error_in_either_order(model_gain, transistor_gain):
    assert model.gain_error_pct(model_gain, transistor_gain) == pytest.approx(
        100 * 0.0005 / transistor_gain, rel=1e-9)


def test_gain_error_needs_a_transistor_gain():
    with pytest.raises(MeasureError):
        model.gain_error_pct(1.0, 0.0)


BENCH_PARAMETERS = {
    "RESET_DROP": 8e-3, "BLOOM_CURRENT": 1e-12, "BLOOM_SLOPE": 0.04,
    "FOOT_0": 0.0, "FOOT_1": 0.998, "FOOT_2": 0.0,
    "FOOT_TAU_NS": 40.0, "FOOT_RISE": 6.0, "FOOT_FALL": 6.0, "COL_FLOOR": 0.0,
    "ECLIPSE_FLOOR": 1.31, "ECLIPSE_HOLD_NS": 80.0,
    "APERTURE_NS": 2.0, "SWITCH_TAU_NS": 6.0,
    "PEDESTAL_0": -2e-3, "PEDESTAL_1": 5e-4, "PEDESTAL_2": 0.0,
    "HOLD_MEMORY": 0.0, "MEMORY_KNEE": 1.0,
    "FEEDTHROUGH": 0.0, "DROOP_0": 0.0, "DROOP_1": 0.0,
    "BUFFER_0": 0.0, "BUFFER_1": 1.001, "BUFFER_2": 0.0,
    "BUFFER_TAU_NS": 30.0, "BUFFER_SLEW": 2.5,
}


def test_model_bench_gain_is_the_product_of_its_blocks(tmp_path):
    model.write_fit(BENCH_PARAMETERS, tmp_path / "fit.svh", "test")
    figures = model.model_figures(model.read_model(model.run_model(tmp_path, ROOT)))
    assert figures["gain"] == pytest.approx(0.998 * 1.0005 * 1.001, abs=5e-6)
    assert figures["row_gain"] == pytest.approx(figures["gain"], abs=2e-5)
    assert figures["inl_ppm_fs"] < 5


def test_model_memory_moves_the_row_gain_only(tmp_path):
    memory, knee = 1e-3, 0.5
    model.write_fit(dict(BENCH_PARAMETERS, HOLD_MEMORY=memory, MEMORY_KNEE=knee),
                    tmp_path / "fit.svh", "test")
    figures = model.model_figures(model.read_model(model.run_model(tmp_path, ROOT)))
    assert figures["gain"] == pytest.approx(0.998 * 1.0005 * 1.001, abs=5e-6)

    # The dark row's signal sample follows the brightest one's, about
    # 1.24 V higher, and is held high by the memory term, so its output
    # drops and the line through the three rows steepens.
    centred = np.array(GAIN_ROWS) - np.mean(GAIN_ROWS)
    shift = memory * (1.24 - knee) * -centred[2] / np.sum(centred ** 2)
    assert figures["row_gain"] - figures["gain"] == pytest.approx(shift, rel=0.05)


# -----------------------------------------------------------------------------
# Exposure ramp
# -----------------------------------------------------------------------------

def ramp_table(path, drop=None, garble=None, fold=0.0):
    lines = ["frame row exposure swing cds"]
    for frame in range(17):
        for row in range(16):
            exposure = 0.0 if frame == 0 else 20.0 * ((frame - 1) * 16 + row) / 255
            cds = min(exposure * 1.2, 1.45) - max(exposure - 5.0, 0.0) * (0.008 + fold)
            line = f"{frame} {row} {exposure:.6f} {cds:.9f} {cds:.9f}"
            if (frame, row) == drop:
                continue
            if (frame, row) == garble:
                line = line.rsplit(" ", 1)[0]
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fold_back_of_a_known_curve():
    exposure = np.linspace(0, 20, 201)
    cds = np.minimum(exposure, 1.25) - np.maximum(exposure - 5.0, 0.0) * 0.01
    # 1.25 - 0.01 (e - 5) = 1.2 at e = 10
    assert model.fold_back(exposure, cds) == pytest.approx(10.0, abs=1e-9)
    # a later dip does not count before the first one
    cds[150:] = 1.21
    assert model.fold_back(exposure, cds) == pytest.approx(10.0, abs=1e-9)


def test_fold_back_needs_a_rise():
    exposure = np.linspace(0, 20, 21)
    assert model.fold_back(exposure, np.minimum(exposure, 1.3)) is None
    with pytest.raises(MeasureError, match="never reaches"):
        model.fold_back(exposure, np.minimum(exposure, 1.1))
    with pytest.raises(MeasureError):
        model.fold_back(exposure[::-1], np.minimum(exposure, 1.3)[::-1])


def test_ramp_figures_of_a_known_table(tmp_path):
    reads = model.read_ramp(ramp_table(tmp_path / "ramp.txt"))
    assert len(reads) == 256
    figures = model.ramp_figures(reads)
    assert figures["inside_reads"] == 13
    assert figures["gain"] == pytest.approx(1.0, abs=1e-6)
    assert figures["inl_pct_fs"] == pytest.approx(0.0, abs=1e-4)
    assert figures["full_scale_fs"] == pytest.approx(1.0, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.45, abs=1e-6)
    # 1.45 - 0.008 (20 - 5) at the top
    assert figures["lowest_past_v"] == pytest.approx(1.33, abs=1e-6)
    assert figures["lowest_past_fs"] == pytest.approx(20.0)


def test_ramp_that_folds_back_fails(tmp_path):
    reads = model.read_ramp(ramp_table(tmp_path / "ramp.txt", fold=0.01))
    # 1.45 - 0.018 (e - 5) = 1.2 at e = 18.89
    with pytest.raises(MeasureError, match="folds back under 1.2 V at 18.889"):
        model.ramp_figures(reads)


def test_missing_or_garbled_ramp_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_ramp(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        model.read_ramp(ramp_table(tmp_path / "short.txt", drop=(7, 4)))
    with pytest.raises(MeasureError):
        model.read_ramp(ramp_table(tmp_path / "bad.txt", garble=(3, 2)))


def test_ramp_log_holds_its_generator_and_no_fold_back(tmp_path):
    reads = model.read_ramp(ramp_table(tmp_path / "ramp.txt"))
    model.write_ramp_log(reads, model.ramp_figures(reads), tmp_path / "model_ramp.log")
    lines = (tmp_path / "model_ramp.log").read_text().splitlines()
    assert "make model-ramp" in lines[0] and "tsuru.model" in lines[0]
    assert len(lines) < 300
    assert any("no fold-back to 20 full scales" in line for line in lines)
    assert any("lowest after the peak   1.3300 V" in line for line in lines)


def test_model_output_stays_at_full_scale_past_it(tmp_path):
    figures = model.ramp_figures(model.read_ramp(model.run_model(tmp_path, ROOT, "ramp_bench")))
    assert figures["top_fs"] >= 20
    assert figures["lowest_past_v"] >= 1.2
