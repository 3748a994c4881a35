import math

import numpy as np
import pytest

from cauvet import ring_noise
from cauvet.measure import MeasureError

PERIOD = 2e-9
REFERENCE = 10e-9
RATIO = 5


def train(count=400, first=1e-9, period=PERIOD, duty=0.48, drift=0.0):
    n = np.arange(count)
    rises = first + n * period + drift * n * n / 2
    return rises, rises + duty * period


def kicked(advances, drift=0.0, delay=0.2):
    """Edge trains with a known advance after each kick, the advance seen from delay periods on."""
    rises, falls = train(drift=drift)
    spacing = PERIOD * (ring_noise.SPACING_PERIODS + 1 / len(advances))
    kicks = 1e-9 + 8.3 * PERIOD + np.arange(len(advances)) * spacing
    for kick, advance in zip(kicks, advances):
        rises = np.where(rises > kick + delay * PERIOD, rises - advance, rises)
        falls = np.where(falls > kick + delay * PERIOD, falls - advance, falls)
    windows = (1e-9 - 0.1 * PERIOD, kicks[-1] + (ring_noise.SPACING_PERIODS + 0.5) * PERIOD, rises[-1] + 0.1 * PERIOD)
    return rises, falls, kicks, windows


ADVANCES = np.linspace(0.8e-12, -0.3e-12, 10)


# kick_response

def test_kick_response_recovers_each_advance():
    rises, falls, kicks, (start, after, end) = kicked(ADVANCES)
    phases, advances, mismatches, period = ring_noise.kick_response(rises, falls, kicks, start, after, end)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert np.allclose(advances, ADVANCES, atol=1e-17)
    assert np.allclose(mismatches, 0, atol=1e-17)
    # a kick's phase is taken on the train as the kicks before it have moved it
    moved = np.concatenate([[0.0], np.cumsum(ADVANCES)[:-1]]) / PERIOD
    assert np.allclose(phases, (0.3 + np.arange(10) * 0.1 + moved) % 1.0, atol=1e-9)


def test_kick_response_reads_one_or_two_edges_a_kick():
    rises, falls, kicks, (start, after, end) = kicked(ADVANCES)
    edges = np.concatenate([rises, falls])
    settled = [np.count_nonzero((edges >= kick + ring_noise.RECOVERY_PERIODS * PERIOD) & (edges < stop))
               for kick, stop in zip(kicks, np.append(kicks[1:], after))]
    assert set(settled) == {1, 2}
    _, advances, spreads, _ = ring_noise.kick_response(rises, falls, kicks, start, after, end)
    assert np.allclose(advances, ADVANCES, atol=1e-17)
    assert np.allclose(spreads, 0, atol=1e-17)


def test_kick_response_averages_the_edges_of_a_reading():
    rises, falls, kicks, (start, after, end) = kicked(ADVANCES)
    _, first, _, _ = ring_noise.kick_response(rises, falls, kicks, start, after, end)

    # the first kick read by a rise and a fall, with its fall moved 40 fs late
    def reading(edges, k):
        return (edges >= kicks[k] + ring_noise.RECOVERY_PERIODS * PERIOD) & (edges < kicks[k + 1])
    k = next(k for k in range(kicks.size - 1) if np.any(reading(rises, k)) and np.any(reading(falls, k)))
    moved = np.where(reading(falls, k), falls + 40e-15, falls)
    _, advances, spreads, _ = ring_noise.kick_response(rises, moved, kicks, start, after, end)
    assert spreads[k] == pytest.approx(40e-15, rel=1e-3)
    assert np.delete(spreads, k) == pytest.approx(0, abs=1e-17)
    assert advances[k] - first[k] == pytest.approx(-20e-15, rel=1e-3)
    assert advances[k + 1] - first[k + 1] == pytest.approx(20e-15, rel=1e-3)


def test_kick_response_follows_a_settling_period():
    rises, falls, kicks, (start, after, end) = kicked(ADVANCES, drift=1e-15)
    advances = ring_noise.kick_response(rises, falls, kicks, start, after, end)[1]
    assert np.allclose(advances, ADVANCES, atol=1e-14)


def test_kick_response_with_rises_and_falls_swapped():
    rises, falls, kicks, (start, after, end) = kicked(ADVANCES)
    first = ring_noise.kick_response(rises, falls, kicks, start, after, end)
    swapped = ring_noise.kick_response(falls, rises, kicks, start, after, end)
    assert np.allclose(first[1], swapped[1], atol=1e-17)
    assert np.allclose((first[0] - swapped[0]) % 1.0, 0.48, atol=1e-6)


