import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from cauvet import spice
from cauvet.dco_bench import (BANDS, CODE_WIRE, CODES, COARSE_LINES, CORNER_DELAY, LINE_OHMS,
                              LOCK_PERIODS, SETTLE, STEP, T0_ESTIMATE,
                              COARSE_STEP_ESTIMATE, RETIMED_DCO_LINES, RETIMED_INPUTS, band_levels, bias_lines, clock_root_lines,
                              deck_head, divide_by_five_lines, retime_nodeset, sorted_edges, source_lines, check_stopped, code_levels, duties,
                              run_paused, slew_ratios)
from cauvet.measure import MeasureError, crossings, dco_figures, step_places

BRIDGE_OHMS = 100

# vbn and vbp move to the running ring's level after every start (time constant about 3.7 ns
# at typ and 6 ns at slow, 8.4 ps on band 0's period from rest at slow), so the first code of
# a band is held this long, and measured from the next rise of dith_clk
START_SETTLE = 30e-9

SWEPT_BANDS = (0, 1, 15)

# the loop deck's path from dith_clk's input buffer to a code line: adc_bridge 10 ps, d_cosim
# 150 ps, then dac_bridge edges of 30 ps into the line's kit buffer
UPDATE_DELAY = 160e-12
UPDATE_EDGE = 30e-12

STATIC_LINES = ["en"] + COARSE_LINES
RETIMED_OUTPUTS = [f"f1a_q_{k}" for k in range(7)] + [f"f2_q_{k}" for k in range(7)]
BASE_PROBES = ["dco_out", "clk_out", "dith_clk_b"] + RETIMED_OUTPUTS
INTERPOLATOR_PROBES = ["xdco.ca", "xdco.xfine1.cb", "p1a", "p1b", "xdco.xfine2.mix"]


def retimed_line(line):
    """The retiming block's output that carries a fine line to the dco, None for a line that never moves."""
    group, _, index = line.rpartition("_")
    if group not in ("f1a", "f1b", "f2") or not index.isdigit() or not 0 <= int(index) < 8:
        raise ValueError(f"not a fine line: {line!r}")
    k = int(index)
    if group == "f1b":
        return f"f1a_q_{k - 1}" if k else None
    return f"{group}_q_{k}" if k < 7 else None


def first_band(period, corner):
    """The loop preset's first guess of the band for a period, before it checks codes 0 and 63."""
    delay = CORNER_DELAY.get(corner, 1.0)
    return int(np.clip(round((period - delay * T0_ESTIMATE) / (delay * COARSE_STEP_ESTIMATE) - 0.65), 0, BANDS - 1))


def lock_band(table, period, first):
    """Band whose codes 0 and 63 bracket period, found as the loop's preset finds it: one band at a
    time from first, down while period lies below code 0 and up while it lies above code 63."""
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, 2) or not np.all(np.isfinite(table)):
        raise MeasureError(f"band table has shape {table.shape} or a non-finite period")
    band, seen = int(first), set()
    while band not in seen:
        seen.add(band)
        low, high = table[band]
        if period < low and band > 0:
            band -= 1
        elif period > high and band < BANDS - 1:
            band += 1
        elif low <= period <= high:
            return band
        else:
            break
    raise MeasureError(f"no band brackets {period * 1e9:.3f} ns")


