import math

import numpy as np

CODES = 64
BANDS = 16


class MeasureError(ValueError):
    pass


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains non-finite values")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")


def _waveform(time, value):
    time = _series("time", time, minimum=2)
    value = _series("value", value, minimum=2)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples but value has {value.size}")
    _increasing("time", time)
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated between samples."""
    time, value = _waveform(time, value)
    level = _scalar("level", level)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")

    # a sample exactly on the level counts as high, so rises and falls alternate
    high = value >= level
    before, after = high[:-1], high[1:]
    if edge == "rise":
        index = np.flatnonzero(~before & after)
    elif edge == "fall":
        index = np.flatnonzero(before & ~after)
    else:
        index = np.flatnonzero(before != after)

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_duty(time, value, level, start=None, stop=None):
    """Mean period (s) and duty (high time over period) of the whole cycles in the window."""
    time, value = _waveform(time, value)
    start = time[0] if start is None else _scalar("start", start)
    stop = time[-1] if stop is None else _scalar("stop", stop)
    if stop <= start or stop < time[0] or start > time[-1]:
        raise MeasureError(f"empty window {start:g} to {stop:g} s on data from {time[0]:g} to {time[-1]:g} s")

    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges in the window, at least 2 needed for a whole cycle")

    # first fall after each rise, which must come before the next rise
    cycle_rises = rises[:-1]
    position = np.searchsorted(falls, cycle_rises, side="right")
    if np.any(position >= falls.size):
        raise MeasureError("a cycle in the window has no falling edge")
    cycle_falls = falls[position]
    if np.any(cycle_falls >= rises[1:]):
        raise MeasureError("a cycle in the window has no falling edge")

    span = rises[-1] - rises[0]
    period = span / (rises.size - 1)
    duty = float(np.sum(cycle_falls - cycle_rises) / span)
    return float(period), duty


def _sweep(periods, name="periods"):
    periods = _series(name, periods)
    if periods.size != CODES:
        raise MeasureError(f"{name} has {periods.size} values, a sweep has {CODES}")
    return periods


def fine_steps(periods):
    """The 63 period steps of a 64-code sweep, in the unit of periods."""
    return np.diff(_sweep(periods))


def step_stats(periods):
    """Mean step, largest step over the mean, and steps that do not lengthen the period."""
    steps = fine_steps(periods)
    mean = float(np.mean(steps))
    # a sweep that does not lengthen overall has no meaningful ratio, so it reports the worst one
    max_ratio = float(np.max(steps) / mean) if mean > 0 else float("inf")
    return dict(mean=mean, max_ratio=max_ratio, reversals=int(np.count_nonzero(steps <= 0)))


def _band_curves(table, sweeps):
    curves = np.empty((BANDS, CODES))
    swept = np.array(sorted(sweeps))
    ramp = np.arange(CODES) / (CODES - 1)
    for band in range(BANDS):
        nearest = swept[np.argmin(np.abs(swept - band))]
        curve = sweeps[nearest]
        if band == nearest:
            curves[band] = curve
            continue

        # an unswept band takes the nearest sweep's shape between its own end points
        span = curve[-1] - curve[0]
        shape = (curve - curve[0]) / span if span > 0 else ramp
        curves[band] = table[band, 0] + shape * (table[band, 1] - table[band, 0])
    return curves


def _sweeps(sweeps):
    if not isinstance(sweeps, dict) or not sweeps:
        raise MeasureError("no band was swept")
    checked = {}
    for band, periods in sweeps.items():
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise MeasureError(f"sweep key {band!r} is not a band number 0 to {BANDS - 1}")
        checked[int(band)] = _sweep(periods, f"sweep of band {band}")
        if np.any(checked[int(band)] <= 0):
            raise MeasureError(f"sweep of band {band} holds a non-positive period")
    return checked


def step_places(sweeps):
    """Band and code of the largest step over its band's mean, and (band, code) of every reversal.

    A step is named by its upper code, the code whose period it reaches. Of equal ratios the lower
    band wins, so the answer does not depend on the order of sweeps."""
    checked = _sweeps(sweeps)
    worst = None
    reversals = []
    for band in sorted(checked):
        steps = np.diff(checked[band])
        mean = float(np.mean(steps))
        largest = int(np.argmax(steps))
        ratio = float(steps[largest] / mean) if mean > 0 else float("inf")
        if worst is None or ratio > worst[0]:
            worst = (ratio, band, largest + 1)
        reversals += [(band, int(code) + 1) for code in np.flatnonzero(steps <= 0)]
    return dict(ratio=worst[0], band=worst[1], code=worst[2], reversals=reversals)


def dco_figures(coarse, sweeps):
    """DCO bench figures from a 16 x 2 table of code 0 and code 63 periods (s) and sweeps {band: 64 periods}."""
    try:
        table = np.asarray(coarse, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"coarse table is not numeric: {error}") from None
    if table.shape != (BANDS, 2):
        raise MeasureError(f"coarse table has shape {table.shape}, expected ({BANDS}, 2)")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("coarse table holds a non-finite or non-positive period")
    checked = _sweeps(sweeps)

    code0, code63 = table[:, 0], table[:, 1]
    coarse_step = np.append(code0[1:] - code0[:-1], code0[-1] - code0[-2])
    if np.any(coarse_step == 0):
        band = int(np.flatnonzero(coarse_step == 0)[0])
        raise MeasureError(f"band {band} has no coarse step to its neighbour")

    curves = _band_curves(table, checked)
    overlap = [int(np.count_nonzero(curves[band] >= code0[band + 1])) for band in range(BANDS - 1)]
    stats = [step_stats(checked[band]) for band in sorted(checked)]

    return dict(
        f_min_mhz=float(1e-6 / code63[-1]),
        f_max_mhz=float(1e-6 / code0[0]),
        band_overlap_min_codes=min(overlap),
        fine_span_min_steps=float(np.min((code63 - code0) / coarse_step)),
        fine_reversals=sum(item["reversals"] for item in stats),
        fine_step_mean_max_ps=float(np.max(code63 - code0) / (CODES - 1) * 1e12),
        fine_step_ratio_max=max(item["max_ratio"] for item in stats),
    )


def _edges(name, edges, minimum):
    edges = _series(name, edges, minimum)
    _increasing(name, edges)
    return edges


def edge_errors(ref_edges, fb_edges, end=None):
    """Feedback minus reference edge time (s) for each reference cycle.

    A reference edge at r owns the feedback edges in [r - T/2, r + T/2), with T the median
    reference period. A cycle with no feedback edge (a slip) or with more than one (an extra
    edge) gives NaN, so it fails lock rather than dropping out of the window. Reference edges
    whose window runs past end (s, the end of the record) are left out.
    """
    ref = _edges("reference edges", ref_edges, 2)
    fb = _edges("feedback edges", fb_edges, 1)
    half_period = 0.5 * np.median(np.diff(ref))
    if end is not None:
        end = _scalar("end", end)
        ref = ref[ref + half_period <= end]
        if ref.size == 0:
            raise MeasureError("no reference cycle ends before the end of the record")

    first = np.searchsorted(fb, ref - half_period, side="left")
    last = np.searchsorted(fb, ref + half_period, side="left")
    count = last - first
    errors = np.full(ref.size, np.nan)
    single = count == 1
    errors[single] = fb[first[single]] - ref[single]
    return errors


def phase_errors(references, feedback, period):
    """Feedback minus reference time of each reference edge, in the unit of the inputs.

    A reference edge owns the feedback edges from half a period before it to half a period after
    it. An edge that owns none or more than one has slipped and reads NaN, which fails lock.
    """
    arrays = []
    for name, values in (("reference", references), ("feedback", feedback)):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"the {name} edges are not numeric") from None
        if values.ndim != 1:
            raise MeasureError(f"the {name} edges must be one-dimensional, not of shape {values.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"the {name} edges hold a value that is not finite")
        if np.any(np.diff(values) <= 0):
            raise MeasureError(f"the {name} edges must rise")
        arrays.append(values)
    references, feedback = arrays
    if isinstance(period, bool) or not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
        raise MeasureError(f"the period must be a positive number, not {period!r}")
    if references.size and np.any(np.abs(np.diff(references) - period) > 1e-6 * period):
        raise MeasureError("the reference edges are not one period apart")

    low = np.searchsorted(feedback, references - 0.5 * period, side="left")
    high = np.searchsorted(feedback, references + 0.5 * period, side="left")
    errors = np.full(references.size, np.nan)
    single = high - low == 1
    errors[single] = feedback[low[single]] - references[single]
    return errors


def lock(errors, window=150e-12, count=32, drift=10e-12):
    """Lock figures over the last count cycle errors (s); a NaN cycle is a slip and fails lock."""
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"edge errors are not numeric: {error}") from None
    if errors.ndim != 1:
        raise MeasureError(f"edge errors must be one-dimensional, got shape {errors.shape}")
    if np.any(np.isinf(errors)):
        raise MeasureError("edge errors contain an infinite value")
    window = _scalar("window", window)
    drift = _scalar("drift", drift)
    if isinstance(count, bool) or int(count) != count or count < 2 or count % 2:
        raise MeasureError(f"count must be an even number of at least 2, not {count!r}")
    if window <= 0 or drift <= 0:
        raise MeasureError("window and drift must be positive")
    count = int(count)
    if errors.size < count:
        raise MeasureError(f"{errors.size} edge errors, at least {count} needed")

    last = errors[-count:]
    half = count // 2
    slips = int(np.count_nonzero(np.isnan(last)))
    if slips == count:
        raise MeasureError(f"every one of the last {count} cycles slipped")
    first_half, second_half = last[:half], last[half:]
    if np.all(np.isnan(first_half)) or np.all(np.isnan(second_half)):
        wander = float("inf")
    else:
        wander = abs(float(np.nanmean(first_half) - np.nanmean(second_half)))
    worst = float(np.nanmax(np.abs(last)))
    return dict(
        locked=bool(slips == 0 and worst <= window and wander < drift),
        phase_error=float(np.nanmean(last)),
        drift=wander,
        worst=worst,
        slips=slips,
    )


def average_power(time, current, vdd, start, stop, sign=-1.0):
    """Mean power (W) from vdd and a supply current whose sign is -1 for ngspice's current through a delivering source."""
    time, current = _waveform(time, current)
    vdd = _scalar("vdd", vdd)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, not {sign!r}")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    charge = np.trapezoid(i, t)
    return float(sign * vdd * charge / (stop - start))


