import math

import numpy as np
import pytest

from cauvet import dco_bench
from cauvet.measure import MeasureError

from clock_waves import EDGE, LEVEL, SAMPLE, VDD, waveform


def paced(periods, first=0.6e-9, lead=3e-12, skew=0.0):
    """Edges of a ring paced like the bench: a change just after an edge, then 1.5 periods a code.

    skew lengthens the half period that follows each change, which the bench must not measure."""
    edges = [first, first + periods[0] / 2, first + periods[0], first + 1.5 * periods[0]]
    bounds = [0.3e-9]
    for period in periods[1:]:
        bounds.append(edges[-1] + lead)
        edges.append(edges[-1] + period / 2 + skew)
        edges.append(edges[-1] + period / 2)
        edges.append(edges[-1] + period / 2)
    bounds.append(edges[-1] + lead)
    return edges, bounds


PERIODS = [2.000e-9, 2.004e-9, 2.011e-9, 2.013e-9, 2.020e-9]


# code_cycles

@pytest.mark.parametrize("start_high", [True, False])
def test_code_cycles_periods_and_kinds(start_high):
    edges, bounds = paced(PERIODS)
    time, value = waveform(edges, start_high)
    cycles = dco_bench.code_cycles(time, value, LEVEL, bounds)
    periods = [second - first for first, second, _ in cycles]
    assert np.allclose(periods, PERIODS, rtol=0, atol=1e-16)

    first_kind = "rise" if start_high else "fall"
    kinds = [kind for _, _, kind in cycles]
    assert kinds == [first_kind, dco_bench.opposite(first_kind)] * 2 + [first_kind]


def test_code_cycles_skips_mixed_half_period():
    edges, bounds = paced(PERIODS, skew=30e-12)
    time, value = waveform(edges)
    cycles = dco_bench.code_cycles(time, value, LEVEL, bounds)
    assert np.allclose([second - first for first, second, _ in cycles], PERIODS, rtol=0, atol=1e-16)


def test_code_cycles_marks_rounded_early():
    edges, bounds = paced(PERIODS)
    time, value = waveform(edges)
    early = [bound - 10e-12 for bound in bounds]
    cycles = dco_bench.code_cycles(time, value, LEVEL, early)
    assert np.allclose([second - first for first, second, _ in cycles], PERIODS, rtol=0, atol=1e-16)


def test_code_cycles_takes_last_period_of_long_window():
    edges, bounds = paced([2e-9, 2.01e-9])
    edges = edges[:4] + [edges[3] + 1e-9, edges[3] + 2e-9] + [t + 2e-9 for t in edges[4:]]
    bounds = [bounds[0], bounds[1] + 2e-9, bounds[2] + 2e-9]
    time, value = waveform(edges)
    cycles = dco_bench.code_cycles(time, value, LEVEL, bounds)
    assert np.allclose([second - first for first, second, _ in cycles], [2e-9, 2.01e-9], rtol=0, atol=1e-16)


@pytest.mark.parametrize("bounds, message", [
    ([0.3e-9], "two bounds"),
    ([], "two bounds"),
    ([0.3e-9, 1.2e-9], "3 needed"),
])
def test_code_cycles_garbled_bounds(bounds, message):
    edges, _ = paced(PERIODS)
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match=message):
        dco_bench.code_cycles(time, value, LEVEL, bounds)


def test_code_cycles_missing_edge():
    edges, bounds = paced(PERIODS)
    del edges[8:10]
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match="edges between"):
        dco_bench.code_cycles(time, value, LEVEL, bounds)


# retimed_cycles

def retimed(periods, first=0.6e-9, lead=3e-12, low_share=0.5):
    """Edges of a ring paced like the retimed run, from a rise: a change just after each fall, each
    code's period running from one fall to the next, and the marks of the changes and of the last
    fall, which ends the last code's period."""
    falls = [first + 1e-9]
    edges = [first]
    for period in periods:
        edges += [falls[-1], falls[-1] + low_share * period]
        falls.append(falls[-1] + period)
    edges.append(falls[-1])
    marks = [fall + lead for fall in falls[:len(periods) - 1]] + [falls[-1] + lead]
    return edges, marks


