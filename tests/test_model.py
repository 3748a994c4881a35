import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cauvet import measure, model, plots

ROOT = Path(__file__).resolve().parents[1]
FREF = 100e6
T = 1 / FREF
NS = 1e-9
PS = 1e-12


def hand_bandwidth(k):
    # H = k/(z^2 - z + k) on the unit circle: |H|^2 = 1/2 where 4k c^2 - 2(1 + k) c + 1 + (1 - k)^2 - 2k^2 = 0
    a, b, c = 4 * k, -2 * (1 + k), 1 + (1 - k) ** 2 - 2 * k ** 2
    cosine = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return FREF * math.acos(cosine) / (2 * math.pi)


def registers(design):
    return design.kp_register * model.KP_UNIT, design.ki_register * model.KI_UNIT


def run_plant(plant, N, x0, kp, ki, gear_cycles, lock_code, preset, phase, **options):
    return model.simulate(plant.tau, plant.width, plant.centre, plant.fine_step, N, x0, kp, ki, gear_cycles,
                          lock_code, preset, phase, sweep=plant.sweep, **options)


# linear loop

def test_proportional_loop_by_hand():
    # one period of delay: L = 0.2/(z(z-1)), |H| = 1/sqrt(2) where 0.8 c^2 - 2.4 c + 1.56 = 0,
    # and |L| = 1 where sin(w/2) = 0.1
    loop = model.linear_loop(1.0, 0.2, 0.0, 1.0)
    cosine = (3 - math.sqrt(1.2)) / 2
    assert loop.bandwidth_hz == pytest.approx(FREF * math.acos(cosine) / (2 * math.pi), rel=1e-6)
    assert loop.bandwidth_hz == pytest.approx(4.937e6, rel=1e-3)
    crossover = 2 * math.asin(0.1)
    assert loop.phase_margin_deg == pytest.approx(90 - math.degrees(1.5 * crossover), rel=1e-6)


def test_proportional_loop_hand_formula():
    assert model.linear_loop(1.0, 0.2, 0.0, 1.0).bandwidth_hz == pytest.approx(hand_bandwidth(0.2), rel=1e-6)
    assert model.linear_loop(1.0, 0.4, 0.0, 1.0).bandwidth_hz == pytest.approx(hand_bandwidth(0.4), rel=1e-6)


def test_loop_without_delay_by_hand():
    # L = k/(z-1), H = k/(z - 1 + k): |H|^2 = 1/2 where cos w = (1 + (1-k)^2 - 2k^2) / (2(1-k))
    k = 0.2
    cosine = (1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k))
    loop = model.linear_loop(1.0, k, 0.0, 0.0)
    assert loop.bandwidth_hz == pytest.approx(FREF * math.acos(cosine) / (2 * math.pi), rel=1e-6)


def test_half_period_delay_splits_the_path():
    loop = model.linear_loop(1.0, 0.2, 0.0, 0.5)
    assert np.allclose(loop.open_loop.num[0][0], [0.1, 0.1])
    assert np.allclose(loop.open_loop.den[0][0], [1.0, -1.0, 0.0])


def test_delay_costs_margin():
    margins = [model.linear_loop(1.0, 0.15, 0.002, delay).phase_margin_deg for delay in np.arange(0, 3.01, 0.25)]
    assert all(later < earlier for earlier, later in zip(margins, margins[1:]))


def test_doubling_g_widens_the_loop():
    narrow = model.linear_loop(1.0, 0.2, 0.0, 1.0)
    wide = model.linear_loop(2.0, 0.2, 0.0, 1.0)
    assert wide.bandwidth_hz == pytest.approx(16.02e6, rel=1e-3)
    assert wide.phase_margin_deg < narrow.phase_margin_deg
    half = model.linear_loop(0.5, 0.2, 0.0, 1.0)
    assert half.bandwidth_hz < narrow.bandwidth_hz < wide.bandwidth_hz


def test_transfer_functions_agree_with_figures():
    loop = model.linear_loop(1.0, 0.15, 0.004, 1.7)
    assert loop.open_loop.dt == pytest.approx(1 / FREF)
    w = 2 * math.pi * loop.bandwidth_hz / FREF
    closed = loop.closed_loop(np.exp(1j * w))
    assert abs(closed) == pytest.approx(math.sqrt(0.5), rel=1e-6)
    assert abs(loop.closed_loop(1.0)) == pytest.approx(1.0, rel=1e-9)


def test_unstable_loop_has_no_bandwidth():
    loop = model.linear_loop(1.0, 0.9, 0.0, 2.0)
    assert math.isnan(loop.bandwidth_hz)
    assert loop.phase_margin_deg < 0


# crossing latency

@pytest.mark.parametrize("N, phase, first, taken, missed", [
    # dith_clk edges at 1, 6, 11, 16 ns; the write at 5 ns
    (4, 1 * NS, 1 * NS, 11 * NS, 16 * NS),
    # edges at 1, 5, 9 ns: the one at the write is not taken
    (5, 1 * NS, 4 * NS, 12 * NS, 16 * NS),
    (5, 3 * NS, 2 * NS, 10 * NS, 14 * NS),
    # edges at 1, 4.33, 7.67 ns
    (6, 1 * NS, 8 / 3 * NS, 28 / 3 * NS, 38 / 3 * NS),
    # an edge on the write itself waits a whole dith_clk period
    (4, 0.0, 5 * NS, 15 * NS, 20 * NS),
    (6, 5 * NS - 10 / 3 * NS, 10 / 3 * NS, 10 * NS, 40 / 3 * NS),
])
def test_crossing_delay(N, phase, first, taken, missed):
    assert model.first_edge(N, phase) == pytest.approx(first, abs=1e-15)
    assert model.crossing_delay(N, phase) == pytest.approx(taken, abs=1e-15)
    assert model.crossing_delay(N, phase, "taken") == pytest.approx(taken, abs=1e-15)
    assert model.crossing_delay(N, phase, "missed") == pytest.approx(missed, abs=1e-15)
    assert model.crossing_delay(N, phase + model.dith_period(N)) == pytest.approx(taken, abs=1e-15)


