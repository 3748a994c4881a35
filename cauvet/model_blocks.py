import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from cauvet import dco_bench, divider_bench, loop_bench, measure, model, spice
from cauvet.measure import MeasureError

# dco
TARGETS = [(round(1 / period), period) for period in sorted(dco_bench.LOCK_PERIODS.values(), reverse=True)]
ENDS = (0, dco_bench.CODES - 1)
MIDDLE = 32


def dco_run(name, plan, step, hold=None):
    """Periods {band: {code: period}} of the bare dco over a plan of (band, codes), one run.

    Each band starts (or restarts) at code 0, whose period is read before the plan's codes."""
    bands = [band for band, _ in plan]
    if len(set(bands)) != len(bands):
        raise ValueError(f"a band appears twice in the plan {plan!r}")
    control = dco_bench.Control(bands[0], 0)
    order = {}
    for k, (band, codes) in enumerate(plan):
        codes = [int(code) for code in codes if code != 0]
        if k:
            control.restart(band)
        else:
            control.start(band, hold)
        for code in codes:
            control.change(code)
        order[band] = [0] + codes
    control.stop()
    waves, marks = control.run(name, ["dco_out"], step)
    periods = {}
    for band in bands:
        cycles = control.cycles(waves, marks, band)
        if len(cycles) != len(order[band]):
            raise MeasureError(f"{name}: {len(cycles)} periods in band {band} for {len(order[band])} codes")
        periods[band] = {code: second - first for code, (first, second, _) in zip(order[band], cycles)}
    return periods


def line_position(periods, target):
    """Fine code with a fraction at which the straight lines between a band's measured codes meet target."""
    codes = sorted(periods)
    for low, high in zip(codes, codes[1:]):
        if periods[low] <= target <= periods[high] and periods[high] > periods[low]:
            return low + (high - low) * (target - periods[low]) / (periods[high] - periods[low])
    return None


def curve_position(periods, target, shift=0.0):
    """Fine code with a fraction at which the parabola through a band's measured periods, moved by
    shift (s), meets target; the curve rises faster at high codes, so the chords run above it."""
    codes = np.array(sorted(periods), dtype=float)
    if codes.size < 3:
        raise MeasureError(f"a parabola needs three measured codes, not {codes.size}")
    values = np.array([periods[int(code)] for code in codes]) + shift
    curve = np.polyfit(codes, values, 2)
    grid = np.linspace(0, dco_bench.CODES - 1, 631)
    along = np.polyval(curve, grid)
    if np.any(np.diff(along) <= 0):
        raise MeasureError("the fitted curve does not rise over the band")
    return float(np.interp(target, along, grid))


def predicted_ends(measured, band, coarse):
    """Code 0 and code 63 periods of a band, measured or moved from the nearest measured band by the coarse step."""
    if band in measured:
        return measured[band][ENDS[0]], measured[band][ENDS[1]]
    nearest = min(measured, key=lambda other: (abs(other - band), other))
    shift = (band - nearest) * coarse
    return measured[nearest][ENDS[0]] + shift, measured[nearest][ENDS[1]] + shift


def choose_band(measured, target, coarse):
    """Band whose code 0 and 63 bracket target with target nearest mid-band, from measured and moved ends."""
    best = None
    for band in range(dco_bench.BANDS):
        low, high = predicted_ends(measured, band, coarse)
        if not low <= target <= high:
            continue
        distance = abs(dco_bench.position((low, high), target) - 31.5)
        if best is None or distance < best[0]:
            best = (distance, band)
    if best is None:
        raise MeasureError(f"no band brackets {target * 1e12:.1f} ps")
    return best[1]


def lock_codes(periods, target, band):
    """Lock code, fine step and the codes around it from a band's measured periods."""
    around = sorted(periods)
    for low, high in zip(around, around[1:]):
        if high == low + 1 and periods[low] <= target <= periods[high]:
            break
    else:
        raise MeasureError(f"no two neighbouring codes of band {band} bracket {target * 1e12:.1f} ps")
    try:
        code = loop_bench.fractional_code(periods, target)
    except ValueError as error:
        raise MeasureError(f"band {band}: {error}") from None
    near = [c for c in around if abs(c - code) <= 2]
    step = loop_bench.fine_step({c: periods[c] for c in near})
    return code, step, near


def _step(step, default):
    if step is None:
        return default
    if isinstance(step, bool) or not isinstance(step, (int, float, np.floating)) or not np.isfinite(step) or step <= 0:
        raise ValueError(f"a maximum step must be a positive time, not {step!r}")
    return float(step)


