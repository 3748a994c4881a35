import bisect
import math
from collections import deque
from typing import NamedTuple

import control
import numpy as np
from scipy.optimize import brentq

from cauvet import measure

F_REF = 100e6
T_REF = 1.0 / F_REF
RATIOS = (4, 5, 6)
OUTCOMES = ("taken", "missed")
TDC_RANGE = 32
CODE_MAX = 63
KP_UNIT = 2.0 ** -8
KI_UNIT = 2.0 ** -12
REGISTER_MAX = 255
OUTPUT_BITS = 10
INTEGRATOR_BITS = 12
# the integrator clamps at 64 - 2^-12, so y at 63 + 1023/1024
TOP = (CODE_MAX + 1 << INTEGRATOR_BITS) - 1
GEAR_LIMIT = 3
GEAR_MAX = 63
GEAR_CYCLES = 10
# the gear's comparison with two samples before starts at this sample, the first whose
# sample two before has seen kp's first correction at the longest delay (2.5 periods)
GEAR_FIRST_COMPARISON = 4
# ki/kp well under the 50 degree bound: a larger integral step leaves a windup from the
# approach that ramps the phase through the TDC's zero bin for the whole lock window, which
# the 50 ps bin at slow does not survive (doc/failures/model-zero-bin-ramp, loop-slow-integral)
INTEGRAL_RATIO = 0.008
# the design plant of the gain registers' reset values: the model bench's block figures at typ
# (python -m cauvet.model_blocks, schematic), tau with the loop's drivers and the fine step at the
# lock points of 400, 500 and 600 MHz; the calibration scales the gains of the ratio in use by
# g0/g with g0 = N*DESIGN_FINE_STEP[N]/DESIGN_TAU
DESIGN_TAU = 18.86e-12
DESIGN_FINE_STEP = {4: 6.196e-12, 5: 4.853e-12, 6: 5.994e-12}
# lock also asks the mean TDC word of the judged cycles to lie within one step of zero
MEAN_WORD_LIMIT = 1.0
# an edge this close to the write, in dith_clk periods, counts as coinciding with it and is not taken
COINCIDENCE = 1e-9


class Plant(NamedTuple):
    tau: float
    width: float
    centre: float
    fine_step: float
    sweep: tuple = None


def one_count_sweep(tau, low, high):
    """Transfer of a TDC that reads one count from low to high (s), then a count more every tau.

    The table is (delay s, count, sign) on a 1 ps grid, with the sign taken to turn at the
    band's centre.
    """
    delay = np.arange(low - 34 * tau, high + 34 * tau, 1e-12)
    beyond = np.where(delay >= high, delay - high, np.where(delay < low, low - delay, -1.0))
    # rounded before the floor so that a point on a bin edge reads the higher count
    count = np.where(beyond < 0, 1, 2 + np.floor(np.round(np.maximum(beyond, 0.0) / tau, 9)))
    sign = (delay > 0.5 * (low + high)).astype(int)
    return delay, np.minimum(count, TDC_RANGE).astype(int), sign


def first_cut_sweep(scale):
    """The first-cut TDC, one count from -70 to +60 ps at typ and a count every 35 ps, its gate delay scaled."""
    return one_count_sweep(35e-12 * scale, -70e-12 * scale, 60e-12 * scale)


# plant of each corner
FIRST_CUT = {
    # tdc bench sweep of the first-cut TDC at typ (doc/failures/tdc-start-stop), dco bench at typ
    "typ": Plant(tau=35e-12, width=0.0, centre=-5e-12, fine_step=4.3e-12, sweep=first_cut_sweep(1.0)),
    # tdc scaled from typ by the gate delay (1.5), not measured; fine step the largest mean step
    # of the sign-off run of commit 0939a13
    "slow": Plant(tau=52.5e-12, width=0.0, centre=-7.5e-12, fine_step=5.9e-12, sweep=first_cut_sweep(1.5)),
    # tdc scaled by 0.65, not measured; fine step the smallest mean step of the same run
    "fast": Plant(tau=22.75e-12, width=0.0, centre=-3.25e-12, fine_step=3.0e-12, sweep=first_cut_sweep(0.65)),
}

# the TDC with one half for each sign, from tdc bench sweeps of the sheet at each corner
# (doc/failures/tdc-zero-bin-width); at fast it reads one count from -17.5 to +17.5 ps; the typ
# bin is the 1 ps sweep with the PFD's 0.2 fF/um loads, -17.5 to +1.5 ps of delay at the sources
BALANCED = {
    "typ": FIRST_CUT["typ"]._replace(tau=18.8e-12, width=19e-12, centre=-8e-12, sweep=None),
    "slow": FIRST_CUT["slow"]._replace(tau=27.2e-12, width=50e-12, centre=0.0, sweep=None),
    "fast": FIRST_CUT["fast"]._replace(tau=13.3e-12, width=0.0, centre=0.0,
                                       sweep=one_count_sweep(13.3e-12, -17.5e-12, 17.5e-12)),
}

