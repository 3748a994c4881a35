import numpy as np
import pytest

from cauvet import model_blocks
from cauvet.measure import MeasureError

VDD = 1.2
EDGE = 20e-12
SAMPLE = 2e-12


def square(rises, widths, stop, start=0.0):
    """A waveform with 20 ps edges rising at each time in rises and falling its width later."""
    widths = np.broadcast_to(widths, np.shape(rises))
    knots_t, knots_v = [start], [0.0]
    for rise, width in zip(rises, widths):
        knots_t += [rise, rise + EDGE, rise + width, rise + width + EDGE]
        knots_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(start, stop, SAMPLE)
    return time, np.interp(time, knots_t, knots_v)


# tdc sweep

TAU = 20e-12
OFFSET = -25e-12


def staircase(delay, tau=TAU, offset=OFFSET):
    signed = np.clip(np.round((np.asarray(delay) - offset) / tau), -32, 32)
    return np.abs(signed), (signed > 0).astype(float)


def sweep_table(delays):
    count, sign = staircase(delays)
    return np.column_stack([delays, count, sign])


MEASURED = sweep_table(np.concatenate([[-350e-12, -150e-12], np.arange(-56e-12, 8e-12, 7e-12),
                                       [150e-12, 350e-12]]))


def test_tdc_delays_walk_up_and_scale_with_the_corner():
    typ = model_blocks.tdc_delays("typ")
    slow = model_blocks.tdc_delays("slow")
    assert np.all(np.diff(typ) > 0)
    assert typ[0] == pytest.approx(-350e-12) and typ[-1] == pytest.approx(350e-12)
    assert slow == pytest.approx(1.5 * typ)


def test_tdc_figures_known_staircase_in_any_row_order():
    forward = model_blocks.tdc_figures(MEASURED)
    shuffled = model_blocks.tdc_figures(MEASURED[np.random.default_rng(1).permutation(len(MEASURED))])
    for result in (forward, shuffled):
        assert result["tau_s"] == pytest.approx(TAU, rel=0.05)
        assert result["offset_s"] == pytest.approx(OFFSET, abs=5e-12)
        # zero from -35 to -15 ps on the staircase, read at the 7 ps walk's midpoints
        assert result["zero_low_s"] == pytest.approx(-38.5e-12)
        assert result["zero_high_s"] == pytest.approx(-17.5e-12)
        assert result["range_fitted"]
        assert np.all(np.diff(result["table"][:, 0]) > 0)
    assert forward["range_s"] == pytest.approx(shuffled["range_s"])
    assert np.array_equal(forward["table"], shuffled["table"])


def test_filled_rows_reach_32_counts_and_join_the_staircase():
    result = model_blocks.tdc_figures(MEASURED)
    filled = result["filled_rows"]
    assert filled[:, 1].max() == 32 and filled[:, 1].min() >= 1
    assert set(filled[filled[:, 0] > 0, 2]) == {1.0} and set(filled[filled[:, 0] < -60e-12, 2]) == {0.0}
    # nothing is filled inside the walk across the zero bin
    assert not np.any((filled[:, 0] >= -56e-12) & (filled[:, 0] <= 7e-12))
    signed = np.where(result["table"][:, 2] == 1, result["table"][:, 1], -result["table"][:, 1])
    assert np.all(np.diff(signed) >= -1)


@pytest.mark.parametrize("bad", [
    MEASURED[:, :2],
    np.where(np.arange(MEASURED.size).reshape(MEASURED.shape) == 4, np.nan, MEASURED),
    np.array([["a", "b", "c"]] * 5),
    MEASURED[:3],
    np.vstack([MEASURED, MEASURED[:1]]),
])
def test_tdc_figures_rejects_garbled_tables(bad):
    with pytest.raises(MeasureError):
        model_blocks.tdc_figures(bad)


def test_zero_bin_known_answer_either_order():
    delay = np.array([-40, -30, -20, -10, 0, 10]) * 1e-12
    count = np.array([2, 1, 0, 0, 1, 1])
    for order in (slice(None), slice(None, None, -1)):
        low, high = model_blocks.zero_bin(delay[order], count[order])
        assert low == pytest.approx(-25e-12) and high == pytest.approx(-5e-12)


def test_zero_bin_without_zero_and_open_ends():
    delay = np.array([-20, -10, 0, 10]) * 1e-12
    assert all(np.isnan(model_blocks.zero_bin(delay, [1, 1, 1, 1])))
    low, high = model_blocks.zero_bin(delay, [0, 0, 1, 2])
    assert np.isnan(low) and high == pytest.approx(-5e-12)