@pytest.mark.parametrize("order", [1, -1])
def test_retimed_cycles_periods_in_either_order(order):
    periods = PERIODS[::order]
    edges, marks = retimed(periods)
    time, value = waveform(edges, start_high=False)
    cycles = dco_bench.retimed_cycles(time, value, LEVEL, marks)
    assert np.allclose([second - first for first, second, _ in cycles], periods, rtol=0, atol=1e-16)
    assert [kind for _, _, kind in cycles] == ["fall"] * len(periods)


def test_retimed_cycles_first_period_starts_at_the_first_change():
    edges, marks = retimed(PERIODS)
    time, value = waveform(edges, start_high=False)
    cycles = dco_bench.retimed_cycles(time, value, LEVEL, marks)
    assert cycles[0][0] == pytest.approx(marks[0] - 3e-12, abs=1e-15)
    assert cycles[1][0] == pytest.approx(marks[1] - 3e-12, abs=1e-15)


def test_retimed_cycles_marks_rounded_early():
    edges, marks = retimed(PERIODS)
    time, value = waveform(edges, start_high=False)
    early = [mark - 10e-12 for mark in marks]
    cycles = dco_bench.retimed_cycles(time, value, LEVEL, early)
    assert np.allclose([second - first for first, second, _ in cycles], PERIODS, rtol=0, atol=1e-16)


def test_retimed_cycles_doubled_period_is_not_halved():
    periods = [2e-9, 4e-9, 2e-9]
    edges, marks = retimed(periods)
    time, value = waveform(edges, start_high=False)
    cycles = dco_bench.retimed_cycles(time, value, LEVEL, marks)
    assert np.allclose([second - first for first, second, _ in cycles], periods, rtol=0, atol=1e-16)


@pytest.mark.parametrize("marks, message", [
    ([1.6e-9], "end mark"),
    ([], "end mark"),
    ([0.3e-9, 5.7e-9], "no fall before"),
    ([1.6e-9, 9.7e-9], "falls between"),
])
def test_retimed_cycles_garbled_marks(marks, message):
    edges, _ = retimed(PERIODS)
    time, value = waveform(edges, start_high=False)
    with pytest.raises(MeasureError, match=message):
        dco_bench.retimed_cycles(time, value, LEVEL, marks)


RECORDS = [
    ("code_cycles", lambda: paced(PERIODS), True),
    ("retimed_cycles", lambda: retimed(PERIODS), False),
]


@pytest.mark.parametrize("cycles, record, start_high", RECORDS)
@pytest.mark.parametrize("marks, message", [
    ([3.6e-9, 1.6e-9], "strictly increasing"),
    ([1.6e-9, math.nan], "finite"),
    (["a", "b"], "not numeric"),
])
def test_cycles_garbled_marks(cycles, record, start_high, marks, message):
    edges, _ = record()
    time, value = waveform(edges, start_high=start_high)
    with pytest.raises(MeasureError, match=message):
        getattr(dco_bench, cycles)(time, value, LEVEL, marks)


@pytest.mark.parametrize("cycles, record, start_high", RECORDS)
def test_cycles_garbled_waveform(cycles, record, start_high):
    edges, marks = record()
    time, value = waveform(edges, start_high=start_high)
    measure = getattr(dco_bench, cycles)
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure(time[::-1], value[::-1], LEVEL, marks)
    value[100] = math.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure(time, value, LEVEL, marks)


def test_retimed_cycles_missing_edge():
    edges, marks = retimed(PERIODS)
    del edges[4:6]
    time, value = waveform(edges, start_high=False)
    with pytest.raises(MeasureError, match="falls between|alternate"):
        dco_bench.retimed_cycles(time, value, LEVEL, marks)