def dco_points(step=None):
    """Band, periods around the lock code, lock code and fine step for 400, 500 and 600 MHz."""
    step = _step(step, dco_bench.sweep_step())
    corner = spice.corner()
    delay = dco_bench.CORNER_DELAY.get(corner, 1.0)

    # run 1: code 0, 32 and 63 of each first guess
    hold = dco_bench.start_hold(corner) / 2
    guesses = sorted({dco_bench.first_band(period, corner) for _, period in TARGETS})
    ends = dco_run("model_ends", [(band, [MIDDLE, ENDS[1]]) for band in guesses], step, hold)
    if len(ends) > 1:
        coarse = float(np.polyfit(list(ends), [ends[band][0] for band in ends], 1)[0])
    else:
        coarse = delay * dco_bench.COARSE_STEP_ESTIMATE
    chosen = [choose_band(ends, period, coarse) for _, period in TARGETS]

    plan = []
    for band, (_, period) in zip(chosen, TARGETS):
        nearest = min(ends, key=lambda other: (abs(other - band), other))
        estimate = curve_position(ends[nearest], period, (band - nearest) * coarse)
        whole = int(np.clip(np.floor(estimate), 1, dco_bench.CODES - 4))
        # the parabola misses the bow of each group of eight codes by up to two codes, mostly below
        codes = [whole - 1, whole, whole + 1, whole + 2, whole + 3]
        if band not in ends:
            codes.append(ENDS[1])
        plan.append((band, sorted({code for code in codes if 0 < code < dco_bench.CODES})))
    merged = {}
    for band, codes in plan:
        merged.setdefault(band, set()).update(codes)
    plan = [(band, sorted(codes)) for band, codes in merged.items()]

    # run 2: the codes around each lock code
    codes = dco_run("model_codes", plan, step, hold)
    periods = {band: dict(sorted({**ends.get(band, {}), **codes[band]}.items())) for band in codes}

    # run 3 only where the curve's bow put the lock code outside the codes measured
    extra = []
    for band, (_, period) in zip(chosen, TARGETS):
        try:
            lock_codes(periods[band], period, band)
        except MeasureError:
            estimate = line_position(periods[band], period)
            if estimate is None:
                raise
            whole = int(np.floor(estimate))
            missing = [code for code in (whole - 1, whole, whole + 1, whole + 2)
                       if 0 <= code < dco_bench.CODES and code not in periods[band]]
            if missing:
                extra.append((band, missing))
    if extra:
        more = dco_run("model_codes_more", extra, step, hold)
        for band, values in more.items():
            # code 0 of this run is read again and the earlier reading kept
            values.pop(0, None)
            periods[band].update(values)
            periods[band] = dict(sorted(periods[band].items()))

    points = []
    for band, (frequency, period) in zip(chosen, TARGETS):
        code, fine, _ = lock_codes(periods[band], period, band)
        points.append({"target_hz": float(frequency), "band": int(band), "periods": dict(periods[band]),
                       "lock_code": float(code), "fine_step_s": float(fine),
                       "period_code0_s": float(periods[band][ENDS[0]]),
                       "period_code63_s": float(periods[band][ENDS[1]])})
    return points


def band_line(points):
    """(T0, S, dT) of the straight line T = T0 + c*S + f*dT through every measured period of the points."""
    rows = []
    if not isinstance(points, (list, tuple)) or not points:
        raise MeasureError("band_line needs a list of dco points")
    for point in points:
        if not isinstance(point, dict) or "band" not in point or not isinstance(point.get("periods"), dict):
            raise MeasureError(f"a dco point needs a band and a periods table, not {point!r}")
        band = point["band"]
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < dco_bench.BANDS:
            raise MeasureError(f"band must be a whole number 0 to 15, not {band!r}")
        for code, period in point["periods"].items():
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < dco_bench.CODES:
                raise MeasureError(f"fine code must be a whole number 0 to 63, not {code!r}")
            value = measure._scalar("period", period)
            if value <= 0:
                raise MeasureError(f"period must be positive, not {period!r}")
            rows.append((band, code, value))
    rows = np.array(sorted(set(rows)), dtype=float)
    if rows.shape[0] < 3 or np.unique(rows[:, 0]).size < 2 or np.unique(rows[:, 1]).size < 2:
        raise MeasureError("the line needs periods in at least two bands and at two codes")
    design = np.column_stack([np.ones(rows.shape[0]), rows[:, 0], rows[:, 1]])
    (t0, coarse, fine), *_ = np.linalg.lstsq(design, rows[:, 2], rcond=None)
    if coarse <= 0 or fine <= 0:
        raise MeasureError(f"the fit falls with band or code ({coarse * 1e12:.1f}, {fine * 1e12:.3f} ps)")
    return float(t0), float(coarse), float(fine)


