import math

import numpy as np
import pytest

from cauvet import measure
from cauvet.measure import MeasureError

VDD = 1.2
PERIOD = 2.000e-9
DUTY = 0.40
EDGE = 50e-12


def clock(period=PERIOD, duty=DUTY, cycles=20, delay=0.3e-9, step=5e-12):
    knots_t, knots_v = [], []
    for k in range(-2, cycles + 1):
        rise = delay + k * period
        fall = rise + duty * period
        knots_t += [rise, rise + EDGE, fall, fall + EDGE]
        knots_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, delay + cycles * period, step)
    return time, np.interp(time, knots_t, knots_v)


def staircase(first=2.0e-9, step=4.1e-12):
    return first + step * np.arange(64)


# crossings

def test_crossings_rise_and_fall_times():
    time, value = clock()
    rises = measure.crossings(time, value, VDD / 2, "rise")
    falls = measure.crossings(time, value, VDD / 2, "fall")
    expected_rises = 0.3e-9 + EDGE / 2 + PERIOD * np.arange(rises.size)
    assert rises.size == 20
    assert np.allclose(rises, expected_rises, rtol=0, atol=1e-16)
    assert np.allclose(falls, expected_rises[: falls.size] + DUTY * PERIOD, rtol=0, atol=1e-16)


def test_crossings_inverted_signal_swaps_edges():
    time, value = clock()
    inverted = VDD - value
    assert np.array_equal(measure.crossings(time, inverted, VDD / 2, "rise"),
                          measure.crossings(time, value, VDD / 2, "fall"))
    assert np.array_equal(measure.crossings(time, inverted, VDD / 2, "fall"),
                          measure.crossings(time, value, VDD / 2, "rise"))


def test_crossings_both_is_sorted_union():
    time, value = clock()
    both = measure.crossings(time, value, VDD / 2, "both")
    union = np.sort(np.concatenate([measure.crossings(time, value, VDD / 2, edge) for edge in ("rise", "fall")]))
    assert np.array_equal(both, union)


def test_crossings_sample_on_level_alternates():
    time = np.arange(5.0)
    value = np.array([0.0, 0.6, 0.0, 0.6, 1.2])
    assert np.array_equal(measure.crossings(time, value, 0.6, "rise"), [1.0, 3.0])
    assert np.array_equal(measure.crossings(time, value, 0.6, "fall"), [1.0])


@pytest.mark.parametrize("time, value, message", [
    ([0, 1, 2], [0, 1], "samples"),
    ([0, 1, 1, 2], [0, 1, 0, 1], "strictly increasing"),
    ([0, 2, 1, 3], [0, 1, 0, 1], "strictly increasing"),
    ([0, 1, 2], [0, math.nan, 1], "non-finite"),
    ([0, math.inf, 2], [0, 1, 0], "non-finite"),
    ([0], [0], "at least 2"),
    ([], [], "at least 2"),
    (["a", "b"], [0, 1], "not numeric"),
    ([[0, 1], [2, 3]], [0, 1], "one-dimensional"),
])
def test_crossings_garbled_input(time, value, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(time, value, 0.5)


def test_crossings_bad_edge_and_level():
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError, match="level"):
        measure.crossings([0, 1], [0, 1], math.nan)


# period and duty

def test_period_duty_known_clock():
    period, duty = measure.period_duty(*clock(), VDD / 2)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert duty == pytest.approx(DUTY, abs=1e-9)


def test_period_duty_both_polarities():
    time, value = clock(duty=0.47)
    assert measure.period_duty(time, value, VDD / 2)[1] == pytest.approx(0.47, abs=1e-9)
    assert measure.period_duty(time, VDD - value, VDD / 2)[1] == pytest.approx(0.53, abs=1e-9)


def test_period_duty_starting_high_or_low():
    low = measure.period_duty(*clock(delay=0.3e-9), VDD / 2)
    high = measure.period_duty(*clock(delay=-0.5e-9), VDD / 2)
    assert low == pytest.approx(high, rel=1e-9)
    assert high[0] == pytest.approx(PERIOD, rel=1e-9)


def test_period_duty_other_period_and_window():
    time, value = clock(period=4.0e-9, duty=0.25, cycles=12)
    period, duty = measure.period_duty(time, value, VDD / 2, start=10e-9, stop=40e-9)
    assert period == pytest.approx(4.0e-9, rel=1e-9)
    assert duty == pytest.approx(0.25, abs=1e-9)


def test_period_duty_too_few_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.period_duty(time, np.zeros_like(time), VDD / 2)
    time, value = clock()
    with pytest.raises(MeasureError, match="rising edges"):
        measure.period_duty(time, value, VDD / 2, start=1e-9, stop=2.5e-9)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (8e-9, 2e-9), (100e-9, 200e-9), (-9e-9, -1e-9)])
def test_period_duty_empty_window(start, stop):
    with pytest.raises(MeasureError, match="empty window"):
        measure.period_duty(*clock(), VDD / 2, start=start, stop=stop)


def test_period_duty_garbled():
    time, value = clock()
    with pytest.raises(MeasureError, match="samples"):
        measure.period_duty(time, value[:-1], VDD / 2)
    value = value.copy()
    value[100] = math.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.period_duty(time, value, VDD / 2)


# fine steps

def test_fine_steps_staircase():
    steps = measure.fine_steps(staircase())
    assert steps.size == 63
    assert np.allclose(steps, 4.1e-12, rtol=1e-6)


def test_step_stats_planted_reversal():
    periods = staircase()
    periods[40] -= 6e-12
    stats = measure.step_stats(periods)
    assert stats["reversals"] == 1
    assert stats["mean"] == pytest.approx(4.1e-12, rel=1e-9)
    assert stats["max_ratio"] == pytest.approx(10.1 / 4.1, rel=1e-6)