def test_retimed_cycles_extra_edge_pair_fails():
    edges, marks = retimed(PERIODS)
    edges = edges[:4] + [edges[3] + 0.3e-9, edges[3] + 0.6e-9] + [t + 0.6e-9 for t in edges[4:]]
    marks = marks[:1] + [mark + 0.6e-9 for mark in marks[1:]]
    time, value = waveform(edges, start_high=False)
    with pytest.raises(MeasureError, match="falls between"):
        dco_bench.retimed_cycles(time, value, LEVEL, marks)


def test_retimed_cycles_two_changes_in_one_low_phase_fail():
    # the pause bug of doc/failures/dco-retimed-double-pause: the second change made at once
    edges, marks = retimed(PERIODS)
    marks = [marks[0], marks[0] + 5e-12] + marks[2:]
    time, value = waveform(edges, start_high=False)
    with pytest.raises(MeasureError, match="0 falls between"):
        dco_bench.retimed_cycles(time, value, LEVEL, marks)


# check_stopped

def stop_case(extra=None):
    edges = [1.0e-9, 2.0e-9, 3.0e-9]
    if extra is not None:
        edges.append(extra)
    edges.append(5.0e-9)
    return waveform(edges, start_high=False, stop=6e-9)


def test_check_stopped_passes_quiet_ring():
    time, value = stop_case()
    dco_bench.check_stopped(time, value, LEVEL, 2.05e-9, 3.3e-9, 3.6e-9)


@pytest.mark.parametrize("stopped, changed, started, message", [
    (2.05e-9, 2.9e-9, 3.6e-9, "still running"),
    (1.05e-9, 3.3e-9, 3.6e-9, "still running"),
    (3.3e-9, 2.05e-9, 3.6e-9, "out of order"),
])
def test_check_stopped_rejects(stopped, changed, started, message):
    time, value = stop_case()
    with pytest.raises(MeasureError, match=message):
        dco_bench.check_stopped(time, value, LEVEL, stopped, changed, started)


def test_check_stopped_rejects_edge_after_change():
    time, value = stop_case(extra=3.5e-9)
    with pytest.raises(MeasureError, match="still running"):
        dco_bench.check_stopped(time, value, LEVEL, 2.05e-9, 3.3e-9, 3.6e-9)


def test_check_stopped_rejects_low_rest():
    time, value = stop_case()
    with pytest.raises(MeasureError, match="rests low"):
        dco_bench.check_stopped(time, VDD - value, LEVEL, 2.05e-9, 3.3e-9, 3.6e-9)


# transition and spacing

def ramps(edges, rise, fall, start_high=False, stop=6e-9):
    """Clock whose rising ramps last rise and falling ramps fall, each centred on its edge time."""
    level = VDD if start_high else 0.0
    knots_t, knots_v = [0.0], [level]
    for t in edges:
        length = fall if level else rise
        knots_t += [t - length / 2, t + length / 2]
        knots_v += [level, VDD - level]
        level = VDD - level
    knots_t.append(stop)
    knots_v.append(level)
    time = np.arange(0.0, stop, 1e-12)
    return time, np.interp(time, knots_t, knots_v)


@pytest.mark.parametrize("start_high", [False, True])
def test_transition_mean_of_both_edges(start_high):
    time, value = ramps([1e-9, 2e-9, 3e-9, 4e-9], 100e-12, 200e-12, start_high)
    result = dco_bench.transition(time, value, 0.5e-9, 4.5e-9, VDD)
    assert result == pytest.approx(0.6 * 150e-12, rel=1e-6)


def test_transition_counts_only_edges_that_begin_in_window():
    time, value = ramps([1e-9, 2e-9, 3e-9], 100e-12, 300e-12)
    assert dco_bench.transition(time, value, 0.5e-9, 1.5e-9, VDD) == pytest.approx(60e-12, rel=1e-6)
    assert dco_bench.transition(time, value, 1.5e-9, 2.5e-9, VDD) == pytest.approx(180e-12, rel=1e-6)


@pytest.mark.parametrize("start_high", [False, True])
def test_spacing_known_delay(start_high):
    edges = [1e-9, 2e-9, 3e-9, 4e-9]
    time, early = ramps(edges, 100e-12, 100e-12, start_high)
    _, late = ramps([t + 33e-12 for t in edges], 100e-12, 100e-12, start_high)
    assert dco_bench.spacing(time, early, late, 0.5e-9, 4.5e-9, VDD) == pytest.approx(33e-12, abs=1e-16)