@pytest.mark.parametrize("garble", ["nan", "unsorted", "short", "text", "kicks unsorted", "windows"])
def test_kick_response_rejects_garbled_input(garble):
    rises, falls, kicks, (start, after, end) = kicked(ADVANCES)
    if garble == "nan":
        rises = rises.copy()
        rises[50] = np.nan
    elif garble == "unsorted":
        falls = falls[::-1]
    elif garble == "short":
        rises = rises[:3]
    elif garble == "text":
        rises = ["a"] * rises.size
    elif garble == "kicks unsorted":
        kicks = kicks[::-1]
    else:
        after, end = end, after
    with pytest.raises(MeasureError):
        ring_noise.kick_response(rises, falls, kicks, start, after, end)


def test_kick_response_needs_an_edge_after_each_kick():
    rises, falls, kicks, (start, after, end) = kicked(ADVANCES)
    crowded = np.sort(np.concatenate([kicks, kicks[3:4] + 0.1 * PERIOD]))
    with pytest.raises(MeasureError):
        ring_noise.kick_response(rises, falls, crowded, start, after, end)


def test_fit_train_rejects_an_aperiodic_train():
    rises, falls = train(count=8)
    rises[4] += 0.1 * PERIOD
    with pytest.raises(MeasureError):
        ring_noise.fit_train(rises, falls)


# impulse sensitivity and its moments

def test_isf_from_advances():
    gamma = ring_noise.isf_from_advances([PERIOD * 0.01 / (2 * math.pi)], PERIOD, 0.01)
    assert gamma[0] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        ring_noise.isf_from_advances([np.nan], PERIOD, 0.01)
    with pytest.raises(MeasureError):
        ring_noise.isf_from_advances([1e-12], PERIOD, 0)


def test_gamma_moments_of_a_cosine_in_any_order():
    phase = np.arange(40) / 40
    gamma = 0.1 + np.cos(2 * math.pi * phase)
    rms, mean = ring_noise.gamma_moments(phase, gamma)
    assert mean == pytest.approx(0.1, abs=1e-3)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.5), rel=3e-3)
    order = np.random.default_rng(1).permutation(40)
    assert ring_noise.gamma_moments(phase[order], gamma[order]) == pytest.approx((rms, mean))


@pytest.mark.parametrize("garble", ["nan", "length", "range", "twice"])
def test_periodic_resample_rejects_garbled_input(garble):
    phase, values = np.arange(10) / 10, np.ones(10)
    if garble == "nan":
        values[2] = np.nan
    elif garble == "length":
        values = values[:-1]
    elif garble == "range":
        phase = phase + 0.5
    else:
        phase[3] = phase[2]
    with pytest.raises(MeasureError):
        ring_noise.periodic_resample(phase, values, [0.5])


def test_check_coverage():
    ring_noise.check_coverage("node", np.arange(20) / 20)
    with pytest.raises(MeasureError):
        ring_noise.check_coverage("node", np.arange(20) / 40)


# noise tables

FREQUENCIES = np.array(ring_noise.NOISE_FREQUENCIES)


def test_white_flicker_fit_in_any_order():
    psd = 3e-23 + 2e-18 / FREQUENCIES
    assert ring_noise.white_flicker(FREQUENCIES, psd) == pytest.approx((3e-23, 2e-18), rel=1e-6)
    assert ring_noise.white_flicker(FREQUENCIES[::-1], psd[::-1]) == pytest.approx((3e-23, 2e-18), rel=1e-6)


def test_white_flicker_without_flicker():
    white, flicker = ring_noise.white_flicker(FREQUENCIES, np.full(5, 4e-23) * (1 + 1e-3 * np.arange(5)))
    assert flicker == 0
    assert white == pytest.approx(4e-23, rel=3e-3)


@pytest.mark.parametrize("garble", ["nan", "length", "negative", "twice", "text"])
def test_white_flicker_rejects_garbled_input(garble):
    frequencies, psd = FREQUENCIES.copy(), 3e-23 + 2e-18 / FREQUENCIES
    if garble == "nan":
        psd[1] = np.nan
    elif garble == "length":
        psd = psd[:-1]
    elif garble == "negative":
        psd[0] = -psd[0]
    elif garble == "twice":
        frequencies[1] = frequencies[0]
    else:
        psd = ["x"] * 5
    with pytest.raises((MeasureError, ValueError)):
        ring_noise.white_flicker(frequencies, psd)