PLANTS = BALANCED


class LinearLoop(NamedTuple):
    open_loop: control.TransferFunction
    closed_loop: control.TransferFunction
    bandwidth_hz: float
    phase_margin_deg: float


class GainDesign(NamedTuple):
    kp: float
    ki: float
    kp_register: int
    ki_register: int
    delay: dict
    bandwidth_hz: dict
    phase_margin_deg: dict


class LoopDefaults(NamedTuple):
    kp_register: int
    ki_register: int
    gear_cycles: int
    design: GainDesign


class Transient(NamedTuple):
    time: np.ndarray
    x: np.ndarray
    e: np.ndarray
    y: np.ndarray
    integrator: np.ndarray
    code_time: np.ndarray
    code: np.ndarray
    # deviation (s) of every DCO edge from its lock time, from edge 0 (sample 0's feedback edge) on
    edges: np.ndarray = None


# input checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return float(value)


def _positive(name, value):
    if _number(name, value) <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


def _gain(name, value):
    if _number(name, value) < 0:
        raise ValueError(f"{name} must be zero or positive, not {value!r}")
    return float(value)


def _count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


def _ratio(N):
    if isinstance(N, bool) or not isinstance(N, (int, np.integer)) or N not in RATIOS:
        raise ValueError(f"N must be 4, 5 or 6, not {N!r}")
    return int(N)


def _code(name, value):
    if _gain(name, value) > CODE_MAX:
        raise ValueError(f"{name} must lie in 0 to {CODE_MAX}, not {value!r}")
    return float(value)


def _outcome(outcome):
    if outcome not in OUTCOMES:
        raise ValueError(f"outcome must be 'taken' or 'missed', not {outcome!r}")
    return outcome


# tdc

def _sweep_table(sweep):
    try:
        delay, count, sign = (np.asarray(column, dtype=float).ravel() for column in sweep)
    except (TypeError, ValueError):
        raise ValueError("sweep must be three columns: delay (s), count and sign") from None
    if not delay.size == count.size == sign.size or delay.size < 2:
        raise ValueError(f"sweep columns must have one equal length of at least 2, not "
                         f"{delay.size}, {count.size} and {sign.size}")
    if not np.all(np.isfinite(delay)) or not np.all(np.isfinite(count)) or not np.all(np.isfinite(sign)):
        raise ValueError("sweep holds a value that is not finite")
    if np.any(count != np.round(count)) or np.any(count < 0) or np.any(count > TDC_RANGE):
        raise ValueError(f"sweep counts must be whole numbers from 0 to {TDC_RANGE}")
    if np.any((sign != 0) & (sign != 1)):
        raise ValueError("sweep signs must be 0 or 1")
    order = np.argsort(delay, kind="stable")
    delay, count, sign = delay[order], count[order], sign[order]
    if np.any(np.diff(delay) == 0):
        raise ValueError("a delay appears twice in the sweep")
    return delay, np.where(sign == 1, count, -count).astype(int)


def make_tdc(tau, width, centre, sweep=None):
    """TDC word e(x) for x = feedback minus reference (s).

    Without a sweep: 0 while |x - centre| < width/2, then one count more every tau, up to 32,
    with the sign of x - centre. With a sweep (delay, count, sign) the nearest swept delay is
    read, and an x beyond the sweep is refused unless the sweep ends saturated there.
    """
    tau = _positive("tau", tau)
    width = _gain("width", width)
    centre = _number("centre", centre)

    if sweep is None:
        half = 0.5 * width

        def tdc(x):
            offset = x - centre
            size = abs(offset)
            if size < half:
                return 0
            count = min(1 + math.floor(round((size - half) / tau, 9)), TDC_RANGE)
            return count if offset > 0 else -count
        return tdc

    delay, signed = _sweep_table(sweep)
    points, words = delay.tolist(), signed.tolist()
    low_saturated, high_saturated = words[0] == -TDC_RANGE, words[-1] == TDC_RANGE

    def tdc(x):
        if x < points[0] and not low_saturated or x > points[-1] and not high_saturated:
            raise ValueError(f"x = {x * 1e12:.1f} ps lies beyond the TDC sweep, "
                             f"{points[0] * 1e12:.1f} to {points[-1] * 1e12:.1f} ps")
        i = bisect.bisect_left(points, x)
        if i == 0:
            return words[0]
        if i == len(points):
            return words[-1]
        return words[i] if points[i] - x < x - points[i - 1] else words[i - 1]
    return tdc


# crossing