# tdc sweep
TDC_STAGES = 32
TDC_PERIOD = 6e-9
TDC_RATIO = 4
TDC_STEP = 10e-12
TDC_OUTPUTS = [f"q_{k}" for k in range(TDC_STAGES)] + ["sign"]
# first guess of the time from a clock edge at its source to fb at the pfd, less ref's path from
# its source; the sweep's delays are measured, so the guess only places the walk
CLOCK_LEAD = {"typ": 334e-12, "slow": 484e-12}
# at fast_wcs typ's guess put the whole walk above the zero bin; this scales it by the crossing's tau
# over typ's (13.1 and 18.8 ps, make crossings)
CLOCK_LEAD["fast_wcs"] = CLOCK_LEAD["typ"] * 13.1 / 18.8
REF_START = 3e-9
# the tdc's samplers hold their word until the next stop; the logic reads it on the falling
# reference edge, half a period after the rise
READ_AT = 0.5
HOLD_AT = 0.95


def deck_start(title):
    """Title, the corner's models, the kit cells, the leaf netlists and the supplies of a deck."""
    lines = [f"* {title}"] + spice.header_lines() + [f'.include "{spice.STDCELLS}"'] + spice.netlist_lines()
    return lines + ["", f"vdd vdd 0 {spice.vdd()}", "vss vss 0 0"]


