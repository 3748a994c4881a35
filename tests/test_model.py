import math

import numpy as np
import pytest

from cauvet import measure, model, plots

FREF = 100e6
TAU = 20e-12


def hand_bandwidth(k):
    # H = k/(z^2 - z + k) on the unit circle: |H|^2 = 1/2 where 4k c^2 - 2(1 + k) c + 1 + (1 - k)^2 - 2k^2 = 0
    a, b, c = 4 * k, -2 * (1 + k), 1 + (1 - k) ** 2 - 2 * k ** 2
    cosine = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return FREF * math.acos(cosine) / (2 * math.pi)


def registers(design):
    return design.kp_register * model.KP_UNIT, design.ki_register * model.KI_UNIT


# linear loop

def test_proportional_loop_by_hand():
    # L = 0.2/(z(z-1)): |H| = 1/sqrt(2) where 0.8 c^2 - 2.4 c + 1.56 = 0, and |L| = 1 where sin(w/2) = 0.1
    loop = model.linear_loop(1.0, 0.2, 0.0, 5, crossing_cycles=0)
    cosine = (3 - math.sqrt(1.2)) / 2
    assert loop.bandwidth_hz == pytest.approx(FREF * math.acos(cosine) / (2 * math.pi), rel=1e-6)
    assert loop.bandwidth_hz == pytest.approx(4.937e6, rel=1e-3)
    crossover = 2 * math.asin(0.1)
    assert loop.phase_margin_deg == pytest.approx(90 - math.degrees(1.5 * crossover), rel=1e-6)


def test_proportional_loop_hand_formula():
    assert model.linear_loop(1.0, 0.2, 0.0, 5, crossing_cycles=0).bandwidth_hz == pytest.approx(
        hand_bandwidth(0.2), rel=1e-6)
    assert model.linear_loop(1.0, 0.4, 0.0, 5, crossing_cycles=0).bandwidth_hz == pytest.approx(
        hand_bandwidth(0.4), rel=1e-6)


def test_doubling_g_widens_the_loop():
    narrow = model.linear_loop(1.0, 0.2, 0.0, 5, crossing_cycles=0)
    wide = model.linear_loop(2.0, 0.2, 0.0, 5, crossing_cycles=0)
    assert wide.bandwidth_hz == pytest.approx(16.02e6, rel=1e-3)
    assert wide.phase_margin_deg < narrow.phase_margin_deg
    half = model.linear_loop(0.5, 0.2, 0.0, 5, crossing_cycles=0)
    assert half.bandwidth_hz < narrow.bandwidth_hz < wide.bandwidth_hz


def test_doubling_g_widens_the_designed_loop():
    kp, ki = registers(model.design_gains(1.0, 5))
    one = model.linear_loop(1.0, kp, ki, 5)
    two = model.linear_loop(2.0, kp, ki, 5)
    half = model.linear_loop(0.5, kp, ki, 5)
    assert half.bandwidth_hz < 0.7 * one.bandwidth_hz
    assert two.bandwidth_hz > 1.4 * one.bandwidth_hz


def test_transfer_functions_agree_with_figures():
    loop = model.linear_loop(1.0, 0.15, 0.004, 5)
    assert loop.open_loop.dt == pytest.approx(1 / FREF)
    w = 2 * math.pi * loop.bandwidth_hz / FREF
    closed = loop.closed_loop(np.exp(1j * w))
    assert abs(closed) == pytest.approx(math.sqrt(0.5), rel=1e-6)
    assert abs(loop.closed_loop(1.0)) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("N, delay", [(4, 1.0), (5, 0.8), (6, 2 / 3)])
def test_code_delay(N, delay):
    assert model.code_delay(N) == pytest.approx(delay)
    assert model.code_delay(N, crossing_cycles=3) == pytest.approx(1.5 * delay)
    assert model.code_delay(N, crossing_cycles=0) == 0


def test_crossing_delay_costs_margin():
    margins = [model.linear_loop(1.0, 0.15, 0.004, 5, crossing_cycles=cycles).phase_margin_deg
               for cycles in range(6)]
    assert all(later < earlier for earlier, later in zip(margins, margins[1:]))


def test_unstable_loop_has_no_bandwidth():
    loop = model.linear_loop(1.0, 0.9, 0.0, 5)
    assert math.isnan(loop.bandwidth_hz)
    assert loop.phase_margin_deg < 0


# gain design

@pytest.mark.parametrize("N", [4, 5, 6])
@pytest.mark.parametrize("g", [0.8, 1.0, 1.2])
def test_design_gains_meets_targets(g, N):
    design = model.design_gains(g, N)
    exact = model.linear_loop(g, design.kp, design.ki, N)
    assert exact.bandwidth_hz == pytest.approx(5e6, rel=1e-4)
    assert exact.phase_margin_deg == pytest.approx(56.0, abs=0.01)
    assert design.bandwidth_hz == pytest.approx(5e6, rel=0.03)
    assert design.phase_margin_deg >= 55
    kp, ki = registers(design)
    rounded = model.linear_loop(g, kp, ki, N)
    assert rounded.bandwidth_hz == design.bandwidth_hz
    assert rounded.phase_margin_deg == design.phase_margin_deg
    assert abs(design.kp_register - design.kp / model.KP_UNIT) <= 1.5
    assert -0.5 <= design.ki / model.KI_UNIT - design.ki_register <= 3.5


def test_design_gains_scale_with_g():
    low, high = model.design_gains(0.8, 5), model.design_gains(1.2, 5)
    assert low.kp * 0.8 == pytest.approx(high.kp * 1.2, rel=1e-4)
    assert low.kp > high.kp