def dith_period(N):
    return 2.0 * T_REF / _ratio(N)


def _phase(N, phase):
    return _number("phase", phase) % dith_period(N)


def first_edge(N, phase):
    """Delay (s) from the write on the falling reference edge to the first dith_clk edge after it.

    dith_clk's rising edges fall at phase + k*2T/N from the rising reference edge.
    """
    period = dith_period(N)
    phase = _phase(N, phase)
    edges = math.floor((0.5 * T_REF - phase) / period + COINCIDENCE) + 1
    return phase + edges * period - 0.5 * T_REF


def crossing_delay(N, phase, outcome="taken"):
    """Delay (s) from the write to the code change: d0 is the first dith_clk edge after the write
    (taken) or the one after it (missed), and the code moves on d2."""
    extra = 2 if _outcome(outcome) == "taken" else 3
    return first_edge(N, phase) + extra * dith_period(N)


def _behind(N, phase):
    # the feedback edge comes from the last DCO edge at or before the reference edge, and
    # dith_clk edges fall on DCO edges, so the phase fixes the divider's share of a DCO period
    period = T_REF / N
    behind = (-phase) % period
    return 0.0 if behind > period * (1 - COINCIDENCE) else behind


def loop_delay(N, outcome="taken", phase=None):
    """Delay (reference periods) from a sample to its code change, counted from the DCO edge behind
    the feedback edge, so its fractional part is the share of the next feedback period lost.

    At N = 5 the phase moves by one DCO period a reference cycle and the delay alternates, so its
    mean is taken. Without a phase the worst phase is taken, which a grid of eighth dith_clk
    periods finds because the delay only steps where an edge meets a DCO edge or the write.
    """
    N = _ratio(N)
    _outcome(outcome)
    if phase is None:
        return max(loop_delay(N, outcome, k * dith_period(N) / 8) for k in range(8))
    phase = _phase(N, phase)
    cycles = 2 if N == 5 else 1
    total = 0.0
    for n in range(cycles):
        shifted = (phase - n * T_REF) % dith_period(N)
        total += 0.5 * T_REF + crossing_delay(N, shifted, outcome) + _behind(N, shifted)
    return round(total / cycles / T_REF, 9)


# linear loop

def _polynomials(g, kp, ki, delay):
    # x[n+1] = x[n] + g*tau*((1-a)*y[n-k] + a*y[n-k-1]) with delay = k + a, so the code path is
    # ((1-a)*z + a) / z^(k+1) and the filter is kp + ki/(z-1)
    whole, fraction = divmod(delay, 1.0)
    whole = int(whole)
    # without ki the filter's pole at z = 1 is left out, because a cancelled pair there reads as unstable
    if ki > 0:
        filter_num, filter_den = np.array([kp, ki - kp]), np.array([1.0, -1.0])
    else:
        filter_num, filter_den = np.array([kp]), np.array([1.0])
    if fraction == 0:
        path_num, path_den = np.array([1.0]), np.zeros(whole + 1)
    else:
        path_num, path_den = np.array([1.0 - fraction, fraction]), np.zeros(whole + 2)
    path_den[0] = 1.0
    num = g * np.polymul(filter_num, path_num)
    den = np.polymul(np.polymul([1.0, -1.0], filter_den), path_den)
    return np.trim_zeros(num, "f"), den


def _response(num, den, omega):
    z = np.exp(1j * omega)
    return np.polyval(num, z) / np.polyval(den, z)


def _first_crossing(function, omega):
    values = function(omega)
    below = np.flatnonzero(values < 0)
    if below.size == 0:
        return math.nan
    i = below[0]
    if i == 0:
        return omega[0]
    return brentq(function, omega[i - 1], omega[i], xtol=1e-12)


def _figures(num, den, integrators, fref):
    omega = np.geomspace(2 * np.pi * 1e3 / fref, np.pi, 4000)
    closed_den = np.polyadd(den, num)

    def open_loop(w):
        return np.abs(_response(num, den, w)) - 1.0

    def closed(w):
        return np.abs(_response(num, closed_den, w)) - math.sqrt(0.5)

    stable = bool(np.all(np.abs(np.roots(closed_den)) < 1.0))
    crossover = _first_crossing(open_loop, omega)
    bandwidth = _first_crossing(closed, omega) if stable else math.nan
    if math.isnan(crossover):
        return bandwidth * fref / (2 * np.pi), math.nan

    # unwrapped phase, anchored on the integrators' -90 degrees each at low frequency
    grid = np.append(omega[omega < crossover], crossover)
    phase = np.unwrap(np.angle(_response(num, den, grid)))
    phase += 2 * np.pi * round((-0.5 * np.pi * integrators - phase[0]) / (2 * np.pi))
    margin = 180.0 + math.degrees(phase[-1])
    return bandwidth * fref / (2 * np.pi), margin


