import math
import re

import numpy as np
import pytest

from cauvet import measure, model, model_bench

PS = 1e-12


def points(fine_step=4.4 * PS):
    """DCO points at set lock codes, each band's periods on its own line through the lock period."""
    found = []
    for target, band, code in ((400e6, 8, 30.2), (500e6, 5, 20.4), (600e6, 3, 41.7)):
        codes = {0, 63} | set(range(int(code) - 1, int(code) + 3))
        found.append(dict(target_hz=target, band=band, lock_code=code, fine_step_s=fine_step,
                          periods={c: 1 / target + (c - code) * fine_step for c in sorted(codes)}))
    return found


def line_points(fine_step=4.4 * PS, t0=950 * PS, coarse=200 * PS):
    """DCO points on the line T = t0 + band*coarse + code*fine_step, each in the slowest band whose
    lock code lies in 8 to 55, with periods at codes 0 and 63 and around the lock code."""
    found = []
    for target in (400e6, 500e6, 600e6):
        band = next(band for band in range(15, -1, -1) if 8 <= (1 / target - t0 - band * coarse) / fine_step <= 55)
        code = (1 / target - t0 - band * coarse) / fine_step
        codes = {0, 63} | set(range(int(code) - 1, int(code) + 3))
        found.append(dict(target_hz=target, band=band, lock_code=code, fine_step_s=fine_step,
                          periods={c: t0 + band * coarse + c * fine_step for c in sorted(codes)}))
    return found


def transfer(tau=18.8 * PS):
    delay, count, sign = model.one_count_sweep(tau, -17.5 * PS, 1.5 * PS)
    return dict(table=np.column_stack([delay, count, sign]), tau_s=tau, zero_low_s=-17.5 * PS, zero_high_s=1.5 * PS)


NOISE = dict(white_period_jitter_s=0.39e-12, flicker_phase_coefficient=3.1e7, period_s=2e-9)
DIVIDER = dict(fmax_hz=2.4e9, ratio_limits={4: 2.4e9, 5: 2.45e9, 6: 2.5e9})


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def test_design_plant_bandwidth_after_calibration(capsys):
    # the design plant itself: calibration reads g within its quantization, so the bandwidth stays centred
    model_bench.run_model(points(model.DESIGN_FINE_STEP[5]), NOISE, transfer(model.DESIGN_TAU), DIVIDER)
    found = figures(capsys.readouterr().out)
    assert 4.0 <= found["bw_min_mhz"] <= found["bw_max_mhz"] <= 6.0
    for N in model.RATIOS:
        assert found[f"cal_fail_n{N}"] == 0
        assert found[f"margin_n{N}_taken_min_deg"] >= 50
    assert 0 < found["jitter_rms_ps"] < 15
    assert found["divider_fmax_mhz"] == 2400


@pytest.mark.parametrize("scale", [0.7, 1.4])
def test_calibration_holds_the_bandwidth_over_the_plant(scale, capsys):
    # a plant whose DCO gain is 0.7 or 1.4 times the design's: the calibrated bandwidth stays in the window
    model_bench.run_model(points(scale * model.DESIGN_FINE_STEP[5]), NOISE, transfer(model.DESIGN_TAU), DIVIDER)
    found = figures(capsys.readouterr().out)
    assert 3.75 <= found["bw_min_mhz"] <= found["bw_max_mhz"] <= 6.25


def test_device_noise_adds_jitter(capsys):
    quiet = dict(white_period_jitter_s=0.0, flicker_phase_coefficient=0.0, period_s=2e-9)
    model_bench.run_model(points(), quiet, transfer(), DIVIDER)
    silent = figures(capsys.readouterr().out)
    model_bench.run_model(points(), dict(white_period_jitter_s=0.4e-12, flicker_phase_coefficient=0.0, period_s=2e-9),
                          transfer(), DIVIDER)
    noisy = figures(capsys.readouterr().out)
    assert noisy["jitter_rms_ps"] > silent["jitter_rms_ps"]
    assert silent["jitter_device_linear_n5_taken_ps"] == 0.0
    assert noisy["jitter_device_linear_n5_taken_ps"] > 0.5


def test_points_in_any_order(capsys):
    model_bench.run_model(points(), NOISE, transfer(), DIVIDER)
    forward = figures(capsys.readouterr().out)
    model_bench.run_model(points()[::-1], NOISE, transfer(), DIVIDER)
    backward = figures(capsys.readouterr().out)
    assert forward == backward