def test_transition_and_spacing_empty_window():
    time, value = ramps([1e-9, 2e-9], 100e-12, 100e-12)
    with pytest.raises(MeasureError, match="no interpolator transition"):
        dco_bench.transition(time, value, 3e-9, 4e-9, VDD)
    with pytest.raises(MeasureError, match="no interpolator input edges"):
        dco_bench.spacing(time, value, value, 3e-9, 4e-9, VDD)


def test_slew_ratios_known_answer():
    edges = [1e-9, 2e-9, 3e-9, 4e-9]
    time, ca_ramp = ramps(edges, 100e-12, 100e-12)
    waves = {"time": time, "xdco.ca": ca_ramp,
             "xdco.xfine1.cb": ramps([t + 50e-12 for t in edges], 100e-12, 100e-12)[1],
             "p1a": ramps([t + 200e-12 for t in edges], 50e-12, 50e-12)[1],
             "p1b": ramps([t + 210e-12 for t in edges], 50e-12, 50e-12)[1],
             "xdco.xfine2.mix": ramps([t + 300e-12 for t in edges], 30e-12, 30e-12)[1]}
    ratios = dco_bench.slew_ratios(waves, [(0.9e-9, 2.9e-9, "rise"), (1.9e-9, 3.9e-9, "fall")])
    assert ratios["slew_ratio_fine1"] == pytest.approx(60e-12 / 50e-12, rel=1e-6)
    assert ratios["slew_ratio_fine1_out"] == pytest.approx(30e-12 / 50e-12, rel=1e-6)
    assert ratios["slew_ratio_fine2"] == pytest.approx(18e-12 / 10e-12, rel=1e-4)


# duty over both kinds of cycle

def test_duties_rise_and_fall_cycles():
    period, lag = 2e-9, 150e-12
    rises = [0.5e-9 + k * period for k in range(6)]
    edges = sorted(rises + [t + 0.48 * period for t in rises])
    time, clk_out = waveform([t + lag for t in edges], start_high=False, stop=14e-9)
    waves = {"time": time, "clk_out": clk_out}
    cycles = [(rises[1], rises[2], "rise"), (rises[2] + 0.48 * period, rises[3] + 0.48 * period, "fall")]
    low, high = dco_bench.duties([(waves, cycles)])
    assert low == pytest.approx(48.0, abs=1e-9)
    assert high == pytest.approx(48.0, abs=1e-9)


