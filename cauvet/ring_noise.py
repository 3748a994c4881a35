import argparse
import math
import sys
import threading

import numpy as np

from cauvet import dco_bench, spice
from cauvet.measure import MeasureError, average_power, crossings

KICKS = 20
CHARGE_SHARE = 0.01
KICK_WIDTH = 10e-12
SPACING_PERIODS = 1
# the kicked ring reaches its new phase within about half a period (doc/ring_noise.rst), so every
# edge of dco_out from then to the next kick reads the kick
RECOVERY_PERIODS = 0.5
UNDISTURBED_PERIODS = 6
NOISE_PHASES = 20
NOISE_FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8)
OFFSETS = (1e4, 1e5, 1e6, 1e7, 5e7)
PERIOD_ESTIMATE = 2e-9

# node capacitance estimates from the schematic (gates, drains and wire), used only to size the
# kick; q_max is defined from them, so no printed figure depends on their accuracy
CAPACITANCE = {"forward": 20e-15, "return": 20e-15, "ca": 60e-15, "cb": 50e-15,
               "p1a": 45e-15, "p1b": 45e-15, "mix": 40e-15, "ring": 20e-15}

SHORT = {"xdco.ca": "ca", "xdco.ca_fast": "ca_fast", "xdco.xfine1.span_forward": "span_forward",
         "xdco.xfine1.cb": "cb", "p1a": "p1a", "p1b": "p1b", "xdco.xfine2.mix": "mix",
         "xdco.ring": "ring", "xdco.xfine2.tap": "tap", "dco_out": "dco_out"}


def forward(k):
    return f"xdco.xcoarse.forward_{k}"


def back(k):
    return f"xdco.xcoarse.return_{k}"


def short_name(node):
    return SHORT.get(node, node.rpartition(".")[2])


def ring_nodes(band):
    """Nodes of the running ring in band order, from cell 0's output round to fine2's restoring inverter."""
    if not 0 <= band < dco_bench.BANDS:
        raise ValueError(f"no band {band}")
    nodes = [forward(k) for k in range(1, band + 2)] + [back(k) for k in range(band, 0, -1)]
    return nodes + ["xdco.ca", "xdco.ca_fast", "xdco.xfine1.span_forward", "xdco.xfine1.cb",
                    "p1a", "p1b", "xdco.xfine2.mix", "xdco.ring"]


def held_nodes(band):
    """Nodes held at their waveform's value for .noise: the ring and fine2's clock driver."""
    return ring_nodes(band) + ["xdco.xfine2.tap", "dco_out"]


def node_kind(node):
    name = short_name(node)
    if name.startswith("forward_"):
        return "forward"
    if name.startswith("return_"):
        return "return"
    if name in CAPACITANCE:
        return name
    raise ValueError(f"{node} is not a node whose sensitivity is measured")


def default_nodes(band):
    """Kicked nodes with the number of ring nodes each stands for.

    The coarse cells between cell 0 and the turn are alike, so one forward and one return
    output in the middle of the chain stand for all of them, and also for the span cell's
    output and ca_fast, which are driven by the same kind of stage. fine1's two mixing outputs
    are alike too, and p1b, the larger of the two in L(1 MHz), stands for p1a."""
    middle = band // 2 + 1
    nodes = {forward(middle): band + 2}
    if band:
        nodes[back(min(middle, band))] = band + 1
    else:
        nodes[forward(middle)] += 1
    for node in ("xdco.ca", "xdco.xfine1.cb", "xdco.xfine2.mix", "xdco.ring"):
        nodes[node] = 1
    nodes["p1b"] = 2
    return nodes


def static_sources(band, code, enable):
    """Source of every line of the bare dco deck at a fixed band and code."""
    supply = spice.vdd()
    levels = dict(**dco_bench.band_levels(band), **dco_bench.code_levels(code))
    sources = {line: f"dc {levels[line] * supply:g}" for line in dco_bench.LINES if line != "en"}
    sources["en"] = enable
    return sources