def linear_loop(g, kp, ki, delay, fref=F_REF):
    """Open and closed loop (one reference period a sample), -3 dB bandwidth (Hz) and phase margin (degrees).

    kp and ki are in codes per TDC step and delay is loop_delay's, in reference periods. The
    bandwidth is NaN when the closed loop is unstable.
    """
    g = _positive("g", g)
    kp = _gain("kp", kp)
    ki = _gain("ki", ki)
    delay = _gain("delay", delay)
    fref = _positive("fref", fref)
    if kp == 0 and ki == 0:
        raise ValueError("kp and ki cannot both be zero")
    if delay > 16:
        raise ValueError(f"delay must be at most 16 reference periods, not {delay!r}")

    num, den = _polynomials(g, kp, ki, delay)
    integrators = 2 if ki > 0 else 1
    bandwidth, margin = _figures(num, den, integrators, fref)
    open_loop = control.TransferFunction(num, den, 1.0 / fref)
    closed_loop = control.TransferFunction(num, np.polyadd(den, num), 1.0 / fref)
    return LinearLoop(open_loop, closed_loop, bandwidth, margin)


def _mean_bandwidth(g, kp, ratio, delays, fref):
    found = [linear_loop(g, kp, ratio * kp, delay, fref).bandwidth_hz for delay in delays]
    return float(np.mean(found)) if all(math.isfinite(value) for value in found) else math.nan


def _proportional_for(g, ratio, delays, bandwidth, fref):
    def miss(kp):
        found = _mean_bandwidth(g, kp, ratio, delays, fref)
        return (found if math.isfinite(found) else 10 * bandwidth) / bandwidth - 1.0

    # bracket from below, because a loop pushed near instability peaks and jumps in bandwidth
    low = 1e-3 / g
    if miss(low) > 0:
        raise ValueError("bandwidth is reached with a vanishing gain")
    high = low
    while True:
        high *= 1.25
        if high > 4.0 / g:
            raise ValueError(f"no stable gain reaches {bandwidth / 1e6:g} MHz")
        if miss(high) > 0:
            break
        low = high
    return brentq(miss, low, high, xtol=1e-9)


def _margin_for(g, ratio, delays, bandwidth, fref):
    kp = _proportional_for(g, ratio, delays, bandwidth, fref)
    return kp, min(linear_loop(g, kp, ratio * kp, delay, fref).phase_margin_deg for delay in delays)


def design_gains(g, N, bandwidth=5e6, phase_margin=50, integral_ratio=None, fref=F_REF):
    """Kp and Ki (codes per TDC step) whose bandwidths at the two synchroniser outcomes centre on the
    bandwidth, with at least the phase margin at both, and their registers, with the delay,
    bandwidth and margin of both outcomes.

    The outcomes differ in delay by one dith_clk period, so the design takes the mean of their
    bandwidths. Ki is integral_ratio*Kp, or without one the largest that keeps the margin 1 degree
    over the target. For the registers Ki starts at its nearest register and steps down until the
    margin holds at both outcomes, and Kp takes the neighbouring register whose mean bandwidth
    lands nearest the target.
    """
    g = _positive("g", g)
    N = _ratio(N)
    bandwidth = _positive("bandwidth", bandwidth)
    phase_margin = _positive("phase_margin", phase_margin)
    fref = _positive("fref", fref)
    delays = {outcome: loop_delay(N, outcome) for outcome in OUTCOMES}
    both = tuple(delays.values())
    target = phase_margin + 1.0

    def short(ratio):
        return _margin_for(g, ratio, both, bandwidth, fref)[1] - target

    if integral_ratio is None:
        if short(0.0) < 0:
            raise ValueError(f"{phase_margin:g} degrees cannot be reached at {bandwidth / 1e6:g} MHz "
                             f"with g = {g:g}, N = {N}")
        high = 0.01
        while short(high) > 0:
            high *= 2
            if high > 1:
                raise ValueError("phase margin does not fall with the integral gain")
        ratio = brentq(short, 0.0, high, xtol=1e-7)
    else:
        ratio = _gain("integral_ratio", integral_ratio)
    kp, _ = _margin_for(g, ratio, both, bandwidth, fref)
    ki = ratio * kp

    # keep ki nearest its design value, then take the kp neighbour nearest the bandwidth
    best = None
    kp_nearest, ki_nearest = round(kp / KP_UNIT), round(ki / KI_UNIT)
    for ki_register in range(ki_nearest, max(ki_nearest - 4, -1), -1):
        for kp_register in (kp_nearest - 1, kp_nearest, kp_nearest + 1):
            if not (1 <= kp_register <= REGISTER_MAX and ki_register <= REGISTER_MAX):
                continue
            if ki_register == 0 and ratio > 0:
                continue
            loops = {outcome: linear_loop(g, kp_register * KP_UNIT, ki_register * KI_UNIT, delays[outcome], fref)
                     for outcome in OUTCOMES}
            if not all(loop.phase_margin_deg >= phase_margin and math.isfinite(loop.bandwidth_hz)
                       for loop in loops.values()):
                continue
            miss = abs(np.mean([loop.bandwidth_hz for loop in loops.values()]) - bandwidth)
            if best is None or miss < best[0]:
                best = (miss, kp_register, ki_register, loops)
        if best is not None:
            break
    if best is None:
        raise ValueError(f"kp = {kp:.4f}, ki = {ki:.5f} do not fit the 8-bit gain registers "
                         f"with {phase_margin:g} degrees")
    _, kp_register, ki_register, loops = best
    return GainDesign(kp, ki, kp_register, ki_register, delays,
                      {outcome: loops[outcome].bandwidth_hz for outcome in OUTCOMES},
                      {outcome: loops[outcome].phase_margin_deg for outcome in OUTCOMES})