@pytest.mark.parametrize("N, taken, missed", [(4, 2.0, 2.5), (5, 1.7, 2.1), (6, 1.5, 11 / 6)])
def test_worst_loop_delay(N, taken, missed):
    assert model.loop_delay(N, "taken") == pytest.approx(taken, abs=1e-9)
    assert model.loop_delay(N, "missed") == pytest.approx(missed, abs=1e-9)
    phases = np.linspace(0, model.dith_period(N), 97, endpoint=False)
    assert max(model.loop_delay(N, "taken", phase) for phase in phases) == pytest.approx(taken, abs=1e-9)


def test_loop_delay_by_hand():
    # N = 4, phase 1 ns: the feedback edge's DCO edge is 1.5 ns early, and 5 + 11 + 1.5 ns = 1.75 periods
    assert model.loop_delay(4, "taken", 1 * NS) == pytest.approx(1.75)
    # N = 5 alternates 5 + 12 + 1 and 5 + 10 + 1 ns, in either order
    assert model.loop_delay(5, "taken", 1 * NS) == pytest.approx(1.7)
    assert model.loop_delay(5, "taken", 3 * NS) == pytest.approx(1.7)
    assert model.loop_delay(5, "missed", 1 * NS) == pytest.approx(2.1)


# tdc transfer

BALANCED_TDC = dict(tau=20 * PS, width=20 * PS, centre=0.0)


@pytest.mark.parametrize("x, e", [
    (0.0, 0), (9.9, 0), (-9.9, 0), (10.0, 1), (-10.0, -1), (29.9, 1), (30.0, 2), (-30.0, -2),
    (609.9, 30), (610.0, 31), (629.9, 31), (630.0, 32), (2000.0, 32), (-2000.0, -32),
])
def test_tdc_zero_bin(x, e):
    assert model.make_tdc(**BALANCED_TDC)(x * PS) == e


@pytest.mark.parametrize("x, e", [(14.9, 0), (15.0, 1), (-4.9, 0), (-5.1, -1), (35.0, 2)])
def test_tdc_zero_bin_off_centre(x, e):
    assert model.make_tdc(20 * PS, 20 * PS, 5 * PS)(x * PS) == e


def test_tdc_without_zero_bin():
    tdc = model.make_tdc(35 * PS, 0.0, 0.0)
    assert [tdc(x * PS) for x in (1, -1, 34, 36, -36)] == [1, -1, 1, 2, -2]


FIRST_CUT_READINGS = [(0, 1), (-4, 1), (-6, -1), (-69, -1), (-71, -2), (59, 1), (61, 2), (93, 2), (97, 3),
                      (-103, -2), (-107, -3), (1120, 32), (5000, 32), (-5000, -32)]


def test_tdc_first_cut_sweep():
    tdc = model.make_tdc(35 * PS, 0.0, -5 * PS, model.first_cut_sweep(1.0))
    assert [tdc(x * PS) for x, _ in FIRST_CUT_READINGS] == [e for _, e in FIRST_CUT_READINGS]


def test_tdc_sweep_in_either_order():
    delay, count, sign = model.first_cut_sweep(1.0)
    tdc = model.make_tdc(35 * PS, 0.0, -5 * PS, (delay[::-1], count[::-1], sign[::-1]))
    assert [tdc(x * PS) for x, _ in FIRST_CUT_READINGS] == [e for _, e in FIRST_CUT_READINGS]


def test_tdc_sweep_reads_nearest_point():
    sweep = ([-20 * PS, 0.0, 20 * PS], [2, 0, 3], [0, 1, 1])
    tdc = model.make_tdc(20 * PS, 20 * PS, 0.0, sweep)
    assert [tdc(x * PS) for x in (-20, -11, -9, 9, 11, 20)] == [-2, -2, 0, 0, 3, 3]
    with pytest.raises(ValueError, match="beyond the TDC sweep"):
        tdc(25 * PS)


@pytest.mark.parametrize("sweep, message", [
    (([0.0, 1e-11], [1, 2, 3], [1, 1, 1]), "equal length"),
    (([0.0, 1e-11], [1, 33], [1, 1]), "whole numbers"),
    (([0.0, 1e-11], [1, 1.5], [1, 1]), "whole numbers"),
    (([0.0, 1e-11], [1, 2], [1, 2]), "signs"),
    (([0.0, math.nan], [1, 2], [1, 1]), "not finite"),
    (([1e-11, 1e-11], [1, 2], [1, 1]), "twice"),
    (([0.0], [1], [1]), "at least 2"),
    ("delay count sign", "three columns"),
])
def test_tdc_garbled_sweep(sweep, message):
    with pytest.raises(ValueError, match=message):
        model.make_tdc(20 * PS, 0.0, 0.0, sweep)


# fixed point

def test_filter_by_hand():
    # integrator 31.5 codes, e = 3, kp = 70/256 and ki = 40/4096 codes a step
    integrator = round(31.5 * 4096)
    output, following = model.filter_step(integrator, 3, 70, 40)
    assert output == 31416
    assert output / 1024 == 31.5 - 3 * 70 / 256
    assert following == 128904
    assert following / 4096 == 31.5 - 3 * 40 / 4096


def test_filter_truncates_and_holds():
    output, following = model.filter_step(round(31.5 * 4096) + 3, 0, 70, 40)
    assert output == round(31.5 * 1024)
    output, following = model.filter_step(round(31.5 * 4096), -2, 1, 7, hold=True)
    assert output == round(31.5 * 1024) + 8
    assert following == round(31.5 * 4096)


def test_filter_clamps():
    assert model.filter_step(100, 5, 200, 40) == (0, 0)
    assert model.filter_step(model.TOP, -32, 255, 255) == (65535, model.TOP)
    assert model.TOP == 64 * 4096 - 1


def test_preset_word():
    assert model.preset_word(31.37) == 32123
    assert model.preset_word(63.9999) == 65535
    assert model.preset_word(0) == 0


def test_modulator_pattern():
    word, accumulator, codes = round(31.25 * 1024), 0, []
    for _ in range(8):
        code, accumulator = model.modulate(word, accumulator)
        codes.append(code)
    assert codes == [31, 31, 31, 32] * 2
    assert model.modulate(round(63.5 * 1024), 1000)[0] == 63


# gear shift