def metered(text):
    """The deck with the dco and its bias supplied through a meter, for the ring's power."""
    for old, new in (("\nxdco vdd vss ", "\nxdco vdd_dco vss "), ("\nxbias vdd vss ", "\nxbias vdd_dco vss ")):
        if old not in text:
            raise spice.SimulationError(f"the dco deck has no line starting {old.strip()!r}")
        text = text.replace(old, new, 1)
    return text.replace("\n.save ", "\nvdco_meter vdd vdd_dco 0\n.save i(vdco_meter)\n.save ", 1)


def insert_before_save(text, lines):
    if "\n.save " not in text:
        raise spice.SimulationError("the dco deck has no .save line")
    return text.replace("\n.save ", "\n" + "\n".join(lines) + "\n.save ", 1)


def kick_signs(count):
    """+1 and -1 in turn. A kick run still carries a small drift of the period, which adds the same
    advance to every kick and would read as gamma_dc, so the kicks alternate in sign and the drift
    cancels from the mean of gamma."""
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def kick_source(name, node, times, charge, width=KICK_WIDTH):
    """Current source that injects charge into node at each time, as triangles of the given base,
    with the signs of kick_signs."""
    points = ["0 0"]
    for time, sign in zip(times, kick_signs(len(times))):
        peak = 2 * sign * charge / width
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    return f"i{name} 0 {node} pwl(" + " ".join(points) + ")"


def settle_time():
    return 0.2e-9 + dco_bench.start_hold()


def kick_times(first, count, steps, period):
    """count kick instants, SPACING_PERIODS and 1/steps of a period apart, so that every steps of
    them step once round the period."""
    spacing = period * (SPACING_PERIODS + 1 / steps)
    return first + spacing * np.arange(count)


def fit_train(rises, falls):
    """Rise offset, fall offset and the common period of an undisturbed edge train (least squares)."""
    rises, falls = _times("rises", rises, 3), _times("falls", falls, 3)
    rows = []
    for k, edges in enumerate((rises, falls)):
        for n, _ in enumerate(edges):
            rows.append([1.0 if k == 0 else 0.0, 1.0 if k == 1 else 0.0, float(n)])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.concatenate([rises, falls]), rcond=None)
    rise, fall, period = solution
    if not period > 0:
        raise MeasureError("the undisturbed train has no positive period")
    residual = np.concatenate([rises - rise - period * np.arange(rises.size),
                               falls - fall - period * np.arange(falls.size)])
    if np.max(np.abs(residual)) > 0.01 * period:
        raise MeasureError(f"the undisturbed train is not periodic ({np.max(np.abs(residual)):.3g} s off its line)")
    return float(rise), float(fall), float(period)


def _times(name, values, minimum):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} are not numeric: {error}") from None
    if values.ndim != 1 or values.size < minimum:
        raise MeasureError(f"{name}: at least {minimum} times are needed")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must be finite and strictly increasing")
    return values


def kick_response(rises, falls, kicks, start, after, end):
    """Phase of each kick and the advance of the edge train that it caused.

    The undisturbed trains from start to the first kick and from after to end give the period at
    both ends, and the expected edges follow a period that moves linearly between them, since the
    bias is still settling slowly. After each kick every rise and fall from RECOVERY_PERIODS after
    the kick to the next kick (or after) gives the train's total advance (expected less actual
    time), their mean is the kick's reading, and a kick's own advance is the difference from the
    reading before it. Returns phases (0 to 1 from a rise), advances (s), the spread of the edges
    of each reading (s, zero for one edge) and the period (s) before the kicks."""
    rises, falls = _times("rises", rises, 8), _times("falls", falls, 8)
    kicks = _times("kicks", kicks, 1)
    if not start < kicks[0] < kicks[-1] < after < end:
        raise MeasureError("the windows must run in the order start, kicks, after, end")
    before = (rises >= start) & (rises < kicks[0]), (falls >= start) & (falls < kicks[0])
    rise, fall, period = fit_train(rises[before[0]], falls[before[1]])
    late = fit_train(rises[rises >= after], falls[falls >= after])[2]
    centre = (np.count_nonzero(before[0]) - 1) / 2
    late_centre = np.mean([round((edge - rise) / period) for edge in rises[rises >= after]])
    drift = (late - period) / (late_centre - centre)

    def expected(edge, offset):
        n = round((edge - offset) / period)
        return offset + n * period + drift * (n * n / 2 - n * centre)

    total = 0.0
    phases, advances, mismatches = [], [], []
    for k, kick in enumerate(kicks):
        stop = kicks[k + 1] if k + 1 < kicks.size else after
        settled = kick + RECOVERY_PERIODS * period
        readings = [expected(edge, offset) - edge for edges, offset in ((rises, rise), (falls, fall))
                    for edge in edges[(edges >= settled) & (edges < stop)]]
        if not readings:
            raise MeasureError(f"no edge between {settled:.6g} and {stop:.6g} s to read the kick at {kick:.6g} s")
        phases.append(((kick - rise + total) / period) % 1.0)
        advances.append(float(np.mean(readings)) - total)
        mismatches.append(max(readings) - min(readings))
        total = float(np.mean(readings))
    return np.array(phases), np.array(advances), np.array(mismatches), period