def loop_defaults(tau, fine_step, N):
    """Kp and Ki registers and gear cycles for a loop gain g = N*fine_step/tau (tau and fine step in s).

    Kp is designed at N itself for 5 MHz over both synchroniser outcomes, with ki INTEGRAL_RATIO kp
    and at least 50 degrees at both. A design at one ratio scaled by 4/N to the others holds the
    loop gain but not the bandwidth, because the delay falls from 2.5 reference periods at N = 4
    to 1.83 at N = 6.
    """
    N = _ratio(N)
    step = _positive("fine_step", fine_step)
    tau = _positive("tau", tau)
    design = design_gains(N * step / tau, N, integral_ratio=INTEGRAL_RATIO)
    return LoopDefaults(design.kp_register, design.ki_register, GEAR_CYCLES, design)


def step_response(g, steps, x0, kp, ki, delay, fref=F_REF):
    """x[n] (s) of the linear loop after a phase error x0 at n = 0, codes held at the lock code before."""
    loop = linear_loop(g, kp, ki, delay, fref)
    num, den = loop.open_loop.num[0][0], loop.open_loop.den[0][0]
    error = control.TransferFunction(den, np.polyadd(den, num), 1.0 / fref)
    _, response = control.step_response(error, np.arange(steps) / fref)
    return x0 * np.asarray(response).ravel()


# fixed point and cycle-by-cycle loop

def preset_word(code):
    """Fine code (0 to 63 + 1023/1024) as the 6.10 preset word, rounded to the nearest 2^-10."""
    if _gain("preset", code) >= CODE_MAX + 1:
        raise ValueError(f"preset must lie below {CODE_MAX + 1}, not {code!r}")
    return min(round(code * (1 << OUTPUT_BITS)), TOP >> INTEGRATOR_BITS - OUTPUT_BITS)


def _clamp(value):
    return 0 if value < 0 else TOP if value > TOP else value


def filter_step(integrator, e, kp, ki, hold=False):
    """One filter sample: y (2^-10 codes) and the next integrator (2^-12 codes) from the integrator and e.

    kp and ki are the registers (2^-8 and 2^-12 codes a TDC step).
    """
    output = _clamp(integrator - kp * e * (1 << INTEGRATOR_BITS - 8)) >> INTEGRATOR_BITS - OUTPUT_BITS
    return output, integrator if hold else _clamp(integrator - ki * e)


def modulate(word, accumulator):
    """One dith_clk edge of the modulator: the code and the next 10-bit accumulator."""
    whole, fraction = word >> OUTPUT_BITS, word & (1 << OUTPUT_BITS) - 1
    total = accumulator + fraction
    carry = total >> OUTPUT_BITS
    return (CODE_MAX if whole == CODE_MAX else whole + carry), total & (1 << OUTPUT_BITS) - 1


class Gear:
    """The filter's gear: whether the integrator is held at each sample after release.

    The gear ends for good at the window's end or at the first sample from
    GEAR_FIRST_COMPARISON on whose |e| is no smaller than two samples before. The release edge is cycle 0 of the window (with e = 0) and
    sample n is updated on edge n + 1.
    """

    def __init__(self, gear_cycles):
        self.gear_cycles = _count("gear_cycles", gear_cycles, 0, GEAR_MAX)
        self.sizes = [0]
        self.ended = False

    def holds(self, e):
        n = len(self.sizes) - 1
        size = abs(int(e))
        self.ended = (self.ended or n + 1 >= self.gear_cycles
                      or n >= GEAR_FIRST_COMPARISON and size >= self.sizes[-2])
        self.sizes.append(size)
        return not self.ended and size >= GEAR_LIMIT