@pytest.mark.parametrize("errors, gear_cycles, held", [
    # a constant error ends the gear at the first comparison, sample 4
    ([3] * 8, 63, [True] * 4 + [False] * 4),
    ([-3] * 8, 63, [True] * 4 + [False] * 4),
    # an error that keeps falling is held to the window's end
    (list(range(20, 8, -1)), 10, [True] * 9 + [False] * 3),
    # an error that stops falling ends the gear, and a later fall does not restart it
    ([-12, -9, -6, -5, -6, -5, -4, -3], 10, [True] * 4 + [False] * 4),
    # small errors are not held but leave the gear running
    ([2, 1, 15, 14, 13, 12], 10, [False, False, True, True, True, True]),
    # no window
    ([32, 32, 32], 0, [False] * 3),
    ([32, 32, 32], 1, [False] * 3),
    ([32, 31, 30], 2, [True, False, False]),
])
def test_gear_known_runs(errors, gear_cycles, held):
    assert model.gear_holds(errors, gear_cycles) == held


def test_gear_compares_magnitudes():
    # a sign change with a larger size ends the gear like a growing error
    assert model.gear_holds([9, 8, 7, 6, -7], 10) == [True] * 4 + [False]
    assert model.gear_holds([-9, -8, -7, -6, 7], 10) == [True] * 4 + [False]
    assert model.gear_holds([9, 8, 7, 6, -5], 10) == [True] * 5


def test_gear_holds_the_integrator_in_a_run():
    plant = model.BALANCED["typ"]
    held = run_plant(plant, 5, 10 * plant.tau, 38, 40, 10, 31.37, 31.37, 0.5 * NS)
    free = run_plant(plant, 5, 10 * plant.tau, 38, 40, 0, 31.37, 31.37, 0.5 * NS)
    holds = np.array(model.gear_holds(held.e, 10))
    assert holds[:4].all() and not holds[10:].any()
    step = np.diff(held.integrator)
    expected = np.where(holds[:-1], 0.0, -40 * held.e[:-1] / 4096)
    assert step == pytest.approx(expected, abs=1e-12)
    preset = model.preset_word(31.37) / 1024
    assert free.integrator[1] == preset - 10 * 40 / 4096


# lock with the mean TDC word

def test_lock_with_words_known_answers():
    errors = np.zeros(40)
    words = np.zeros(40, dtype=int)
    assert model.lock(errors, words)["locked"]
    # a mean word of exactly one step still locks, one more count does not
    words[-32:] = [1] * 32
    assert model.lock(errors, words)["mean_word"] == 1.0
    assert model.lock(errors, words)["locked"]
    words[-1] = 2
    assert not model.lock(errors, words)["locked"]
    assert not model.lock(errors, -words)["locked"]
    # words before the judged cycles do not count
    words = np.zeros(40, dtype=int)
    words[:8] = 32
    assert model.lock(errors, words)["locked"]
    # the phase rules still apply
    assert not model.lock(np.full(40, 160 * PS), np.zeros(40, dtype=int))["locked"]


@pytest.mark.parametrize("words", [np.zeros(31), np.full(40, 0.5), np.full(40, 33), [0] * 39 + [float("nan")], "garbled"])
def test_lock_with_words_garbled(words):
    with pytest.raises(measure.MeasureError):
        model.lock(np.zeros(40), words)


# replay of a run's TDC words

@pytest.mark.parametrize("N", [4, 5, 6])
@pytest.mark.parametrize("outcome", model.OUTCOMES)
def test_replay_gives_the_simulated_codes(N, outcome):
    plant = model.BALANCED["typ"]
    for phase in (0.1 * NS, 0.7 * NS, 1.3 * NS):
        run = run_plant(plant, N, 8 * plant.tau, 33, 18, 10, 23.3, 23.6, phase, steps=20, outcome=outcome)
        writes = np.concatenate([[-0.5 * T], run.time + 0.5 * T])
        codes = model.replay(run.e, writes, run.code_time, 33, 18, 10, 23.6, outcome)
        assert codes.tolist() == run.code.tolist()
        # another gain gives other codes
        other = model.replay(run.e, writes, run.code_time, 66, 18, 10, 23.6, outcome)
        assert other.tolist() != run.code.tolist()


def test_replay_holds_the_whole_code_until_the_preset_lands():
    dith = np.arange(10) * 4 * NS + 1 * NS
    codes = model.replay([], [5 * NS], dith, 30, 17, 10, 23.5)
    # first edge after the write at 9 ns, the code moves two edges later, at 17 ns
    assert codes[:4].tolist() == [23] * 4
    assert codes[4:].tolist() == [23, 24] * 3
    missed = model.replay([], [5 * NS], dith, 30, 17, 10, 23.5, "missed")
    assert missed[:5].tolist() == [23] * 5 and missed[5] == 23 and missed[6] == 24


@pytest.mark.parametrize("arguments, message", [
    (dict(words=[1, 2], writes=[1 * NS, 2 * NS, 3 * NS, 4 * NS]), "writes"),
    (dict(words=[1], writes=[2 * NS, 1 * NS]), "rise"),
    (dict(words=[0.5], writes=[1 * NS, 2 * NS]), "whole"),
    (dict(words=[40], writes=[1 * NS, 2 * NS]), "whole"),
    (dict(words=[1], writes=[1 * NS, float("nan")]), "finite"),
    (dict(words=[1], writes=[]), "writes"),
    (dict(words="garbled", writes=[1 * NS]), "numeric"),
])
def test_replay_garbled(arguments, message):
    with pytest.raises(ValueError, match=message):
        model.replay(dith_edges=np.arange(10) * 4 * NS, kp=30, ki=17, gear_cycles=10, preset=23.5, **arguments)


# cycle-by-cycle loop

@pytest.mark.parametrize("N", [4, 5, 6])
@pytest.mark.parametrize("outcome", model.OUTCOMES)
def test_simulated_code_change_follows_the_crossing(N, outcome):
    # a frozen phase (tiny fine step) so the edges keep their places, kp alone moving the code
    phase, x0 = 0.7 * NS, 3 * 20 * PS
    run = model.simulate(20 * PS, 0.0, 0.0, 1e-21, N, x0, 255, 0, 0, 30.0, 30.0, phase, steps=3, outcome=outcome)
    changed = run.code_time[np.flatnonzero(run.code != 30)[0]]
    assert changed == pytest.approx(0.5 * T + model.crossing_delay(N, phase + x0, outcome), abs=1e-15)