def test_step_stats_reversed_staircase():
    periods = staircase()
    periods[40] -= 6e-12
    stats = measure.step_stats(periods[::-1])
    assert stats["reversals"] == 62
    assert stats["mean"] == pytest.approx(-4.1e-12, rel=1e-9)
    assert stats["max_ratio"] == math.inf


def test_step_stats_flat_step_is_a_reversal():
    periods = staircase()
    periods[10:] -= 4.1e-12
    stats = measure.step_stats(periods)
    assert stats["reversals"] == 1
    assert stats["max_ratio"] == pytest.approx(4.1 / (4.1 * 62 / 63), rel=1e-6)


@pytest.mark.parametrize("code", [3, 60])
def test_step_stats_large_step_early_or_late(code):
    periods = staircase()
    periods[code:] += 4.1e-12
    stats = measure.step_stats(periods)
    assert stats["reversals"] == 0
    assert stats["max_ratio"] == pytest.approx(8.2 / (4.1 * 64 / 63), rel=1e-6)


@pytest.mark.parametrize("periods, message", [
    (staircase()[:63], "63 values"),
    (np.append(staircase(), 3e-9), "65 values"),
    (np.where(np.arange(64) == 7, math.nan, staircase()), "non-finite"),
    ([], "0 values"),
])
def test_fine_steps_garbled(periods, message):
    with pytest.raises(MeasureError, match=message):
        measure.step_stats(periods)
    with pytest.raises(MeasureError, match=message):
        measure.fine_steps(periods)


# dco figures

T0 = 0.8e-9
STEP = 200e-12
FINE = 1.32 * STEP / 64


def band_table(shift=None):
    code0 = T0 + STEP * np.arange(16)
    if shift:
        band, amount = shift
        code0[band] += amount
    return np.column_stack([code0, code0 + 63 * FINE])


def linear_sweep(table, band):
    return table[band, 0] + FINE * np.arange(64)