def deck(title, sources, control, probes):
    supply = spice.vdd()
    lines = deck_head(title)
    lines += ["", f"vdd vdd 0 {supply}", "vss vss 0 0"]

    # en and the band lines change only while the ring is stopped, so a source resistance near a
    # buf_2's own output stands in for their kit buffers
    lines += ["", "* enable and band lines, 20 um of wire each at 0.2 fF/um"]
    lines += source_lines(STATIC_LINES, sources)

    # f1a_7, f2_7 and the f1b lines end at the macro's port, so only the fourteen lines that reach
    # the retiming get a source and a buffer
    lines += ["", "* fine lines: the loop's bridge edges into kit buffers, 20 um of wire each"]
    for line in RETIMED_INPUTS:
        lines.append(f"v{line} {line}_source 0 {sources[line]}")
        lines.append(f"r{line} {line}_source {line}_in {BRIDGE_OHMS}")
        lines.append(f"xdrive_{line} {line} {line}_in vdd vss sg13g2_buf_2")
        lines.append(f"cwire_{line} {line} vss {CODE_WIRE}")

    lines += bias_lines()

    # the buffered lines reach the dco through the retiming block, as in the macro
    lines += ["", "xdco vdd vss en " + " ".join(COARSE_LINES) + " " + " ".join(RETIMED_DCO_LINES)
              + " vbn vbp dco_out p1a p1b dco"]
    lines.append("xretime vdd vss p1a p1b " + " ".join(RETIMED_INPUTS + RETIMED_OUTPUTS) + " code_retime")
    # the fine lines start at the pulse sources' first level
    lines.append(retime_nodeset({line: int(float(sources[line].split("(")[-1].split()[0]) > supply / 2)
                                 for line in RETIMED_INPUTS}, supply))

    # the code changes follow the logic's input buffer, so it is in place of its input capacitance
    lines += [line for line in clock_root_lines() if not line.startswith("cin_dith")]
    lines += ["xdith_buffer dith_clk_b dith_clk vdd vss sg13g2_buf_2 $ the logic's input buffer",
              "cdith_b dith_clk_b vss 2f $ bridge input and wire"]
    lines += divide_by_five_lines()

    vectors = " ".join(f"v({probe})" for probe in probes)
    lines += ["", ".save " + vectors]
    # KLU: the same edges as the sparse solver in about five sixths of the CPU time (doc/cpu_time.rst)
    lines += [".control", "set num_threads=1", "option klu"] + control
    lines += ["set filetype=binary", "write waves.raw " + vectors, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path, names):
    """Time and the named vectors, in the order written, from a binary ngspice raw file."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no waveform file {path}")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    header = head.decode(errors="replace")
    counts = [re.search(rf"^No\. {key}:\s*(\d+)", header, re.M) for key in ("Variables", "Points")]
    if not all(counts) or "complex" in header.lower():
        raise spice.SimulationError(f"{path}: unreadable header")
    variables, points = (int(match.group(1)) for match in counts)
    if variables != len(names) + 1:
        raise spice.SimulationError(f"{path}: {variables - 1} vectors for {len(names)} names")
    if len(body) < 8 * variables * points:
        raise spice.SimulationError(f"{path}: {len(body)} bytes for {points} points")
    values = np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    waves = {"time": values[:, 0].copy()}
    for k, name in enumerate(names):
        waves[name] = values[:, k + 1].copy()
    return waves


def run_deck(name, sources, control, probes):
    folder = spice.run_folder(f"dco_scope/{name}")
    text = deck(f"cauvet dco bench, full scope, {name}", sources, control, probes)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_paused(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = read_raw(folder / "waves.raw", probes)

    # the raw file repeats the time point at each breakpoint
    keep = np.append(True, np.diff(waves["time"]) > 0)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return {key: values[keep] for key, values in waves.items()}, log, cpu


def window_cycles(time, value, level, windows):
    """First whole period of value inside each (after, before) window, as (first edge, second edge, kind)."""
    try:
        windows = np.asarray(windows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"windows are not numeric: {error}") from None
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] < 1:
        raise MeasureError(f"windows must be (after, before) pairs, got shape {windows.shape}")
    if not np.all(np.isfinite(windows)) or np.any(windows[:, 1] <= windows[:, 0]):
        raise MeasureError("every window must be finite and end after it begins")

    times, kinds = sorted_edges(time, value, level)

    cycles = []
    for after, before in windows:
        later = np.flatnonzero(times > after)[:3]
        if later.size < 3 or times[later[2]] > before:
            raise MeasureError(f"no whole period between {after:.6g} and {before:.6g} s")
        edge_kinds = kinds[later]
        if edge_kinds[0] != edge_kinds[2] or edge_kinds[1] == edge_kinds[0]:
            raise MeasureError(f"edges after {after:.6g} s do not alternate")
        cycles.append((float(times[later[0]]), float(times[later[2]]), str(edge_kinds[2])))
    return cycles


def line_change(time, lines, after, supply):
    """(begin, change, settled) of a code change: the first line leaving 10 % of its swing, and the
    last line's mid-level and 90 % crossings. lines maps each moved line to (waveform, rising)."""
    if not lines:
        raise MeasureError("no line moved")
    begins, changes, settles = [], [], []
    for name, (value, rising) in lines.items():
        kind = "rise" if rising else "fall"
        times = []
        for share in (0.1, 0.5, 0.9):
            level = supply * (share if rising else 1 - share)
            found = crossings(time, value, level, kind)
            found = found[found > after]
            if not found.size:
                raise MeasureError(f"{name} does not {kind} after {after:.6g} s")
            times.append(found[0])
        if not times[0] <= times[1] <= times[2]:
            raise MeasureError(f"{name} does not {kind} in one edge after {after:.6g} s")
        begins.append(times[0])
        changes.append(times[1])
        settles.append(times[2])
    return float(min(begins)), float(max(changes)), float(max(settles))