def _tdc_sweep(delay, count, sign, stages, minimum):
    """The sweep's arrays checked and sorted by delay."""
    delay = _series("delay", delay, minimum=minimum)
    count = _series("count", count, minimum=minimum)
    sign = _series("sign", sign, minimum=minimum)
    if not delay.size == count.size == sign.size:
        raise MeasureError(f"delay, count and sign have {delay.size}, {count.size} and {sign.size} values")
    if np.any(count != np.round(count)) or np.any(count < 0) or np.any(count > stages):
        raise MeasureError(f"count must hold whole numbers from 0 to {stages}")
    if np.any((sign != 0) & (sign != 1)):
        raise MeasureError("sign must hold only 0 and 1")
    order = np.argsort(delay, kind="stable")
    delay, count, sign = delay[order], count[order], sign[order]
    if np.any(np.diff(delay) == 0):
        raise MeasureError("a delay appears twice in the sweep")
    return delay, count, sign


def tdc_zero_bin(delay, count, sign):
    """Edges, width and centre (ps) of the run of zero counts that holds the delay nearest zero.

    Each edge lies halfway between the last zero and the first non-zero point. The width is
    NaN when no point reads zero, and an edge is NaN where the zeros reach the end of the sweep.
    """
    delay, count, sign = _tdc_sweep(delay, count, sign, 32, 3)

    nan = float("nan")
    nearest = int(np.argmin(np.abs(delay)))
    if count[nearest] != 0:
        return dict(zero_low_ps=nan, zero_high_ps=nan, zero_width_ps=nan, zero_centre_ps=nan)
    low = high = nearest
    while low > 0 and count[low - 1] == 0:
        low -= 1
    while high < delay.size - 1 and count[high + 1] == 0:
        high += 1
    edge_low = 0.5 * (delay[low - 1] + delay[low]) if low > 0 else nan
    edge_high = 0.5 * (delay[high] + delay[high + 1]) if high < delay.size - 1 else nan
    return dict(zero_low_ps=float(edge_low), zero_high_ps=float(edge_high),
                zero_width_ps=float(edge_high - edge_low), zero_centre_ps=float(0.5 * (edge_low + edge_high)))


