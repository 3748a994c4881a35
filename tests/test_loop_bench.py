import re
from pathlib import Path

import numpy as np
import pytest

from cauvet import loop_bench, measure, model, spice


def levels(code):
    m, l = divmod(code, 8)
    return [int(k < m) for k in range(8)] + [int(k < m + 1) for k in range(8)] + [int(k < l) for k in range(8)]


@pytest.mark.parametrize("code", [0, 1, 7, 8, 23, 24, 37, 56, 63])
def test_decode_fine_known_codes(code):
    assert loop_bench.decode_fine(levels(code)) == code


def test_decode_fine_counts_lines_not_positions():
    # a code line that lags its neighbours during a change reads as the count of high lines
    lines = levels(24)
    lines[16:24] = [1, 1, 1, 1, 1, 1, 1, 0]
    assert loop_bench.decode_fine(lines) == 31


def test_decode_fine_order_of_groups():
    # f1a and f2 carry the code; f1b is one more than f1a
    assert loop_bench.decode_fine(levels(17)) == 17
    assert loop_bench.decode_fine(levels(17)[::-1]) == 10


@pytest.mark.parametrize("bad", [[], [1] * 23, [1] * 25, ["high"] * 24])
def test_decode_fine_rejects_garbled_lines(bad):
    with pytest.raises(ValueError):
        loop_bench.decode_fine(bad)


# preset

def line(codes, first=1.9e-9, step=4.0e-12):
    return {code: first + step * (code - codes[0]) for code in codes}


def test_fractional_code_on_a_straight_line():
    periods = line(range(20, 27))
    assert loop_bench.fractional_code(periods, 1.9e-9 + 4.0e-12 * 2.25) == pytest.approx(22.25, abs=1e-9)
    assert loop_bench.fine_step(periods) == pytest.approx(4.0e-12, rel=1e-12)


def test_fractional_code_between_unequal_steps():
    # the pair that brackets the target sets the fraction, not the mean step
    periods = {10: 2.000e-9, 11: 2.002e-9, 12: 2.010e-9}
    assert loop_bench.fractional_code(periods, 2.006e-9) == pytest.approx(11.5, abs=1e-9)
    assert loop_bench.fractional_code(periods, 2.001e-9) == pytest.approx(10.5, abs=1e-9)


def test_fractional_code_order_of_the_dict():
    forward = line(range(30, 37))
    backward = dict(reversed(list(forward.items())))
    target = 1.9e-9 + 4.0e-12 * 3.6
    assert loop_bench.fractional_code(forward, target) == pytest.approx(loop_bench.fractional_code(backward, target))
    assert loop_bench.fine_step(forward) == pytest.approx(loop_bench.fine_step(backward))


@pytest.mark.parametrize("periods, target", [
    ({}, 2e-9),
    ({5: 2e-9}, 2e-9),
    (line(range(20, 27)), 1.0e-9),
    (line(range(20, 27)), 3.0e-9),
    ({1: 2.01e-9, 2: 2.00e-9}, 2.005e-9),
    ({1: 2.00e-9, 3: 2.01e-9}, 2.005e-9),
    ({1: 2.00e-9, 2: float("nan")}, 2.005e-9),
    ({"a": 2.00e-9, "b": 2.01e-9}, 2.005e-9),
])
def test_fractional_code_garbled(periods, target):
    with pytest.raises(ValueError):
        loop_bench.fractional_code(periods, target)


@pytest.mark.parametrize("code, word", [(0, 0), (24.4, 24986), (32.0, 32768), (63.9999, 65535)])
def test_preset_word(code, word):
    assert loop_bench.preset_word(code) == word


@pytest.mark.parametrize("bad", [-0.1, 64, float("nan"), "24", True])
def test_preset_word_garbled(bad):
    with pytest.raises(ValueError):
        loop_bench.preset_word(bad)


GAINS = dict(kp=61, ki=8, gear=32)
START = "loop_cosim: band 4 fine 24075/1024 kp 61 ki 8 gear 32"


def test_logic_started_known_line():
    log = "Circuit: cauvet transistor loop\n" + START + "\nNo. of Data Rows : 3001\n"
    loop_bench.logic_started(log, 4, 24075 / 1024, GAINS)