def gear_holds(errors, gear_cycles):
    """Whether the integrator is held at each sample of a run of TDC words from release."""
    gear = Gear(gear_cycles)
    return [gear.holds(e) for e in errors]


def lock(errors, words, count=32):
    """measure.lock's verdict over the last count cycles, with the mean TDC word of those cycles
    (mean_word), and locked only while that lies within one step of zero."""
    verdict = measure.lock(errors, count=count)
    try:
        words = np.asarray(words, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"TDC words are not numeric: {error}") from None
    if words.ndim != 1 or words.size < count:
        raise measure.MeasureError(f"{words.size} TDC words, at least {count} needed")
    if not np.all(np.isfinite(words)) or np.any(words != np.round(words)) or np.any(np.abs(words) > TDC_RANGE):
        raise measure.MeasureError("TDC words must be whole numbers from -32 to 32")
    mean_word = float(np.mean(words[-count:]))
    verdict["mean_word"] = mean_word
    verdict["locked"] = bool(verdict["locked"] and abs(mean_word) <= MEAN_WORD_LIMIT)
    return verdict


def simulate(tau, width, centre, fine_step, N, x0, kp, ki, gear_cycles, lock_code, preset, phase,
             steps=46, outcome="taken", sweep=None, dither=True, period_noise=None):
    """Lock transient from release, one DCO period at a time.

    Sample n is the n-th rising reference edge after release (time n*T), x[n] its feedback minus
    reference edge time. Each DCO period adds fine_step*(code - lock_code) to the phase error of
    every later edge. dith_clk edges fall on every second DCO edge, at phase (s) after the
    reference edge in lock, and move with the phase error as the DCO edges do. The release edge
    (time -T/2) writes the preset, and until that word lands the DCO runs at the preset's integer
    part with the modulator's accumulator at zero.
    """
    tdc = make_tdc(tau, width, centre, sweep)
    fine_step = _positive("fine_step", fine_step)
    N = _ratio(N)
    x0 = _number("x0", x0)
    kp = _count("kp", kp, 0, REGISTER_MAX)
    ki = _count("ki", ki, 0, REGISTER_MAX)
    gear_cycles = _count("gear_cycles", gear_cycles, 0, GEAR_MAX)
    lock_code = _code("lock_code", lock_code)
    preset = preset_word(preset)
    phase = _phase(N, phase)
    steps = _count("steps", steps, 1, 10 ** 6)
    landing = 4 if _outcome(outcome) == "taken" else 6
    if not isinstance(dither, bool):
        raise ValueError(f"dither must be True or False, not {dither!r}")
    if period_noise is not None:
        period_noise = np.asarray(period_noise, dtype=float).ravel()
        if period_noise.size < steps * _ratio(N) or not np.all(np.isfinite(period_noise)):
            raise ValueError(f"period_noise must hold at least steps*N = {steps * N} finite values")

    period = T_REF / N
    behind = _behind(N, phase)
    # DCO edge j is a dith_clk edge when j - first is even, and edge n*N makes feedback edge n
    first = round((phase + behind) / period) % 2
    tolerance = COINCIDENCE * 2 * period

    # deviation of each DCO edge from its lock time, from the dith_clk edge `start` on, with
    # the edges before sample 0 at the preset's integer part
    start = -2 * N - first
    code = preset >> OUTPUT_BITS
    deviation = [x0 + j * fine_step * (code - lock_code) for j in range(start, 1)]
    pending = deque()
    word, accumulator, running = preset, 0, False

    def edge_time(j):
        return j * period - behind + deviation[j - start]

    code_time = [edge_time(j) for j in range(start, 0, 2)]
    code_list = [code] * len(code_time)

    def extend(j):
        nonlocal word, accumulator, code, running
        while start + len(deviation) <= j:
            last = start + len(deviation) - 1
            if (last - first) % 2 == 0:
                while pending and pending[0][0] <= last:
                    word = pending.popleft()[1]
                    running = True
                if running:
                    code, accumulator = modulate(word, accumulator) if dither else (word >> OUTPUT_BITS, 0)
                code_time.append(edge_time(last))
                code_list.append(code)
            noise = period_noise[last] if period_noise is not None and 0 <= last < period_noise.size else 0.0
            deviation.append(deviation[-1] + fine_step * (code - lock_code) + noise)

    def write(time, output):
        nonlocal search
        while True:
            extend(search)
            if edge_time(search) > time + tolerance:
                break
            search += 2
        if search == start:
            raise ValueError("the DCO edges before release lie after the release edge")
        arrival = search + landing
        if arrival <= start + len(deviation) - 2:
            raise ValueError(f"a word written at {time * 1e9:.2f} ns would land on an edge already passed")
        pending.append((arrival, output))

    search = start
    write(-0.5 * T_REF, preset)

    x = np.empty(steps)
    e = np.empty(steps, dtype=int)
    y = np.empty(steps)
    integrator_codes = np.empty(steps)
    integrator = preset << INTEGRATOR_BITS - OUTPUT_BITS
    gear = Gear(gear_cycles)

    for n in range(steps):
        extend(n * N)
        x[n] = deviation[n * N - start]
        if abs(x[n]) >= 0.5 * T_REF:
            raise ValueError(f"the phase error reached {x[n] * 1e9:.2f} ns at sample {n}, "
                             f"where the model's sampling no longer holds")
        e[n] = tdc(x[n])
        integrator_codes[n] = integrator / (1 << INTEGRATOR_BITS)
        output, integrator = filter_step(integrator, e[n], kp, ki, gear.holds(e[n]))
        y[n] = output / (1 << OUTPUT_BITS)
        write(n * T_REF + 0.5 * T_REF, output)

    time = np.arange(steps) * T_REF
    edges = np.array(deviation[-start:(steps - 1) * N - start + 1])
    return Transient(time, x, e, y, integrator_codes, np.array(code_time), np.array(code_list, dtype=int), edges)