@pytest.mark.parametrize("garble, error", [
    (lambda p, t: (p[:2], t), measure.MeasureError),
    (lambda p, t: (p, dict(t, table=t["table"][:, :2])), measure.MeasureError),
    (lambda p, t: (p, dict(t, tau_s=-1.0)), ValueError),
    (lambda p, t: ([dict(q, fine_step_s=float("nan")) for q in p], t), ValueError),
])
def test_garbled_blocks_fail(garble, error):
    blocks, table = garble(points(), transfer())
    with pytest.raises(error):
        model_bench.run_model(blocks, NOISE, table, DIVIDER)


def test_edge_phase_noise_of_a_tone():
    rate = 5 * model.F_REF
    time = np.arange(2 ** 18) / rate
    deviation = 1 * PS * np.sin(2 * np.pi * 1e6 * time)
    offsets, level = model_bench.edge_phase_noise(deviation, 5)
    peak = offsets[np.argmax(level)]
    assert peak == pytest.approx(1e6, rel=0.01)
    # the tone's phase power, (2 pi f0 A)^2 / 2, halved into one sideband, over the bins it spreads into
    power = np.sum(10 ** (level / 10)) * (offsets[1] - offsets[0])
    assert power == pytest.approx((2 * np.pi * rate * PS) ** 2 / 4, rel=0.05)
    assert math.isfinite(level.max())


def test_phase_noise_plot(tmp_path, capsys):
    worst = model_bench.run_model(points(), NOISE, transfer(), DIVIDER)
    path = tmp_path / "noise.png"
    model_bench.plot_noise(path, worst)
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG") and 5_000 < len(data) < 150_000


def test_start_up_lock_time(capsys):
    model_bench.run_model(line_points(), NOISE, transfer(), DIVIDER)
    found = figures(capsys.readouterr().out)
    assert found["dco_line_coarse_step_ps"] == pytest.approx(200, rel=1e-6)
    assert found["dco_line_fine_step_ps"] == pytest.approx(4.4, rel=1e-6)
    for N in model.RATIOS:
        assert found[f"start_unlocked_n{N}"] == 0
        assert 2.0 < found[f"lock_time_n{N}_us"] < 10.0
        assert found[f"start_g_min_n{N}"] == pytest.approx(N * 4.4 / 18.8, rel=0.06)
    assert found["lock_time_us"] == max(found[f"lock_time_n{N}_us"] for N in model.RATIOS)


def test_local_gain_known_answer():
    dco = model_bench.dco_law(line_points())
    assert model_bench.local_gain(dco, 20 * PS, 5, 5, 30.0) == pytest.approx(5 * 4.4 / 20)
    kinked = dco._replace(measured={5: {0: 1950 * PS, 30: 2082 * PS, 31: 2090 * PS, 63: 2230 * PS}})
    # the step either side of code 30: 4.4 ps below, 8 ps above
    assert model_bench.local_gain(kinked, 20 * PS, 5, 5, 30.0) == pytest.approx(5 * 6.2 / 20)


def test_worst_lock_time_in_either_order(capsys):
    dco = model_bench.dco_law(line_points())

    def run(time, locked=True):
        return startup_result(time, locked)

    for order in (1, -1):
        runs = {4: [run(3e-6), run(7e-6)][::order], 5: [run(4e-6), run(2e-6, locked=False)][::order]}
        model_bench.print_start_ups(dco, runs, 18.8 * PS)
        found = figures(capsys.readouterr().out)
        assert found["lock_time_n4_us"] == 7.0
        # an unlocked run counts as the whole run
        assert found["lock_time_n5_us"] == model_bench.START_SAMPLES * model.T_REF * 1e6
        assert found["start_unlocked_n5"] == 1
        assert found["lock_time_us"] == found["lock_time_n5_us"]


def startup_result(time, locked):
    from cauvet import startup

    return startup.Result(time, locked, 5, 20.0, True, False, 206, 33, 4, False, False, [], np.zeros(0),
                          {"locked": locked})


def test_dco_law_needs_periods():
    blocks = line_points()
    del blocks[0]["periods"]
    with pytest.raises(measure.MeasureError):
        model_bench.dco_law(blocks)