@pytest.mark.parametrize("log", [
    "",                                                        # the logic never printed
    "/tmp/x/loop_cosim.vvp: Unable to open input file.\n",     # d_cosim lost the file
    START.replace("band 4", "band 6") + "\n",                  # the defaults, not the presets
    START.replace("kp 61", "kp 16") + "\n",                    # another gain
    START + "\n" + START + "\n",                               # two logics started
    START[:30] + "\n",                                         # a cut line
])
def test_logic_started_rejects(log):
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.logic_started(log, 4, 24075 / 1024, GAINS)


def test_failed_lines_known_answers():
    log = "\n".join([
        "Circuit: cauvet transistor loop",
        "Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 36/0.",
        "/tmp/tmp.zq/main/build/logic/loop_cosim.vvp: Unable to open input file.",
        "Error: no such vector v(fb)",
        "Warning: redefinition of .subckt coarse_cell, ignored",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "No. of Data Rows : 3001",
    ])
    assert spice.failed_lines(log) == [
        "Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 36/0.",
        "/tmp/tmp.zq/main/build/logic/loop_cosim.vvp: Unable to open input file.",
        "Error: no such vector v(fb)",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    ]
    # the same lines in the other order give the same failures in that order
    reordered = "\n".join(reversed(log.splitlines()))
    assert spice.failed_lines(reordered) == list(reversed(spice.failed_lines(log)))


def test_failed_lines_clean_log():
    assert spice.failed_lines("Circuit: x\nWarning: redefinition of .subckt a, ignored\n") == []


def test_fit_dco_known_line():
    periods = {21: 1988.0e-12, 22: 1992.5e-12, 23: 1997.0e-12, 24: 2001.5e-12}
    t0, slope = loop_bench.fit_dco(periods, offset=0.9e-12)
    assert slope == pytest.approx(4.5e-12)
    assert t0 == pytest.approx(1988.0e-12 - 21 * 4.5e-12 + 0.9e-12)
    # the same codes given in the other order fit the same line
    again = loop_bench.fit_dco(dict(reversed(list(periods.items()))), offset=0.9e-12)
    assert again == pytest.approx((t0, slope))


@pytest.mark.parametrize("periods, offset", [
    ({23: 2e-9}, 0.0),                                  # one code
    ({23: 2e-9, 24: 1.99e-9}, 0.0),                     # falling periods
    ({23: 2e-9, 24: float("nan")}, 0.0),
    ({23: 2e-9, 24: -2e-9}, 0.0),
    ({23.5: 2e-9, 24: 2.01e-9}, 0.0),                   # a fractional code
    ({23: 2e-9, 24: 2.01e-9}, float("inf")),
    ([2e-9, 2.01e-9], 0.0),                             # not a dict
])
def test_fit_dco_garbled(periods, offset):
    with pytest.raises(ValueError):
        loop_bench.fit_dco(periods, offset)


def test_behavioural_macro_lines():
    lines = loop_bench.macro_lines(1.2, (1.8899e-9, 4.671e-12))
    text = "\n".join(lines)
    assert "dco_behav t0=1.889900e-09 step=0 fine=4.671000e-12" in text
    assert "xtdc vdda 0 up dn " + " ".join(loop_bench.TDC) + " tdc" in text
    assert "xmacro" not in text
    with pytest.raises(ValueError):
        loop_bench.macro_lines(1.2, (1.8899e-9, -4.671e-12))


# tdc words

@pytest.mark.parametrize("count, sign, word", [(0, 0, 0), (0, 1, 0), (5, 1, 5), (5, 0, -5), (32, 1, 32), (32, 0, -32)])
def test_decode_tdc_known_words(count, sign, word):
    lines = [int(k < count) for k in range(32)] + [sign]
    assert loop_bench.decode_tdc(lines) == word


@pytest.mark.parametrize("bad", [[], [1] * 32, [1] * 34, [0] * 32 + [2], ["high"] * 33])
def test_decode_tdc_rejects_garbled_lines(bad):
    with pytest.raises(ValueError):
        loop_bench.decode_tdc(bad)


def test_falls_after_takes_the_next_falling_edge():
    falls = np.array([5e-9, 15e-9, 25e-9, 35e-9])
    assert loop_bench.falls_after([10e-9, 20e-9, 30e-9], falls) == pytest.approx([15e-9, 25e-9, 35e-9])
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.falls_after([10e-9, 40e-9], falls)