def test_read_noise(tmp_path):
    path = tmp_path / "noise.txt"
    data = np.column_stack([FREQUENCIES, np.full(5, 1e-11), FREQUENCIES, np.full(5, 2e-11)])
    np.savetxt(path, data)
    frequency, spectra = ring_noise.read_noise(path, 2, 5)
    assert np.allclose(frequency, FREQUENCIES)
    assert np.allclose(spectra, [[1e-22] * 5, [4e-22] * 5])
    with pytest.raises(ring_noise.spice.SimulationError):
        ring_noise.read_noise(path, 3, 5)
    data[2, 3] = 0
    np.savetxt(path, data)
    with pytest.raises(ring_noise.spice.SimulationError):
        ring_noise.read_noise(path, 2, 5)


def test_pull_up_phases_of_a_square_wave():
    phases = np.arange(20) / 20
    values = np.where(phases < 0.5, 1.2, 0.0)
    pull_up = ring_noise.pull_up_phases(phases, values, 1.2)
    assert list(pull_up[[0, 2, 18, 19]]) == [True] * 4
    assert list(pull_up[[8, 9, 10, 12]]) == [False] * 4
    with pytest.raises(MeasureError):
        ring_noise.pull_up_phases(phases, np.zeros(20), 1.2)
    with pytest.raises(MeasureError):
        ring_noise.pull_up_phases(phases, values[:-1], 1.2)


# impulse sensitivity formulas

def test_white_and_flicker_terms():
    gamma = np.array([1.0, -1.0, 0.5, 0.5])
    assert ring_noise.white_term(gamma, np.full(4, 2.0)) == pytest.approx(2.0 * 2.5 / 4)
    pull_up = np.array([True, True, False, False])
    assert ring_noise.flicker_term(gamma, np.full(4, 4.0), pull_up) == pytest.approx(0.0 + 0.5 ** 2)
    with pytest.raises(MeasureError):
        ring_noise.flicker_term(gamma, np.full(4, -1.0), pull_up)
    with pytest.raises(MeasureError):
        ring_noise.white_term(gamma, np.ones(3))


def test_jitter_and_phase_noise_agree():
    jitter = ring_noise.period_jitter(PERIOD, [10e-15, 20e-15], [1e-23 * 1e-28, 4e-23 * 1e-28])
    expected = math.sqrt(PERIOD ** 3 / (8 * math.pi ** 2) * (1e-23 + 1e-23))
    assert jitter == pytest.approx(expected)
    level = ring_noise.phase_noise(1e6, PERIOD, jitter, 0.0)
    assert level == pytest.approx(jitter ** 2 / (PERIOD ** 3 * 1e12))
    coefficient = ring_noise.flicker_coefficient([1e-14], [8 * math.pi ** 2 * 1e-28])
    assert coefficient == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        ring_noise.phase_noise(0.0, PERIOD, jitter, 0.0)


def test_figure_of_merit():
    assert ring_noise.figure_of_merit(-100.0, 1e6, 2e-9, 1e-3) == pytest.approx(-100 - 20 * math.log10(500))


# period_noise