def replay(words, writes, dith_edges, kp, ki, gear_cycles, preset, outcome="taken"):
    """Code after each rising dith_clk edge of a run, from that run's TDC words.

    writes are the falling reference edges (s) from release: the first writes the preset and
    write n + 1 carries sample n, whose TDC word is words[n]. A word moves the code on the
    second dith_clk edge after the first edge that follows its write (taken) or the third
    (missed). Until the preset lands the code is the preset's integer part.
    """
    kp = _count("kp", kp, 0, REGISTER_MAX)
    ki = _count("ki", ki, 0, REGISTER_MAX)
    landing = 2 if _outcome(outcome) == "taken" else 3
    preset = preset_word(preset)
    try:
        words = np.asarray(words, dtype=float).ravel()
        writes = np.asarray(writes, dtype=float).ravel()
        dith_edges = np.asarray(dith_edges, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError("words, writes and dith_clk edges must be numeric") from None
    if writes.size < 1 or writes.size > words.size + 1:
        raise ValueError(f"{writes.size} writes for {words.size} TDC words: the release and at most one a word")
    if dith_edges.size < 2:
        raise ValueError("at least two dith_clk edges are needed")
    for name, values in (("words", words), ("writes", writes), ("dith_clk edges", dith_edges)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} hold a value that is not finite")
    if np.any(np.diff(writes) <= 0) or np.any(np.diff(dith_edges) <= 0):
        raise ValueError("writes and dith_clk edges must rise")
    if np.any(words != np.round(words)) or np.any(np.abs(words) > TDC_RANGE):
        raise ValueError("TDC words must be whole numbers from -32 to 32")

    # filter outputs, the release's first
    integrator = preset << INTEGRATOR_BITS - OUTPUT_BITS
    gear = Gear(gear_cycles)
    outputs = [preset]
    for e in words[:writes.size - 1].astype(int):
        output, integrator = filter_step(integrator, int(e), kp, ki, gear.holds(int(e)))
        outputs.append(output)

    # edge on which each word moves the code
    lands = np.searchsorted(dith_edges, writes, side="right") + landing
    codes = np.empty(dith_edges.size, dtype=int)
    word, accumulator, running, pending = preset, 0, False, 0
    for k in range(dith_edges.size):
        while pending < len(outputs) and lands[pending] <= k:
            word, running = outputs[pending], True
            pending += 1
        if running:
            codes[k], accumulator = modulate(word, accumulator)
        else:
            codes[k] = preset >> OUTPUT_BITS
    return codes


# gain calibration

CAL_STEP = 5
CAL_PAIRS = 8
# readings outside these shares of the design gain, a saturated word or a clipped step fail it
CAL_LOW, CAL_HIGH = 0.4, 2.5
# reference cycles from a step's last period to its reading, and between pairs
CAL_LANDING = 1
CAL_GAP = 4


class Calibration(NamedTuple):
    g: float
    readings: np.ndarray
    failed: bool
    reason: str
    kp_register: int
    ki_register: int


def calibration_readings(tdc, fine_step, N, lock_code, word, phase, pairs=CAL_PAIRS, step=CAL_STEP):
    """TDC words before a step, after a step of +step codes and after the step back, one row a pair.

    The filter is held at word (6.10) with the modulator running, so the DCO dithers around the held
    code. Each step lasts exactly N dith_clk periods (two reference periods), started on a dith_clk
    edge, and is read CAL_LANDING reference cycles after its last period. The phase starts at zero
    error, and dith_clk edges fall at phase (s) after the reference edge.
    """
    N = _ratio(N)
    fine_step = _positive("fine_step", fine_step)
    lock_code = _code("lock_code", lock_code)
    whole = word >> OUTPUT_BITS
    phase = _phase(N, phase)
    period = T_REF / N
    first = round((phase + _behind(N, phase)) / period) % 2
    x, accumulator, code, j = 0.0, 0, whole, 0
    clipped = False

    def run(periods, offset):
        nonlocal x, accumulator, code, j, clipped
        for _ in range(periods):
            if (j - first) % 2 == 0:
                code, accumulator = modulate(word, accumulator)
            applied = code + offset
            if not 0 <= applied <= CODE_MAX:
                clipped = True
                applied = min(max(applied, 0), CODE_MAX)
            x += fine_step * (applied - lock_code)
            j += 1

    def to_dith_edge():
        run((first - j) % 2, 0)

    def to_sample(cycles):
        run(-j % N + (cycles - 1) * N if j % N else cycles * N, 0)
        return tdc(x)

    rows = []
    run(CAL_GAP * N, 0)
    for _ in range(pairs):
        before = to_sample(1)
        to_dith_edge()
        run(2 * N, step)
        up = to_sample(CAL_LANDING)
        to_dith_edge()
        run(2 * N, -step)
        down = to_sample(CAL_LANDING)
        rows.append((before, up, down))
        run(CAL_GAP * N, 0)
    return np.array(rows, dtype=int), clipped


def calibrate(tdc, fine_step, N, lock_code, word, phase, g0, kp_register, ki_register):
    """The gain product g from the readings, and the registers scaled by g0/g; cal_fail keeps them."""
    readings, clipped = calibration_readings(tdc, fine_step, N, lock_code, word, phase)
    before, up, down = readings.T
    g = float(np.mean((up - before) + (up - down))) / (4 * CAL_STEP)
    reason = ""
    if clipped:
        reason = "the step was clipped at a code end"
    elif np.any(np.abs(readings) >= TDC_RANGE):
        reason = "the TDC saturated"
    elif not CAL_LOW * g0 <= g <= CAL_HIGH * g0:
        reason = f"g = {g:.3f} lies outside {CAL_LOW} to {CAL_HIGH} times g0 = {g0:.3f}"
    if reason:
        return Calibration(g, readings, True, reason, kp_register, ki_register)
    scale = g0 / g
    return Calibration(g, readings, False, "",
                       int(min(max(round(kp_register * scale), 1), REGISTER_MAX)),
                       int(min(max(round(ki_register * scale), 1), REGISTER_MAX)))


# jitter

JITTER_BAND = (10e3, 50e6)


def band_rms(deviation, rate, band=JITTER_BAND):
    """Rms (s) of an edge-time deviation sequence (s, one value an edge at rate Hz) within band (Hz)."""
    deviation = np.asarray(deviation, dtype=float).ravel()
    rate = _positive("rate", rate)
    low, high = (_positive("band edge", edge) for edge in band)
    if not low < high < rate / 2:
        raise ValueError(f"the band must rise and lie under half the edge rate, not {band!r}")
    if deviation.size < 4 * rate / low:
        raise ValueError(f"{deviation.size} edges resolve no {low:g} Hz: at least {4 * rate / low:.0f} needed")
    if not np.all(np.isfinite(deviation)):
        raise ValueError("the deviation holds a value that is not finite")
    spectrum = np.fft.rfft(deviation - deviation.mean())
    frequency = np.fft.rfftfreq(deviation.size, 1.0 / rate)
    spectrum[(frequency < low) | (frequency > high)] = 0.0
    return float(np.sqrt(np.mean(np.fft.irfft(spectrum, deviation.size) ** 2)))


# agreement with the transistor loop

def step_error_pct(measured, modelled):
    """Largest gap between two phase-error records after the same phase step, over the step (%).

    Both records start at the same step, sample 0; they must have one length of at least three.
    """
    arrays = []
    for name, values in (("measured", measured), ("modelled", modelled)):
        try:
            values = np.asarray(values, dtype=float).ravel()
        except (TypeError, ValueError):
            raise ValueError(f"the {name} errors are not numeric") from None
        if values.size < 3 or not np.all(np.isfinite(values)):
            raise ValueError(f"the {name} errors must be at least three finite values")
        arrays.append(values)
    measured, modelled = arrays
    if measured.size != modelled.size:
        raise ValueError(f"{measured.size} measured errors against {modelled.size} modelled")
    if abs(measured[0] - modelled[0]) > 1e-3 * abs(measured[0]):
        raise ValueError("the records do not start from the same step")
    if measured[0] == 0:
        raise ValueError("a step of zero")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(measured[0]))