def tdc_transfer(delay, count, sign, stages=32):
    """Tau, range and offset (ps), INL (counts) and reversals of a TDC from its delay sweep (ps, fb minus ref)."""
    delay, count, sign = _tdc_sweep(delay, count, sign, stages, 4)

    # counts near either end are left out of the fit, because the chain start and saturation bend them
    signed = np.where(sign == 1, count, -count)
    linear = (count >= 2) & (count <= stages - 2)
    if np.count_nonzero(linear) < 4:
        raise MeasureError(f"{np.count_nonzero(linear)} unsaturated points, at least 4 needed for a fit")
    if np.ptp(signed[linear]) == 0:
        raise MeasureError("the count does not change with delay")
    slope, intercept = np.polyfit(delay[linear], signed[linear], 1)
    tau = 1.0 / slope

    saturated = np.abs(delay[count >= stages])
    wrong = (np.abs(delay) > abs(tau)) & ((sign == 1) != (delay > 0))
    return dict(
        tau_ps=float(tau),
        range_ps=float(saturated.min()) if saturated.size else float("nan"),
        offset_ps=float(-intercept * tau),
        count_at_zero=float(count[np.argmin(np.abs(delay))]),
        inl_lsb=float(np.max(np.abs(signed[linear] - (slope * delay[linear] + intercept)))),
        nonmonotonic=int(np.count_nonzero(np.diff(signed) < 0)),
        sign_errors=int(np.count_nonzero(wrong)),
    )