def test_design_gains_other_targets():
    design = model.design_gains(1.0, 5, bandwidth=3e6, phase_margin=60)
    exact = model.linear_loop(1.0, design.kp, design.ki, 5)
    assert exact.bandwidth_hz == pytest.approx(3e6, rel=1e-4)
    assert design.phase_margin_deg >= 60


def test_design_gains_out_of_reach():
    with pytest.raises(ValueError, match="cannot be reached"):
        model.design_gains(1.0, 5, phase_margin=80)
    with pytest.raises(ValueError, match="registers"):
        model.design_gains(0.05, 5)


# time-domain simulation

def designed(g=1.0, N=5):
    return registers(model.design_gains(g, N))


@pytest.mark.parametrize("sign", [1, -1])
def test_simulate_settles_from_phase_step(sign):
    kp, ki = designed()
    run = model.simulate(1.0, 200, sign * 15 * TAU, kp, ki, 5, lock_code=31.37)
    assert run.e[0] == sign * 15
    assert np.all(np.abs(run.e[-32:]) <= 2)
    assert measure.lock(run.x, window=2 * TAU, drift=0.5 * TAU)["locked"]
    # first correction moves the code against the error
    assert sign * (np.mean(run.code[5:15]) - 31.37) < -1


def test_simulate_follows_linear_step_response():
    kp, ki = designed()
    run = model.simulate(1.0, 60, 30 * TAU, kp, ki, 5, lock_code=40.5)
    linear = model.step_response(1.0, 60, 30 * TAU, kp, ki, 5)
    assert np.max(np.abs(run.x - linear)) < 1.5 * TAU
    assert np.min(linear) < -2 * TAU


def test_simulate_mean_code_is_filter_output():
    run = model.simulate(1.0, 400, 0.0, 0.0, 0.0, 5, lock_code=31.0, start_code=31.37)
    assert np.mean(run.code) == pytest.approx(31.37, abs=0.01)
    assert set(np.unique(run.code)) == {31, 32}
    fine_step = TAU / 5
    drift = run.x[-1] - run.x[0]
    assert drift == pytest.approx(399 * 5 * fine_step * 0.37, abs=2 * fine_step)


def test_simulate_without_modulator_holds_integer_part():
    run = model.simulate(1.0, 50, 0.0, 0.0, 0.0, 5, lock_code=31.0, start_code=31.9, dither=False)
    assert np.all(run.code == 31)
    assert np.allclose(run.x, 0.0)


def test_simulate_saturates_tdc():
    kp, ki = designed()
    run = model.simulate(1.0, 5, 100 * TAU, kp, ki, 5)
    assert run.e[0] == 32
    run = model.simulate(1.0, 5, -100 * TAU, kp, ki, 5)
    assert run.e[0] == -32


def test_simulate_timing_and_lengths():
    run = model.simulate(1.0, 10, 0.0, 0.1, 0.001, 5)
    assert run.x.size == run.e.size == run.y.size == 10
    assert run.code.size == 25
    assert run.time[1] == pytest.approx(10e-9)
    assert run.code_time[1] == pytest.approx(4e-9)


# garbled parameters

@pytest.mark.parametrize("arguments, message", [
    (dict(g=-1.0), "g must be positive"),
    (dict(g=math.nan), "g must be positive"),
    (dict(kp=-0.1), "kp must be zero or positive"),
    (dict(ki=-0.001), "ki must be zero or positive"),
    (dict(N=3), "N must be"),
    (dict(N=7), "N must be"),
    (dict(N=5.5), "N must be"),
    (dict(crossing_cycles=-1), "crossing_cycles"),
    (dict(kp=0.0, ki=0.0), "both be zero"),
    (dict(g="1"), "g must be a number"),
])
def test_linear_loop_garbled(arguments, message):
    parameters = dict(g=1.0, kp=0.15, ki=0.004, N=5)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.linear_loop(**parameters)


@pytest.mark.parametrize("arguments, message", [
    (dict(g=0.0), "g must be positive"),
    (dict(N=8), "N must be"),
    (dict(bandwidth=-5e6), "bandwidth must be positive"),
])
def test_design_gains_garbled(arguments, message):
    parameters = dict(g=1.0, N=5)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.design_gains(**parameters)


@pytest.mark.parametrize("arguments, message", [
    (dict(g=-0.5), "g must be positive"),
    (dict(N=2), "N must be"),
    (dict(steps=0), "steps must be"),
    (dict(x0=math.inf), "x0 must be"),
    (dict(tau=0.0), "tau must be positive"),
    (dict(lock_code=70.0), "lock_code"),
    (dict(lock_code=None), "lock_code"),
    (dict(start_code=-1.0), "start_code"),
])
def test_simulate_garbled(arguments, message):
    parameters = dict(g=1.0, steps=10, x0=0.0, kp=0.15, ki=0.004, N=5)
    parameters.update(arguments)
    with pytest.raises(ValueError, match=message):
        model.simulate(**parameters)


# plots

def test_plots_write_small_png(tmp_path):
    kp, ki = designed()
    run = model.simulate(1.0, 120, 15 * TAU, kp, ki, 5, lock_code=31.37)
    table = 0.8e-9 + 200e-12 * np.arange(16)[:, None] + np.array([0.0, 63 * 4.125e-12])
    sweeps = {band: table[band, 0] + 4.125e-12 * np.arange(64) for band in (4, 6, 8)}
    paths = [
        plots.tuning_curves(tmp_path / "tuning.png", sweeps, coarse=table),
        plots.lock_transient(tmp_path / "lock.png", run.time, run.x, run.code_time, run.code, model=run),
    ]
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG")
        assert 5_000 < len(data) < 100_000