class Control:
    """ngspice commands that run the ring band by band and change the fine code as the loop does."""

    def __init__(self, band, code):
        self.initial = dict(en=0, **band_levels(band), **code_levels(code))
        self.levels = dict(self.initial)
        self.lines = []
        self.stops = 0
        self.segments = []
        self.restarts = []
        self.count = 0

    def sources(self):
        supply = spice.vdd()
        sources = {}
        for line, level in self.initial.items():
            if line in STATIC_LINES:
                sources[line] = f"dc {level * supply:g}"
            else:
                sources[line] = f"pulse({level * supply:g} {level * supply:g} 1 {UPDATE_EDGE:g} {UPDATE_EDGE:g} 1 2)"
        return sources

    def set_static(self, **levels):
        for line, level in levels.items():
            if self.levels[line] != level:
                self.lines.append(f"alter v{line} dc={level * spice.vdd():g}")
                self.levels[line] = level

    def set_fine(self, code, at):
        """Ramp every driven fine line that moves from its level to the code's from the time in variable at;
        returns every fine line that moves, with True for a rise."""
        supply = spice.vdd()
        moved = {}
        for line, level in code_levels(code).items():
            if self.levels[line] != level:
                old = self.levels[line] * supply
                if line in RETIMED_INPUTS:
                    self.lines.append(f"alter @v{line}[pulse] = [ {old:g} {level * supply:g} $&{at}"
                                      f" {UPDATE_EDGE:g} {UPDATE_EDGE:g} 1 2 ]")
                self.levels[line] = level
                moved[line] = bool(level)
        return moved

    def mark(self, label):
        self.lines += ["let now = time[length(time) - 1]", f"echo mark {label} $&now"]

    def edges(self, node, *kinds):
        half = spice.vdd() / 2
        for kind in kinds:
            self.lines += ["delete all", f"stop when v({node}) {'>' if kind == 'rise' else '<'} {half:g}", "resume"]
        self.stops += len(kinds)

    def wait(self, seconds):
        self.lines += ["delete all", f"let later = now + {seconds:.6g}", "stop when time > $&later", "resume"]

    def fine_code(self):
        return 8 * sum(self.levels[f"f1a_{k}"] for k in range(8)) + sum(self.levels[f"f2_{k}"] for k in range(8))

    def start(self, band):
        self.set_static(en=1)
        label = f"start {band}"
        self.mark(label)
        settled = f"settled {band}"
        self.segments.append(dict(band=band, start=label, settled=settled, codes=[(self.fine_code(), label, {})],
                                  stop=None))

        # dco_out rests high, so start-up gives a fall first and the first rise opens a clean period
        self.edges("dco_out", "fall", "rise", "fall", "rise")
        self.wait(START_SETTLE)
        self.edges("dith_clk_b", "fall", "rise")
        self.mark(settled)

    def change(self, code):
        """New code from the next rising edge of dith_clk, at the loop's update delay after its
        buffer's crossing, which is found between the last two time points."""
        self.edges("dith_clk_b", "fall", "rise")
        half = spice.vdd() / 2
        self.lines += [
            "let last = length(time) - 1",
            "let before = last - 1",
            f"let crossing = time[before] + ({half:g} - v(dith_clk_b)[before]) * (time[last] - time[before])"
            " / (v(dith_clk_b)[last] - v(dith_clk_b)[before])",
            f"let update = crossing + {UPDATE_DELAY:g}",
        ]
        segment = self.segments[-1]
        self.count += 1
        label = f"code {segment['band']} {self.count} {code}"
        self.mark(label)
        moved = self.set_fine(code, "update")
        segment["codes"].append((code, label, moved))

    def stop(self):
        # wait out the last code's period, then drop en after a fall, because a rising fin against
        # a falling en can leave a runt at cell 0; the retiming lands the last code up to a period
        # after its update, so one more period is held
        self.edges("dith_clk_b", "fall", "rise")
        self.edges("dco_out", "rise", "fall", "rise", "fall")
        self.set_static(en=0)
        segment = self.segments[-1]
        label = f"stop {segment['band']}"
        self.mark(label)
        segment["stop"] = label

    def restart(self, band, code=0):
        """Drop en, let the edge in flight leave the ring, change the band and code, raise en."""
        self.stop()
        stopped = self.segments[-1]["stop"]
        self.edges("dco_out", "rise")
        self.mark(f"quiet {band}")
        self.wait(SETTLE)
        self.set_static(**band_levels(band))
        self.lines += ["let update = now"]
        self.set_fine(code, "update")
        changed = f"changed {band}"
        self.mark(changed)
        self.wait(0.2e-9)
        self.start(band)
        self.restarts.append((stopped, changed, f"start {band}"))

    def run(self, name, probes, step=STEP):
        # a pause on dith_clk waits for at most two periods of band 15 at the slow corner
        stop = 1e-9 + 8e-9 * self.stops + START_SETTLE * len(self.segments)
        # the last wait lets clk_out follow the last edge, which the duty window needs; outbuf
        # lags dco_out by up to 0.3 ns at slow with mismatch
        self.wait(1e-9)
        lines = ["stop when time > 0.2n", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}"] + self.lines + ["delete all"]
        waves, log, cpu = run_deck(name, self.sources(), lines, probes)

        marks = {}
        for line in log.splitlines():
            if line.startswith("mark "):
                *label, value = line.split()[1:]
                marks[" ".join(label)] = float(value)
        labels = [label for segment in self.segments
                  for label in [segment["start"], segment["settled"], segment["stop"]]
                  + [item[1] for item in segment["codes"]]]
        labels += [label for restart in self.restarts for label in restart]
        missing = [label for label in labels if label not in marks]
        if missing:
            raise MeasureError(f"{name}: the run did not reach {missing[0]}")

        level = spice.vdd() / 2
        for stopped, changed, started in self.restarts:
            check_stopped(waves["time"], waves["dco_out"], level, marks[stopped], marks[changed], marks[started])
        return waves, marks, cpu

    def changes(self, waves, marks, segment):
        """(begin, change, settled) of each code change of a segment, None for the start and for a
        code that moves no line."""
        supply = spice.vdd()
        found = []
        for _, label, moved in segment["codes"]:
            if not moved:
                found.append(None)
                continue
            lines = {}
            for line, rising in moved.items():
                output = retimed_line(line)
                if output:
                    lines[output] = (waves[output], rising)
            found.append(line_change(waves["time"], lines, marks[label], supply))
        return found

    def cycles(self, waves, marks, segment, guard=20e-12):
        """One period of dco_out after each change of a segment, ended before the next change begins.

        The marks come from ngspice with six digits, so the start and stop marks are moved by guard
        to keep the edges they follow on the right side."""
        level = spice.vdd() / 2
        changes = self.changes(waves, marks, segment)
        windows = []
        for k, (_, label, _) in enumerate(segment["codes"]):
            if k == 0:
                after = marks[segment["settled"]]
            else:
                after = changes[k][2] if changes[k] else marks[label]
            if k + 1 < len(segment["codes"]):
                following = changes[k + 1]
                before = following[0] if following else marks[segment["codes"][k + 1][1]]
            else:
                before = marks[segment["stop"]] - guard
            windows.append((after, before))
        return window_cycles(waves["time"], waves["dco_out"], level, windows), changes