# quiet run

def ring(codes, periods, start=40e-9):
    """clk_out rises of a ring at the given codes, one period a code, and a code_at that reads the
    code each period runs at."""
    lengths = [periods[c] for c in codes]
    rises = np.concatenate([[start], start + np.cumsum(lengths)])

    def code_at(times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        index = np.clip(np.searchsorted(rises, times, side="right") - 1, 0, len(codes) - 1)
        return np.asarray(codes)[index]
    return rises, code_at


BARE = {22: 1993.0e-12, 23: 1998.0e-12, 24: 2003.5e-12, 25: 2008.0e-12}


def test_ring_period_moves_every_period_to_the_whole_code():
    # a deck 1.2 ps slower than the bare DCO at every code reads 1,999.2 ps at code 23
    deck = {code: period + 1.2e-12 for code, period in BARE.items()}
    codes = [23, 24, 23, 23, 24, 24, 23, 24, 23, 23, 24, 23, 24, 23, 23]
    rises, code_at = ring(codes, deck)
    period = loop_bench.ring_period(rises, code_at, 23, BARE, 40e-9, 1)
    assert period == pytest.approx(1999.2e-12, abs=1e-16)
    # the plain mean carries the dither
    assert np.mean(np.diff(rises[:6])) > 1999.2e-12 + 1e-12


def test_ring_period_takes_whole_reference_cycles():
    # five periods a reference cycle, one of them 1.5 ps short; whole cycles give the mean
    bare = {23: 2000.0e-12, 24: 2005.0e-12}
    lengths = [1998.8e-12 if k % 5 == 0 else 2000.3e-12 for k in range(30)]
    rises = np.concatenate([[0.0], np.cumsum(lengths)])
    at_23 = lambda times: np.full(np.size(times), 23)
    assert loop_bench.ring_period(rises, at_23, 23, bare, 1e-12, 2) == pytest.approx(2000.0e-12, abs=1e-16)
    # a span of one and a half cycles holds the short period once in eight
    assert np.mean(np.diff(rises)[1:9]) == pytest.approx(2000.1125e-12, abs=1e-16)


def test_ring_period_leaves_out_periods_with_a_change():
    codes = [23, 24, 23, 24, 23, 24, 23, 24]
    rises, code_at = ring(codes, BARE)

    def changing(times):
        # the code reads 25 in the second half of every second period
        times = np.atleast_1d(np.asarray(times, dtype=float))
        index = np.clip(np.searchsorted(rises, times, side="right") - 1, 0, len(codes) - 1)
        late = (times - rises[index]) > 0.6 * (rises[index + 1] - rises[index])
        return np.where(late & (index % 2 == 1), 25, np.asarray(codes)[index])
    assert loop_bench.ring_period(rises, changing, 23, BARE, 40e-9, 1) == pytest.approx(BARE[23], abs=1e-16)


def test_ring_period_in_either_order_of_the_bare_periods():
    codes = [23, 24, 24, 23, 23, 24, 23, 23, 24]
    rises, code_at = ring(codes, BARE)
    backward = dict(reversed(list(BARE.items())))
    assert loop_bench.ring_period(rises, code_at, 23, backward, 40e-9, 1) == pytest.approx(
        loop_bench.ring_period(rises, code_at, 23, BARE, 40e-9, 1))


def test_ring_period_garbled():
    codes = [23, 24] * 6
    rises, code_at = ring(codes, BARE)
    with pytest.raises(measure.MeasureError):
        loop_bench.ring_period(rises[::-1], code_at, 23, BARE, 40e-9, 1)
    with pytest.raises(ValueError):
        # the record ends inside the cycles asked for
        loop_bench.ring_period(rises, code_at, 23, BARE, 40e-9, 3)
    with pytest.raises(ValueError):
        loop_bench.ring_period(rises, code_at, 23, BARE, 40e-9, 0)
    with pytest.raises(ValueError):
        # a code the bare DCO was not measured at
        loop_bench.ring_period(rises, lambda times: np.full(np.size(times), 30), 23, BARE, 40e-9, 1)
    with pytest.raises(ValueError):
        loop_bench.ring_period(rises, code_at, 23, BARE, float("nan"), 1)


def test_preset_step_around_the_preset():
    # steps of 5.0, 5.5 and 4.5 ps from 22 to 25 around a preset of 23.4: their mean, not the
    # mean of a wider set
    assert loop_bench.preset_step(BARE, 23.4) == pytest.approx(5.0e-12, abs=1e-16)
    wide = {**BARE, 18: 1970.0e-12, 30: 2040.0e-12}
    assert loop_bench.preset_step(wide, 23.4) == pytest.approx(5.0e-12, abs=1e-16)
    assert loop_bench.preset_step(dict(reversed(list(BARE.items()))), 23.4) == pytest.approx(5.0e-12, abs=1e-16)
    # at the top of the measured set the codes above are missing
    assert loop_bench.preset_step(BARE, 24.2) == pytest.approx((2008.0 - 1998.0) / 2 * 1e-12, abs=1e-16)


@pytest.mark.parametrize("periods, code", [
    (BARE, 25.5), (BARE, 21.0), ({23: 1998e-12, 24: 1990e-12}, 23.5), ({23: 1998e-12}, 23.2),
])
def test_preset_step_garbled(periods, code):
    with pytest.raises(ValueError):
        loop_bench.preset_step(periods, code)


def retimed_levels(code):
    major, minor = divmod(code, 8)
    return [int(k < major) for k in range(7)] + [int(k < minor) for k in range(7)]


@pytest.mark.parametrize("code", [0, 7, 8, 18, 19, 37, 63])
def test_decode_retimed_known_codes(code):
    assert loop_bench.decode_retimed(retimed_levels(code)) == code


@pytest.mark.parametrize("bad", [[], [1] * 13, [1, 0, 1] + [0] * 11, ["high"] * 14, [0] * 7 + [0, 1] + [0] * 5])
def test_decode_retimed_rejects_garbled_lines(bad):
    with pytest.raises(ValueError):
        loop_bench.decode_retimed(bad)


def test_placement_shift_by_hand():
    # quiet lands at 27 ns 1 ps a period slow, the run at 40 ns 2 ps a period slow: at 45 ns the run
    # has 2.5 periods at +2 ps and the quiet run 9 periods at +1 ps
    shift = loop_bench.placement_shift(27e-9, 40e-9, 45e-9, 1e-12, 2e-12)
    assert shift == pytest.approx(2.5 * 2e-12 - 9 * 1e-12)
    # swapping the runs turns the sign
    assert loop_bench.placement_shift(40e-9, 27e-9, 45e-9, 2e-12, 1e-12) == pytest.approx(-shift)
    # before either lands nothing moves
    assert loop_bench.placement_shift(27e-9, 40e-9, 20e-9, 1e-12, 2e-12) == 0.0
    with pytest.raises(ValueError):
        loop_bench.placement_shift(27e-9, float("nan"), 45e-9, 1e-12, 2e-12)


def test_placement_shift_with_another_whole_code():
    # the run holds a whole code 3 ps a period slower from the ring's start at 1 ns until it lands
    # at 40 ns, 19.5 periods, and then 2.5 periods at +2 ps; the quiet run 9 periods at +1 ps
    shift = loop_bench.placement_shift(27e-9, 40e-9, 45e-9, 1e-12, 2e-12, 3e-12)
    assert shift == pytest.approx(19.5 * 3e-12 + 2.5 * 2e-12 - 9 * 1e-12)
    # before the run lands only the whole code counts
    assert loop_bench.placement_shift(27e-9, 40e-9, 21e-9, 1e-12, 2e-12, 3e-12) == pytest.approx(10 * 3e-12)
    for bad in (float("inf"), None, "3e-12"):
        with pytest.raises(ValueError):
            loop_bench.placement_shift(27e-9, 40e-9, 45e-9, 1e-12, 2e-12, bad)


def test_bracketed_period_on_the_line_between_codes():
    periods = {10: 1.996e-9, 11: 1.999e-9, 12: 2.003e-9}
    assert loop_bench.bracketed_period(periods, 11.25) == pytest.approx(2.000e-9)
    assert loop_bench.bracketed_period(periods, 10.0) == pytest.approx(1.996e-9)
    assert loop_bench.bracketed_period(dict(reversed(list(periods.items()))), 11.25) == pytest.approx(2.000e-9)
    with pytest.raises(spice.SimulationError):
        loop_bench.bracketed_period(periods, 12.5)


def test_moved_preset_by_hand():
    periods = {10: 1.996e-9, 11: 1.999e-9, 12: 2.003e-9}
    # the deck runs 1 ps a period slow at 11.25, so the bare line must reach 1,999 ps: code 11
    assert loop_bench.moved_preset(periods, 11.25, 2.001e-9, 3.5e-12) == pytest.approx(11.0)
    # 1 ps fast: the bare line must reach 2,001 ps, half way from 11 to 12
    assert loop_bench.moved_preset(periods, 11.25, 1.999e-9, 3.5e-12) == pytest.approx(11.5)
    # an offset of more than five fine steps stops the bench
    with pytest.raises(spice.SimulationError):
        loop_bench.moved_preset(periods, 11.25, 2.030e-9, 3.5e-12)


# ten-cycle run

def test_correction_drift_known_slope():
    errors = [94e-12, 73e-12, 51e-12] + [14e-12 - 15e-12 * k for k in range(7)]
    assert loop_bench.correction_drift(errors) == pytest.approx(-15e-12)
    # the first cycles, before the correction lands, are left out
    errors[0] = 500e-12
    assert loop_bench.correction_drift(errors) == pytest.approx(-15e-12)


@pytest.mark.parametrize("errors", [[1e-12] * 5, [1e-12] * 6 + [float("nan")] + [1e-12] * 3, "garbled"])
def test_correction_drift_garbled(errors):
    with pytest.raises((measure.MeasureError, ValueError)):
        loop_bench.correction_drift(errors)


def ten_cycle_record(kp, offset, ki=17, N=5, preset=23.4):
    """A ten-cycle run of the model from five steps late, with the DCO's lock code offset from the
    preset, and two cycles more of record."""
    plant = model.PLANTS["typ"]
    run = model.simulate(plant.tau, plant.width, plant.centre, plant.fine_step, N, 5 * plant.tau, kp, ki,
                         model.GEAR_CYCLES, preset - offset, preset, 0.3e-9, steps=12)
    writes = np.concatenate([[-0.5 * model.T_REF], run.time + 0.5 * model.T_REF])
    samples = run.code_time + 0.5 * model.dith_period(N)
    return run, writes, samples


def slopes_of(kp_run, kp_model, offset, ki=17, preset=23.4):
    run, writes, samples = ten_cycle_record(kp_run, offset, ki, preset=preset)
    end = samples[-1]
    errors, cycles = run.x[:10], run.time[:10]
    measured = loop_bench.held_slope(errors, cycles, samples, run.code, end)
    replayed = model.replay(run.e, writes, run.code_time, kp_model, ki, model.GEAR_CYCLES, preset)
    predicted = loop_bench.held_slope(errors, cycles, samples, replayed, end)
    return measured, predicted


@pytest.mark.parametrize("offset", [0.0, 0.1, -0.1])
def test_replay_predicts_the_measured_slope(offset):
    measured, predicted = slopes_of(30, 30, offset)
    assert measured < 0
    assert predicted == measured
    assert loop_bench.slopes_agree(measured, predicted)


# with the typ plant's measured zero bin the integral carries most of the held code in this case,
# so the slopes differ by a fifth only; the code-by-code replay below catches it
SLOPE_MISSES = {(30, 60, 0.1): "a doubled kp gives a held slope of -12.3 against -10.3 codes a ns, within a quarter"}

DOUBLED_KP = [pytest.param(kp_run, kp_model, offset, marks=[pytest.mark.xfail(strict=True, reason=SLOPE_MISSES[key])]
                           if (key := (kp_run, kp_model, offset)) in SLOPE_MISSES else [])
              for offset in (0.0, 0.1, -0.1) for kp_run, kp_model in ((60, 30), (30, 60))]


@pytest.mark.parametrize("kp_run, kp_model, offset", DOUBLED_KP)
def test_replay_sees_a_doubled_kp(kp_run, kp_model, offset):
    measured, predicted = slopes_of(kp_run, kp_model, offset)
    assert measured < 0 and predicted < 0
    assert not loop_bench.slopes_agree(measured, predicted)
    assert not loop_bench.slopes_agree(predicted, measured)
    # the larger gain gives the steeper slope
    assert (abs(measured) > abs(predicted)) is (kp_run > kp_model)


@pytest.mark.parametrize("offset", [0.0, 0.1, -0.1])
@pytest.mark.parametrize("kp_run, kp_model, matches", [(30, 30, True), (60, 30, False), (30, 60, False)])
def test_replayed_codes_see_a_doubled_kp(kp_run, kp_model, matches, offset):
    run, writes, samples = ten_cycle_record(kp_run, offset)
    replayed = model.replay(run.e, writes, run.code_time, kp_model, 17, model.GEAR_CYCLES, 23.4)
    assert len(replayed) == len(run.code)
    assert bool(np.all(np.asarray(replayed) == np.asarray(run.code))) is matches


@pytest.mark.parametrize("measured, predicted, agree", [
    (-1.0, -1.0, True), (-1.0, -0.8, True), (-0.8, -1.0, True), (-1.0, -0.7, False), (-0.7, -1.0, False),
    (-1.0, 1.0, False), (1.0, -1.0, False), (-0.5, -1.0, False), (-2.0, -1.0, False),
])
def test_slopes_agree_known_answers(measured, predicted, agree):
    assert loop_bench.slopes_agree(measured, predicted) is agree


@pytest.mark.parametrize("measured, predicted", [(0.0, 0.0), (float("nan"), -1.0), (-1.0, None), ("-1", -1.0)])
def test_slopes_agree_garbled(measured, predicted):
    with pytest.raises(ValueError):
        loop_bench.slopes_agree(measured, predicted)


def square(time, rises, width=1e-9, vdd=1.2):
    return np.where(np.any([(time >= r) & (time < r + width) for r in rises], axis=0), vdd, 0.0)


def quiet_record(ref_rises, fb_rises):
    time = np.arange(70000) * 1e-12
    return {"time": time, "ref": square(time, ref_rises), "fb": square(time, fb_rises)}


def test_quiet_errors_in_the_judged_span():
    ref = 12e-9 + 10e-9 * np.arange(6)
    fb = ref + np.array([-500e-12, -300e-12, 20e-12, 35e-12, 50e-12, 65e-12])
    data = quiet_record(ref, fb)
    errors = loop_bench.quiet_errors(data, 9e-9, 30e-9)
    # only the comparisons after the judged span's start (30 ns)
    assert errors * 1e12 == pytest.approx([20, 35, 50, 65], abs=1.5)
    # a reference that starts later leaves its first edges out
    assert loop_bench.quiet_errors(data, 35e-9, 30e-9) * 1e12 == pytest.approx([35, 50, 65], abs=1.5)
    # a record that ends inside the last window leaves that window out
    short = {name: values[data["time"] < 66e-9] for name, values in data.items()}
    assert loop_bench.quiet_errors(short, 9e-9, 30e-9) * 1e12 == pytest.approx([20, 35, 50], abs=1.5)
    # the default span starts at RELEASE + SETTLED (20 ns)
    assert loop_bench.quiet_errors(data, 9e-9) * 1e12 == pytest.approx([-300, 20, 35, 50, 65], abs=1.5)


def test_quiet_errors_counts_a_slip():
    ref = 12e-9 + 10e-9 * np.arange(6)
    fb = np.delete(ref + 20e-12, 3)
    errors = loop_bench.quiet_errors(quiet_record(ref, fb), 9e-9, 30e-9)
    assert np.isnan(errors[1])
    assert errors[[0, 2, 3]] * 1e12 == pytest.approx([20, 20, 20], abs=1.5)


# placement of the quiet and ten-cycle runs

def test_release_fall_after_reset():
    # a reference from 2 ns falls at 7 ns plus the path's delay, after the reset ends at 6 ns
    assert loop_bench.release_fall(2e-9, 50e-12) == pytest.approx(7.05e-9)
    # one that falls inside reset writes the preset at its next falling edge
    assert loop_bench.release_fall(0.5e-9, 50e-12) == pytest.approx(15.55e-9)
    # a later start keeps its own first edge, whatever the order of the runs
    starts = [22e-9, 0.5e-9, 12e-9]
    assert [loop_bench.release_fall(s, 50e-12) for s in starts] == pytest.approx([27.05e-9, 15.55e-9, 17.05e-9])
    for bad in (float("nan"), None, "2e-9", True):
        with pytest.raises(ValueError):
            loop_bench.release_fall(bad, 50e-12)


def test_judged_start_waits_for_the_landing():
    dith = 1.3e-9 + 4e-9 * np.arange(12)
    # written at 7.05 ns, landing at the third dith_clk edge after it (17.3 ns): the span starts at 20 ns
    assert loop_bench.judged_start(dith, 7.05e-9) == pytest.approx(20e-9)
    # written at 15.55 ns, landing at 25.3 ns: the span starts half a dith_clk interval after it
    assert loop_bench.judged_start(dith, 15.55e-9) == pytest.approx(27.3e-9)
    # edges out of order are garbled
    with pytest.raises(measure.MeasureError):
        loop_bench.judged_start(dith[::-1], 15.55e-9)
    with pytest.raises(spice.SimulationError):
        loop_bench.judged_start(dith, 40e-9)
    with pytest.raises(measure.MeasureError):
        loop_bench.judged_start(dith[:2], 7.05e-9)


def test_exact_fit_meets_the_target_at_its_preset():
    periods = {22: 1.990e-9, 23: 1.995e-9, 24: 2.001e-9, 25: 2.006e-9}
    for preset in (23.7, 24.2):
        t0, slope = loop_bench.exact_fit(periods, preset)
        assert t0 + slope * preset == pytest.approx(loop_bench.T_TARGET, abs=1e-18)
        assert slope == pytest.approx(loop_bench.fit_dco(periods)[1])
    assert loop_bench.exact_fit(dict(reversed(list(periods.items()))), 23.7) == pytest.approx(
        loop_bench.exact_fit(periods, 23.7))
    with pytest.raises(ValueError):
        loop_bench.exact_fit({23: 1.995e-9}, 23.7)
    with pytest.raises(ValueError):
        loop_bench.exact_fit(periods, float("nan"))


# operating point and solver

FAILED_OP = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small

Error: The operating point could not be simulated successfully.
"""


def test_operating_point_failed_known_logs():
    assert loop_bench.operating_point_failed(FAILED_OP)
    assert loop_bench.operating_point_failed(FAILED_OP.upper())
    assert not loop_bench.operating_point_failed("Note: Transient op started\nNote: Transient op finished successfully\n")
    # another failure is not an operating point's
    assert not loop_bench.operating_point_failed("Error: no such vector v(ref)\n")


@pytest.mark.parametrize("log, route", [
    ("Initial Transient Solution\nNote: Transient op started\nNote: Transient op finished successfully\n",
     "the transient operating point"),
    ("Note: Starting source stepping\nNote: Transient op finished successfully\nInitial Transient Solution\n",
     "the transient operating point"),
    ("Initial Transient Solution\nNote: Dynamic gmin stepping completed\n", "gmin stepping"),
    ("Note: Source stepping completed\nInitial Transient Solution\n", "source stepping"),
    ("Initial Transient Solution\n", "Newton iteration"),
])
def test_operating_point_route_known_logs(log, route):
    assert loop_bench.operating_point_route(log) == route


@pytest.mark.parametrize("log", [FAILED_OP, "", "Reference value :  1.0e-09\r"])
def test_operating_point_route_garbled(log):
    with pytest.raises(spice.SimulationError):
        loop_bench.operating_point_route(log)


def test_transistor_and_behavioural_decks_on_klu():
    gains = dict(kp=31, ki=4, gear=10)
    for fit in (None, (1.9e-9, 4e-12)):
        deck, _ = loop_bench.loop_deck(4, 23.3, True, 12e-9, 60e-9, gains, dco_fit=fit)
        control = deck[deck.index(".control"):]
        assert control.splitlines()[1:3] == ["set num_threads=1", "option klu"]


# parallel chains

def test_in_parallel_keeps_the_order():
    import time

    def late():
        time.sleep(0.2)
        return "late"

    assert loop_bench.in_parallel(late, lambda: "early") == ["late", "early"]
    assert loop_bench.in_parallel(lambda: "early", late) == ["early", "late"]


def test_in_parallel_raises_after_both_end():
    import time
    ended = []

    def fails():
        raise spice.SimulationError("no operating point")

    def slow():
        time.sleep(0.2)
        ended.append(True)
        return 1

    with pytest.raises(spice.SimulationError):
        loop_bench.in_parallel(fails, slow)
    assert ended == [True]


def test_band_position_known_answers():
    ends = {0: 1.8e-9, 63: 2.1e-9}
    assert loop_bench.band_position(ends, 1.8e-9) == pytest.approx(0.0)
    assert loop_bench.band_position(ends, 2.1e-9) == pytest.approx(63.0)
    assert loop_bench.band_position(ends, 1.95e-9) == pytest.approx(31.5)
    assert loop_bench.band_position({63: 2.1e-9, 0: 1.8e-9}, 1.95e-9) == pytest.approx(31.5)


def test_band_position_rejects_falling_or_garbled_ends():
    with pytest.raises(ValueError):
        loop_bench.band_position({0: 2.1e-9, 63: 1.8e-9}, 2.0e-9)
    with pytest.raises(ValueError):
        loop_bench.band_position({0: float("nan"), 63: 2.1e-9}, 2.0e-9)
    with pytest.raises((KeyError, ValueError, TypeError)):
        loop_bench.band_position({0: "x", 63: 2.1e-9}, 2.0e-9)


# the model's step against a recorded ten-cycle run

CASES = Path(__file__).parent / "cases"
STEP_CORNERS = ["typ"]


def step_case(corner):
    record = loop_bench.read_record((CASES / f"loop_step_{corner}.txt").read_text())
    transfer = np.loadtxt(CASES / f"loop_step_{corner}_transfer.txt", ndmin=2)
    return record, transfer


def step_error(record, transfer, dco=1.0, tau=1.0):
    # a TDC tau times larger reads each count at tau times the delay
    table = transfer.copy()
    table[:, 0] *= tau
    run = loop_bench.model_step(record["errors"], table, record["tau"] * tau, record["fine_step"] * dco,
                                record["kp"], record["ki"], record["gear"], record["preset"], record["phase"])
    return model.step_error_pct(record["errors"], run.x), run


@pytest.mark.parametrize("corner", STEP_CORNERS)
def test_recorded_step_agrees(corner):
    record, transfer = step_case(corner)
    error, run = step_error(record, transfer)
    assert error <= 20
    # either order of the two records
    assert model.step_error_pct(run.x, record["errors"]) == pytest.approx(error)


@pytest.mark.parametrize("corner", STEP_CORNERS)
@pytest.mark.parametrize("dco, tau", [(2.0, 1.0), (0.5, 1.0), (1.0, 2.0), (1.0, 0.5)])
def test_a_factor_of_two_fails_the_step(corner, dco, tau):
    record, transfer = step_case(corner)
    error, run = step_error(record, transfer, dco, tau)
    assert error > 20
    assert model.step_error_pct(run.x, record["errors"]) == pytest.approx(error)


@pytest.mark.parametrize("corner", STEP_CORNERS)
def test_record_lines_in_any_order(corner):
    text = (CASES / f"loop_step_{corner}.txt").read_text()
    forward = loop_bench.read_record(text)
    backward = loop_bench.read_record("\n".join(text.splitlines()[::-1]))
    assert forward.keys() == backward.keys()
    for key in forward:
        assert np.array_equal(forward[key], backward[key])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("kp_register = ", "kp_reg = "),
    lambda text: re.sub(r"^tdc_tau_ps = .*$", "tdc_tau_ps = twenty", text, flags=re.M),
    lambda text: re.sub(r"^fine_step_ps = .*$", "fine_step_ps = nan", text, flags=re.M),
    lambda text: text + "\nki_register = 5\n",
    lambda text: re.sub(r"^preset_fine = .*$", "preset_fine = 20.36 20.37", text, flags=re.M),
    lambda text: re.sub(r"^transistor_errors_ps = .*$", "transistor_errors_ps =", text, flags=re.M),
    lambda text: "",
])
def test_garbled_record_fails(change):
    text = (CASES / "loop_step_typ.txt").read_text()
    with pytest.raises(measure.MeasureError):
        loop_bench.read_record(change(text))