@pytest.mark.parametrize("delay, count", [
    ([0, 1e-12], [0, 1]),
    ([0, 1e-12, np.nan], [0, 1, 1]),
    ([0, 1e-12, 2e-12], [0, 1]),
    ([0, 0, 2e-12], [0, 1, 1]),
    (["a", "b", "c"], [0, 1, 1]),
])
def test_zero_bin_rejects_garbled_input(delay, count):
    with pytest.raises(MeasureError):
        model_blocks.zero_bin(delay, count)


def test_bench_word_nearest_row_in_any_order():
    table = sweep_table(np.arange(-700e-12, 701e-12, 1e-12))
    shuffled = table[np.random.default_rng(2).permutation(len(table))]
    for rows in (table, shuffled):
        assert model_blocks.bench_word(rows, -25e-12) == 0
        assert model_blocks.bench_word(rows, 0.0) == 1
        assert model_blocks.bench_word(rows, -60e-12) == -2
        assert model_blocks.bench_word(rows, 2e-9) == 32
        assert model_blocks.bench_word(rows, -2e-9) == -32


def test_bench_word_refuses_a_delay_beyond_an_unsaturated_table():
    with pytest.raises(MeasureError):
        model_blocks.bench_word(MEASURED, 400e-12)


@pytest.mark.parametrize("table, delay", [
    (MEASURED[:, :2], 0.0),
    (np.array([["a", "b", "c"]] * 3), 0.0),
    (np.vstack([MEASURED, [0.0, np.nan, 1.0]]), 0.0),
    (MEASURED, float("nan")),
    (MEASURED, "late"),
])
def test_bench_word_rejects_garbled_input(table, delay):
    with pytest.raises(MeasureError):
        model_blocks.bench_word(table, delay)


def tdc_waves(delays, counts, signs, period=model_blocks.TDC_PERIOD):
    """ref, fb, count and sign of a sweep whose word changes 1 ns after each reference edge."""
    refs = model_blocks.REF_START + period * np.arange(len(delays))
    stop = refs[-1] + period
    time, ref = square(refs, period / 2, stop)
    _, fb = square(refs + np.asarray(delays), period / 2, stop)
    knots = np.searchsorted(refs + 1e-9, time) - 1
    count = np.where(knots >= 0, np.asarray(counts, dtype=float)[np.clip(knots, 0, None)], 0.0)
    sign = np.where(knots >= 0, np.asarray(signs, dtype=float)[np.clip(knots, 0, None)], 0.0)
    return time, ref, fb, count, sign


def test_tdc_rows_known_answer():
    delays = np.array([-100e-12, -30e-12, 0.0, 40e-12, 200e-12])
    counts, signs = staircase(delays)
    rows = model_blocks.tdc_rows(*tdc_waves(delays, counts, signs), VDD)
    assert rows[:, 0] == pytest.approx(delays, abs=0.1e-12)
    assert np.array_equal(rows[:, 1], counts) and np.array_equal(rows[:, 2], signs)
    assert set(rows[:, 3]) == {1}


def test_tdc_rows_rejects_garbled_waveforms():
    delays = np.array([-100e-12, -30e-12, 0.0, 40e-12, 200e-12])
    time, ref, fb, count, sign = tdc_waves(delays, *staircase(delays))
    with pytest.raises(MeasureError):
        model_blocks.tdc_rows(time, ref, fb[:-1], count, sign, VDD)
    with pytest.raises(MeasureError):
        model_blocks.tdc_rows(time[::-1], ref, fb, count, sign, VDD)
    with pytest.raises(MeasureError):
        model_blocks.tdc_rows(time, ref, np.where(time > 10e-9, np.nan, fb), count, sign, VDD)
    with pytest.raises(MeasureError):
        # one comparison without its fb edge
        model_blocks.tdc_rows(time, ref, np.where((time > 14e-9) & (time < 18.5e-9), 0.0, fb), count, sign, VDD)
    with pytest.raises(MeasureError):
        model_blocks.tdc_rows(time, ref, fb, count + 0.5, sign, VDD)


def test_clock_pwl_lands_each_interval_on_its_delay():
    delays = np.array([-50e-12, 0.0, 30e-12])
    text, first = model_blocks.clock_pwl(delays, 6e-9, 4, 0.3e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) >= 0)
    rises = values[1::4, 0]
    anchors = model_blocks.REF_START + 6e-9 * np.arange(3) + delays - 0.3e-9
    assert rises[::4][:3] == pytest.approx(anchors)
    assert first == pytest.approx(anchors[0])


# divider chirp

def test_chirp_edges_rise_in_frequency_and_hold_the_top():
    starts, frequency = model_blocks.chirp_edges(1e9, 2e9, 11, 0.3e-9)
    assert frequency[:11] == pytest.approx(np.linspace(1e9, 2e9, 11))
    assert set(frequency[11:]) == {2e9} and frequency.size == 11 + 7
    assert np.diff(starts) == pytest.approx(1 / frequency)
    assert starts[0] == 0.3e-9