def run_segments(name, plan, probes, step=STEP):
    """One deck that runs each (band, codes) of plan in turn, the band changed with en low.

    Returns the deck's waves and CPU time, and for each segment its periods and cycles."""
    band, codes = plan[0]
    control = Control(band, codes[0])
    for k, (band, codes) in enumerate(plan):
        if k:
            control.restart(band, codes[0])
        else:
            control.start(band)
        for code in codes[1:]:
            control.change(code)
    control.stop()
    waves, marks, cpu = control.run(name, probes, step)
    results = []
    for segment in control.segments:
        cycles, _ = control.cycles(waves, marks, segment)
        codes = [code for code, _, _ in segment["codes"]]
        results.append(dict(band=segment["band"], codes=codes, cycles=cycles,
                            periods=[second - first for first, second, _ in cycles]))
    return waves, cpu, results


def band_ends(bands, step=STEP):
    """Codes 0 and 63 of each band in bands; returns {band: (period at 0, period at 63)}, waves, cycles and CPU."""
    plan = [(band, [0, CODES - 1]) for band in bands]
    waves, cpu, results = run_segments("band_ends", plan, BASE_PROBES + INTERPOLATOR_PROBES, step)
    ends = {result["band"]: tuple(result["periods"]) for result in results}
    cycles = [cycle for result in results for cycle in result["cycles"]]
    return ends, waves, cycles, cpu