def test_dco_figures_uniform_ladder():
    table = band_table()
    figures = measure.dco_figures(table, {6: linear_sweep(table, 6)})
    assert figures["f_max_mhz"] == pytest.approx(1250.0, rel=1e-9)
    assert figures["f_min_mhz"] == pytest.approx(1e3 / (0.8 + 3.0 + 63 * FINE * 1e9), rel=1e-9)
    assert figures["band_overlap_min_codes"] == 15
    assert figures["fine_span_min_steps"] == pytest.approx(63 * 1.32 / 64, rel=1e-9)
    assert figures["fine_reversals"] == 0
    assert figures["fine_step_mean_max_ps"] == pytest.approx(FINE * 1e12, rel=1e-9)
    assert figures["fine_step_ratio_max"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("band", [3, 13])
def test_dco_figures_planted_wide_step(band):
    table = band_table((band, 30e-12))
    figures = measure.dco_figures(table, {6: linear_sweep(table, 6)})
    # 230 ps step below the shifted band, 170 ps above it
    assert figures["band_overlap_min_codes"] == 64 - math.ceil(230e-12 / FINE)
    assert figures["fine_span_min_steps"] == pytest.approx(63 * FINE / 230e-12, rel=1e-9)


@pytest.mark.parametrize("shift, overlap, span", [
    (30e-12, 64 - math.ceil(230e-12 / FINE), 63 * FINE / 230e-12),
    (-30e-12, 15, 63 * 1.32 / 64),
])
def test_dco_figures_last_band_uses_step_below(shift, overlap, span):
    table = band_table((15, shift))
    figures = measure.dco_figures(table, {15: linear_sweep(table, 15)})
    assert figures["band_overlap_min_codes"] == overlap
    assert figures["fine_span_min_steps"] == pytest.approx(span, rel=1e-9)


def test_dco_figures_unswept_bands_take_swept_shape():
    table = band_table()
    shape = (np.arange(64) / 63) ** 2
    sweep = table[6, 0] + 63 * FINE * shape
    figures = measure.dco_figures(table, {6: sweep})
    needed = math.ceil(63 * math.sqrt(STEP / (63 * FINE)))
    assert figures["band_overlap_min_codes"] == 64 - needed


@pytest.mark.parametrize("convex_band, concave_band, shifted", [(12, 2, 11), (2, 12, 4)])
def test_dco_figures_nearest_sweep_is_used(convex_band, concave_band, shifted):
    table = band_table((shifted, 30e-12))
    convex = 63 * FINE * (np.arange(64) / 63) ** 2
    concave = 63 * FINE * np.sqrt(np.arange(64) / 63)
    sweeps = {convex_band: table[convex_band, 0] + convex, concave_band: table[concave_band, 0] + concave}
    figures = measure.dco_figures(table, sweeps)
    # the 230 ps pair lies in the unswept band next to the convex sweep
    assert figures["band_overlap_min_codes"] == 64 - math.ceil(63 * math.sqrt(230e-12 / (63 * FINE)))


@pytest.mark.parametrize("swap", [False, True])
def test_dco_figures_worst_sweep_either_order(swap):
    table = band_table()
    small, large = linear_sweep(table, 3), linear_sweep(table, 12)
    small[20] -= 2e-12
    large[50] -= 6e-12
    bands = (12, 3) if swap else (3, 12)
    sweeps = {bands[0]: small - table[3, 0] + table[bands[0], 0], bands[1]: large - table[12, 0] + table[bands[1], 0]}
    figures = measure.dco_figures(table, sweeps)
    assert figures["fine_reversals"] == 1
    assert figures["fine_step_ratio_max"] == pytest.approx((FINE + 6e-12) / FINE, rel=1e-6)


@pytest.mark.parametrize("band", [1, 14])
def test_dco_figures_largest_mean_step(band):
    table = band_table()
    table[band, 1] += 63e-12
    figures = measure.dco_figures(table, {6: linear_sweep(table, 6)})
    assert figures["fine_step_mean_max_ps"] == pytest.approx(FINE * 1e12 + 1.0, rel=1e-9)


@pytest.mark.parametrize("table, sweeps, message", [
    (band_table()[:15], {6: staircase()}, "shape"),
    (band_table().T, {6: staircase()}, "shape"),
    (np.where(np.eye(16, 2) > 0, math.nan, band_table()), {6: staircase()}, "non-finite"),
    (-band_table(), {6: staircase()}, "non-positive"),
    (band_table(), {}, "no band"),
    (band_table(), [staircase()], "no band"),
    (band_table(), {16: staircase()}, "band number"),
    (band_table(), {"6": staircase()}, "band number"),
    (band_table(), {6: staircase()[:40]}, "40 values"),
    (band_table(), {6: -staircase()}, "non-positive"),
    (band_table((5, -STEP)), {6: staircase()}, "no coarse step"),
])
def test_dco_figures_garbled(table, sweeps, message):
    with pytest.raises(MeasureError, match=message):
        measure.dco_figures(table, sweeps)


# edge errors

REF_PERIOD = 10e-9


def reference_edges(count=60):
    return 3e-9 + REF_PERIOD * np.arange(count)


def test_edge_errors_late_feedback():
    ref = reference_edges()
    errors = measure.edge_errors(ref, ref + 120e-12)
    assert errors.size == ref.size
    assert np.allclose(errors, 120e-12, rtol=0, atol=1e-18)


def test_edge_errors_swapped_lists_flip_sign():
    ref = reference_edges()
    fb = ref - 70e-12 + 5e-12 * np.sin(np.arange(ref.size))
    forward = measure.edge_errors(ref, fb)
    backward = measure.edge_errors(fb, ref)
    assert np.all(forward < 0)
    assert np.allclose(forward, -backward, rtol=0, atol=1e-18)


@pytest.mark.parametrize("missing", [[10], [0], [59], [10, 11, 12]])
def test_edge_errors_slip_fails_its_cycle(missing):
    ref = reference_edges()
    fb = np.delete(ref + 200e-12, missing)
    errors = measure.edge_errors(ref, fb)
    assert errors.size == ref.size
    assert np.flatnonzero(np.isnan(errors)).tolist() == missing
    assert np.allclose(np.delete(errors, missing), 200e-12, rtol=0, atol=1e-18)


@pytest.mark.parametrize("offset", [-3e-9, 3e-9])
def test_edge_errors_extra_edge_fails_its_cycle(offset):
    ref = reference_edges()
    fb = np.sort(np.append(ref + 50e-12, ref[20] + offset))
    errors = measure.edge_errors(ref, fb)
    assert errors.size == ref.size
    assert np.flatnonzero(np.isnan(errors)).tolist() == [20]
    assert np.allclose(np.delete(errors, 20), 50e-12, rtol=0, atol=1e-18)


def test_edge_errors_pairs_by_cycle_not_by_distance():
    # feedback 6 ns late belongs to the next reference cycle, 4 ns early, and the first cycle has none
    ref = reference_edges()
    errors = measure.edge_errors(ref, ref + 6e-9)
    assert math.isnan(errors[0])
    assert np.allclose(errors[1:], -4e-9, rtol=0, atol=1e-18)


def test_edge_errors_end_of_record():
    ref = reference_edges()
    errors = measure.edge_errors(ref, ref + 10e-12, end=ref[-1] + 1e-9)
    assert errors.size == ref.size - 1
    errors = measure.edge_errors(ref, ref + 10e-12, end=ref[-1] + 6e-9)
    assert errors.size == ref.size


@pytest.mark.parametrize("ref, fb, end, message", [
    (reference_edges()[::-1], reference_edges(), None, "strictly increasing"),
    (reference_edges(), reference_edges()[::-1], None, "strictly increasing"),
    (reference_edges()[:1], reference_edges(), None, "at least 2"),
    (reference_edges(), [], None, "at least 1"),
    (np.append(reference_edges(), math.nan), reference_edges(), None, "non-finite"),
    (reference_edges(), reference_edges(), "late", "not a number"),
    (reference_edges(), reference_edges(), 0.0, "no reference cycle"),
])
def test_edge_errors_garbled(ref, fb, end, message):
    with pytest.raises(MeasureError, match=message):
        measure.edge_errors(ref, fb, end=end)


# lock

def settled(value=40e-12, count=64):
    return value + 3e-12 * (-1.0) ** np.arange(count)


def test_lock_settled_run():
    result = measure.lock(settled())
    assert result["locked"] is True
    assert result["phase_error"] == pytest.approx(40e-12, abs=1e-18)
    assert result["drift"] == pytest.approx(0.0, abs=1e-18)
    assert result["worst"] == pytest.approx(43e-12, abs=1e-18)


@pytest.mark.parametrize("slope, drift, locked", [(0.6e-12, 9.6e-12, True), (0.7e-12, 11.2e-12, False),
                                                  (-0.7e-12, 11.2e-12, False)])
def test_lock_planted_drift(slope, drift, locked):
    errors = np.concatenate([np.zeros(20), slope * np.arange(32)])
    result = measure.lock(errors)
    assert result["drift"] == pytest.approx(drift, rel=1e-9)
    assert result["locked"] is locked


@pytest.mark.parametrize("position", [0, 31])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_worst_either_order(position, sign):
    errors = np.full(32, 100e-12)
    errors[position] = sign * 149e-12
    result = measure.lock(errors, drift=1e-9)
    assert result["worst"] == pytest.approx(149e-12, rel=1e-12)
    assert result["locked"] is True
    errors[31 - position] = sign * 151e-12
    result = measure.lock(errors, drift=1e-9)
    assert result["worst"] == pytest.approx(151e-12, rel=1e-12)
    assert result["locked"] is False


def test_lock_only_last_count_matter():
    errors = np.concatenate([[900e-12, -900e-12], np.full(32, -20e-12)])
    result = measure.lock(errors)
    assert result["locked"] is True
    assert result["phase_error"] == pytest.approx(-20e-12, rel=1e-12)


@pytest.mark.parametrize("position", [0, 15, 16, 31])
def test_lock_slip_fails(position):
    errors = settled()
    errors[32 + position] = math.nan
    result = measure.lock(errors)
    assert result["slips"] == 1
    assert result["locked"] is False
    assert result["phase_error"] == pytest.approx(40e-12, abs=2e-13)


def test_lock_slip_before_window_is_ignored():
    errors = settled()
    errors[31] = math.nan
    result = measure.lock(errors)
    assert result["slips"] == 0
    assert result["locked"] is True


def test_lock_slipped_half():
    errors = settled()
    errors[32:48] = math.nan
    result = measure.lock(errors)
    assert result["locked"] is False
    assert result["drift"] == math.inf


def test_lock_garbled():
    with pytest.raises(MeasureError, match="at least 32"):
        measure.lock(settled(count=31))
    with pytest.raises(MeasureError, match="infinite"):
        measure.lock(np.append(settled(), math.inf))
    with pytest.raises(MeasureError, match="slipped"):
        measure.lock(np.full(32, math.nan))
    with pytest.raises(MeasureError, match="not numeric"):
        measure.lock(["late"] * 32)
    with pytest.raises(MeasureError, match="even"):
        measure.lock(settled(), count=31)
    with pytest.raises(MeasureError, match="positive"):
        measure.lock(settled(), window=-150e-12)


# power

def test_average_power_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -2.5e-3)
    assert measure.average_power(time, current, 1.2, 10e-9, 90e-9) == pytest.approx(3.0e-3, rel=1e-12)
    assert measure.average_power(time, current, 1.2, 10e-9, 90e-9, sign=1) == pytest.approx(-3.0e-3, rel=1e-12)