def edges_between(marks, edges):
    """Number of edges in each interval [marks[k], marks[k + 1]) between consecutive marks (s)."""
    marks = _edges("marks", marks, 2)
    edges = _edges("edges", edges, 1)
    return np.diff(np.searchsorted(edges, marks, side="left"))


def code_response(errors, codes):
    """Slope (codes a second) of the fine code held after each comparison against that comparison's error.

    errors are the phase errors (s) of consecutive reference cycles and codes the mean fine
    code over the reference cycle after each. The code's period rises with the code, so a
    loop that corrects with the right sign lowers the code after a late feedback edge (a
    positive error), and the slope is negative. A drift of the phase from the DCO's own
    frequency error moves the errors but not the sign of the slope.
    """
    errors = _series("errors", errors, 4)
    codes = _series("codes", codes, 4)
    if errors.size != codes.size:
        raise MeasureError(f"{errors.size} errors against {codes.size} codes")
    if np.ptp(errors) <= 0:
        raise MeasureError("the errors do not change, so no response can be judged")
    return float(np.polyfit(errors, codes, 1)[0])


def _unique_time(time, value):
    """Drop repeated time points, which ngspice writes at breakpoints."""
    time = _series("time", time, minimum=2)
    value = _series("value", value, minimum=2)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples but value has {value.size}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    keep = np.append(True, np.diff(time) > 0)
    return time[keep], value[keep]


def transitions(time, value, supply):
    """(start, middle, end) of every transition of a node, at 20, 50 and 80 % of the supply, in time order."""
    time, value = _unique_time(time, value)
    supply = _scalar("supply", supply)
    found = []
    for kind in ("rise", "fall"):
        low = crossings(time, value, 0.2 * supply, kind)
        middle = crossings(time, value, 0.5 * supply, kind)
        high = crossings(time, value, 0.8 * supply, kind)
        first, last = (low, high) if kind == "rise" else (high, low)
        for t in middle:
            before, after = first[first <= t], last[last >= t]
            start = before[-1] if before.size else time[0]
            end = after[0] if after.size else time[-1]
            found.append((float(start), float(t), float(end)))
    return sorted(found, key=lambda edge: edge[1])


def line_changes(time, lines, supply, gap=250e-12):
    """(begin, change, settled) of each change of a bank of lines: the first line leaving 10 % of its
    swing, and the last line's 50 % and 90 % crossings. Crossings less than gap apart belong to one
    change. lines maps each line's name to its waveform on time."""
    if not lines:
        raise MeasureError("no lines given")
    supply = _scalar("supply", supply)
    gap = _scalar("gap", gap)
    moves = []
    for name, value in lines.items():
        line_time, value = _unique_time(time, value)
        for kind in ("rise", "fall"):
            levels = (0.1, 0.5, 0.9) if kind == "rise" else (0.9, 0.5, 0.1)
            leave, middle, arrive = (crossings(line_time, value, share * supply, kind) for share in levels)
            for t in middle:
                before, after = leave[leave <= t], arrive[arrive >= t]
                if not before.size or not after.size:
                    raise MeasureError(f"{name} does not make a whole {kind} at {t:.6g} s")
                moves.append((float(before[-1]), float(t), float(after[0])))
    moves.sort(key=lambda move: move[1])
    changes = []
    for begin, middle, settled in moves:
        if changes and middle - changes[-1][1] <= gap:
            first, _, last = changes[-1]
            changes[-1] = (min(first, begin), middle, max(last, settled))
        else:
            changes.append((begin, middle, settled))
    return changes