def sweep_band(band, step=STEP, codes=None):
    """The codes of one band in turn (all 64 unless given); returns periods, waves, cycles and CPU."""
    codes = list(range(CODES)) if codes is None else [int(code) for code in codes]
    name = f"sweep_band{band}" if len(codes) == CODES else f"sweep_band{band}_{codes[0]}_{codes[-1]}"
    waves, cpu, results = run_segments(name, [(band, codes)], BASE_PROBES + INTERPOLATOR_PROBES, step)
    return np.array(results[0]["periods"]), waves, results[0]["cycles"], cpu


def end_cycles(cycles):
    """The cycles of code 0 and code 63 out of a whole sweep's cycles."""
    if len(cycles) != CODES:
        raise MeasureError(f"a sweep has {CODES} cycles, not {len(cycles)}")
    return [cycles[0], cycles[-1]]


def scope_figures(table, sweeps):
    """The bench's figures with the band and code of the largest step and of each reversal."""
    figures = dco_figures(table, sweeps)
    places = step_places(sweeps)
    figures["fine_step_ratio_band"] = places["band"]
    figures["fine_step_ratio_code"] = places["code"]
    for k, (band, code) in enumerate(places["reversals"]):
        figures[f"fine_reversal_{k}_band"] = band
        figures[f"fine_reversal_{k}_code"] = code
    return figures