@pytest.mark.parametrize("plant", [model.FIRST_CUT["typ"], model.BALANCED["typ"]], ids=["first cut", "balanced"])
def test_simulate_reads_the_start(plant):
    for steps in (10, 11, -10, -11):
        run = run_plant(plant, 5, steps * plant.tau, 40, 5, 32, 31.37, 31.37, 0.0, steps=2)
        assert run.e[0] == steps
        assert run.x[0] == steps * plant.tau


def test_simulate_mean_code_is_filter_output():
    run = model.simulate(20 * PS, 20 * PS, 0.0, 4 * PS, 5, 0.0, 0, 0, 0, 31.0, 31.37, 0.0, steps=400)
    word = model.preset_word(31.37) / 1024
    assert np.mean(run.code) == pytest.approx(word, abs=0.01)
    assert set(np.unique(run.code)) == {31, 32}
    assert run.x[-1] - run.x[0] == pytest.approx(399 * 5 * 4 * PS * (word - 31), abs=8 * PS)


def test_simulate_without_modulator_holds_integer_part():
    run = model.simulate(20 * PS, 20 * PS, 0.0, 4 * PS, 5, 0.0, 0, 0, 0, 31.0, 31.9, 0.0, steps=50, dither=False)
    assert np.all(run.code == 31)
    assert np.allclose(run.x, 0.0)


def test_simulate_saturates_tdc():
    for sign in (1, -1):
        run = model.simulate(20 * PS, 20 * PS, 0.0, 4 * PS, 5, sign * 100 * 20 * PS, 40, 5, 32, 32.0, 32.0, 0.0, steps=2)
        assert run.e[0] == sign * 32


def test_simulate_timing_and_lengths():
    run = model.simulate(20 * PS, 20 * PS, 0.0, 4 * PS, 5, 0.0, 40, 5, 32, 32.0, 32.0, 0.0, steps=10)
    assert run.x.size == run.e.size == run.y.size == run.integrator.size == 10
    assert run.time[1] == pytest.approx(10 * NS)
    assert np.allclose(np.diff(run.code_time), 4 * NS)
    assert run.code_time[-1] >= 9 * T - 4 * NS


@pytest.mark.parametrize("N", [4, 5, 6])
def test_simulate_follows_linear_step_response(N):
    # a fine TDC and fine step keep quantization small, and a quarter period more delay misses by 1.7 ps or more
    tau, fine_step, x0 = 1 * PS, 0.25 * PS, 25 * PS
    g = N * fine_step / tau
    phase = 0.3 * NS
    run = model.simulate(tau, tau, 0.0, fine_step, N, x0, 60, 16, 0, 31.5, 31.5, phase, steps=40)
    delay = model.loop_delay(N, "taken", phase)
    linear = model.step_response(g, 40, x0, 60 * model.KP_UNIT, 16 * model.KI_UNIT, delay)
    later = model.step_response(g, 40, x0, 60 * model.KP_UNIT, 16 * model.KI_UNIT, delay + 0.25)
    assert np.max(np.abs(run.x - linear)) < 1.2 * PS
    assert np.max(np.abs(run.x - later)) > 1.5 * PS
    assert np.min(linear) < -3 * PS


@pytest.mark.parametrize("N", [4, 5, 6])
@pytest.mark.parametrize("outcome", model.OUTCOMES)
def test_release_word_starts_the_modulator(N, outcome):
    # the preset's integer part until the release word lands, then the accumulator from zero,
    # so 31.75 first carries one dith_clk period after the landing
    phase = 0.3 * NS
    run = model.simulate(20 * PS, 20 * PS, 0.0, 1e-21, N, 0.0, 0, 0, 0, 31.75, 31.75, phase, steps=3, outcome=outcome)
    landing = -0.5 * T + model.crossing_delay(N, phase + T, outcome)
    assert np.all(run.code[run.code_time < landing + 1e-15] == 31)
    first_carry = run.code_time[np.flatnonzero(run.code == 32)[0]]
    assert first_carry == pytest.approx(landing + model.dith_period(N), abs=1e-15)


def test_simulate_refuses_a_phase_past_half_a_period():
    with pytest.raises(ValueError, match="half a reference period|no longer holds"):
        model.simulate(20 * PS, 20 * PS, 0.0, 4 * PS, 5, 6 * NS, 40, 5, 32, 32.0, 32.0, 0.0, steps=2)


# gain design

@pytest.mark.parametrize("N", [4, 5, 6])
@pytest.mark.parametrize("g", [0.5, 0.8, 1.2])
def test_design_gains_meets_targets(g, N):
    design = model.design_gains(g, N)
    assert design.delay == {"taken": model.loop_delay(N, "taken"), "missed": model.loop_delay(N, "missed")}
    exact = {outcome: model.linear_loop(g, design.kp, design.ki, design.delay[outcome]) for outcome in model.OUTCOMES}
    assert np.mean([loop.bandwidth_hz for loop in exact.values()]) == pytest.approx(5e6, rel=1e-4)
    assert min(loop.phase_margin_deg for loop in exact.values()) == pytest.approx(51.0, abs=0.01)
    assert np.mean(list(design.bandwidth_hz.values())) == pytest.approx(5e6, rel=0.03)
    assert design.bandwidth_hz["taken"] < 5e6 < design.bandwidth_hz["missed"]
    assert min(design.phase_margin_deg.values()) == design.phase_margin_deg["missed"] >= 50
    kp, ki = registers(design)
    for outcome in model.OUTCOMES:
        rounded = model.linear_loop(g, kp, ki, design.delay[outcome])
        assert rounded.bandwidth_hz == design.bandwidth_hz[outcome]
        assert rounded.phase_margin_deg == design.phase_margin_deg[outcome]


def test_design_gains_with_an_integral_ratio():
    design = model.design_gains(0.6, 5, integral_ratio=0.008)
    assert design.ki == pytest.approx(0.008 * design.kp)
    assert np.mean(list(design.bandwidth_hz.values())) == pytest.approx(5e6, rel=0.03)
    assert design.phase_margin_deg["missed"] > 60


def test_design_gains_scale_with_g():
    low, high = model.design_gains(0.8, 5), model.design_gains(1.2, 5)
    assert low.kp * 0.8 == pytest.approx(high.kp * 1.2, rel=1e-4)
    assert low.kp > high.kp