def test_ramp_pwl_cuts_ramps_to_a_quarter_period():
    starts = np.array([0.0, 1e-9, 1.4e-9])
    values = np.array(model_blocks.ramp_pwl(starts, 200e-12).split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) >= 0)
    assert values[2, 0] - values[1, 0] == pytest.approx(200e-12)
    assert values[6, 0] - values[5, 0] == pytest.approx(100e-12)


def chirp_waves(ratio, low=0.8e9, high=2.5e9, cycles=40, fail=None):
    """A chirp record of a divider that counts ratio, or ratio + 2 from the fail-th fb interval on."""
    starts, frequency = model_blocks.chirp_edges(low, high, cycles, 0.3e-9)
    stop = starts[-1]
    lag = 100e-12
    time, p1a = square(starts[:-1], 0.5 / frequency, stop)
    _, clk = square(starts[:-1] + lag, 0.5 / frequency, stop)
    release = 0.3e-9 + 2 / low
    _, rst_n = square([release], stop, stop)
    rises = starts[:-1] + lag
    after = np.flatnonzero(rises > release)
    picks, k, interval = [after[0]], after[0], 0
    while True:
        k += ratio + (2 if fail is not None and interval >= fail else 0)
        if k >= rises.size:
            break
        picks.append(k)
        interval += 1
    _, fb = square(rises[picks] + 150e-12, 0.2e-9, stop)
    _, dith = square(rises[after[::2]] + 150e-12, 0.2e-9, stop)
    waves = dict(clk=clk, rst_n=rst_n, fb=fb, dith_clk=dith, p1a=p1a)
    return time, waves, starts, frequency, rises[picks]


@pytest.mark.parametrize("ratio", [4, 5, 6])
def test_chirp_limit_whole_record_counts(ratio):
    time, waves, starts, frequency, _ = chirp_waves(ratio)
    limit, whole = model_blocks.chirp_limit(time, waves, VDD, ratio, starts, frequency)
    assert whole
    assert limit == pytest.approx(2.5e9)


@pytest.mark.parametrize("ratio, fail", [(4, 3), (5, 5), (6, 2)])
def test_chirp_limit_last_counted_interval(ratio, fail):
    time, waves, starts, frequency, picked = chirp_waves(ratio, fail=fail)
    limit, whole = model_blocks.chirp_limit(time, waves, VDD, ratio, starts, frequency)
    assert not whole
    # the interval ending on fb rise `fail` is the last counted one
    cycle = np.searchsorted(starts[:-1] + 100e-12, picked[fail], side="right") - 1
    assert limit == pytest.approx(frequency[cycle])


def test_chirp_limit_refuses_a_divider_that_never_counts():
    time, waves, starts, frequency, _ = chirp_waves(5, fail=0)
    with pytest.raises(MeasureError):
        model_blocks.chirp_limit(time, waves, VDD, 5, starts, frequency)


def test_chirp_limit_rejects_garbled_records():
    time, waves, starts, frequency, _ = chirp_waves(5)
    missing = dict(waves)
    del missing["fb"]
    with pytest.raises(MeasureError):
        model_blocks.chirp_limit(time, missing, VDD, 5, starts, frequency)
    with pytest.raises(MeasureError):
        model_blocks.chirp_limit(time, dict(waves, fb=waves["fb"][:-1]), VDD, 5, starts, frequency)
    with pytest.raises(MeasureError):
        model_blocks.chirp_limit(time[::-1], waves, VDD, 5, starts, frequency)
    with pytest.raises(MeasureError):
        model_blocks.chirp_limit(time, dict(waves, clk=np.where(time > 5e-9, np.nan, waves["clk"])), VDD, 5,
                                 starts, frequency)
    with pytest.raises(MeasureError):
        model_blocks.chirp_limit(time, waves, VDD, 5, starts[:-2], frequency)


# dco points

def line_periods(band, codes, t0=950e-12, coarse=190e-12, fine=4.5e-12, sag=0.0):
    return {code: t0 + band * coarse + code * fine - sag * np.sin(np.pi * code / 63) for code in codes}


def test_band_line_recovers_the_line_in_any_order():
    points = [{"band": band, "periods": line_periods(band, [0, 20, 21, 63])} for band in (2, 5, 7)]
    for order in (points, points[::-1], [points[1], points[2], points[0]]):
        t0, coarse, fine = model_blocks.band_line(order)
        assert t0 == pytest.approx(950e-12) and coarse == pytest.approx(190e-12) and fine == pytest.approx(4.5e-12)