def clock_pwl(delays, period, ratio, lead):
    """Divider clock whose rise k*ratio lands fb at delays[k] after the reference edge k, the rises
    between spaced evenly, with 50 ps edges and a half-period high."""
    supply = spice.vdd()
    anchors = REF_START + period * np.arange(len(delays) + 1) + np.append(delays, delays[-1]) - lead
    rises = np.concatenate([np.linspace(a, b, ratio, endpoint=False) for a, b in zip(anchors[:-1], anchors[1:])])
    rises = np.append(rises, anchors[-1])
    points = [(0.0, 0.0)]
    for begin, end in zip(rises[:-1], rises[1:]):
        middle = 0.5 * (begin + end)
        points += [(begin, 0.0), (begin + 50e-12, supply), (middle, supply), (middle + 50e-12, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points), rises[0]


def tdc_deck(delays, max_step, period=TDC_PERIOD, ratio=TDC_RATIO):
    """The pfd and tdc with ref through a kit buffer and fb from the divider's output stage, one
    comparison a reference period at each delay (s, fb late) aimed at the pfd's pins."""
    supply = spice.vdd()
    delays = np.asarray(delays, dtype=float)
    corner = spice.corner()
    lead = CLOCK_LEAD.get(corner, dco_bench.CORNER_DELAY.get(corner, 1.0) * CLOCK_LEAD["typ"])
    clock, first_rise = clock_pwl(delays, period, ratio, lead)
    # the divider's first fb follows the first clock rise after the release
    release = first_rise - 1e-9
    stop = REF_START + (len(delays) - 0.5 + HOLD_AT) * period + 0.1e-9
    bits = {4: (0, 0), 5: (supply, 0), 6: (0, supply)}[ratio]
    lines = deck_start("cauvet pfd and tdc with the loop's drivers")
    lines += ["", "* reference through a kit buffer from a slow edge, as in the loop deck",
              f"vref ref_source 0 pulse(0 {supply} {REF_START:.6e} 80p 80p {period / 2 - 80e-12:.6e} {period:.6e})",
              "rref ref_source ref_in 50",
              "xref_buffer ref ref_in vdd vss sg13g2_buf_2",
              "", "* divider clock through a kit buffer, with the macro's loads on dco_out",
              f"vclock clock_source 0 pwl({clock})",
              "rclock clock_source clock_in 50",
              "xclock_buffer dco_out clock_in vdd vss sg13g2_buf_4",
              "cw_dco_out dco_out vss 8f",
              "xoutbuf vdd vss dco_out clk_out outbuf",
              "cclock_root clk_out vss 200f",
              f"vn_0 n_0_source 0 {bits[0]}", "rn_0 n_0_source n_0 1k",
              f"vn_1 n_1_source 0 {bits[1]}", "rn_1 n_1_source n_1 1k",
              f"vn_2 n_2_source 0 {supply}", "rn_2 n_2_source n_2 1k",
              f"vrst rst_source 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {supply})",
              "rrst rst_source rst_pad 500",
              "xrst_buffer rst_n rst_pad vdd vss sg13g2_buf_2",
              "xdivider vdd vss dco_out n_0 n_1 n_2 rst_n fb dith_clk divider",
              "cw_fb fb vss 6f",
              "cw_dith dith_clk vss 10f",
              "xin_dith_clk dith_clk_b dith_clk vdd vss sg13g2_buf_2",
              "", "* pfd into the tdc, clr released after the supply settles",
              f"vclr clr_source 0 pwl(0 {supply} 0.4n {supply} 0.45n 0)",
              "rclr clr_source clr 1k",
              "xpfd vdd vss ref fb clr up dn pfd",
              "cw_up up vss 4f",
              "cw_dn dn vss 4f",
              "xtdc vdd vss up dn " + " ".join(TDC_OUTPUTS) + " tdc",
              "", "* every tdc output into a kit buffer, as in the loop"]
    lines += [f"xin_{name} {name}_b {name} vdd vss sg13g2_buf_2" for name in TDC_OUTPUTS]
    half = supply / 2
    count = " + ".join(f"(v(q_{k}_b) gt {half:g})" for k in range(TDC_STAGES))
    lines += ["", ".control", "set num_threads=1", "option klu",
              "save v(ref) v(fb) " + " ".join(f"v({name}_b)" for name in TDC_OUTPUTS),
              f"tran {max_step:.4g} {stop:.6e} 0 {max_step:.4g}",
              f"let count = {count}",
              f"let sign = v(sign_b) gt {half:g}",
              "wrdata tdc_waves.txt v(ref) v(fb) count sign",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# delays of one sweep at typ, scaled by the corner's gate delay: a walk of 8 ps across the zero
# bin, which the loop's drivers put near -25 ps at typ and near -30 ps at slow, and two points on
# each side for tau
TDC_NEAR = np.arange(-56e-12, 25e-12, 8e-12)
TDC_FAR = (150e-12, 350e-12)


def tdc_delays(corner=None):
    """Delays (s) that one sweep aims at the pfd's pins, in walking order."""
    scale = dco_bench.CORNER_DELAY.get(corner or spice.corner(), 1.0)
    far = np.array(TDC_FAR)
    return scale * np.concatenate([-far[::-1], TDC_NEAR, far])


def tdc_rows(time, ref, fb, count, sign, supply, period=TDC_PERIOD):
    """(delay, count, sign, held) of every reference edge with exactly one fb edge within half a period,
    the word read READ_AT of a period after the reference edge and again at HOLD_AT; held is 1
    where both readings agree."""
    time, ref = measure._waveform(time, ref)
    for name, values in (("fb", fb), ("count", count), ("sign", sign)):
        if measure._series(name, values, minimum=2).size != time.size:
            raise MeasureError(f"{name} has a different length from time")
    count, sign = np.asarray(count, dtype=float), np.asarray(sign, dtype=float)
    half = supply / 2
    ref_edges = measure.crossings(time, ref, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    rows = []
    for edge in ref_edges:
        if edge + HOLD_AT * period > time[-1]:
            continue
        near = fb_edges[np.abs(fb_edges - edge) < period / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} fb edges within half a period of the reference edge at {edge:.6g} s")
        first = (np.interp(edge + READ_AT * period, time, count), np.interp(edge + READ_AT * period, time, sign))
        later = (np.interp(edge + HOLD_AT * period, time, count), np.interp(edge + HOLD_AT * period, time, sign))
        if any(value != round(value) for value in first + later):
            raise MeasureError(f"the word after {edge:.6g} s is read while it changes")
        rows.append((near[0] - edge, first[0], first[1], int(first == later)))
    if len(rows) < 4:
        raise MeasureError(f"{len(rows)} comparisons in the record, at least 4 needed")
    return np.array(rows)


def zero_bin(delay, count):
    """Edges (s) of the run of zero counts nearest zero delay, halfway to its neighbours; NaN without one."""
    delay = measure._series("delay", delay, 3)
    count = measure._series("count", count, 3)
    if delay.size != count.size:
        raise MeasureError(f"{delay.size} delays against {count.size} counts")
    order = np.argsort(delay, kind="stable")
    delay, count = delay[order], count[order]
    if np.any(np.diff(delay) == 0):
        raise MeasureError("a delay appears twice")
    zeros = np.flatnonzero(count == 0)
    if not zeros.size:
        return float("nan"), float("nan")
    nearest = zeros[np.argmin(np.abs(delay[zeros]))]
    low = high = nearest
    while low > 0 and count[low - 1] == 0:
        low -= 1
    while high < delay.size - 1 and count[high + 1] == 0:
        high += 1
    edge_low = 0.5 * (delay[low - 1] + delay[low]) if low > 0 else float("nan")
    edge_high = 0.5 * (delay[high] + delay[high + 1]) if high < delay.size - 1 else float("nan")
    return float(edge_low), float(edge_high)


def filled_rows(measured, tau, offset, grid=1e-12, reach=None):
    """Rows (delay, count, sign) of the fitted transfer on a grid, where no measured row lies within
    two grid steps and outside the measured walk across the zero bin; out to 32 counts on both sides.

    The fit's count is round((delay - offset) / tau) with at least one count, so the filled rows join
    the measured ones beyond the zero bin."""
    measured = np.asarray(measured, dtype=float)
    tau, offset = measure._scalar("tau", tau), measure._scalar("offset", offset)
    if tau <= 0:
        raise MeasureError(f"tau must be positive, not {tau!r}")
    reach = (TDC_STAGES + 1) * tau if reach is None else reach
    inner = measured[:, 0][(measured[:, 1] <= 3)]
    low, high = inner.min(), inner.max()
    grid_delays = np.arange(offset - reach, offset + reach + grid / 2, grid)
    grid_delays = np.round(grid_delays / grid) * grid
    keep = (grid_delays < low) | (grid_delays > high)
    distance = np.min(np.abs(grid_delays[:, None] - measured[None, :, 0]), axis=1)
    keep &= distance > 2 * grid
    delays = grid_delays[keep]
    signed = np.round((delays - offset) / tau)
    signed = np.where(signed == 0, np.sign(delays - offset), signed)
    signed = np.clip(signed, -TDC_STAGES, TDC_STAGES)
    return np.column_stack([delays, np.abs(signed), (signed > 0).astype(float)])


def tdc_figures(measured):
    """Tau, zero bin and range (s) of a measured table, and the table filled out to 32 counts."""
    try:
        measured = np.asarray(measured, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the tdc table is not numeric") from None
    if measured.ndim != 2 or measured.shape[1] != 3:
        raise MeasureError(f"a tdc table has three columns (delay, count, sign), not shape {measured.shape}")
    delay_ps = measured[:, 0] * 1e12
    transfer = measure.tdc_transfer(delay_ps, measured[:, 1], measured[:, 2], TDC_STAGES)
    low, high = zero_bin(measured[:, 0], measured[:, 1])
    tau, offset = transfer["tau_ps"] * 1e-12, transfer["offset_ps"] * 1e-12
    if tau <= 0:
        raise MeasureError(f"the fitted tau is {tau * 1e12:.2f} ps")
    filled = filled_rows(measured, tau, offset)
    table = np.vstack([measured, filled])
    table = table[np.argsort(table[:, 0], kind="stable")]
    saturated = np.abs(measured[measured[:, 1] >= TDC_STAGES, 0])
    if saturated.size:
        reach = float(saturated.min())
    else:
        # the delay at which the fit reaches 32 counts on the nearer side
        reach = float(min(abs(offset + (TDC_STAGES - 0.5) * tau), abs(offset - (TDC_STAGES - 0.5) * tau)))
    return dict(table=table, measured_rows=measured, filled_rows=filled, tau_s=tau, offset_s=offset,
                zero_low_s=low, zero_high_s=high, range_s=reach, range_fitted=not saturated.size,
                inl_lsb=transfer["inl_lsb"], nonmonotonic=transfer["nonmonotonic"],
                sign_errors=transfer["sign_errors"])


def tdc_transfer(max_step=None, delays=None):
    """The pfd and tdc transfer with the loop's drivers, one transient over the sweep's delays."""
    max_step = _step(max_step, TDC_STEP)
    delays = tdc_delays() if delays is None else np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 4 or not np.all(np.isfinite(delays)):
        raise ValueError("a sweep needs at least four finite delays")
    name = f"tdc_{max_step * 1e12:g}ps"
    folder = spice.run_folder(f"model_blocks/{name}")
    before = len(spice.CPU_TIMES)
    spice.run(tdc_deck(delays, max_step), folder, name)
    cpu = sum(seconds for run, seconds in spice.CPU_TIMES[before:] if run == name)
    waves = spice.read_wrdata(folder / "tdc_waves.txt", ["ref", "fb", "count", "sign"])
    rows = tdc_rows(waves["time"], waves["ref"], waves["fb"], waves["count"], waves["sign"], spice.vdd())
    if rows.shape[0] != delays.size:
        raise MeasureError(f"{rows.shape[0]} comparisons read for {delays.size} delays")
    figures = tdc_figures(rows[:, :3])
    figures["hold_errors"] = int(np.count_nonzero(rows[:, 3] == 0))
    figures["aim_error_s"] = float(np.max(np.abs(rows[:, 0] - delays)))
    figures["cpu_s"] = cpu
    return figures


def bench_word(table, delay_s):
    """Signed tdc word that a table (delay, count, sign rows) reads at a delay, by model.make_tdc's rule."""
    try:
        rows = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the table is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2:
        raise MeasureError(f"a tdc table has rows of delay, count and sign, not shape {rows.shape}")
    delay = measure._scalar("delay", delay_s)
    try:
        return model.make_tdc(1.0, 0.0, 0.0, sweep=(rows[:, 0], rows[:, 1], rows[:, 2]))(delay)
    except ValueError as error:
        raise MeasureError(str(error)) from None


# divider chirp
CHIRP_LOW_HZ = 800e6
CHIRP_CYCLES = 60
DIVIDER_SIGNALS = ["clk", "rst_n", "fb", "dith_clk", "p1a"]


def chirp_edges(low, high, cycles, start):
    """Start time of each clock cycle of a chirp whose frequency rises linearly by cycle from low to
    high, then stays at high for one interval of the longest ratio and a cycle more."""
    frequency = np.concatenate([np.linspace(low, high, cycles), np.full(max(divider_bench.RATIOS) + 1, high)])
    return start + np.concatenate(([0.0], np.cumsum(1 / frequency))), frequency


def ramp_pwl(starts, ramp, delay=0.0):
    """PWL of a clock phase with its ramps cut to a quarter period, one cycle from each start to the next."""
    supply = spice.vdd()
    points = [(0.0, 0.0)]
    for begin, end in zip(starts[:-1], starts[1:]):
        edge = min(ramp, (end - begin) / 4)
        middle = 0.5 * (begin + end)
        for time, level in ((begin, 0.0), (begin + edge, supply), (middle, supply), (middle + edge, 0.0)):
            points.append((time + delay, level))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def divider_deck(ratio, low, high, cycles, max_step):
    supply = spice.vdd()
    ramp, spacing = divider_bench.fine1_edges(spice.corner())
    # two clock periods from rest at the lowest clock, then the release, as in divider_tb
    start = 0.3e-9
    starts, _ = chirp_edges(low, high, cycles, start)
    release = start + 2 / low
    bits = {4: (0, 0), 5: (supply, 0), 6: (0, supply)}[ratio]
    lines = deck_start("cauvet divider on a rising clock from fine2's own output stage")
    lines += ["", "* fine1's two outputs",
              f"vp1a p1a 0 pwl({ramp_pwl(starts, ramp)})",
              f"vp1b p1b 0 pwl({ramp_pwl(starts, ramp, spacing)})",
              "", "* bias and fine2 at code 4, the ring loaded as in the dco",
              "xbias vdd vss vdd vbn vbp bias",
              "cw_vbn vbn vss 16f",
              "cw_vbp vbp vss 16f",
              "xfine2 vdd vss p1a p1b vdd vdd vdd vdd vss vss vss vss vbn vbp ring dco_out fine2",
              "cring ring vss 6f",
              "xcell0 vdd vss ring vdd cell0_forward vss vss cell0_return cell0_ramp vbn vbp ramp_cell",
              "cforward cell0_forward vss 2f",
              "cramp cell0_ramp vss 4f",
              "cw_dco_out dco_out vss 8f",
              "xoutbuf vdd vss dco_out clk_out outbuf",
              "cclock_root clk_out vss 200f",
              "", "* static ratio, rst_n through a kit buffer",
              f"vn0 n0_source 0 {bits[0]}", "rn0 n0_source n_0 1k",
              f"vn1 n1_source 0 {bits[1]}", "rn1 n1_source n_1 1k",
              f"vn2 n2_source 0 {supply}", "rn2 n2_source n_2 1k",
              f"vrst rst_source 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {supply})",
              "rrst rst_source rst_pad 500",
              "xbrst rst_n rst_pad vdd vss sg13g2_buf_2",
              "xdiv vdd vss dco_out n_0 n_1 n_2 rst_n fb dith_clk divider",
              "", "* fb into the pfd with ref low, dith_clk into the logic's input buffer",
              "cw_fb fb vss 6f",
              "xpfd vdd vss vss fb vss up dn pfd",
              "cup up vss 4f",
              "cdn dn vss 4f",
              "cw_dith dith_clk vss 10f",
              "xbdith dith_load dith_clk vdd vss sg13g2_buf_2",
              "", ".control", "set num_threads=1", "option klu",
              "save v(dco_out) v(rst_n) v(fb) v(dith_clk) v(p1a)",
              f"tran {max_step:.4g} {starts[-1]:.6e} 0 {max_step:.4g}",
              "wrdata divider_waves.txt v(dco_out) v(rst_n) v(fb) v(dith_clk) v(p1a)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def counted_until(time, waves, supply, ratio, cut, after):
    """Whether the divider counts right from the release to cut (s), and dco_out follows fine1's
    edges from after (s)."""
    keep = time <= cut
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"no record up to {cut:.6g} s")
    part = {name: values[keep] for name, values in waves.items()}
    result = divider_bench.divider_count(time[keep], part["clk"], part["rst_n"], part["fb"], part["dith_clk"],
                                         supply, ratio, fb_edges=2)
    follows = divider_bench.clock_follows(time[keep], part["clk"], part["p1a"], supply, after)
    return result["counts"] and follows["follows"], result


def chirp_limit(time, waves, supply, ratio, starts, frequency):
    """Highest clock frequency counted right in a chirp record: the clock cycle that ends on the
    last fb rise before the first miscounted interval, or before the record's end.

    Returns (limit, whether the whole record counted right)."""
    time = measure._series("time", time, 3)
    measure._increasing("time", time)
    for name in DIVIDER_SIGNALS:
        if name not in waves:
            raise MeasureError(f"the record has no {name}")
        if measure._series(name, waves[name], 3).size != time.size:
            raise MeasureError(f"{name} has a different length from time")
    waves = {name: np.asarray(waves[name], dtype=float) for name in DIVIDER_SIGNALS}
    starts = measure._series("cycle starts", starts, 2)
    frequency = measure._series("frequency", frequency, 1)
    if starts.size != frequency.size + 1:
        raise MeasureError(f"{starts.size} cycle starts for {frequency.size} cycles")
    half = supply / 2
    fb = measure.crossings(time, waves["fb"], half, "rise")
    if fb.size < 2:
        raise MeasureError(f"fb rises {fb.size} times in the chirp, two needed")

    # a quarter of the clock period after an fb rise the rise is whole and the next clock edge is not due
    def cut(k):
        cycle = int(np.clip(np.searchsorted(starts, fb[k]) - 1, 0, frequency.size - 1))
        return fb[k] + 0.25 / frequency[cycle]

    # the first clock period is fine2's start from the operating point
    def counted(end):
        return counted_until(time, waves, supply, ratio, end, starts[1])[0]

    whole = counted(time[-1])
    if whole:
        last = fb.size - 1
    else:
        if not counted(cut(1)):
            raise MeasureError(f"N = {ratio} miscounts from its first fb intervals, at {frequency[0] / 1e6:.0f} MHz")
        low, high = 1, fb.size - 1
        while high - low > 1:
            middle = (low + high) // 2
            if counted(cut(middle)):
                low = middle
            else:
                high = middle
        last = low
    # dco_out's rises follow fine1's cycles one for one, since dco_out follows p1a
    clock = measure.crossings(time, waves["clk"], half, "rise")
    rises = np.count_nonzero(clock <= fb[last])
    if not 0 < rises <= frequency.size:
        raise MeasureError(f"{rises} clock rises before the last counted fb rise")
    return float(frequency[rises - 1]), bool(whole)


def divider_fmax(max_search_hz=2.5e9, cycles=CHIRP_CYCLES, step_scale=1.0):
    """Highest clock at which the divider counts right at N = 4, 5 and 6, one chirp a ratio."""
    top = measure._scalar("max_search_hz", max_search_hz)
    if top <= CHIRP_LOW_HZ:
        raise ValueError(f"the search must reach above {CHIRP_LOW_HZ / 1e6:.0f} MHz, not {top!r}")
    step = divider_bench.max_step(top) * _step(step_scale, 1.0)
    starts, frequency = chirp_edges(CHIRP_LOW_HZ, top, cycles, 0.3e-9)
    limits, ends, cpu = {}, {}, {}
    for ratio in divider_bench.RATIOS:
        name = f"divider_{ratio}"
        folder = spice.run_folder(f"model_blocks/{name}")
        before = len(spice.CPU_TIMES)
        spice.run(divider_deck(ratio, CHIRP_LOW_HZ, top, cycles, step), folder, name)
        cpu[ratio] = sum(seconds for run, seconds in spice.CPU_TIMES[before:] if run == name)
        waves = spice.read_wrdata(folder / "divider_waves.txt", DIVIDER_SIGNALS)
        limits[ratio], ends[ratio] = chirp_limit(waves["time"], waves, spice.vdd(), ratio, starts, frequency)
    resolution = {ratio: ratio * (top - CHIRP_LOW_HZ) / (cycles - 1) for ratio in divider_bench.RATIOS}
    return {"fmax_hz": min(limits.values()), "ratio_limits": limits, "at_end": all(ends.values()),
            "resolution_hz": resolution, "cpu_s": cpu}


def dco_figures(points):
    figures = {}
    for point in points:
        mhz = round(point["target_hz"] / 1e6)
        figures[f"dco_band_{mhz}"] = point["band"]
        figures[f"dco_lock_code_{mhz}"] = point["lock_code"]
        figures[f"dco_fine_step_{mhz}_ps"] = point["fine_step_s"] * 1e12
        figures[f"dco_period_code0_{mhz}_ps"] = point["period_code0_s"] * 1e12
        figures[f"dco_period_code63_{mhz}_ps"] = point["period_code63_s"] * 1e12
    t0, coarse, fine = band_line(points)
    figures.update(dco_line_t0_ps=t0 * 1e12, dco_line_coarse_step_ps=coarse * 1e12, dco_line_fine_step_ps=fine * 1e12)
    return figures


def tdc_printed(result):
    return {"tdc_tau_ps": result["tau_s"] * 1e12, "tdc_offset_ps": result["offset_s"] * 1e12,
            "tdc_zero_low_ps": result["zero_low_s"] * 1e12, "tdc_zero_high_ps": result["zero_high_s"] * 1e12,
            "tdc_range_ps": result["range_s"] * 1e12, "tdc_range_fitted": int(result["range_fitted"]),
            "tdc_measured_rows": len(result["measured_rows"]), "tdc_hold_errors": result["hold_errors"],
            "tdc_nonmonotonic": result["nonmonotonic"], "tdc_sign_errors": result["sign_errors"]}


def divider_printed(result):
    figures = {"divider_fmax_mhz": result["fmax_hz"] / 1e6, "divider_at_end": int(result["at_end"])}
    for ratio, limit in result["ratio_limits"].items():
        figures[f"divider_fmax_n{ratio}_mhz"] = limit / 1e6
        figures[f"divider_resolution_n{ratio}_mhz"] = result["resolution_hz"][ratio] / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model bench's block measurements at one corner")
    parser.add_argument("--only", choices=["dco", "tdc", "divider"], action="append",
                        help="run only these measurements (repeatable)")
    parser.add_argument("--dco-step", type=float, help="maximum step of the dco runs in ps")
    parser.add_argument("--tdc-step", type=float, help="maximum step of the tdc run in ps")
    parser.add_argument("--divider-step-scale", type=float, default=1.0,
                        help="maximum step of the divider runs over the divider bench's")
    parser.add_argument("--table", help="write the tdc table (delay s, count, sign) to this file")
    args = parser.parse_args(argv)
    wanted = set(args.only or ["dco", "tdc", "divider"])
    dco_step = None if args.dco_step is None else args.dco_step * 1e-12
    tdc_step = None if args.tdc_step is None else args.tdc_step * 1e-12
    spice.say(f"model blocks at {spice.corner()}")

    def ring_chain():
        figures = {}
        if "dco" in wanted:
            figures.update(dco_figures(dco_points(dco_step)))
        if "divider" in wanted:
            figures.update(divider_printed(divider_fmax(step_scale=args.divider_step_scale)))
        return figures

    def tdc_chain():
        if "tdc" not in wanted:
            return {}
        result = tdc_transfer(tdc_step)
        if args.table:
            np.savetxt(args.table, result["table"], header="delay s, count, sign",
                       fmt="%.4e %d %d")
        return tdc_printed(result)

    # two ngspice runs at most at once: the dco and divider runs in turn beside the tdc run
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(ring_chain), pool.submit(tdc_chain)]
        results = [future.result() for future in futures]
    figures = {**results[0], **results[1]}
    figures.update(spice.cpu_figures())
    figures["cpu_s"] = sum(seconds for _, seconds in spice.CPU_TIMES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        print(f"model blocks failed: {error}", file=sys.stderr)
        sys.exit(1)