def test_design_gains_out_of_reach():
    with pytest.raises(ValueError, match="cannot be reached"):
        model.design_gains(1.0, 5, phase_margin=80)
    with pytest.raises(ValueError, match="registers"):
        model.design_gains(0.05, 5)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("N", [4, 5, 6])
def test_loop_defaults(corner, N):
    plant = model.PLANTS[corner]
    defaults = model.loop_defaults(plant.tau, plant.fine_step, N)
    assert defaults.gear_cycles == model.GEAR_CYCLES == 10
    assert 1 <= defaults.ki_register < defaults.kp_register <= model.REGISTER_MAX
    assert min(defaults.design.phase_margin_deg.values()) >= 50
    # designed at N itself, so both outcomes lie inside the window at every ratio
    for bandwidth in defaults.design.bandwidth_hz.values():
        assert 4.4e6 <= bandwidth <= 5.6e6
    assert defaults.ki_register == pytest.approx(model.INTEGRAL_RATIO * defaults.kp_register * 16, abs=1)
    assert defaults.design == model.design_gains(N * plant.fine_step / plant.tau, N,
                                                 integral_ratio=model.INTEGRAL_RATIO)


def test_loop_defaults_not_scaled_by_ratio():
    # the N = 4 design scaled by 4/6 falls short at N = 6, whose delay is shorter
    plant = model.PLANTS["slow"]
    four, six = (model.loop_defaults(plant.tau, plant.fine_step, N) for N in (4, 6))
    scaled = model.linear_loop(6 * plant.fine_step / plant.tau, round(four.kp_register * 4 / 6) * model.KP_UNIT,
                               round(four.ki_register * 4 / 6) * model.KI_UNIT, model.loop_delay(6, "taken"))
    assert scaled.bandwidth_hz < six.design.bandwidth_hz["taken"] - 0.5e6
    assert six.design.bandwidth_hz["taken"] > 4.4e6
    assert six.kp_register > round(four.kp_register * 4 / 6)


# settling from a phase step with the preset off the lock code

STARTS = (10, -10, 11, -11)
# the preset error that the loop bench's ten-cycle runs show, with either sign
PRESET_ERROR = 0.1
LOCK_CODES = (20.13, 31.37, 44.81)
PHASES = 8
# keys in which some of the 192 cases miss lock, listed misses with their reason
WIDE_ZERO_BIN = ("the TDC's zero bin is 50 ps wide at slow, 1.8 steps, and a preset error of 0.1 code ramps the "
                 "phase across it at about 3 ps a cycle while the TDC reads 0 (doc/failures/tdc-zero-bin-width)")
PRESET_MISSES = {
    ("slow", 4, "taken"): WIDE_ZERO_BIN, ("slow", 4, "missed"): WIDE_ZERO_BIN,
    ("slow", 5, "taken"): WIDE_ZERO_BIN,
}
SETTLING = {}


def settling_cases():
    for corner in ("typ", "slow", "fast"):
        for N in (4, 5, 6):
            for outcome in model.OUTCOMES:
                key = (corner, N, outcome)
                marks = []
                if key in PRESET_MISSES:
                    marks = [pytest.mark.xfail(strict=True, reason=PRESET_MISSES[key])]
                yield pytest.param(*key, marks=marks, id="-".join(map(str, key)))


@pytest.fixture(scope="module", autouse=True)
def settling_figures():
    yield
    if SETTLING:
        misses = sum(figures["misses"] for figures in SETTLING.values())
        total = sum(figures["cases"] for figures in SETTLING.values())
        drift = max(figures["drift"] for figures in SETTLING.values())
        worst = max(figures["worst"] for figures in SETTLING.values())
        word = max(figures["word"] for figures in SETTLING.values())
        print(f"\nmodel settling at a preset error of +-{PRESET_ERROR} code: {misses} of {total} cases miss lock, "
              f"worst drift {drift * 1e12:.2f} ps, worst |x| {worst * 1e12:.1f} ps, largest |mean word| {word:.2f}")
        for key, figures in SETTLING.items():
            if figures["misses"]:
                print(f"  {'-'.join(map(str, key))}: {figures['misses']} of {figures['cases']}")


@pytest.mark.parametrize("corner, N, outcome", list(settling_cases()))
def test_settles_with_a_preset_error(corner, N, outcome):
    plant = model.PLANTS[corner]
    defaults = model.loop_defaults(plant.tau, plant.fine_step, N)
    misses, drift, worst, word, cases = [], 0.0, 0.0, 0.0, 0
    for lock_code in LOCK_CODES:
        for k in range(PHASES):
            phase = k * model.dith_period(N) / PHASES
            for steps in STARTS:
                for error in (-PRESET_ERROR, PRESET_ERROR):
                    run = run_plant(plant, N, steps * plant.tau, defaults.kp_register, defaults.ki_register,
                                    defaults.gear_cycles, lock_code, lock_code + error, phase, steps=46,
                                    outcome=outcome)
                    verdict = model.lock(run.x, run.e)
                    cases += 1
                    drift, worst = max(drift, verdict["drift"]), max(worst, verdict["worst"])
                    word = max(word, abs(verdict["mean_word"]))
                    if not verdict["locked"]:
                        misses.append(f"lock {lock_code}, phase {phase * 1e9:.3f} ns, {steps} steps, preset "
                                      f"{error:+.2f}: drift {verdict['drift'] * 1e12:.2f} ps, worst "
                                      f"{verdict['worst'] * 1e12:.1f} ps, mean word {verdict['mean_word']:.2f}")
    SETTLING[(corner, N, outcome)] = dict(misses=len(misses), cases=cases, drift=drift, worst=worst, word=word)
    assert not misses, f"{len(misses)} of {cases} cases miss lock:\n" + "\n".join(misses[:10])


# settling from ten steps with the earlier TDCs, gains and lock on the errors alone

PRESET_ERRORS = (-0.1, 0.0, 0.1)
FIRST_CUT_MISS = ("the first-cut TDC reads one count over 130 ps (195 ps at slow), so the approach runs 5 to 15 "
                  "cycles at e = +-1, winds the integrator by ki each cycle and crawls back through the band "
                  "inside the lock window (doc/failures/model-first-cut-band)")