def test_duties_without_cycle_in_range():
    time, clk_out = waveform([1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError, match="400 to 600 MHz"):
        dco_bench.duties([({"time": time, "clk_out": clk_out}, [(1e-9, 2e-9, "rise")])])


# lock bands, dither codes and the retimed lines of the margin runs

def ladder(first=1.1e-9, coarse=200e-12, span=1.3):
    code0 = first + coarse * np.arange(16)
    return np.column_stack([code0, code0 + span * coarse])


@pytest.mark.parametrize("start", [3, 5, 4])
def test_lock_band_from_either_side(start):
    # 2.0 ns lies in band 4 (1.9 to 2.16 ns) at code 24, and band 3 (1.7 to 1.96 ns) is below it
    assert dco_bench.lock_band(ladder(), 2.0e-9, start) == 4


def test_lock_band_takes_the_neighbour_from_the_outer_quarter():
    # bands 3 (1.7 to 2.02 ns) and 4 (1.9 to 2.22 ns) both hold 1.95 ns, at codes 49.2 and 9.8
    table = ladder(span=1.6)
    assert dco_bench.lock_band(table, 1.95e-9, 4) == 3
    assert dco_bench.lock_band(table, 1.95e-9, 3) == 3
    # 2.0 ns lies at code 19.7 of band 4, inside its middle half
    assert dco_bench.lock_band(table, 2.0e-9, 3) == 4
    assert dco_bench.lock_band(table, 2.0e-9, 4) == 4


def test_lock_band_gap_or_out_of_range():
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_bench.lock_band(ladder(span=0.5), 2.05e-9, 4)
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_bench.lock_band(ladder(), 0.5e-9, 1)
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_bench.lock_band(ladder(), 9e-9, 14)
    # three tries, as the loop's preset makes them
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_bench.lock_band(ladder(), 2.0e-9, 0)


@pytest.mark.parametrize("table", [ladder()[:15], np.where(np.eye(16, 2, dtype=bool), np.nan, ladder()),
                                   ladder()[:, ::-1]])
def test_lock_band_garbled(table):
    with pytest.raises(MeasureError, match="band table"):
        dco_bench.lock_band(table, 2e-9, 4)


def test_first_band_matches_preset_guess():
    assert dco_bench.first_band(2e-9, "typ") == 4
    assert dco_bench.first_band(2e-9, "slow") == 1
    assert dco_bench.first_band(2e-9, "fast") == 9
    assert dco_bench.first_band(0.1e-9, "typ") == 0
    assert dco_bench.first_band(20e-9, "typ") == 15


def test_dither_codes_known_answer():
    # 2.0 ns lies 0.1/0.26 of the way from code 0 to code 63: code 24, group crossing 23 to 24
    assert dco_bench.dither_codes([1.9e-9, 2.16e-9], 2.0e-9) == [24, 25, 24, 23, 24, 23]
    # 2.1 ns gives code 48, whose own crossing is 47 to 48
    assert dco_bench.dither_codes([1.9e-9, 2.16e-9], 2.1e-9) == [48, 49, 48, 47, 48, 47]


def test_dither_codes_clipped_at_the_ends():
    assert dco_bench.dither_codes([1.9e-9, 2.16e-9], 1.0e-9) == [0, 1, 0, 7, 8, 7]
    assert dco_bench.dither_codes([1.9e-9, 2.16e-9], 3.0e-9) == [62, 63, 62, 55, 56, 55]


@pytest.mark.parametrize("ends", [[2e-9], [2.1e-9, 2e-9], [2e-9, math.nan], np.ones(10) * 2e-9])
def test_dither_codes_garbled(ends):
    with pytest.raises(MeasureError):
        dco_bench.dither_codes(ends, 2e-9)


@pytest.mark.parametrize("code", range(64))
def test_retimed_lines_carry_every_code(code):
    levels = dco_bench.code_levels(code)
    fixed = {"vss": 0, "vdd": 1}
    retimed = {f"{line.replace('_', '_q_', 1)}": levels[line] for line in dco_bench.RETIMED_INPUTS}
    seen = [fixed[line] if line in fixed else retimed[line] for line in dco_bench.RETIMED_DCO_LINES]
    assert seen == [levels[line] for line in dco_bench.FINE_LINES]


def test_capture_lead_known_answer_and_order():
    rises = [1.0e-9, 3.0e-9, 5.0e-9]
    assert dco_bench.capture_lead([0.7e-9, 2.8e-9], rises) == pytest.approx(0.2e-9)
    assert dco_bench.capture_lead([2.8e-9, 0.7e-9], rises) == pytest.approx(0.2e-9)
    assert dco_bench.capture_lead([2.8e-9, 0.7e-9], rises[::-1]) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("captures, rises, message", [
    ([], [1e-9], "no finite"),
    ([0.5e-9, math.nan], [1e-9], "no finite"),
    ([2e-9], [1e-9], "no rise"),
])
def test_capture_lead_garbled(captures, rises, message):
    with pytest.raises(MeasureError, match=message):
        dco_bench.capture_lead(captures, rises)


def test_margin_figures_names_and_units():
    figures = {"fine1": (12e-12, 300e-12, 2), "fine2": (40e-12, 350e-12, 5), "capture_lead": 250e-12}
    printed = dco_bench.margin_figures(figures, "_n6")
    assert printed == pytest.approx({
        "capture_lead_ps_n6": 250.0,
        "fine1_line_margin_ps_n6": 12.0, "fine1_change_to_edge_ps_n6": 300.0, "fine1_line_changes_n6": 2,
        "fine2_line_margin_ps_n6": 40.0, "fine2_change_to_edge_ps_n6": 350.0, "fine2_line_changes_n6": 5,
    })


def test_retime_nodeset_known_levels():
    levels = {line: 0 for line in dco_bench.RETIMED_INPUTS}
    levels["f1a_0"] = 1
    line = dco_bench.retime_nodeset(levels, 1.2)
    assert line.startswith(".nodeset ")
    guesses = dict(item.split("=") for item in line.split()[1:])
    assert len(guesses) == 6 * 14
    assert guesses["v(f1a_q_0)"] == "1.2" and guesses["v(xretime.xbit_f1a_0.gate)"] == "0"
    assert guesses["v(f2_q_6)"] == "0" and guesses["v(xretime.xbit_f2_6.held_n)"] == "1.2"


def test_retime_nodeset_either_order():
    levels = {line: k % 2 for k, line in enumerate(dco_bench.RETIMED_INPUTS)}
    reverse = dict(reversed(list(levels.items())))
    assert dco_bench.retime_nodeset(levels, 1.14) == dco_bench.retime_nodeset(reverse, 1.14)


def test_retime_nodeset_missing_line_fails():
    levels = {line: 0 for line in dco_bench.RETIMED_INPUTS[1:]}
    with pytest.raises(KeyError):
        dco_bench.retime_nodeset(levels, 1.2)


# hold after a start

def waits(control):
    return [line for line in control.lines if line.startswith("let later")]


@pytest.mark.parametrize("corner, hold", [("typ", 20e-9), ("slow", 30e-9), ("fast", 13e-9), ("slow_cold", 30e-9)])
def test_start_hold_scales_with_the_corner(corner, hold):
    assert dco_bench.start_hold(corner) == pytest.approx(hold)


def test_start_holds_the_first_code_from_en_rise():
    control = dco_bench.Control(0, 0)
    control.start(0, 20e-9)
    assert waits(control) == ["let later = now + 2e-08"]
    # the hold counts from the start mark and ends at a rise, after which the code changes
    text = "\n".join(control.lines)
    assert text.index("echo mark start 0") < text.index("let later")
    assert control.last == "rise"
    assert control.stops == 6
    assert control.held == 20e-9


def test_restart_holds_none():
    control = dco_bench.Control(0, 0)
    control.start(0, 20e-9)
    control.change(63)
    before = len(waits(control))
    control.restart(1)
    # the restart's own waits: the quiet ring and the band change, no hold
    assert waits(control)[before:] == [f"let later = now + {dco_bench.SETTLE:.6g}", "let later = now + 2e-10"]
    assert control.held == 20e-9


def test_start_without_hold_measures_the_second_period():
    control = dco_bench.Control(4, 0)
    control.start(4, None)
    assert not waits(control)
    assert control.stops == 4 and control.held == 0 and control.last == "rise"


def test_run_length_covers_the_holds(monkeypatch):
    seen = []

    def capture(name, sources, control, probes, retime=False):
        seen.append(next(line for line in control if line.startswith("tran")))
        raise RuntimeError("captured")

    monkeypatch.setattr(dco_bench, "run_deck", capture)
    control = dco_bench.Control(0, 0)
    control.start(0, 30e-9)
    control.restart(1, 5e-9)
    with pytest.raises(RuntimeError):
        control.run("band_ends", ["dco_out"])
    stop = 1e-9 + 3e-9 * control.stops + 35e-9
    assert seen == [f"tran 1e-11 {stop:.6g} 0 1e-11"]


@pytest.mark.parametrize("hold", [-1e-9, math.nan, math.inf])
def test_start_rejects_a_garbled_hold(hold):
    with pytest.raises(ValueError):
        dco_bench.Control(0, 0).start(0, hold)


def test_macro_loads_on_dco_out_fb_and_dith_clk():
    lines = dco_bench.clock_root_lines()
    caps = {}
    for line in lines:
        if line.startswith("c"):
            words = line.split()
            caps[words[1]] = caps.get(words[1], 0.0) + float(words[3].rstrip("f"))
    assert caps["dco_out"] == 8 and caps["fb"] == 7.5 and caps["dith_clk"] == 12
    assert caps["clk_out"] == 200


# a deck whose operating point is not found runs again with the next solver setting

@pytest.mark.parametrize("setting, lines", [
    (("KLU", []), ["option klu"]),
    (("KLU with rshunt", ["option rshunt=1e12"]), ["option klu", "option rshunt=1e12"]),
    (("sparse", None), []),
    (("sparse with rshunt", ["option rshunt=1e12"]), ["option rshunt=1e12"]),
])
def test_solver_text(setting, lines):
    text = ".control\nset num_threads=1\noption klu\ntran 1e-11 1e-9\n.endc\n"
    changed = dco_bench.solver_text(text, setting).splitlines()
    assert changed == [".control", "set num_threads=1"] + lines + ["tran 1e-11 1e-9", ".endc"]


def test_solver_text_without_klu_fails():
    with pytest.raises(ValueError):
        dco_bench.solver_text(".control\ntran 1e-11 1e-9\n.endc\n", dco_bench.SOLVER_SETTINGS[1])


def fake_runs(monkeypatch, tmp_path, logs):
    texts = []

    def run(text, folder, name):
        texts.append(text)
        if len(texts) <= len(logs):
            (folder / f"{name}.log").write_text(logs[len(texts) - 1])
            raise dco_bench.spice.SimulationError(f"{name}: ngspice failed")
        (folder / f"{name}.log").write_text("done")
        return "done"

    monkeypatch.setattr(dco_bench, "run_paused", run)
    monkeypatch.setattr(dco_bench.spice, "run", run)
    monkeypatch.setattr(dco_bench.spice, "run_folder", lambda name: tmp_path)
    monkeypatch.setattr(dco_bench.spice, "read_wrdata", lambda path, probes: {"time": [0.0]})
    monkeypatch.setattr(dco_bench, "RETRIED_DECKS", {})
    return texts


FAILED_OP = "Error: Transient op failed, timestep too small"


@pytest.mark.parametrize("control", [["stop when time > 0.2n", "tran 1e-11 1e-9"], ["tran 1e-11 1e-9"]])
def test_run_deck_tries_the_next_setting(monkeypatch, tmp_path, control):
    texts = fake_runs(monkeypatch, tmp_path, [FAILED_OP, FAILED_OP])
    sources = {line: "dc 0" for line in dco_bench.LINES}
    dco_bench.run_deck("margins_band5", sources, control, ["dco_out"])
    assert len(texts) == 3
    assert "option klu\n" in texts[0] and "rshunt" not in texts[0]
    assert "option klu\noption rshunt=1e12\n" in texts[1]
    assert "option klu" not in texts[2] and "rshunt" not in texts[2]
    assert dco_bench.RETRIED_DECKS == {"margins_band5": "sparse"}
    assert (tmp_path / "margins_band5_0.log").read_text() == FAILED_OP


def test_run_deck_first_setting_is_not_recorded(monkeypatch, tmp_path):
    texts = fake_runs(monkeypatch, tmp_path, [])
    dco_bench.run_deck("sweep", {line: "dc 0" for line in dco_bench.LINES}, ["tran 1e-11 1e-9"], ["dco_out"])
    assert len(texts) == 1 and dco_bench.RETRIED_DECKS == {}


@pytest.mark.parametrize("logs", [["Error: unknown subckt"], [FAILED_OP] * 4])
def test_run_deck_other_failures_and_the_last_setting_stop(monkeypatch, tmp_path, logs):
    texts = fake_runs(monkeypatch, tmp_path, logs)
    with pytest.raises(dco_bench.spice.SimulationError):
        dco_bench.run_deck("sweep", {line: "dc 0" for line in dco_bench.LINES}, ["tran 1e-11 1e-9"], ["dco_out"])
    assert len(texts) == len(logs) and dco_bench.RETRIED_DECKS == {}