@pytest.mark.parametrize("points", [
    [],
    "points",
    [{"band": 2, "periods": line_periods(2, [0, 63])}],
    [{"band": 2, "periods": {0: 1e-9}}, {"band": 3, "periods": {0: 1.2e-9}}],
    [{"band": 2, "periods": line_periods(2, [0, 63])}, {"band": 16, "periods": line_periods(3, [0, 63])}],
    [{"band": 2, "periods": line_periods(2, [0, 63])}, {"band": 3, "periods": {0: float("nan"), 63: 2e-9}}],
    [{"band": 2, "periods": line_periods(2, [0, 63])}, {"band": 3, "periods": {0.5: 1e-9, 63: 2e-9}}],
    [{"band": 2, "periods": line_periods(2, [0, 63])}, {"periods": line_periods(3, [0, 63])}],
    [{"band": 2, "periods": line_periods(2, [0, 63])}, {"band": 3, "periods": {0: "slow", 63: 2e-9}}],
])
def test_band_line_rejects_garbled_points(points):
    with pytest.raises(MeasureError):
        model_blocks.band_line(points)


def test_line_position_between_measured_codes():
    periods = {0: 1.0e-9, 32: 1.16e-9, 63: 1.3e-9}
    assert model_blocks.line_position(periods, 1.08e-9) == pytest.approx(16)
    assert model_blocks.line_position(periods, 1.2e-9) == pytest.approx(32 + 31 * 0.04 / 0.14)
    assert model_blocks.line_position(periods, 2e-9) is None


def test_choose_band_prefers_the_target_nearest_mid_band():
    ends = {band: line_periods(band, [0, 63]) for band in (3, 4)}
    # bands span 283.5 ps and step by 190 ps: 1.75 ns lies at code 51 of band 3 and code 9 of band 4,
    # and 1.78 ns at codes 58 and 16
    assert model_blocks.choose_band(ends, 1.75e-9, 190e-12) == 3
    assert model_blocks.choose_band(ends, 1.78e-9, 190e-12) == 4
    # a band that was not measured takes the nearest measured band's ends moved by the coarse step
    assert model_blocks.choose_band(ends, 2.5e-9, 190e-12) == 7
    with pytest.raises(MeasureError):
        model_blocks.choose_band(ends, 10e-9, 190e-12)


def test_lock_codes_interpolates_between_neighbours():
    periods = line_periods(4, [0, 30, 31, 32, 63], sag=8e-12)
    target = 0.5 * (periods[30] + periods[31])
    code, step, near = model_blocks.lock_codes(periods, target, 4)
    assert code == pytest.approx(30.5)
    assert near == [30, 31, 32]
    assert step == pytest.approx((periods[32] - periods[30]) / 2)
    with pytest.raises(MeasureError):
        model_blocks.lock_codes(periods, periods[0] + 10e-12, 4)


def test_curve_position_on_a_parabola_in_any_code_order():
    def period(code):
        return 1.5e-9 + 4e-12 * code + 0.02e-12 * code ** 2

    forward = {code: period(code) for code in (0, 32, 63)}
    backward = {code: forward[code] for code in (63, 0, 32)}
    for periods in (forward, backward):
        assert model_blocks.curve_position(periods, period(20)) == pytest.approx(20, abs=0.05)
        # a band one coarse step up, from this band's curve
        assert model_blocks.curve_position(periods, period(20) + 190e-12, 190e-12) == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("periods", [
    {0: 1.5e-9, 63: 1.8e-9},
    {0: 1.8e-9, 32: 1.6e-9, 63: 1.5e-9},
])
def test_curve_position_refuses_too_few_codes_or_a_falling_curve(periods):
    with pytest.raises(MeasureError):
        model_blocks.curve_position(periods, 1.6e-9)


def test_predicted_ends_moves_the_nearest_band():
    ends = {2: {0: 1.3e-9, 63: 1.6e-9}, 6: {0: 2.1e-9, 63: 2.4e-9}}
    assert model_blocks.predicted_ends(ends, 6, 0.2e-9) == (2.1e-9, 2.4e-9)
    assert model_blocks.predicted_ends(ends, 3, 0.2e-9) == pytest.approx((1.5e-9, 1.8e-9))
    # a band halfway between takes the lower band's ends
    assert model_blocks.predicted_ends(ends, 4, 0.2e-9) == pytest.approx((1.7e-9, 2.0e-9))


def test_filled_rows_rejects_a_bad_fit():
    with pytest.raises(MeasureError):
        model_blocks.filled_rows(MEASURED, -20e-12, 0.0)
    with pytest.raises(MeasureError):
        model_blocks.filled_rows(MEASURED, float("nan"), 0.0)