def change_margin(edges, begin, change, settled):
    """Time from a change of the lines to the node's next edge (middle to middle), and the margin: the
    smaller of the gap from the lines' settling to the next edge's start and the gap from the previous
    edge's end to the lines' first move. A negative margin means that the change met an edge."""
    if not begin <= change <= settled:
        raise MeasureError(f"change times out of order: {begin:g}, {change:g}, {settled:g} s")
    following = [edge for edge in edges if edge[1] > change]
    previous = [edge for edge in edges if edge[1] <= change]
    if not following or not previous:
        raise MeasureError(f"no node edge on both sides of the change at {change:.6g} s")
    start, middle, _ = following[0]
    return middle - change, min(start - settled, begin - previous[-1][2])


def _after(time, lines, after):
    """The lines' samples after the time after, so that the lines' settling at the start of a run,
    which may not make a whole move, is not judged."""
    if after is None:
        return time, lines
    time = np.asarray(time, dtype=float)
    keep = time > _scalar("after", after)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples after {after:g} s")
    return time[keep], {name: np.asarray(value)[keep] if np.size(value) == time.size else value
                        for name, value in lines.items()}


def changes_after(time, lines, supply, after=None):
    """(begin, change, settled) of each change of a bank of lines after the time after."""
    return line_changes(*_after(time, lines, after), supply)


def stage_margin(time, lines, nodes, supply, after=None, until=None):
    """Worst margin over the changes of one stage's lines after the time after, as (margin, time from
    the change to the next edge, number of changes). A change is judged against every node of the
    stage, and the margin is None when the lines did not change. Changes whose first move comes at
    or after until are left out."""
    if not nodes:
        raise MeasureError("no stage nodes given")
    changes = changes_after(time, lines, supply, after)
    if until is not None:
        until = _scalar("until", until)
        changes = [change for change in changes if change[0] < until]
    edges = [transitions(time, value, supply) for value in nodes.values()]
    margins, gaps = [], []
    for begin, change, settled in changes:
        for node in edges:
            gap, margin = change_margin(node, begin, change, settled)
            gaps.append(gap)
            margins.append(margin)
    if not margins:
        return None, None, 0
    return float(min(margins)), float(min(gaps)), len(changes)


def last_edge(time, nodes, supply):
    """Middle of the last edge that every node has made: the end of the span in which a change can
    be judged against each of them."""
    if not nodes:
        raise MeasureError("no stage nodes given")
    lasts = []
    for name, value in nodes.items():
        edges = transitions(time, value, supply)
        if not edges:
            raise MeasureError(f"node {name} makes no edge")
        lasts.append(edges[-1][1])
    return float(min(lasts))


def capture_margins(time, lines, clock, supply, after=None, until=None):
    """Setup and hold of flops that take their data lines on clock's rise: the shortest time from a
    change of the lines settling to the next rise (middle) and from the rise before it to the
    change's first move, as (setup, hold, number of changes, number left out), or (None, None, 0,
    left out) without changes. Changes whose first move comes at or after until are left out."""
    changes = line_changes(*_after(time, lines, after), supply)
    left = 0
    if until is not None:
        until = _scalar("until", until)
        judged = [change for change in changes if change[0] < until]
        left, changes = len(changes) - len(judged), judged
    clock_time, clock = _unique_time(time, clock)
    rises = crossings(clock_time, clock, 0.5 * _scalar("supply", supply), "rise")
    setups, holds = [], []
    for begin, change, settled in changes:
        following, previous = rises[rises > change], rises[rises <= change]
        if not following.size or not previous.size:
            raise MeasureError(f"no clock rise on both sides of the change at {change:.6g} s")
        setups.append(following[0] - settled)
        holds.append(begin - previous[-1])
    if not changes:
        return None, None, 0, left
    return float(min(setups)), float(min(holds)), len(changes), left
