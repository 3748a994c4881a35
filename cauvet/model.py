import math
from collections import deque
from typing import NamedTuple

import control
import numpy as np
from scipy.optimize import brentq

F_REF = 100e6
TAU = 20e-12
# the logic sets a new code on the third dith_clk edge after the reference edge,
# which is two whole dith_clk periods past the first edge at or after it
CROSSING_CYCLES = 2
TDC_RANGE = 32
CODE_MAX = 63
KP_UNIT = 2.0 ** -8
KI_UNIT = 2.0 ** -12
REGISTER_MAX = 255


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
    bandwidth_hz: float
    phase_margin_deg: float


class Transient(NamedTuple):
    time: np.ndarray
    x: np.ndarray
    e: np.ndarray
    y: np.ndarray
    code_time: np.ndarray
    code: np.ndarray


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def _gain(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be zero or positive, not {value!r}")
    return float(value)


def _count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


def _code(name, value):
    if _gain(name, value) > CODE_MAX:
        raise ValueError(f"{name} must lie in 0 to {CODE_MAX}, not {value!r}")
    return float(value)


def code_delay(N, crossing_cycles=CROSSING_CYCLES):
    """Delay from the filter's reference edge to the DCO, in reference periods (dith_clk is two DCO periods)."""
    N = _count("N", N, 4, 6)
    crossing_cycles = _count("crossing_cycles", crossing_cycles, 0, 64)
    return 2.0 * crossing_cycles / N


def _polynomials(g, kp, ki, N, crossing_cycles):
    # x[n+1] = x[n] + g*tau*((1-a)*y[n-1-k] + a*y[n-2-k]), so the code path is
    # ((1-a)*z + a) / z^(2+k) and the filter is kp + ki/(z-1)
    whole, fraction = divmod(code_delay(N, crossing_cycles), 1.0)
    whole = int(whole)
    # without ki the filter's pole at z = 1 is left out, because a cancelled pair there reads as unstable
    if ki > 0:
        filter_num, filter_den = np.array([kp, ki - kp]), np.array([1.0, -1.0])
    else:
        filter_num, filter_den = np.array([kp]), np.array([1.0])
    if fraction == 0:
        path_num, path_den = np.array([1.0]), np.zeros(whole + 2)
    else:
        path_num, path_den = np.array([1.0 - fraction, fraction]), np.zeros(whole + 3)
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


def linear_loop(g, kp, ki, N, crossing_cycles=CROSSING_CYCLES, fref=F_REF):
    """Open and closed loop (z-domain, one reference period a sample), -3 dB bandwidth (Hz) and phase margin (degrees).

    The bandwidth is NaN when the closed loop is unstable.
    """
    g = _positive("g", g)
    kp = _gain("kp", kp)
    ki = _gain("ki", ki)
    fref = _positive("fref", fref)
    if kp == 0 and ki == 0:
        raise ValueError("kp and ki cannot both be zero")

    num, den = _polynomials(g, kp, ki, N, crossing_cycles)
    integrators = 2 if ki > 0 else 1
    bandwidth, margin = _figures(num, den, integrators, fref)
    open_loop = control.TransferFunction(num, den, 1.0 / fref)
    closed_loop = control.TransferFunction(num, np.polyadd(den, num), 1.0 / fref)
    return LinearLoop(open_loop, closed_loop, bandwidth, margin)


def _proportional_for(g, ratio, N, crossing_cycles, bandwidth, fref):
    def miss(kp):
        found = linear_loop(g, kp, ratio * kp, N, crossing_cycles, fref).bandwidth_hz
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


def _margin_for(g, ratio, N, crossing_cycles, bandwidth, fref):
    kp = _proportional_for(g, ratio, N, crossing_cycles, bandwidth, fref)
    return kp, linear_loop(g, kp, ratio * kp, N, crossing_cycles, fref).phase_margin_deg


def design_gains(g, N, bandwidth=5e6, phase_margin=55, crossing_cycles=CROSSING_CYCLES, fref=F_REF):
    """Kp and Ki (codes per TDC step) for the bandwidth with at least the phase margin, and their registers.

    The integral gain is the largest that keeps the margin 1 degree over the target. For the
    registers (Kp in 2^-8, Ki in 2^-12) Ki starts at its nearest register and steps down until
    the margin holds, and Kp takes the neighbouring register that lands nearest the bandwidth.
    """
    g = _positive("g", g)
    N = _count("N", N, 4, 6)
    bandwidth = _positive("bandwidth", bandwidth)
    phase_margin = _positive("phase_margin", phase_margin)
    target = phase_margin + 1.0

    def short(ratio):
        return _margin_for(g, ratio, N, crossing_cycles, bandwidth, fref)[1] - target

    if short(0.0) < 0:
        raise ValueError(f"{phase_margin:g} degrees cannot be reached at {bandwidth / 1e6:g} MHz with g = {g:g}, N = {N}")
    high = 0.01
    while short(high) > 0:
        high *= 2
        if high > 1:
            raise ValueError("phase margin does not fall with the integral gain")
    ratio = brentq(short, 0.0, high, xtol=1e-7)
    kp, _ = _margin_for(g, ratio, N, crossing_cycles, bandwidth, fref)
    ki = ratio * kp

    # keep ki nearest its design value, then take the kp neighbour nearest the bandwidth
    best = None
    kp_nearest, ki_nearest = round(kp / KP_UNIT), round(ki / KI_UNIT)
    for ki_register in range(ki_nearest, max(ki_nearest - 4, 0), -1):
        for kp_register in (kp_nearest - 1, kp_nearest, kp_nearest + 1):
            if not (1 <= kp_register <= REGISTER_MAX and ki_register <= REGISTER_MAX):
                continue
            loop = linear_loop(g, kp_register * KP_UNIT, ki_register * KI_UNIT, N, crossing_cycles, fref)
            if not loop.phase_margin_deg >= phase_margin or not math.isfinite(loop.bandwidth_hz):
                continue
            miss = abs(loop.bandwidth_hz - bandwidth)
            if best is None or miss < best[0]:
                best = (miss, kp_register, ki_register, loop)
        if best is not None:
            break
    if best is None:
        raise ValueError(f"kp = {kp:.4f}, ki = {ki:.5f} do not fit the 8-bit gain registers")
    _, kp_register, ki_register, loop = best
    return GainDesign(kp, ki, kp_register, ki_register, loop.bandwidth_hz, loop.phase_margin_deg)


def _tdc(x, tau):
    count = math.floor(abs(x) / tau + 0.5)
    return int(math.copysign(min(count, TDC_RANGE), x)) if count else 0


def simulate(g, steps, x0, kp, ki, N, tau=TAU, lock_code=32.0, start_code=None,
             crossing_cycles=CROSSING_CYCLES, dither=True, fref=F_REF):
    """Lock transient over reference cycles, with the TDC, integer codes and the dith_clk modulator.

    Time runs in DCO periods, and dith_clk edges fall on the even ones. The filter output made at
    reference edge n+1 reaches the DCO crossing_cycles dith_clk cycles after the first dith_clk
    edge at or past that reference edge. Every DCO period adds dT*(code - lock_code) to x, with
    dT = g*tau/N. The filter output and the integrator are held within codes 0 to 63.
    """
    g = _positive("g", g)
    steps = _count("steps", steps, 1, 10**7)
    N = _count("N", N, 4, 6)
    kp = _gain("kp", kp)
    ki = _gain("ki", ki)
    tau = _positive("tau", tau)
    fref = _positive("fref", fref)
    crossing_cycles = _count("crossing_cycles", crossing_cycles, 0, 64)
    if not (isinstance(x0, (int, float, np.integer, np.floating)) and math.isfinite(x0)):
        raise ValueError(f"x0 must be a finite time in seconds, not {x0!r}")
    lock_code = _code("lock_code", lock_code)
    start_code = lock_code if start_code is None else _code("start_code", start_code)

    fine_step = g * tau / N
    periods = steps * N
    cycles = (periods + 1) // 2
    x = np.empty(steps)
    e = np.empty(steps, dtype=int)
    y = np.empty(steps)
    code = np.empty(cycles, dtype=int)

    # pending filter outputs as (dith_clk cycle of arrival, value)
    arrivals = deque()
    applied = float(start_code)
    residue = 0.0
    integrator = float(start_code)
    phase = float(x0)
    cycle = 0

    for n in range(steps):
        x[n] = phase
        e[n] = _tdc(phase, tau)
        y[n] = min(max(integrator - kp * e[n], 0.0), CODE_MAX)
        integrator = min(max(integrator - ki * e[n], 0.0), CODE_MAX)
        arrivals.append((((n + 1) * N + 1) // 2 + crossing_cycles, y[n]))

        # modulator, one code a dith_clk cycle, over this reference period's DCO periods
        while 2 * cycle < (n + 1) * N:
            while arrivals and arrivals[0][0] <= cycle:
                applied = arrivals.popleft()[1]
            if dither:
                whole = math.floor(applied)
                residue += applied - whole
                carry = residue >= 1.0
                residue -= carry
                code[cycle] = min(whole + carry, CODE_MAX)
            else:
                code[cycle] = math.floor(applied)
            cycle += 1

        first, last = n * N, (n + 1) * N
        codes = code[np.arange(first, last) // 2]
        phase += fine_step * float(np.sum(codes - lock_code))

    time = np.arange(steps) / fref
    code_time = np.arange(cycles) * 2.0 / (N * fref)
    return Transient(time, x, e, y, code_time, code)


def step_response(g, steps, x0, kp, ki, N, crossing_cycles=CROSSING_CYCLES, fref=F_REF):
    """x[n] (s) of the linear loop after a phase error x0 at n = 0, codes held at the lock code before."""
    loop = linear_loop(g, kp, ki, N, crossing_cycles, fref)
    num, den = loop.open_loop.num[0][0], loop.open_loop.den[0][0]
    error = control.TransferFunction(den, np.polyadd(den, num), 1.0 / fref)
    _, response = control.step_response(error, np.arange(steps) / fref)
    return x0 * np.asarray(response).ravel()