def record_sample(folder):
    """Keep the corner, seed and header that signoff gives this run, for a later sweep outside it."""
    keys = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [key for key in keys if key not in os.environ]
    if missing:
        raise spice.SimulationError(f"signoff did not set {', '.join(missing)}")
    sample = {key: os.environ[key] for key in keys}
    sample["header"] = Path(sample["SIGNOFF_HEADER"]).read_text()
    sample["netlist"] = Path(sample["SIGNOFF_NETLIST"]).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{sample['SIGNOFF_CORNER']}_seed{sample['SIGNOFF_SEED']}.json"
    (folder / name).write_text(json.dumps(sample, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="dco tuning at one corner, every band's ends and four bands swept")
    parser.add_argument("--step", type=float, default=STEP * 1e12, help="maximum step of the transient in ps")
    parser.add_argument("--band", type=int, help="sweep this band alone and print its periods")
    parser.add_argument("--codes", help="first and last code of the --band sweep, such as 0-16")
    args = parser.parse_args(argv)
    if not (np.isfinite(args.step) and args.step > 0):
        parser.error(f"the step must be positive, not {args.step}")
    step = args.step * 1e-12

    if args.band is not None:
        if not 0 <= args.band < BANDS:
            parser.error(f"band {args.band} lies outside 0 to {BANDS - 1}")
        codes = None
        if args.codes:
            first, _, last = args.codes.partition("-")
            codes = list(range(int(first), int(last or first) + 1))
        periods, _, _, cpu = sweep_band(args.band, step, codes)
        for code, period in zip(codes or range(CODES), periods):
            print(f"period_band{args.band}_code{code}_ps = {period * 1e12:.4f}")
        print(f"cpu_s = {cpu:.1f}")
        return

    figures = {}
    others = [band for band in range(BANDS) if band not in SWEPT_BANDS]
    ends, end_waves, cycles_of_ends, figures["cpu_s_band_ends"] = band_ends(others, step)
    spice.say(f"band ends of {len(others)} bands: {figures['cpu_s_band_ends']:.0f} CPU s")
    runs = [(end_waves, cycles_of_ends)]
    slew_runs = [(end_waves, cycles_of_ends)]

    sweeps = {}
    for band in SWEPT_BANDS:
        periods, waves, cycles, figures[f"cpu_s_sweep_band{band}"] = sweep_band(band, step)
        sweeps[band] = periods
        ends[band] = (periods[0], periods[-1])
        runs.append((waves, cycles))
        slew_runs.append((waves, end_cycles(cycles)))
        spice.say(f"swept band {band}: {figures[f'cpu_s_sweep_band{band}']:.0f} CPU s")

    table = np.array([ends[band] for band in range(BANDS)])
    target = lock_band(table, LOCK_PERIODS[5], first_band(LOCK_PERIODS[5], spice.corner()))
    figures["lock_band_n5"] = target
    if target not in sweeps:
        periods, waves, cycles, figures[f"cpu_s_sweep_band{target}"] = sweep_band(target, step)
        sweeps[target] = periods
        table[target] = periods[0], periods[-1]
        runs.append((waves, cycles))
        spice.say(f"swept band {target}: {figures[f'cpu_s_sweep_band{target}']:.0f} CPU s")

    figures.update(scope_figures(table, sweeps))
    figures["duty_min_pct"], figures["duty_max_pct"] = duties(runs)
    figures["t0_ps"] = table[0, 0] * 1e12
    figures["coarse_step_ps"] = float(np.mean(np.diff(table[:, 0]))) * 1e12
    figures["sweep_bands"] = len(sweeps)

    # slew over spacing at codes 0 and 63 of every band, as the one-band bench takes it
    merged = {name: [] for name in ("slew_ratio_fine1", "slew_ratio_fine1_out", "slew_ratio_fine2")}
    for waves, cycles in slew_runs:
        for name, value in slew_ratios(waves, cycles).items():
            merged[name] += [value] * len(cycles)
    figures.update({name: float(np.mean(values)) for name, values in merged.items()})

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    folder = spice.run_folder("dco_scope")
    np.savetxt(folder / "band_ends.txt", table, header="period at code 0 and code 63, s, one row a band")
    for band, periods in sweeps.items():
        np.savetxt(folder / f"sweep_band{band}.txt", periods, header=f"period of band {band} by fine code, s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