# with the gains designed at each ratio over both outcomes, first cut at fast and balanced at slow
# with N = 5 missed and N = 6 lock in every case, and first cut at typ with N = 4 missed misses one
# case of 288 where it locked with the gains scaled by 4/N
EXPECTED_MISSES = {
    ("first cut", "typ", 4, "taken"): FIRST_CUT_MISS,
    ("first cut", "typ", 4, "missed"): FIRST_CUT_MISS,
    ("first cut", "typ", 5, "taken"): FIRST_CUT_MISS,
    ("first cut", "typ", 5, "missed"): FIRST_CUT_MISS,
    ("first cut", "typ", 6, "taken"): FIRST_CUT_MISS,
    ("first cut", "typ", 6, "missed"): FIRST_CUT_MISS,
    ("first cut", "slow", 4, "taken"): FIRST_CUT_MISS,
    ("first cut", "slow", 4, "missed"): FIRST_CUT_MISS,
    ("first cut", "slow", 5, "taken"): FIRST_CUT_MISS,
    ("first cut", "slow", 5, "missed"): FIRST_CUT_MISS,
    ("first cut", "slow", 6, "taken"): FIRST_CUT_MISS,
    ("first cut", "slow", 6, "missed"): FIRST_CUT_MISS,
    ("balanced", "slow", 4, "taken"): WIDE_ZERO_BIN,
    ("balanced", "slow", 4, "missed"): WIDE_ZERO_BIN,
    ("balanced", "slow", 5, "taken"): WIDE_ZERO_BIN,
}
TDCS = {"first cut": model.FIRST_CUT, "balanced": model.BALANCED}
TEN_STEPS = {}


def ten_step_cases():
    for tdc in TDCS:
        for corner in ("typ", "slow", "fast"):
            for N in (4, 5, 6):
                for outcome in model.OUTCOMES:
                    key = (tdc, corner, N, outcome)
                    marks = []
                    if key in EXPECTED_MISSES:
                        marks = [pytest.mark.xfail(strict=True, reason=EXPECTED_MISSES[key])]
                    yield pytest.param(*key, marks=marks, id="-".join(map(str, key)).replace(" ", "_"))


@pytest.mark.parametrize("tdc, corner, N, outcome", list(ten_step_cases()))
def test_settles_from_ten_steps(tdc, corner, N, outcome):
    plant = TDCS[tdc][corner]
    defaults = model.loop_defaults(plant.tau, plant.fine_step, N)
    misses = []
    cases = 0
    for lock_code in LOCK_CODES:
        for k in range(PHASES):
            phase = k * model.dith_period(N) / PHASES
            for steps in STARTS:
                for error in PRESET_ERRORS:
                    run = run_plant(plant, N, steps * plant.tau, defaults.kp_register, defaults.ki_register,
                                    defaults.gear_cycles, lock_code, lock_code + error, phase, steps=46,
                                    outcome=outcome)
                    verdict = measure.lock(run.x, count=32)
                    cases += 1
                    if not verdict["locked"]:
                        misses.append(f"lock {lock_code}, phase {phase * 1e9:.3f} ns, {steps} steps, preset "
                                      f"{error:+.1f}: drift {verdict['drift'] * 1e12:.2f} ps, "
                                      f"worst {verdict['worst'] * 1e12:.1f} ps")
    TEN_STEPS[(tdc, corner, N, outcome)] = len(misses)
    assert not misses, f"{len(misses)} of {cases} cases miss lock:\n" + "\n".join(misses[:10])


# the logic's crossing

LATENCY_LINE = re.compile(r"latency n=(\d+) phase_ps=(\S+) first_edge_ps=(\S+) change_ps=(\S+)")