def check_coverage(node, phase):
    """The kicks of a node must spread over the whole period, with no gap over 2.5 kick steps."""
    ordered = np.sort(np.asarray(phase, dtype=float))
    gaps = np.diff(np.concatenate([ordered, ordered[:1] + 1.0]))
    if np.max(gaps) > 2.5 / ordered.size:
        raise MeasureError(f"the kicks of {node} leave a gap of {np.max(gaps):.3f} of the period")


def isf_from_advances(advances, period, share):
    """gamma = 2 pi dt / T * q_max / dq, with dt the advance of the train and share = dq / q_max."""
    advances = np.asarray(advances, dtype=float)
    if not (period > 0 and share > 0) or not np.all(np.isfinite(advances)):
        raise MeasureError("advances, period and charge share must be finite, the last two positive")
    return 2 * math.pi * advances / period / share


def periodic_resample(phase, values, grid):
    """values(phase), periodic in phase over 0 to 1, linearly interpolated onto grid."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 2:
        raise MeasureError("phase and values must be equal one-dimensional arrays of at least two samples")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values)) and np.all(np.isfinite(grid))):
        raise MeasureError("phase, values and grid must be finite")
    if np.any((phase < 0) | (phase >= 1)):
        raise MeasureError("phases must lie in 0 to 1")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("a phase is given twice")
    return np.interp(np.mod(grid, 1.0), phase, values, period=1.0)


def gamma_moments(phase, gamma, points=1000):
    """rms and mean of gamma over the period."""
    grid = (np.arange(points) + 0.5) / points
    values = periodic_resample(phase, gamma, grid)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def white_flicker(frequencies, psd):
    """S(f) = white + flicker / f fitted to a noise current PSD (A^2/Hz), relative error weighted."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != psd.shape or frequencies.size < 2:
        raise MeasureError("frequencies and psd must be equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(psd))):
        raise MeasureError("frequencies and psd must be finite")
    if np.any(frequencies <= 0) or np.any(psd <= 0):
        raise MeasureError("frequencies and psd must be positive")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("a frequency is given twice")
    matrix = np.column_stack([1 / psd, 1 / (frequencies * psd)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)

    # a negative term is no noise of that kind, and the other is fitted alone
    if flicker < 0:
        white, flicker = float(np.sum(1 / psd) / np.sum(1 / psd ** 2)), 0.0
    elif white < 0:
        white, flicker = 0.0, float(np.sum(1 / (frequencies * psd)) / np.sum(1 / (frequencies * psd) ** 2))
    return float(white), float(flicker)


def white_term(gamma, white):
    """Mean of gamma^2 S_white over the period, both on one uniform phase grid (A^2/Hz)."""
    gamma, white = np.asarray(gamma, dtype=float), np.asarray(white, dtype=float)
    if gamma.shape != white.shape or gamma.ndim != 1 or not gamma.size:
        raise MeasureError("gamma and the white noise must be equal one-dimensional arrays")
    return float(np.mean(gamma ** 2 * white))


def flicker_term(gamma, flicker, pull_up):
    """Squared effective gamma_dc times the flicker coefficient (A^2), the pull-up and the pull-down
    devices of the node taken as two independent sources, each modulated over the period."""
    gamma, flicker = np.asarray(gamma, dtype=float), np.asarray(flicker, dtype=float)
    pull_up = np.asarray(pull_up, dtype=bool)
    if not (gamma.shape == flicker.shape == pull_up.shape) or gamma.ndim != 1 or not gamma.size:
        raise MeasureError("gamma, flicker and pull_up must be equal one-dimensional arrays")
    if np.any(flicker < 0):
        raise MeasureError("a flicker coefficient is negative")
    amplitude = gamma * np.sqrt(flicker)
    return float(np.mean(np.where(pull_up, amplitude, 0.0)) ** 2 + np.mean(np.where(pull_up, 0.0, amplitude)) ** 2)


def period_jitter(period, q_max, white_terms):
    """Per-period jitter from white noise: sigma_T^2 = T^3 / (8 pi^2) * sum <gamma^2 S_w> / q_max^2."""
    total = sum(term / charge ** 2 for term, charge in zip(white_terms, q_max))
    return math.sqrt(period ** 3 / (8 * math.pi ** 2) * total)


def flicker_coefficient(q_max, flicker_terms):
    """c of L(f) = c / f^3: c = sum gamma_dc,eff^2 K / (8 pi^2 q_max^2), with S_flicker = K / f."""
    return sum(term / (8 * math.pi ** 2 * charge ** 2) for term, charge in zip(flicker_terms, q_max))


def phase_noise(offset, period, white_period_jitter, flicker_phase_coefficient):
    """Open-loop L(f) in 1/Hz: c / f^3 + sigma_T^2 / (T^3 f^2)."""
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0) or not np.all(np.isfinite(offset)):
        raise MeasureError("offsets must be positive and finite")
    return flicker_phase_coefficient / offset ** 3 + white_period_jitter ** 2 / (period ** 3 * offset ** 2)


def period_noise(count, period_s, white_period_jitter_s, flicker_phase_coefficient, seed):
    """count deviations (s) of successive periods whose phase noise is
    L(f) = sigma^2 / (T^3 f^2) + c / f^3.

    White FM is independent normal samples of sigma. Flicker FM is white noise shaped to the
    period deviations' one-sided spectrum S_d(f) = 2 c T^4 / f through an FFT of the whole
    record, so its lowest frequency is 1 / (count T) and the record is one period of it."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise MeasureError(f"count must be an integer of at least 2, not {count!r}")
    values = []
    for name, value in (("period_s", period_s), ("white_period_jitter_s", white_period_jitter_s),
                        ("flicker_phase_coefficient", flicker_phase_coefficient)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not a number: {value!r}") from None
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{name} must be finite and not negative, not {value!r}")
        values.append(value)
    period, white, flicker = values
    if period <= 0:
        raise MeasureError("period_s must be positive")
    generator = np.random.default_rng(seed)

    deviations = generator.normal(0.0, white, count) if white > 0 else np.zeros(count)
    shaped = np.fft.rfft(generator.normal(0.0, 1.0, count))
    frequency = np.fft.rfftfreq(count, period)
    density = np.zeros_like(frequency)
    density[1:] = 2 * flicker * period ** 4 / frequency[1:]
    # a unit white sample has |X_k|^2 = count on average, and a one-sided S needs count S / (2 T)
    shaped *= np.sqrt(density / (2 * period))
    return deviations + np.fft.irfft(shaped, n=count)


# KLU found no operating point for the kicked deck at typ while the sparse solver did, and each
# failed attempt costs about 20 CPU s, so the sparse settings go first here
SOLVER_ORDER = dco_bench.SOLVER_SETTINGS[2:] + dco_bench.SOLVER_SETTINGS[:2]


def run_with_retries(text, folder, name):
    """spice.run through the dco bench's solver settings, since the stopped ring's operating point
    fails on one setting or another with small changes of the deck."""
    return dco_bench.run_settings(text, folder, name, SOLVER_ORDER)[0]


def _run_group(name, band, code, nodes, charges, times, stop, step, probes, results):
    try:
        sources = static_sources(band, code, f"pwl(0 0 0.2n 0 0.25n {spice.vdd():g})")
        control = [f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", "wrdata supply.txt i(vdco_meter)"]
        folder = spice.run_folder(f"ring_noise/{name}")
        text = dco_bench.deck(f"cauvet ring noise, {name}", sources, control, probes)
        sources = [kick_source(f"kick_{k}", node, times[node], charges[node]) for k, node in enumerate(nodes)]
        text = insert_before_save(metered(text), ["", "* charge kicks"] + sources)
        run_with_retries(text, folder, name)
        waves = spice.read_wrdata(folder / "waves.txt", probes)
        supply = spice.read_wrdata(folder / "supply.txt", ["current"])
        results[name] = (waves, supply)
    except Exception as error:
        results[name] = error


def impulse_sensitivity(band, code, nodes=None, kicks=KICKS, step=None, share=CHARGE_SHARE,
                        period_estimate=None, groups=1, label="isf", phases=NOISE_PHASES):
    """Impulse sensitivity of each node from small charge kicks into the running ring.

    Returns {node: (phase, gamma)} with "period_s", "q_max" and "dq" by node, "mismatch_s" (the
    largest spread of the edges of one reading), "power_w" of the dco and its bias, and
    "levels" (the held nodes' voltages at phases points of the undisturbed ring's period)."""
    if not (isinstance(phases, int) and 8 <= phases <= 50):
        raise ValueError(f"phases must be a whole number from 8 to 50, not {phases!r}")
    if nodes is None:
        nodes = list(default_nodes(band))
    nodes = list(nodes)
    if not nodes or len(set(nodes)) != len(nodes):
        raise ValueError("the nodes must be given once each")
    if not (isinstance(kicks, int) and 8 <= kicks <= 50):
        raise ValueError(f"kicks must be a whole number from 8 to 50, not {kicks!r}")
    if not 1 <= groups <= 2:
        raise ValueError("one or two groups, since at most two runs go at once")
    step = dco_bench.STEP if step is None else step
    if period_estimate is None:
        period_estimate = dco_bench.code_periods(band, [code], step)[code]
    supply = spice.vdd()
    charges = {node: share * supply * CAPACITANCE[node_kind(node)] for node in nodes}

    start = settle_time()
    first = start + (UNDISTURBED_PERIODS + 1.5) * period_estimate
    parts = [nodes[k::groups] for k in range(groups)]
    probes = ["dco_out"] + [node for node in held_nodes(band) if node != "dco_out"]
    results, threads, plans = {}, [], {}
    for k, part in enumerate(parts):
        name = f"{label}_band{band}_code{code}" + (f"_{k}" if groups > 1 else "")
        times = kick_times(first, kicks * len(part), kicks, period_estimate)
        plan = {node: times[j * kicks:(j + 1) * kicks] for j, node in enumerate(part)}
        after = times[-1] + (SPACING_PERIODS + 0.5) * period_estimate
        stop = after + (UNDISTURBED_PERIODS + 0.5) * period_estimate
        plans[name] = (part, plan, after, stop)
        thread = threading.Thread(target=_run_group, args=(name, band, code, part, charges, plan, stop, step,
                                                           probes, results))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    for name, result in results.items():
        if isinstance(result, Exception):
            raise result

    figures = {"period_s": {}, "q_max": {}, "dq": {}, "mismatch_s": 0.0, "power_w": [], "levels": None}
    for name, (part, plan, after, stop) in plans.items():
        waves, current = results[name]
        time, out = waves["time"], waves["dco_out"]
        rises, falls = crossings(time, out, supply / 2, "rise"), crossings(time, out, supply / 2, "fall")
        every = np.sort(np.concatenate([plan[node] for node in part]))
        phase, advance, mismatch, period = kick_response(rises, falls, every, start, after, stop)
        figures["period_s"][name] = period
        figures["mismatch_s"] = max(figures["mismatch_s"], float(np.max(np.abs(mismatch))))
        for node in part:
            chosen = np.isin(every, plan[node])
            check_coverage(node, phase[chosen])
            signs = kick_signs(np.count_nonzero(chosen))
            figures[node] = (phase[chosen], isf_from_advances(signs * advance[chosen], period, share))
            figures["dq"][node] = charges[node]
            figures["q_max"][node] = charges[node] / share

        # the last whole periods before the first kick are the undisturbed ring
        rise, _, _ = fit_train(rises[(rises >= start) & (rises < every[0])], falls[(falls >= start) & (falls < every[0])])
        opening = rise + period * math.floor((every[0] - rise) / period - 1.2)
        figures["power_w"].append(average_power(current["time"], current["current"], supply, opening - 2 * period,
                                                opening + period, sign=1))
        if figures["levels"] is None:
            moments = opening + period * (np.arange(phases) / phases)
            figures["levels"] = {"phase": np.arange(phases) / phases,
                                 "period_s": period,
                                 "nodes": {node: np.interp(moments, time, waves[node]) for node in probes}}
    periods = list(figures["period_s"].values())
    figures["period_s"] = float(np.mean(periods))
    figures["power_w"] = float(np.mean(figures["power_w"]))
    return figures


def undisturbed_levels(band, code, step=None, label="levels"):
    """Held nodes' voltages at NOISE_PHASES phases of the settled ring, from a run without kicks."""
    step = dco_bench.STEP if step is None else step
    supply = spice.vdd()
    start = settle_time()
    stop = start + (UNDISTURBED_PERIODS + 2) * PERIOD_ESTIMATE
    probes = ["dco_out"] + [node for node in held_nodes(band) if node != "dco_out"]
    results = {}
    name = f"{label}_band{band}_code{code}"
    _run_group(name, band, code, [], {}, {}, stop, step, probes, results)
    if isinstance(results[name], Exception):
        raise results[name]
    waves, _ = results[name]
    time, out = waves["time"], waves["dco_out"]
    rises, falls = crossings(time, out, supply / 2, "rise"), crossings(time, out, supply / 2, "fall")
    rise, _, period = fit_train(rises[rises >= start], falls[falls >= start])
    opening = rise + period * math.floor((rises[-1] - rise) / period - 1)
    moments = opening + period * (np.arange(NOISE_PHASES) / NOISE_PHASES)
    return {"phase": np.arange(NOISE_PHASES) / NOISE_PHASES, "period_s": period,
            "nodes": {node: np.interp(moments, time, waves[node]) for node in probes}}


def read_noise(path, count, points):
    """onoise spectra of count analyses written side by side by wrdata, as (frequency, A^2/Hz rows)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 2 * count):
        raise spice.SimulationError(f"{path}: shape {data.shape}, expected {(points, 2 * count)}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1::2] <= 0):
        raise spice.SimulationError(f"{path}: a noise density is not positive")
    return data[:, 0], data[:, 1::2].T ** 2


def node_noise(band, code, nodes=None, levels=None, label="noise"):
    """Noise current PSD (A^2/Hz) that each node receives at NOISE_PHASES phases of the cycle.

    Every held node is pinned by a voltage source at its waveform's value at the phase, so every
    device sits at its bias of that instant; the current noise into a node's source, read through
    a current-controlled voltage source, is the node's noise. Returns {node: {"frequency",
    "psd" (phase by frequency), "white", "flicker" (by phase), "pull_up" (by phase)}} with "phase"."""
    if nodes is None:
        nodes = list(default_nodes(band))
    if levels is None:
        levels = undisturbed_levels(band, code)
    supply = spice.vdd()
    held = held_nodes(band)
    missing = [node for node in nodes if node not in held]
    if missing:
        raise ValueError(f"{missing[0]} is not a held node")
    phases = np.asarray(levels["phase"])

    sources = static_sources(band, code, f"dc {supply:g}")
    lines = ["", "* every ring node held at its level of one phase"]
    for k, node in enumerate(held):
        lines.append(f"vhold_{k} {node} 0 dc {levels['nodes'][node][0]:.6g} ac 1")
    for k, node in enumerate(nodes):
        lines.append(f"hsense_{k} sense_{k} 0 vhold_{held.index(node)} 1")

    control = []
    analyses = 0
    start, stop = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    decades = round(math.log10(stop / start))
    for p in range(phases.size):
        control += [f"alter vhold_{k} dc={levels['nodes'][node][p]:.6g}" for k, node in enumerate(held)]
        plots = []
        for k, node in enumerate(nodes):
            control.append(f"noise v(sense_{k}) vhold_{held.index(node)} dec 1 {start:g} {stop:g}")
            analyses += 1
            plots.append(f"noise{2 * analyses - 1}.onoise_spectrum")
        control.append(f"wrdata noise_{p}.txt " + " ".join(plots))
        control.append("destroy all")
        analyses = 0

    folder = spice.run_folder(f"ring_noise/{label}_band{band}_code{code}")
    name = f"{label}_band{band}_code{code}"
    text = dco_bench.deck(f"cauvet ring noise, {name}", sources, control, ["dco_out"])
    text = insert_before_save(text, lines)
    # KLU breaks .noise, and the noise plots hold no dco_out to write
    text = dco_bench.solver_text(text, ("sparse", None))
    # every held node fixes the ring, yet the direct iteration fails on this deck, with or without the
    # divider and the retiming, so it is skipped (half the CPU); source stepping alone then finds the
    # same point as gmin stepping in about 60 % of its CPU, so gmin stepping is skipped too
    text = text.replace("set num_threads=1\n", "set num_threads=1\noption noopiter\noption gminsteps=0\n", 1)
    text = text.replace("wrdata waves.txt v(dco_out)\n", "", 1)
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(".save "))
    spice.run(text, folder, name)

    figures = {"phase": phases}
    rows = {node: [] for node in nodes}
    frequency = None
    for p in range(phases.size):
        frequency, spectra = read_noise(folder / f"noise_{p}.txt", len(nodes), decades + 1)
        for node, spectrum in zip(nodes, spectra):
            rows[node].append(spectrum)
    for node in nodes:
        psd = np.array(rows[node])
        fits = [white_flicker(frequency, row) for row in psd]
        figures[node] = {"frequency": frequency, "psd": psd,
                         "white": np.array([fit[0] for fit in fits]),
                         "flicker": np.array([fit[1] for fit in fits]),
                         "pull_up": pull_up_phases(phases, levels["nodes"][node], supply)}
    return figures


def pull_up_phases(phases, values, supply):
    """Whether the pull-up devices carry the node's current at each phase: the nearest mid-level
    crossing of the node's waveform is a rise."""
    values = np.asarray(values, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if values.shape != phases.shape or values.size < 4:
        raise MeasureError("one level a phase is needed, at least four")
    high = values >= supply / 2
    changes = np.flatnonzero(high != np.roll(high, 1))
    if changes.size < 2:
        raise MeasureError("the node does not cross mid-level twice a period")
    edges = (phases[changes] + phases[changes - 1] + np.where(changes == 0, -1.0, 0.0)) / 2 % 1.0
    rising = high[changes]
    distance = np.abs((phases[:, None] - edges[None, :] + 0.5) % 1.0 - 0.5)
    return rising[np.argmin(distance, axis=1)]


def dco_noise(band, code, nodes=None, kicks=KICKS, step=None, groups=1, period_estimate=None, phases=NOISE_PHASES):
    """Open-loop noise of the DCO at one band and code from impulse sensitivity and .noise (model).

    nodes maps each kicked node to the number of ring nodes that it stands for."""
    weights = default_nodes(band) if nodes is None else dict(nodes)
    first = spice.children_cpu()
    isf = impulse_sensitivity(band, code, list(weights), kicks, step, groups=groups, period_estimate=period_estimate,
                              phases=phases)
    noise = node_noise(band, code, list(weights), isf["levels"])
    period = isf["period_s"]
    grid = noise["phase"]

    white_terms, flicker_terms, charges, shares = [], [], [], {}
    for node, weight in weights.items():
        phase, gamma = isf[node]
        on_grid = periodic_resample(phase, gamma, grid)
        white_terms.append(weight * white_term(on_grid, noise[node]["white"]))
        flicker_terms.append(weight * flicker_term(on_grid, noise[node]["flicker"], noise[node]["pull_up"]))
        charges.append(isf["q_max"][node])
    jitter = period_jitter(period, charges, white_terms)
    coefficient = flicker_coefficient(charges, flicker_terms)
    levels = phase_noise(np.array(OFFSETS), period, jitter, coefficient)

    # each node's share of L(1 MHz)
    total = phase_noise(1e6, period, jitter, coefficient)
    for node, white, flicker, charge in zip(weights, white_terms, flicker_terms, charges):
        own = phase_noise(1e6, period, period_jitter(period, [charge], [white]), flicker_coefficient([charge], [flicker]))
        shares[node] = float(own / total)
    return {"period_s": period, "white_period_jitter_s": jitter, "flicker_phase_coefficient": coefficient,
            "phase_noise_dbc": {offset: float(10 * np.log10(level)) for offset, level in zip(OFFSETS, levels)},
            "shares": shares, "weights": weights, "isf": isf, "noise": noise, "power_w": isf["power_w"],
            "cpu_s": spice.children_cpu() - first}


def figure_of_merit(level_dbc, offset, period, power_w):
    """FoM = L(f) - 20 log10(f0 / f) + 10 log10(P / 1 mW), dBc/Hz."""
    return level_dbc - 20 * math.log10(1 / (period * offset)) + 10 * math.log10(power_w / 1e-3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="open-loop noise of the dco at one corner (estimate)")
    parser.add_argument("--band", type=int, help="band (default: the loop preset's near 500 MHz)")
    parser.add_argument("--code", type=int, help="fine code (default: the loop preset's)")
    parser.add_argument("--kicks", type=int, default=KICKS, help=f"kicks a node (default {KICKS})")
    parser.add_argument("--step", type=float, help="maximum step in ps (default: the dco bench's 10)")
    parser.add_argument("--groups", type=int, default=1, help="runs at once for the kicks, 1 or 2")
    parser.add_argument("--nodes", help="comma-separated kicked nodes, each standing for itself alone")
    parser.add_argument("--share", type=float, default=CHARGE_SHARE, help="kick charge over q_max (default 0.01)")
    parser.add_argument("--period", type=float, help="period estimate for the kick times in ps (default: measured)")
    parser.add_argument("--phases", type=int, default=NOISE_PHASES,
                        help=f"phases of the cycle for .noise (default {NOISE_PHASES})")
    parser.add_argument("--isf-only", action="store_true", help="only the kick run, for the step and linearity checks")
    args = parser.parse_args(argv)
    if (args.band is None) != (args.code is None):
        parser.error("give both --band and --code, or neither")
    if args.band is None:
        from cauvet import loop_bench
        band, periods = loop_bench.preset_codes()
        code = min(periods, key=lambda c: abs(periods[c] - loop_bench.T_TARGET))
        estimate = periods[code]
    else:
        band, code, estimate = args.band, args.code, None
    nodes = None if args.nodes is None else {node: 1 for node in args.nodes.split(",")}
    step = None if args.step is None else args.step * 1e-12
    if args.period is not None:
        estimate = args.period * 1e-12
    if args.isf_only:
        chosen = list(default_nodes(band)) if nodes is None else list(nodes)
        isf = impulse_sensitivity(band, code, chosen, args.kicks, step, args.share, estimate, args.groups,
                                  label="kicks")
        figures = {"band": band, "code": code, "period_ps": isf["period_s"] * 1e12,
                   "mismatch_ps": isf["mismatch_s"] * 1e12}
        for node in chosen:
            figures[f"gamma_rms_{short_name(node)}"], figures[f"gamma_dc_{short_name(node)}"] = gamma_moments(*isf[node])
        figures.update(spice.cpu_figures())
        figures["cpu_s"] = spice.children_cpu()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    result = dco_noise(band, code, nodes, args.kicks, step, args.groups, estimate, args.phases)

    figures = {"band": band, "code": code, "period_ps": result["period_s"] * 1e12,
               "white_period_jitter_ps": result["white_period_jitter_s"] * 1e12,
               "flicker_phase_coefficient": result["flicker_phase_coefficient"],
               "phase_noise_100khz_dbc": result["phase_noise_dbc"][1e5],
               "phase_noise_1mhz_dbc": result["phase_noise_dbc"][1e6],
               "phase_noise_10mhz_dbc": result["phase_noise_dbc"][1e7],
               "power_uw": result["power_w"] * 1e6,
               "fom_1mhz_dbc": figure_of_merit(result["phase_noise_dbc"][1e6], 1e6, result["period_s"],
                                               result["power_w"]),
               "mismatch_ps": result["isf"]["mismatch_s"] * 1e12}
    for node, share in result["shares"].items():
        figures[f"share_{short_name(node)}"] = share
    for node in result["weights"]:
        rms, mean = gamma_moments(*result["isf"][node])
        figures[f"gamma_rms_{short_name(node)}"] = rms
        figures[f"gamma_dc_{short_name(node)}"] = mean
    figures.update(spice.cpu_figures())
    figures["cpu_s_noise_estimate"] = result["cpu_s"]
    figures["cpu_s"] = spice.children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"ring noise failed: {error}", file=sys.stderr)
        sys.exit(1)