def test_average_power_ramp_between_samples():
    time = np.array([0.0, 7e-9, 31e-9, 60e-9, 100e-9])
    current = -1e5 * time
    power = measure.average_power(time, current, 1.2, 12.5e-9, 52.5e-9)
    assert power == pytest.approx(1.2 * 1e5 * 32.5e-9, rel=1e-12)


def test_average_power_time_weighted():
    time = np.array([0.0, 1e-9, 1.001e-9, 10e-9])
    current = np.array([-10e-3, -10e-3, 0.0, 0.0])
    power = measure.average_power(time, current, 1.0, 0.0, 10e-9)
    assert power == pytest.approx(1.0005e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop, message", [
    (5e-9, 5e-9, "empty window"),
    (8e-9, 2e-9, "empty window"),
    (-1e-9, 5e-9, "outside"),
    (5e-9, 101e-9, "outside"),
])
def test_average_power_bad_window(start, stop, message):
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError, match=message):
        measure.average_power(time, -np.ones_like(time), 1.2, start, stop)


def test_average_power_garbled():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError, match="samples"):
        measure.average_power(time, np.ones(10), 1.2, 0, 50e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        measure.average_power(time, np.full(11, math.nan), 1.2, 0, 50e-9)
    with pytest.raises(MeasureError, match="sign"):
        measure.average_power(time, np.ones(11), 1.2, 0, 50e-9, sign=0)
    with pytest.raises(MeasureError, match="vdd"):
        measure.average_power(time, np.ones(11), None, 0, 50e-9)


# tdc transfer

TAU = 20.0
OFFSET = 3.0


def tdc_sweep(tau=TAU, offset=OFFSET, first=-800.0, last=800.0, step=7.0):
    delay = np.arange(first, last + step / 2, step)
    late = delay - offset
    count = np.minimum(np.floor(np.abs(late) / tau + 0.5), 32)
    sign = (late > 0).astype(float)
    return delay, count, sign


def test_tdc_transfer_staircase():
    figures = measure.tdc_transfer(*tdc_sweep())
    assert figures["tau_ps"] == pytest.approx(TAU, rel=0.005)
    assert figures["offset_ps"] == pytest.approx(OFFSET, abs=0.5)
    assert figures["inl_lsb"] <= 0.55
    assert figures["nonmonotonic"] == 0
    assert figures["sign_errors"] == 0
    assert figures["count_at_zero"] == 0
    # the negative side saturates first, 31.5 tau below the offset
    assert abs(figures["range_ps"] - (31.5 * TAU - OFFSET)) <= 7.0


def test_tdc_transfer_other_tau_and_offset():
    figures = measure.tdc_transfer(*tdc_sweep(tau=13.0, offset=-11.0, first=-500.0, last=500.0, step=3.0))
    assert figures["tau_ps"] == pytest.approx(13.0, rel=0.005)
    assert figures["offset_ps"] == pytest.approx(-11.0, abs=0.5)


def test_tdc_transfer_reverse_order():
    delay, count, sign = tdc_sweep()
    forward = measure.tdc_transfer(delay, count, sign)
    backward = measure.tdc_transfer(delay[::-1], count[::-1], sign[::-1])
    assert backward == pytest.approx(forward, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_tdc_transfer_planted_reversal(reverse):
    delay, count, sign = tdc_sweep()
    k = int(np.argmin(np.abs(delay - 300.0)))
    count[k] = count[k - 1] - 1
    if reverse:
        delay, count, sign = delay[::-1], count[::-1], sign[::-1]
    figures = measure.tdc_transfer(delay, count, sign)
    assert figures["nonmonotonic"] == 1
    assert figures["inl_lsb"] > 1.0


def test_tdc_transfer_swapped_sign_convention():
    delay, count, sign = tdc_sweep()
    figures = measure.tdc_transfer(delay, count, sign)
    mirrored = measure.tdc_transfer(-delay, count, 1 - sign)
    assert mirrored["offset_ps"] == pytest.approx(-figures["offset_ps"], rel=1e-9)
    assert mirrored["tau_ps"] == pytest.approx(figures["tau_ps"], rel=1e-9)
    assert figures["offset_ps"] > 2.0


def test_tdc_transfer_inverted_sign_bit_shows():
    delay, count, sign = tdc_sweep()
    figures = measure.tdc_transfer(delay, count, 1 - sign)
    assert figures["tau_ps"] == pytest.approx(-TAU, rel=0.005)
    assert figures["sign_errors"] > 50


def test_tdc_transfer_no_saturation():
    figures = measure.tdc_transfer(*tdc_sweep(first=-300.0, last=300.0))
    assert math.isnan(figures["range_ps"])


def zero_bin_sweep(low=-11.0, high=11.0, tau=19.0, step=2.5):
    delay = np.arange(-100.0, 100.0 + step / 2, step)
    count = np.where(delay < low, np.floor((low - delay) / tau) + 1,
                     np.where(delay >= high, np.floor((delay - high) / tau) + 1, 0))
    sign = (delay > 0).astype(float)
    return delay, count, sign


def test_tdc_zero_bin_centred():
    figures = measure.tdc_zero_bin(*zero_bin_sweep())
    # the edges fall halfway between swept points, within half a step of the true ones
    assert figures["zero_low_ps"] == pytest.approx(-11.25)
    assert figures["zero_high_ps"] == pytest.approx(11.25)
    assert figures["zero_width_ps"] == pytest.approx(22.5)
    assert figures["zero_centre_ps"] == pytest.approx(0.0)


def test_tdc_zero_bin_offset():
    figures = measure.tdc_zero_bin(*zero_bin_sweep(low=-20.0, high=5.0, step=5.0))
    assert figures["zero_low_ps"] == pytest.approx(-22.5)
    assert figures["zero_high_ps"] == pytest.approx(2.5)
    assert figures["zero_centre_ps"] == pytest.approx(-10.0)


def test_tdc_zero_bin_reverse_order():
    delay, count, sign = zero_bin_sweep(low=-20.0, high=5.0, step=5.0)
    forward = measure.tdc_zero_bin(delay, count, sign)
    backward = measure.tdc_zero_bin(delay[::-1], count[::-1], sign[::-1])
    assert backward == pytest.approx(forward)


def test_tdc_zero_bin_missing():
    # the first-cut transfer reads one step through zero
    delay, count, sign = zero_bin_sweep()
    count = np.maximum(count, 1)
    figures = measure.tdc_zero_bin(delay, count, sign)
    assert math.isnan(figures["zero_width_ps"])


def test_tdc_zero_bin_open_end():
    delay, count, sign = zero_bin_sweep()
    count[delay > 0] = 0
    figures = measure.tdc_zero_bin(delay, count, sign)
    assert math.isnan(figures["zero_high_ps"])
    assert math.isnan(figures["zero_width_ps"])


@pytest.mark.parametrize("change, message", [
    (lambda d, c, s: d.pop(), "have"),
    (lambda d, c, s: c.__setitem__(10, math.nan), "non-finite"),
    (lambda d, c, s: c.__setitem__(10, 1.5), "whole numbers"),
    (lambda d, c, s: s.__setitem__(10, 2.0), "only 0 and 1"),
    (lambda d, c, s: d.__setitem__(11, d[10]), "twice"),
    (lambda d, c, s: d.__setitem__(10, "x"), "not numeric"),
])
def test_tdc_zero_bin_garbled(change, message):
    delay, count, sign = (list(values) for values in zero_bin_sweep())
    change(delay, count, sign)
    with pytest.raises(MeasureError, match=message):
        measure.tdc_zero_bin(delay, count, sign)


def garbled_sweep(change):
    delay, count, sign = (list(values) for values in tdc_sweep())
    change(delay, count, sign)
    return delay, count, sign


@pytest.mark.parametrize("change, message", [
    (lambda d, c, s: d.pop(), "have"),
    (lambda d, c, s: s.append(1.0), "have"),
    (lambda d, c, s: d.__setitem__(40, math.nan), "non-finite"),
    (lambda d, c, s: c.__setitem__(40, math.nan), "non-finite"),
    (lambda d, c, s: s.__setitem__(40, math.inf), "non-finite"),
    (lambda d, c, s: c.__setitem__(40, 2.5), "whole numbers"),
    (lambda d, c, s: c.__setitem__(40, 33), "whole numbers"),
    (lambda d, c, s: c.__setitem__(40, -1), "whole numbers"),
    (lambda d, c, s: s.__setitem__(40, 0.5), "only 0 and 1"),
    (lambda d, c, s: d.__setitem__(41, d[40]), "twice"),
    (lambda d, c, s: d.__setitem__(40, "x"), "not numeric"),
])
def test_tdc_transfer_garbled(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.tdc_transfer(*garbled_sweep(change))


@pytest.mark.parametrize("delay, count, sign, message", [
    ([1.0, 2.0, 3.0], [2, 3, 4], [1, 1, 1], "at least 4"),
    ([], [], [], "at least 4"),
    ([-900.0, -850.0, 850.0, 900.0, 950.0], [32, 32, 32, 32, 32], [0, 0, 1, 1, 1], "unsaturated points"),
    ([10.0, 20.0, 30.0, 40.0, 50.0], [5, 5, 5, 5, 5], [1, 1, 1, 1, 1], "does not change"),
])
def test_tdc_transfer_unusable_sweep(delay, count, sign, message):
    with pytest.raises(MeasureError, match=message):
        measure.tdc_transfer(delay, count, sign)


# edges between marks: five output edges between feedback edges 10 ns apart

def test_edges_between_known_counts():
    marks = [0.0, 10.0, 20.0, 30.0]
    edges = [1.0, 3.0, 5.0, 7.0, 9.0, 11.0, 13.0, 15.0, 17.0, 19.0, 21.0, 23.0, 25.0, 27.0]
    assert measure.edges_between(marks, edges).tolist() == [5, 5, 4]
    # an edge on a mark belongs to the interval that the mark opens
    assert measure.edges_between([0.0, 2.0, 4.0], [0.0, 1.0, 2.0, 3.0, 4.0]).tolist() == [2, 2]


@pytest.mark.parametrize("marks, edges, message", [
    ([10.0, 0.0], [1.0, 2.0], "strictly increasing"),          # marks in the other order
    ([0.0, 10.0], [3.0, 1.0], "strictly increasing"),          # edges in the other order
    ([0.0], [1.0], "at least 2"),
    ([0.0, 10.0], [], "at least 1"),
    ([0.0, math.nan], [1.0], "non-finite"),
    ([0.0, 10.0], ["x"], "not numeric"),
])
def test_edges_between_garbled(marks, edges, message):
    with pytest.raises(MeasureError, match=message):
        measure.edges_between(marks, edges)


# code response: the code held after a comparison falls as its error rises

def test_code_response_known_slope():
    errors = [94e-12, 73e-12, 51e-12, 14e-12, -2e-12, -22e-12, -38e-12, -51e-12, -66e-12]
    codes = [23.0 - 0.006e12 * e for e in errors]            # 0.006 of a code a ps, lowered when late
    assert measure.code_response(errors, codes) == pytest.approx(-0.006e12)
    # the cycles in the other order give the same slope
    assert measure.code_response(errors[::-1], codes[::-1]) == pytest.approx(-0.006e12)
    # a loop of the wrong sign raises the code after a late edge
    wrong = [23.0 + 0.006e12 * e for e in errors]
    assert measure.code_response(errors, wrong) > 0


def test_code_response_with_drift_and_dither():
    # the typ transistor run of the loop bench: errors drifting through zero, dithered codes
    errors = [94.2e-12, 73.0e-12, 51.2e-12, 14.0e-12, -1.5e-12, -22.2e-12, -38.2e-12, -51.1e-12, -66.1e-12]
    codes = [23.0, 22.67, 22.5, 23.0, 23.0, 23.0, 23.5, 23.33, 23.5]
    assert measure.code_response(errors, codes) < 0


@pytest.mark.parametrize("errors, codes, message", [
    ([1e-12, 2e-12, 3e-12], [23, 23, 23], "at least 4"),
    ([1e-12, 2e-12, 3e-12, 4e-12], [23, 23, 23, 23, 23], "against"),
    ([5e-12, 5e-12, 5e-12, 5e-12], [23, 22, 23, 22], "do not change"),
    ([1e-12, math.nan, 3e-12, 4e-12], [23, 23, 23, 23], "non-finite"),
    ([1e-12, 2e-12, 3e-12, 4e-12], [23, "a", 23, 23], "not numeric"),
])
def test_code_response_garbled(errors, codes, message):
    with pytest.raises(MeasureError, match=message):
        measure.code_response(errors, codes)


# code line margins: lines that change between two edges of a stage node

STEP_LINE = 1e-12


def ramp_wave(moves, stop=6e-9, step=STEP_LINE, high=False):
    """A waveform on a 1 ps grid that moves linearly between the rails over (start, length) pairs."""
    time = np.arange(0.0, stop, step)
    knots_t, knots_v, level = [0.0], [VDD if high else 0.0], high
    for start, length in moves:
        knots_t += [start, start + length]
        knots_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    knots_t.append(stop)
    knots_v.append(VDD if level else 0.0)
    return time, np.interp(time, knots_t, knots_v)


# a stage node with 100 ps edges at 1.0, 2.0, 3.0 and 4.0 ns (20-80 % from 1.020 to 1.080 ns and so on)
NODE_MOVES = [(1.0e-9, 100e-12), (2.0e-9, 100e-12), (3.0e-9, 100e-12), (4.0e-9, 100e-12)]


def test_transitions_known_edges():
    time, node = ramp_wave(NODE_MOVES)
    edges = measure.transitions(time, node, VDD)
    assert len(edges) == 4
    for (start, middle, end), (begin, _) in zip(edges, NODE_MOVES):
        assert start == pytest.approx(begin + 20e-12, abs=1e-15)
        assert middle == pytest.approx(begin + 50e-12, abs=1e-15)
        assert end == pytest.approx(begin + 80e-12, abs=1e-15)


def test_line_changes_groups_lines_of_one_change():
    # two lines rise at 1.4 and 1.43 ns, one falls at 1.42 ns, all with 50 ps edges, then all move back at 2.6 ns
    time, first = ramp_wave([(1.40e-9, 50e-12), (2.6e-9, 50e-12)])
    _, second = ramp_wave([(1.43e-9, 50e-12), (2.6e-9, 50e-12)])
    _, third = ramp_wave([(1.42e-9, 50e-12), (2.6e-9, 50e-12)], high=True)
    changes = measure.line_changes(time, {"a": first, "b": second, "c": third}, VDD)
    assert len(changes) == 2
    begin, middle, settled = changes[0]
    assert begin == pytest.approx(1.405e-9, abs=1e-15)
    assert middle == pytest.approx(1.455e-9, abs=1e-15)
    assert settled == pytest.approx(1.475e-9, abs=1e-15)


def test_stage_margin_known_answer():
    # lines settle at 1.475 ns, the next node edge starts at 2.020 ns, the last one ended at 1.080 ns
    time, node = ramp_wave(NODE_MOVES)
    _, line = ramp_wave([(1.43e-9, 50e-12)])
    margin, gap, count = measure.stage_margin(time, {"line": line}, {"node": node}, VDD)
    assert count == 1
    assert margin == pytest.approx(min(2.020e-9 - 1.475e-9, 1.435e-9 - 1.080e-9), abs=1e-15)
    assert gap == pytest.approx(2.050e-9 - 1.455e-9, abs=1e-15)


def test_stage_margin_both_orders():
    # the same change near the start of the quiet time and near its end, and lines and nodes listed in either order
    time, node = ramp_wave(NODE_MOVES)
    _, other = ramp_wave([(x + 10e-12, 100e-12) for x, _ in NODE_MOVES])
    _, early = ramp_wave([(1.15e-9, 50e-12)])
    _, late = ramp_wave([(1.90e-9, 50e-12)], high=True)
    early_margin = measure.stage_margin(time, {"line": early}, {"a": node, "b": other}, VDD)
    assert early_margin[0] == pytest.approx(1.155e-9 - 1.090e-9, abs=1e-15)
    assert measure.stage_margin(time, {"line": early}, {"b": other, "a": node}, VDD) == early_margin
    late_margin = measure.stage_margin(time, {"line": late}, {"b": other, "a": node}, VDD)
    assert late_margin[0] == pytest.approx(2.020e-9 - 1.945e-9, abs=1e-15)
    both = measure.stage_margin(time, {"x": early, "y": late}, {"a": node}, VDD)
    reverse = measure.stage_margin(time, {"y": late, "x": early}, {"a": node}, VDD)
    assert both == reverse
    assert both[2] == 2


def test_stage_margin_change_meeting_an_edge_is_negative():
    time, node = ramp_wave(NODE_MOVES)
    _, line = ramp_wave([(1.98e-9, 50e-12)])
    margin, _, _ = measure.stage_margin(time, {"line": line}, {"node": node}, VDD)
    assert margin == pytest.approx(2.020e-9 - 2.025e-9, abs=1e-15)
    assert margin < 0


def test_stage_margin_skips_changes_before_after():
    time, node = ramp_wave(NODE_MOVES)
    _, line = ramp_wave([(1.40e-9, 50e-12), (2.40e-9, 50e-12)])
    margin, gap, count = measure.stage_margin(time, {"line": line}, {"node": node}, VDD, after=2.0e-9)
    assert count == 1
    assert margin == pytest.approx(2.405e-9 - 2.080e-9, abs=1e-15)
    assert measure.stage_margin(time, {"line": line}, {"node": node}, VDD, after=5e-9) == (None, None, 0)


def test_stage_margin_until_the_last_edge():
    # the node's last edge has its middle at 4.05 ns; the change at 4.5 ns has no edge after it
    time, node = ramp_wave(NODE_MOVES)
    _, other = ramp_wave([(x + 10e-12, 100e-12) for x, _ in NODE_MOVES[:3]])
    _, line = ramp_wave([(1.43e-9, 50e-12), (4.5e-9, 50e-12)])
    end = measure.last_edge(time, {"a": node, "b": other}, VDD)
    assert end == pytest.approx(3.060e-9, abs=1e-15)
    assert measure.last_edge(time, {"b": other, "a": node}, VDD) == end
    margin, _, count = measure.stage_margin(time, {"line": line}, {"a": node, "b": other}, VDD, until=end)
    assert count == 1
    assert margin == pytest.approx(1.435e-9 - 1.090e-9, abs=1e-15)
    changes = measure.changes_after(time, {"line": line}, VDD)
    assert sum(1 for change in changes if change[0] >= end) == 1
    with pytest.raises(MeasureError, match="both sides"):
        measure.stage_margin(time, {"line": line}, {"a": node}, VDD)
    with pytest.raises(MeasureError, match="not a number"):
        measure.stage_margin(time, {"line": line}, {"a": node}, VDD, until="end")


@pytest.mark.parametrize("nodes, message", [({}, "no stage nodes"), ("flat", "no edge")])
def test_last_edge_garbled(nodes, message):
    time, node = ramp_wave(NODE_MOVES)
    if nodes == "flat":
        nodes = {"a": node, "b": np.zeros_like(time)}
    with pytest.raises(MeasureError, match=message):
        measure.last_edge(time, nodes, VDD)


def test_stage_margin_repeated_time_points():
    time, node = ramp_wave(NODE_MOVES)
    _, line = ramp_wave([(1.43e-9, 50e-12)])
    index = np.insert(np.arange(time.size), 2000, 2000)
    assert measure.stage_margin(time[index], {"line": line[index]}, {"node": node[index]}, VDD) == \
        measure.stage_margin(time, {"line": line}, {"node": node}, VDD)


@pytest.mark.parametrize("change, message", [
    ("nan", "non-finite"),
    ("backwards", "backwards"),
    ("short", "samples"),
    ("no lines", "no lines"),
    ("no nodes", "no stage nodes"),
    ("half move", "whole"),
    ("lonely change", "both sides"),
])
def test_stage_margin_garbled(change, message):
    time, node = ramp_wave(NODE_MOVES)
    _, line = ramp_wave([(1.43e-9, 50e-12)])
    lines, nodes = {"line": line}, {"node": node}
    if change == "nan":
        line = line.copy()
        line[1500] = np.nan
        lines = {"line": line}
    elif change == "backwards":
        time = time.copy()
        time[3000] = time[10]
    elif change == "short":
        lines = {"line": line[:-5]}
    elif change == "no lines":
        lines = {}
    elif change == "no nodes":
        nodes = {}
    elif change == "half move":
        # the line leaves 10 % and passes 50 % but stops short of 90 %
        line = np.interp(time, [0, 1.43e-9, 1.46e-9, 6e-9], [0, 0, 0.7 * VDD, 0.7 * VDD])
        lines = {"line": line}
    elif change == "lonely change":
        _, line = ramp_wave([(0.5e-9, 50e-12)])
        lines = {"line": line}
    with pytest.raises(MeasureError, match=message):
        measure.stage_margin(time, lines, nodes, VDD)


# setup and hold of the retiming's capture against the logic's line changes

def test_capture_margins_known_answer():
    # capture rises at 1, 2, 3 and 4 ns (middle at +50 ps); the line moves from 1.43 ns and settles at 1.475 ns
    time, clock = ramp_wave([(t, 100e-12) for t in (1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9, 4e-9)])
    _, line = ramp_wave([(1.43e-9, 50e-12)])
    setup, hold, count, left = measure.capture_margins(time, {"line": line}, clock, VDD)
    assert (count, left) == (1, 0)
    assert setup == pytest.approx(2.050e-9 - 1.475e-9, abs=1e-15)
    assert hold == pytest.approx(1.435e-9 - 1.050e-9, abs=1e-15)


def test_capture_margins_both_orders_and_after():
    time, clock = ramp_wave([(t, 100e-12) for t in (1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9, 4e-9)])
    _, early = ramp_wave([(1.43e-9, 50e-12)])
    _, late = ramp_wave([(2.90e-9, 50e-12)], high=True)
    both = measure.capture_margins(time, {"a": early, "b": late}, clock, VDD)
    assert both == measure.capture_margins(time, {"b": late, "a": early}, clock, VDD)
    assert both[2] == 2
    # the late change settles 20 ps after its 50 % point, 125 ps before the rise at 3.05 ns
    assert both[0] == pytest.approx(3.050e-9 - 2.945e-9, abs=1e-15)
    assert measure.capture_margins(time, {"a": early, "b": late}, clock, VDD, after=2e-9)[2] == 1
    assert measure.capture_margins(time, {"a": early}, clock, VDD, after=5e-9) == (None, None, 0, 0)


def test_capture_margins_until():
    # the change at 3.9 ns has no rise after it in the record, so it is left out before the last rise
    time, clock = ramp_wave([(t, 100e-12) for t in (1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9)])
    _, early = ramp_wave([(1.43e-9, 50e-12)])
    _, late = ramp_wave([(3.9e-9, 50e-12)], high=True)
    last = measure.crossings(time, clock, VDD / 2, "rise")[-1]
    for lines in ({"a": early, "b": late}, {"b": late, "a": early}):
        setup, hold, count, left = measure.capture_margins(time, lines, clock, VDD, until=last)
        assert (count, left) == (1, 1)
        assert setup == pytest.approx(2.050e-9 - 1.475e-9, abs=1e-15)
    with pytest.raises(MeasureError, match="both sides"):
        measure.capture_margins(time, {"a": early, "b": late}, clock, VDD)
    with pytest.raises(MeasureError, match="not a number"):
        measure.capture_margins(time, {"a": early}, clock, VDD, until="late")
    assert measure.capture_margins(time, {"b": late}, clock, VDD, until=last) == (None, None, 0, 1)


def test_capture_margins_change_on_the_clock_is_negative():
    time, clock = ramp_wave([(t, 100e-12) for t in (1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9)])
    # the line's middle at 2.045 ns lies before the rise's at 2.05 ns, and it settles at 2.065 ns
    _, line = ramp_wave([(2.02e-9, 50e-12)])
    setup, _, _, _ = measure.capture_margins(time, {"line": line}, clock, VDD)
    assert setup == pytest.approx(2.050e-9 - 2.065e-9, abs=1e-15)


@pytest.mark.parametrize("change, message", [
    ("no rise before", "both sides"),
    ("nan clock", "non-finite"),
    ("short clock", "samples"),
    ("no lines", "no lines"),
])
def test_capture_margins_garbled(change, message):
    time, clock = ramp_wave([(t, 100e-12) for t in (1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9)])
    _, line = ramp_wave([(1.43e-9, 50e-12)])
    lines = {"line": line}
    if change == "no rise before":
        _, line = ramp_wave([(0.5e-9, 50e-12)])
        lines = {"line": line}
    elif change == "nan clock":
        clock = clock.copy()
        clock[2500] = np.nan
    elif change == "short clock":
        clock = clock[:-3]
    elif change == "no lines":
        lines = {}
    with pytest.raises(MeasureError, match=message):
        measure.capture_margins(time, lines, clock, VDD)


def test_stage_margin_ignores_a_half_move_before_after():
    # the lines start from a level that the run's start leaves half way, then change once at 2.4 ns
    time, node = ramp_wave(NODE_MOVES)
    _, line = ramp_wave([(2.40e-9, 50e-12)])
    line = np.where(time < 0.9e-9, 0.5 * VDD, line)
    with pytest.raises(MeasureError, match="whole"):
        measure.stage_margin(time, {"line": line}, {"node": node}, VDD)
    margin, _, count = measure.stage_margin(time, {"line": line}, {"node": node}, VDD, after=2.0e-9)
    assert count == 1
    assert margin == pytest.approx(2.405e-9 - 2.080e-9, abs=1e-15)


# step_places

@pytest.mark.parametrize("swap", [False, True])
def test_step_places_worst_ratio_and_reversals_either_order(swap):
    table = band_table()
    quiet, rough = linear_sweep(table, 0), linear_sweep(table, 15)
    quiet[30:] -= 5e-12
    rough[45:] += 6e-12
    sweeps = {15: rough, 0: quiet} if swap else {0: quiet, 15: rough}
    places = measure.step_places(sweeps)
    assert (places["band"], places["code"]) == (15, 45)
    assert places["ratio"] == pytest.approx((FINE + 6e-12) / (FINE + 6e-12 / 63), rel=1e-9)
    assert places["reversals"] == [(0, 30)]


def test_step_places_reversed_sweep_names_every_step():
    table = band_table()
    places = measure.step_places({4: linear_sweep(table, 4)[::-1]})
    assert places["ratio"] == math.inf
    assert places["reversals"] == [(4, code) for code in range(1, 64)]


def test_step_places_equal_ratios_take_the_lower_band():
    table = band_table()
    first, second = linear_sweep(table, 1), linear_sweep(table, 9)
    first[20:] += 3e-12
    second[20:] += 3e-12
    for sweeps in ({9: second, 1: first}, {1: first, 9: second}):
        places = measure.step_places(sweeps)
        assert (places["band"], places["code"]) == (1, 20)


@pytest.mark.parametrize("sweeps, message", [
    ({}, "no band"),
    ([staircase()], "no band"),
    ({16: staircase()}, "band number"),
    ({True: staircase()}, "band number"),
    ({3: staircase()[:50]}, "50 values"),
    ({3: np.where(np.arange(64) == 5, math.nan, staircase())}, "non-finite"),
    ({3: -staircase()}, "non-positive"),
])
def test_step_places_garbled(sweeps, message):
    with pytest.raises(MeasureError, match=message):
        measure.step_places(sweeps)