def parse_latency_log(text):
    """(N, phase, first edge, change) in seconds from every latency line of the crossing testbench's log."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("latency"):
            continue
        match = LATENCY_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"line {number} is not a latency line: {line!r}")
        try:
            N = int(match.group(1))
            times = [float(value) * PS for value in match.group(2, 3, 4)]
        except ValueError:
            raise ValueError(f"line {number} has a value that is not a number: {line!r}") from None
        if N not in model.RATIOS or not all(math.isfinite(value) for value in times):
            raise ValueError(f"line {number} has a ratio or time out of range: {line!r}")
        rows.append((N, *times))
    if not rows:
        raise ValueError("the log has no latency lines")
    return rows


def test_parse_latency_log():
    rows = parse_latency_log("start\nlatency n=5 phase_ps=1000 first_edge_ps=4000 change_ps=12000\n"
                             "latency n=4 phase_ps=0.5 first_edge_ps=500.5 change_ps=10500.5\n")
    assert rows == [(5, pytest.approx(1 * NS), pytest.approx(4 * NS), pytest.approx(12 * NS)),
                    (4, pytest.approx(0.5 * PS), pytest.approx(500.5 * PS), pytest.approx(10500.5 * PS))]


@pytest.mark.parametrize("text, message", [
    ("", "no latency lines"),
    ("nothing here\n", "no latency lines"),
    ("latency n=5 phase_ps=1000 first_edge_ps=4000\n", "not a latency line"),
    ("latency n=5 phase_ps=abc first_edge_ps=4000 change_ps=12000\n", "not a number"),
    ("latency n=7 phase_ps=1000 first_edge_ps=4000 change_ps=12000\n", "out of range"),
    ("latency n=5 phase_ps=nan first_edge_ps=4000 change_ps=12000\n", "out of range"),
])
def test_parse_latency_log_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        parse_latency_log(text)


def test_logic_crossing_matches_the_model():
    log = ROOT / "build/logic/tb_crossing.log"
    log.unlink(missing_ok=True)
    result = subprocess.run(["make", "-f", "mk/logic.mk", "test-crossing"], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, f"make test-crossing failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    assert log.exists(), f"make test-crossing wrote no {log}"
    wrong = []
    for N, phase, first, change in parse_latency_log(log.read_text()):
        expected_first = model.first_edge(N, phase)
        expected = model.crossing_delay(N, phase, "taken")
        if abs(change - expected) > 1 * PS or abs(first - expected_first) > 1 * PS:
            wrong.append(f"N = {N}, phase {phase / PS:.1f} ps: first edge {first / PS:.1f} ps against "
                         f"{expected_first / PS:.1f} ps, change {change / PS:.1f} ps against {expected / PS:.1f} ps")
    assert not wrong, "\n".join(wrong[:20])


# garbled parameters

@pytest.mark.parametrize("arguments, message", [
    (dict(g=-1.0), "g must be positive"),
    (dict(g=math.nan), "g must be finite"),
    (dict(g="1"), "g must be a number"),
    (dict(kp=-0.1), "kp must be zero or positive"),
    (dict(ki=-0.001), "ki must be zero or positive"),
    (dict(delay=-1.0), "delay must be zero or positive"),
    (dict(delay=math.nan), "delay must be finite"),
    (dict(delay=40.0), "at most 16"),
    (dict(kp=0.0, ki=0.0), "both be zero"),
])
def test_linear_loop_garbled(arguments, message):
    parameters = dict(g=1.0, kp=0.15, ki=0.004, delay=1.7)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.linear_loop(**parameters)


@pytest.mark.parametrize("arguments, message", [
    (dict(g=0.0), "g must be positive"),
    (dict(N=8), "N must be 4, 5 or 6"),
    (dict(N=5.0), "N must be 4, 5 or 6"),
    (dict(bandwidth=-5e6), "bandwidth must be positive"),
    (dict(integral_ratio=-0.01), "integral_ratio must be zero or positive"),
])
def test_design_gains_garbled(arguments, message):
    parameters = dict(g=1.0, N=5)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.design_gains(**parameters)


@pytest.mark.parametrize("arguments, message", [
    (dict(tau=-35e-12), "tau must be positive"),
    (dict(tau=math.nan), "tau must be finite"),
    (dict(fine_step="4.3p"), "fine_step must be a number"),
    (dict(N=3), "N must be 4, 5 or 6"),
    (dict(N=7), "N must be 4, 5 or 6"),
])
def test_loop_defaults_garbled(arguments, message):
    parameters = dict(tau=35e-12, fine_step=4.3e-12, N=5)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.loop_defaults(**parameters)


@pytest.mark.parametrize("call, message", [
    (lambda: model.crossing_delay(3, 0.0), "N must be"),
    (lambda: model.crossing_delay(5, math.nan), "phase must be finite"),
    (lambda: model.crossing_delay(5, "1n"), "phase must be a number"),
    (lambda: model.crossing_delay(5, 0.0, "late"), "outcome"),
    (lambda: model.loop_delay(7, "taken"), "N must be"),
    (lambda: model.first_edge(True, 0.0), "N must be"),
    (lambda: model.preset_word(64.5), "preset"),
    (lambda: model.make_tdc(0.0, 0.0, 0.0), "tau must be positive"),
    (lambda: model.make_tdc(20e-12, -1e-12, 0.0), "width must be zero or positive"),
    (lambda: model.make_tdc(20e-12, 0.0, math.inf), "centre must be finite"),
])
def test_crossing_and_tdc_garbled(call, message):
    with pytest.raises(ValueError, match=message):
        call()


@pytest.mark.parametrize("arguments, message", [
    (dict(tau=-20e-12), "tau must be positive"),
    (dict(tau=math.nan), "tau must be finite"),
    (dict(tau="20p"), "tau must be a number"),
    (dict(fine_step=0.0), "fine_step must be positive"),
    (dict(N=3), "N must be 4, 5 or 6"),
    (dict(N=6.0), "N must be 4, 5 or 6"),
    (dict(x0=math.inf), "x0 must be finite"),
    (dict(x0=None), "x0 must be a number"),
    (dict(kp=256), "kp must be a whole number"),
    (dict(kp=40.5), "kp must be a whole number"),
    (dict(ki=-1), "ki must be a whole number"),
    (dict(gear_cycles=-1), "gear_cycles"),
    (dict(gear_cycles=64), "gear_cycles"),
    (dict(lock_code=70.0), "lock_code"),
    (dict(lock_code=None), "lock_code"),
    (dict(preset=-1.0), "preset"),
    (dict(phase=math.nan), "phase must be finite"),
    (dict(steps=0), "steps must be"),
    (dict(outcome="early"), "outcome"),
    (dict(dither=1), "dither"),
    (dict(sweep=([0.0], [1], [1])), "at least 2"),
])
def test_simulate_garbled(arguments, message):
    parameters = dict(tau=20e-12, width=20e-12, centre=0.0, fine_step=4.3e-12, N=5, x0=0.0, kp=40, ki=5,
                      gear_cycles=32, lock_code=31.37, preset=31.37, phase=0.0)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.simulate(**parameters)


# plots

def test_plots_write_small_png(tmp_path):
    plant = model.BALANCED["typ"]
    run = run_plant(plant, 5, 10 * plant.tau, 38, 5, 32, 31.37, 31.47, 1 * NS, steps=120)
    table = 0.8e-9 + 200e-12 * np.arange(16)[:, None] + np.array([0.0, 63 * 4.125e-12])
    sweeps = {band: table[band, 0] + 4.125e-12 * np.arange(64) for band in (4, 6, 8)}
    paths = [
        plots.tuning_curves(tmp_path / "tuning.png", sweeps, coarse=table),
        plots.lock_transient(tmp_path / "lock.png", run.time, run.x, run.code_time, run.code, model=run),
        plots.phase_noise(tmp_path / "noise.png", {"device": (np.geomspace(1e3, 1e8, 50), -90 - 10 * np.arange(50) / 5),
                                                    "total": (np.geomspace(1e3, 1e8, 50), -85 - np.arange(50))}),
    ]
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG")
        assert 5_000 < len(data) < 100_000


# gain calibration

def rounding_tdc(tau=20 * PS):
    # a zero bin one step wide around zero, so a reading rounds x/tau
    return model.make_tdc(tau, tau, 0.0)


@pytest.mark.parametrize("N", [4, 5, 6])
def test_calibration_reads_the_gain_product(N):
    # g = N*dT/tau = 1.0, so a step of 5 codes for two reference periods moves the phase 10 steps
    tdc = rounding_tdc()
    fine_step = 20 * PS / N
    readings, clipped = model.calibration_readings(tdc, fine_step, N, 31.0, 31 << 10, 0.0)
    assert not clipped
    assert readings.shape == (model.CAL_PAIRS, 3)
    assert np.all(readings == [0, 10, 0])
    cal = model.calibrate(tdc, fine_step, N, 31.0, 31 << 10, 0.0, 1.25, 40, 4)
    assert cal.g == pytest.approx(1.0)
    assert not cal.failed
    assert (cal.kp_register, cal.ki_register) == (50, 5)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_calibration_follows_the_plant(scale):
    tdc = rounding_tdc()
    cal = model.calibrate(tdc, scale * 4 * PS, 5, 31.0, 31 << 10, 0.0, 1.0, 40, 4)
    assert cal.g == pytest.approx(scale, rel=0.05)
    assert cal.kp_register == round(40 / cal.g)


@pytest.mark.parametrize("phase", [0.0, 0.7e-9, 1.9e-9, 3.3e-9])
def test_calibration_with_the_modulator_running(phase):
    # a fractional held word dithers the code, and the step still reads within a count a pair
    tdc = rounding_tdc()
    cal = model.calibrate(tdc, 4 * PS, 5, 31.37, model.preset_word(31.37), phase, 1.0, 40, 4)
    assert cal.g == pytest.approx(1.0, abs=0.1)
    assert not cal.failed


def test_calibration_fails_and_keeps_the_gains():
    tdc = rounding_tdc()
    far = model.calibrate(tdc, 4 * PS, 5, 31.0, 31 << 10, 0.0, 3.0, 40, 4)
    assert far.failed and "outside" in far.reason and (far.kp_register, far.ki_register) == (40, 4)
    saturated = model.calibrate(tdc, 80 * PS, 5, 31.0, 31 << 10, 0.0, 20.0, 40, 4)
    assert saturated.failed and "saturated" in saturated.reason
    clipped = model.calibrate(tdc, 4 * PS, 5, 61.0, 61 << 10, 0.0, 1.0, 40, 4)
    assert clipped.failed and "clipped" in clipped.reason and clipped.kp_register == 40


@pytest.mark.parametrize("arguments, message", [
    (dict(N=7), "N must be"),
    (dict(fine_step=-1e-12), "fine_step"),
    (dict(fine_step=float("nan")), "fine_step"),
    (dict(lock_code=70.0), "lock_code"),
    (dict(phase="early"), "phase"),
])
def test_calibration_garbled(arguments, message):
    parameters = dict(tdc=rounding_tdc(), fine_step=4 * PS, N=5, lock_code=31.0, word=31 << 10, phase=0.0)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.calibration_readings(**parameters)


# jitter

def test_band_rms_known_tones():
    rate = 500e6
    time = np.arange(200000) / rate
    inside = 3 * PS * np.sin(2 * np.pi * 1.0025e6 * time)
    outside = 3 * PS * np.sin(2 * np.pi * 120e6 * time) + 3 * PS * np.sin(2 * np.pi * 2.5e3 * time)
    assert model.band_rms(inside, rate) == pytest.approx(3 * PS / math.sqrt(2), rel=1e-3)
    assert model.band_rms(outside, rate) < 0.01 * PS
    assert model.band_rms(inside + outside, rate) == pytest.approx(3 * PS / math.sqrt(2), rel=1e-2)
    # the same record in reverse order
    assert model.band_rms(inside[::-1], rate) == pytest.approx(model.band_rms(inside, rate), rel=1e-9)


@pytest.mark.parametrize("deviation, rate, band, message", [
    (np.zeros(1000), 500e6, model.JITTER_BAND, "resolve"),
    (np.full(300000, np.nan), 500e6, model.JITTER_BAND, "finite"),
    (np.zeros(300000), 500e6, (50e6, 10e3), "rise"),
    (np.zeros(300000), 80e6, model.JITTER_BAND, "half the edge rate"),
    (np.zeros(300000), -1.0, model.JITTER_BAND, "rate"),
])
def test_band_rms_garbled(deviation, rate, band, message):
    with pytest.raises(ValueError, match=message):
        model.band_rms(deviation, rate, band)


def test_period_noise_adds_to_each_period():
    plant = model.PLANTS["typ"]
    arguments = (plant.tau, plant.width, plant.centre, plant.fine_step, 5, 30 * PS, 36, 5, 10)
    steps = 30
    quiet = model.simulate(*arguments, 31.37, 31.37, 0.0, steps=steps)
    zero = model.simulate(*arguments, 31.37, 31.37, 0.0, steps=steps, period_noise=np.zeros(steps * 5))
    assert np.array_equal(quiet.x, zero.x) and np.array_equal(quiet.edges, zero.edges)
    # a constant addition is the DCO running slow by that much, a lock code lower by it over the step
    offset = 0.25 * plant.fine_step
    shifted = model.simulate(*arguments, 31.37 - 0.25, 31.37, 0.0, steps=steps)
    noisy = model.simulate(*arguments, 31.37, 31.37, 0.0, steps=steps, period_noise=np.full(steps * 5, offset))
    assert noisy.x == pytest.approx(shifted.x, abs=1e-18)
    assert quiet.edges.size == (steps - 1) * 5 + 1
    assert quiet.edges[::5] == pytest.approx(quiet.x, abs=0)
    with pytest.raises(ValueError, match="period_noise"):
        model.simulate(*arguments, 31.37, 31.37, 0.0, steps=steps, period_noise=np.zeros(10))


# agreement with the transistor loop

def test_step_error_known_answer():
    measured = np.array([100.0, 80.0, 50.0, 20.0]) * PS
    modelled = np.array([100.0, 85.0, 40.0, 22.0]) * PS
    assert model.step_error_pct(measured, modelled) == pytest.approx(10.0)
    # either order, and a step of the other sign
    assert model.step_error_pct(modelled, measured) == pytest.approx(10.0)
    assert model.step_error_pct(-measured, -modelled) == pytest.approx(10.0)
    assert model.step_error_pct(measured, measured) == 0.0


@pytest.mark.parametrize("measured, modelled, message", [
    ([100e-12, 80e-12, 50e-12, 20e-12], [100e-12, 80e-12, 50e-12], "against"),
    ([100e-12, 80e-12], [100e-12, 80e-12], "at least three"),
    ([100e-12, float("nan"), 50e-12], [100e-12, 80e-12, 50e-12], "finite"),
    ([100e-12, 80e-12, 50e-12], [120e-12, 80e-12, 50e-12], "same step"),
    ("100 80 50", [100e-12, 80e-12, 50e-12], "numeric|finite|three"),
    ([0.0, 0.0, 0.0], [0.0, 0.0, 0.0], "zero"),
])
def test_step_error_garbled(measured, modelled, message):
    with pytest.raises(ValueError, match=message):
        model.step_error_pct(measured, modelled)