def reference_spectrum(deviations):
    """One-sided PSD (s^2/Hz) of the period of each reference cycle, in half-decade bins from 10 kHz to 50 MHz."""
    cycles = deviations[: deviations.size // RATIO * RATIO].reshape(-1, RATIO).sum(axis=1)
    spectrum = 2 * REFERENCE * np.abs(np.fft.rfft(cycles)) ** 2 / cycles.size
    frequency = np.fft.rfftfreq(cycles.size, REFERENCE)
    edges = np.array([1e4, 3.16e4, 1e5, 3.16e5, 1e6, 3.16e6, 1e7, 3.16e7, 5e7])
    centres, values = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        centres.append(np.sqrt(low * high))
        values.append(np.mean(spectrum[inside]))
    return np.array(centres), np.array(values), frequency, spectrum, edges


def expected_reference_spectrum(frequency, white, coefficient):
    """The same PSD from L(f) = sigma^2 / (T^3 f^2) + c / f^3: S_d(f) = 2 sigma^2 T + 2 c T^4 / f a
    DCO period, summed over five periods and folded at the 100 MHz reference."""
    total = np.zeros_like(frequency)
    for m in range(-2, 3):
        shifted = np.abs(frequency + m / REFERENCE)
        with np.errstate(divide="ignore", invalid="ignore"):
            density = 2 * white ** 2 * PERIOD + np.where(shifted > 0, 2 * coefficient * PERIOD ** 4 / shifted, 0)
            boxcar = np.where(shifted > 0, np.sin(math.pi * shifted * REFERENCE) ** 2
                              / np.sin(math.pi * shifted * PERIOD) ** 2, RATIO ** 2)
        total += density * boxcar
    return total


@pytest.mark.parametrize("white, coefficient", [(50e-15, 0.0), (0.0, 3e7), (50e-15, 3e7)])
def test_period_noise_spectrum_at_the_reference(white, coefficient):
    deviations = ring_noise.period_noise(2 ** 22, PERIOD, white, coefficient, seed=7)
    centres, measured, frequency, spectrum, edges = reference_spectrum(deviations)
    expected = expected_reference_spectrum(frequency, white, coefficient)
    for low, high, value in zip(edges[:-1], edges[1:], measured):
        inside = (frequency >= low) & (frequency < high)
        assert 10 * math.log10(value / np.mean(expected[inside])) == pytest.approx(0, abs=0.5)


def test_period_noise_phase_noise_below_a_tenth_of_the_reference():
    white, coefficient = 50e-15, 3e7
    deviations = ring_noise.period_noise(2 ** 22, PERIOD, white, coefficient, seed=11)
    centres, measured, *_ = reference_spectrum(deviations)
    for centre, value in zip(centres, measured):
        if centre < 1e7:
            # the phase error of a reference cycle accumulates the cycles' periods
            level = (2 * math.pi / PERIOD) ** 2 * value / (2 * math.pi * centre * REFERENCE) ** 2 / 2
            wanted = ring_noise.phase_noise(centre, PERIOD, white, coefficient)
            assert 10 * math.log10(level / wanted) == pytest.approx(0, abs=0.7)


def test_period_noise_is_seeded():
    first = ring_noise.period_noise(1000, PERIOD, 50e-15, 3e7, seed=3)
    assert np.array_equal(first, ring_noise.period_noise(1000, PERIOD, 50e-15, 3e7, seed=3))
    assert not np.array_equal(first, ring_noise.period_noise(1000, PERIOD, 50e-15, 3e7, seed=4))
    assert np.std(ring_noise.period_noise(100000, PERIOD, 50e-15, 0.0, seed=3)) == pytest.approx(50e-15, rel=0.01)


@pytest.mark.parametrize("arguments", [(1, PERIOD, 1e-15, 0.0), (10.5, PERIOD, 1e-15, 0.0), (10, 0.0, 1e-15, 0.0),
                                       (10, PERIOD, np.nan, 0.0), (10, PERIOD, 1e-15, -1.0), (10, PERIOD, "x", 0.0),
                                       (True, PERIOD, 1e-15, 0.0)])
def test_period_noise_rejects_garbled_input(arguments):
    with pytest.raises(MeasureError):
        ring_noise.period_noise(*arguments, seed=1)


# nodes and deck pieces

@pytest.mark.parametrize("band", [0, 2, 5, 15])
def test_default_nodes_stand_for_the_whole_ring(band):
    weights = ring_noise.default_nodes(band)
    assert sum(weights.values()) == len(ring_noise.ring_nodes(band))
    assert all(node in ring_noise.held_nodes(band) for node in weights)


def test_one_mixing_output_stands_for_both():
    weights = ring_noise.default_nodes(5)
    assert "p1a" not in weights and weights["p1b"] == 2
    assert "p1a" in ring_noise.ring_nodes(5) and "p1a" in ring_noise.held_nodes(5)


def test_kick_source_carries_the_charge():
    line = ring_noise.kick_source("kick_0", "xdco.ca", [1e-9, 3e-9], 1e-16)
    points = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert line.startswith("ikick_0 0 xdco.ca pwl(")
    first, second = points[points[:, 0] < 2e-9], points[points[:, 0] > 2e-9]
    assert np.trapezoid(first[:, 1], first[:, 0]) == pytest.approx(1e-16)
    assert np.trapezoid(second[:, 1], second[:, 0]) == pytest.approx(-1e-16)


def test_kick_times_step_round_the_period():
    times = ring_noise.kick_times(0.0, 40, 20, PERIOD)
    phases = (times / PERIOD) % 1.0
    assert np.allclose(np.sort(phases[:20]), np.arange(20) / 20, atol=1e-9)
    assert np.allclose((phases[20:] - phases[:20] + 0.5) % 1.0, 0.5, atol=1e-9)


def test_kick_signs_cancel_a_common_drift():
    signs = ring_noise.kick_signs(20)
    gamma = 0.3 * np.sin(2 * math.pi * np.arange(20) / 20) + 0.05
    read = signs * (signs * gamma + 0.02)
    assert np.mean(read) == pytest.approx(0.05)
