import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from cauvet import spice
from cauvet.measure import MeasureError, crossings, dco_figures, period_duty, step_places

BANDS = 16
CODES = 64
STEP = 10e-12
LINE_OHMS = 1000
BRIDGE_OHMS = 100
BIAS_SOURCE_OHMS = 100
CODE_WIRE = "2f"
SETTLE = 0.15e-9

# periods of the lock at N = 4, 5 and 6 from the 100 MHz reference
LOCK_PERIODS = {4: 2.5e-9, 5: 2e-9, 6: 10e-9 / 6}
TARGET_PERIOD = LOCK_PERIODS[5]
SWEPT_BANDS = (0, 1, 15)

# the loop deck's path from dith_clk's input buffer to a code line: adc_bridge 10 ps, d_cosim
# 150 ps, then dac_bridge edges of 30 ps into the line's kit buffer
UPDATE_DELAY = 160e-12
UPDATE_EDGE = 30e-12

COARSE_LINES = [f"c_{k}" for k in range(15)]
FINE_LINES = [f"f1a_{k}" for k in range(8)] + [f"f1b_{k}" for k in range(8)] + [f"f2_{k}" for k in range(8)]
STATIC_LINES = ["en"] + COARSE_LINES
STAGE_LINES = {"fine1": FINE_LINES[:16], "fine2": FINE_LINES[16:]}
STAGE_NODES = {"fine1": ["xdco.xfine1.ca_ramp", "xdco.xfine1.cb_ramp"], "fine2": ["xdco.xfine2.mix"]}
BASE_PROBES = ["dco_out", "clk_out", "dith_clk_b"] + FINE_LINES
INTERPOLATOR_PROBES = ["xdco.xfine1.ca_ramp", "xdco.xfine1.cb_ramp", "xdco.xfine1.mix_a",
                       "xdco.p1a", "xdco.p1b", "xdco.xfine2.mix"]

# delay of a gate over its typical value, for the first guess of a band
CORNER_DELAY = {"typ": 1.0, "slow": 1.5, "fast": 0.65}
T0_ESTIMATE = 1.1e-9
COARSE_STEP_ESTIMATE = 200e-12


def band_levels(band):
    return {f"c_{k}": int(k < band) for k in range(15)}


def code_levels(code):
    major, minor = divmod(code, 8)
    levels = {}
    for k in range(8):
        levels[f"f1a_{k}"] = int(k < major)
        levels[f"f1b_{k}"] = int(k < major + 1)
        levels[f"f2_{k}"] = int(k < minor)
    return levels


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


def dither_codes(periods, period):
    """Codes a loop locked at period visits: the nearest code and its upper neighbour, and the
    crossing of eight codes nearest it, which is the only change that moves fine1's lines."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape not in ((2,), (CODES,)) or not np.all(np.isfinite(periods)) or periods[-1] <= periods[0]:
        raise MeasureError(f"dither codes need codes 0 and 63 or a whole sweep, rising, not {periods.shape}")

    # a whole sweep gives the nearest code, codes 0 and 63 alone a straight line between them
    if periods.size == CODES:
        code = int(np.argmin(np.abs(periods - period)))
    else:
        code = round(float((CODES - 1) * (period - periods[0]) / (periods[1] - periods[0])))
    code = int(np.clip(code, 0, CODES - 2))
    group = int(np.clip(8 * round(code / 8), 8, CODES - 8))
    sequence = [code, code + 1, code, group - 1, group, group - 1]
    return [value for k, value in enumerate(sequence) if k == 0 or value != sequence[k - 1]]


def deck(title, sources, control, probes):
    supply = spice.vdd()
    lines = [f"* {title}"]
    lines += spice.header_lines()
    lines.append(f'.include "{spice.STDCELLS}"')
    lines += spice.netlist_lines()
    lines.append(f'.include "{spice.ROOT / "spice/dco.spice"}"')
    lines += ["", f"vdd vdd 0 {supply}", "vss vss 0 0"]

    # en and the band lines change only while the ring is stopped, so a source resistance near a
    # buf_2's own output stands in for their kit buffers
    lines += ["", "* enable and band lines, 20 um of wire each"]
    for line in STATIC_LINES:
        lines.append(f"v{line} {line}_source 0 {sources[line]}")
        lines.append(f"r{line} {line}_source {line} {LINE_OHMS}")
        lines.append(f"cwire_{line} {line} vss {CODE_WIRE}")

    lines += ["", "* fine lines: the loop's bridge edges into kit buffers, 20 um of wire each"]
    for line in FINE_LINES:
        lines.append(f"v{line} {line}_source 0 {sources[line]}")
        lines.append(f"r{line} {line}_source {line}_in {BRIDGE_OHMS}")
        lines.append(f"xdrive_{line} {line} {line}_in vdd vss sg13g2_buf_2")
        lines.append(f"cwire_{line} {line} vss {CODE_WIRE}")

    lines += ["", "* bias enable, held high"]
    lines.append(f"vbias_en bias_en_source 0 {supply}")
    lines.append(f"rbias_en bias_en_source bias_en_drive {BIAS_SOURCE_OHMS}")
    lines.append("xdrive_bias_en bias_en bias_en_drive vdd vss sg13g2_buf_2")
    lines.append("xbias vdd vss bias_en vbn vbp bias")

    lines += ["", "xdco vdd vss en " + " ".join(COARSE_LINES) + " " + " ".join(FINE_LINES) + " vbn vbp dco_out dco"]

    lines += ["", "* clock root and divider on dco_out"]
    lines.append("cwire_out dco_out vss 3f $ 30 um x 0.1 fF/um to outbuf")
    lines.append("cwire_divider dco_out vss 3f $ 30 um x 0.1 fF/um to the divider")
    lines.append("xoutbuf vdd vss dco_out clk_out outbuf")
    lines.append("cclock_root clk_out vss 200f")
    lines.append("xdivider vdd vss dco_out n_0 n_1 n_2 rst_n fb dith_clk divider")
    lines.append("cfb fb vss 5f $ pfd input and wire")
    lines.append("cdith dith_clk vss 2f $ wire to the logic's input buffer")
    lines.append("xdith_buffer dith_clk_b dith_clk vdd vss sg13g2_buf_2")
    lines.append("cdith_b dith_clk_b vss 2f $ bridge input and wire")
    # divide by 5 (n = 101)
    lines.append(f"vn_0 n_0_source 0 {supply}")
    lines.append("rn_0 n_0_source n_0 1k")
    lines.append("vn_1 n_1_source 0 0")
    lines.append("rn_1 n_1_source n_1 1k")
    lines.append(f"vn_2 n_2_source 0 {supply}")
    lines.append("rn_2 n_2_source n_2 1k")
    lines.append(f"vrst rst_source 0 pwl(0 0 0.2n 0 0.25n {supply})")
    lines.append("rrst rst_source rst_n 1k")

    vectors = " ".join(f"v({probe})" for probe in probes)
    lines += ["", ".save " + vectors]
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


def run_paused(text, folder, name):
    """Run a deck whose control block pauses the transient, which ngspice reports as an interruption."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.PDK_ROOT))
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    stops = sum(1 for line in text.splitlines() if line.startswith("stop when"))
    met = sum(1 for line in log.splitlines() if "condition met: stop" in line)
    if proc.returncode != 0 or bad or met != stops:
        problems = "; ".join(bad[:5])
        raise spice.SimulationError(f"{name}: ngspice failed in {folder} ({met} of {stops} pauses) {problems}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log, cpu


def run_deck(name, sources, control, probes):
    folder = spice.run_folder(f"dco/{name}")
    text = deck(f"cauvet dco bench, {name}", sources, control, probes)
    log, cpu = run_paused(text, folder, name)
    waves = read_raw(folder / "waves.raw", probes)

    # the raw file repeats the time point at each breakpoint
    keep = np.append(True, np.diff(waves["time"]) > 0)
    return {name: values[keep] for name, values in waves.items()}, log, cpu


def opposite(kind):
    return "fall" if kind == "rise" else "rise"


def code_cycles(time, value, level, windows):
    """First whole period of value inside each (after, before) window, as (first edge, second edge, kind)."""
    try:
        windows = np.asarray(windows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"windows are not numeric: {error}") from None
    if windows.ndim != 2 or windows.shape[1] != 2 or windows.shape[0] < 1:
        raise MeasureError(f"windows must be (after, before) pairs, got shape {windows.shape}")
    if not np.all(np.isfinite(windows)) or np.any(windows[:, 1] <= windows[:, 0]):
        raise MeasureError("every window must be finite and end after it begins")

    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    times = np.concatenate([rises, falls])
    kinds = np.array(["rise"] * rises.size + ["fall"] * falls.size)
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]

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


def node_edges(time, value, supply):
    """(start, middle, end) of every transition of a node, at 20, 50 and 80 % of the supply."""
    edges = []
    for kind in ("rise", "fall"):
        low = crossings(time, value, 0.2 * supply, kind)
        middle = crossings(time, value, 0.5 * supply, kind)
        high = crossings(time, value, 0.8 * supply, kind)
        first, last = (low, high) if kind == "rise" else (high, low)
        for t in middle:
            before, after = first[first <= t], last[last >= t]
            start = before[-1] if before.size else time[0]
            end = after[0] if after.size else time[-1]
            edges.append((float(start), float(t), float(end)))
    return sorted(edges, key=lambda edge: edge[1])


def change_margin(edges, begin, change, settled):
    """Time from a code change to the node's next edge (middle to middle), and the margin: the
    smaller of the gap from the lines' settling to the next edge's start and the gap from the
    previous edge's end to the lines' first move. A negative margin means a change met an edge."""
    if not begin <= change <= settled:
        raise MeasureError(f"change times out of order: {begin:g}, {change:g}, {settled:g} s")
    following = [edge for edge in edges if edge[1] > change]
    previous = [edge for edge in edges if edge[1] <= change]
    if not following or not previous:
        raise MeasureError(f"no node edge on both sides of the change at {change:.6g} s")
    start, middle, _ = following[0]
    end = previous[-1][2]
    return middle - change, min(start - settled, begin - end)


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
        """Ramp every fine line that moves from its level to the code's from the time in variable at."""
        supply = spice.vdd()
        moved = {}
        for line, level in code_levels(code).items():
            if self.levels[line] != level:
                old = self.levels[line] * supply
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

    def start(self, band):
        self.set_static(en=1)
        label = f"start {band}"
        self.mark(label)
        code = self.fine_code()
        self.segments.append(dict(band=band, start=label, codes=[(code, label, {})], stop=None))

        # dco_out rests high, so start-up gives a fall first and the first rise opens a clean period
        self.edges("dco_out", "fall", "rise", "fall", "rise")

    def fine_code(self):
        return 8 * sum(self.levels[f"f1a_{k}"] for k in range(8)) + sum(self.levels[f"f2_{k}"] for k in range(8))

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
        # a falling en can leave a runt at cell 0
        self.edges("dith_clk_b", "fall", "rise")
        self.edges("dco_out", "rise", "fall")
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
        stop = 1e-9 + 8e-9 * self.stops
        # the last wait lets clk_out follow the last edge, which the duty window needs
        self.wait(0.3e-9)
        lines = ["stop when time > 0.2n", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}"] + self.lines + ["delete all"]
        waves, log, cpu = run_deck(name, self.sources(), lines, probes)

        marks = {}
        for line in log.splitlines():
            if line.startswith("mark "):
                *label, value = line.split()[1:]
                marks[" ".join(label)] = float(value)
        labels = [label for segment in self.segments
                  for label in [segment["start"], segment["stop"]] + [item[1] for item in segment["codes"]]]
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
        for code, label, moved in segment["codes"]:
            if not moved:
                found.append(None)
                continue
            lines = {line: (waves[line], rising) for line, rising in moved.items()}
            found.append(line_change(waves["time"], lines, marks[label], supply))
        return found

    def cycles(self, waves, marks, segment, guard=20e-12):
        """One period of dco_out after each change of a segment, ended before the next change begins.

        The marks come from ngspice with six digits, so the start and stop marks are moved by guard
        to keep the edges they follow on the right side."""
        level = spice.vdd() / 2
        changes = self.changes(waves, marks, segment)
        windows = []
        for k, (code, label, _) in enumerate(segment["codes"]):
            if k == 0:
                # the start-up fall, then the first clean rise
                edges = crossings(waves["time"], waves["dco_out"], level, "both")
                edges = edges[edges > marks[label] - guard]
                if not edges.size:
                    raise MeasureError(f"the ring did not start at {marks[label]:.6g} s")
                after = edges[0]
            else:
                after = changes[k][2] if changes[k] else marks[label]
            if k + 1 < len(segment["codes"]):
                following = changes[k + 1]
                before = following[0] if following else marks[segment["codes"][k + 1][1]]
            else:
                before = marks[segment["stop"]] - guard
            windows.append((after, before))
        return code_cycles(waves["time"], waves["dco_out"], level, windows), changes


def check_stopped(time, value, level, stopped, changed, started, lead=0.15e-9, guard=20e-12):
    """The ring is stopped across a band change: one edge after en drops, before the change, and none
    from then until lead after en rises again, with dco_out resting high. The marks are rounded as in
    Control.cycles, so the edge that en follows is kept out by guard."""
    if not stopped < changed < started:
        raise MeasureError(f"marks out of order: {stopped:g}, {changed:g}, {started:g} s")
    edges = crossings(time, value, level, "both")
    after = edges[(edges > stopped + guard) & (edges <= started + lead)]
    if after.size != 1 or after[0] >= changed:
        raise MeasureError(f"ring still running at {changed:g} s ({after.size} edges after en dropped)")
    if np.interp(changed, time, value) < level:
        raise MeasureError(f"dco_out rests low at {changed:g} s")


def run_segments(name, plan, probes, step=STEP):
    """One deck that runs each (band, codes) of plan in turn, the band changed with en low.

    Returns the deck's waves and CPU time, and for each segment its cycles and code changes."""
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
        cycles, changes = control.cycles(waves, marks, segment)
        codes = [code for code, _, _ in segment["codes"]]
        results.append(dict(band=segment["band"], codes=codes, cycles=cycles, changes=changes,
                            periods=[second - first for first, second, _ in cycles]))
    return waves, cpu, results


def band_ends():
    """Every band at codes 0 and 63."""
    plan = [(band, [0, CODES - 1]) for band in range(BANDS)]
    waves, cpu, results = run_segments("band_ends", plan, BASE_PROBES + INTERPOLATOR_PROBES)
    table = np.array([result["periods"] for result in results])
    cycles = [cycle for result in results for cycle in result["cycles"]]
    return table, waves, cycles, cpu


def code_periods(band, codes, step=STEP):
    """Period of the DCO at one band for each fine code in codes, one change a dith_clk period."""
    codes = [int(code) for code in codes]
    name = f"periods_band{band}_{codes[0]}_{codes[-1]}_{len(codes)}"
    _, _, results = run_segments(name, [(band, codes)], BASE_PROBES, step)
    return dict(zip(codes, results[0]["periods"]))


def margins(waves, result, dither_start):
    """Smallest time from a change to the next edge and smallest margin, by stage, over the changes
    of a segment from index dither_start on."""
    supply = spice.vdd()
    figures = {}
    for stage, lines in STAGE_LINES.items():
        edges = [node_edges(waves["time"], waves[node], supply) for node in STAGE_NODES[stage]]
        gaps, margins_found = [], []
        previous = code_levels(result["codes"][dither_start - 1]) if dither_start else None
        for k in range(dither_start, len(result["codes"])):
            levels = code_levels(result["codes"][k])
            moved = {line: (waves[line], bool(levels[line])) for line in lines
                     if previous is not None and levels[line] != previous[line]}
            previous = levels
            if not moved or k == 0:
                continue
            begin, change, settled = line_change(waves["time"], moved, result["changes"][k][0] - 1e-12, supply)
            for node in edges:
                gap, margin = change_margin(node, begin, change, settled)
                gaps.append(gap)
                margins_found.append(margin)
        if not gaps:
            raise MeasureError(f"no change of the dither codes moved {stage}'s lines in band {result['band']}")
        figures[stage] = (min(gaps), min(margins_found))
    return figures


def duties(runs):
    """Duty cycle at clk_out over the clean cycles that lie in 400 to 600 MHz."""
    supply = spice.vdd()
    values = []
    for waves, cycles in runs:
        for first, second, kind in cycles:
            period = second - first
            if 1 / 600e6 <= period <= 1 / 400e6:
                # a fall-to-fall cycle is measured on the inverted output and gives the low share
                signal = waves["clk_out"] if kind == "rise" else supply - waves["clk_out"]

                # outbuf's edges lag dco_out's, so the window runs on to just short of the next cycle
                share = period_duty(waves["time"], signal, supply / 2, first - 0.02 * period, second + 0.98 * period)[1]
                values.append(share if kind == "rise" else 1 - share)
    if not values:
        raise MeasureError("no measured code lies in 400 to 600 MHz")
    return 100 * min(values), 100 * max(values)


def transition(time, value, start, stop, supply):
    """Mean 20-80 % transition time of the edges of value that begin in the window."""
    times = []
    for edge in ("rise", "fall"):
        low = crossings(time, value, 0.2 * supply, edge)
        high = crossings(time, value, 0.8 * supply, edge)
        first, second = (low, high) if edge == "rise" else (high, low)
        for t in first[(first > start) & (first < stop)]:
            later = second[second > t]
            if later.size:
                times.append(later[0] - t)
    if not times:
        raise MeasureError("no interpolator transition in the window")
    return float(np.mean(times))


def spacing(time, early, late, start, stop, supply):
    """Mean delay from each mid-level crossing of early in the window to the next like crossing of late."""
    delays = []
    for edge in ("rise", "fall"):
        first = crossings(time, early, supply / 2, edge)
        second = crossings(time, late, supply / 2, edge)
        for t in first[(first > start) & (first < stop)]:
            later = second[second > t]
            if later.size:
                delays.append(later[0] - t)
    if not delays:
        raise MeasureError("no interpolator input edges in the window")
    return float(np.mean(delays))


def slew_ratios(waves, cycles):
    """Slew over input spacing of fine1's ramps, fine1's output and fine2's mixing node, mean over the cycles."""
    supply = spice.vdd()
    time = waves["time"]
    ratios = {"slew_ratio_fine1": [], "slew_ratio_fine1_out": [], "slew_ratio_fine2": []}
    for first, second, _ in cycles:
        gap1 = spacing(time, waves["xdco.xfine1.ca_ramp"], waves["xdco.xfine1.cb_ramp"], first, second, supply)
        gap2 = spacing(time, waves["xdco.p1a"], waves["xdco.p1b"], first, second, supply)
        ramps = 0.5 * (transition(time, waves["xdco.xfine1.ca_ramp"], first, second, supply)
                       + transition(time, waves["xdco.xfine1.cb_ramp"], first, second, supply))
        ratios["slew_ratio_fine1"].append(ramps / gap1)
        ratios["slew_ratio_fine1_out"].append(transition(time, waves["xdco.xfine1.mix_a"], first, second, supply) / gap1)
        ratios["slew_ratio_fine2"].append(transition(time, waves["xdco.xfine2.mix"], first, second, supply) / gap2)
    return {name: float(np.mean(values)) for name, values in ratios.items()}


def line_delays(waves, result):
    """Time from the rising edge of dco_out before each change to the change's last line, as (least, most)."""
    rises = crossings(waves["time"], waves["dco_out"], spice.vdd() / 2, "rise")
    delays = []
    for change in result["changes"]:
        if change:
            earlier = rises[rises < change[0]]
            if earlier.size:
                delays.append(change[1] - earlier[-1])
    if not delays:
        raise MeasureError(f"no code change in band {result['band']} follows a rising edge of dco_out")
    return min(delays), max(delays)


def replot(folder, path):
    """Tuning curves from the tables that a finished run left in folder."""
    from cauvet import plots
    table = np.loadtxt(folder / "band_ends.txt", ndmin=2)
    sweeps = {int(p.stem.removeprefix("sweep_band")): np.loadtxt(p) for p in folder.glob("sweep_band*.txt")}
    if table.shape != (BANDS, 2) or not sweeps:
        raise MeasureError(f"{folder} holds no complete run")
    plots.tuning_curves(path, sweeps, table, title="DCO tuning, schematic")


def sweep_band(band):
    """All 64 codes of one band; returns the periods, the deck's waves and cycles, and its CPU time."""
    waves, cpu, results = run_segments(f"sweep_band{band}", [(band, list(range(CODES)))], BASE_PROBES)
    return np.array(results[0]["periods"]), waves, results[0]["cycles"], cpu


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
    parser = argparse.ArgumentParser(description="dco tuning at one corner")
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--replot", metavar="FOLDER", help="only plot the tables of a finished run in FOLDER")
    args = parser.parse_args(argv)
    if args.replot:
        replot(Path(args.replot), args.plot)
        return

    # make dco-sweep reads each sample's header from signoff this way, and simulates nothing here
    if "CAUVET_DCO_RECORD" in os.environ:
        record_sample(Path(os.environ["CAUVET_DCO_RECORD"]))
        return

    figures = {}
    table, end_waves, end_cycles, figures["cpu_s_band_ends"] = band_ends()
    corner = spice.corner()
    locks = {n: lock_band(table, period, first_band(period, corner)) for n, period in LOCK_PERIODS.items()}
    swept = sorted(set(SWEPT_BANDS) | {locks[5]})

    # each lock band near its lock code, with the interpolators' nodes saved; run before the long
    # sweeps, so that a failure shows early
    plan = [(locks[n], dither_codes(table[locks[n]], period)) for n, period in LOCK_PERIODS.items()]
    lock_waves, figures["cpu_s_lock_bands"], lock_results = run_segments(
        "lock_bands", plan, BASE_PROBES + INTERPOLATOR_PROBES)
    for n, result in zip(LOCK_PERIODS, lock_results):
        figures[f"lock_band_n{n}"] = result["band"]
        figures[f"lock_code_n{n}"] = result["codes"][0]
        least, most = line_delays(lock_waves, result)
        figures[f"line_delay_min_ps_n{n}"] = least * 1e12
        figures[f"line_delay_max_ps_n{n}"] = most * 1e12
        for stage, (gap, margin) in margins(lock_waves, result, 1).items():
            figures[f"{stage}_change_to_edge_ps_n{n}"] = gap * 1e12
            figures[f"{stage}_change_margin_ps_n{n}"] = margin * 1e12
    runs = [(end_waves, end_cycles), (lock_waves, [cycle for result in lock_results for cycle in result["cycles"]])]

    sweeps = {}
    for band in swept:
        periods, waves, cycles, figures[f"cpu_s_sweep_band{band}"] = sweep_band(band)
        sweeps[band] = periods
        runs.append((waves, cycles))
        print(f"swept band {band}", file=sys.stderr, flush=True)

    figures.update(dco_figures(table, sweeps))
    figures["duty_min_pct"], figures["duty_max_pct"] = duties(runs)
    figures["t0_ps"] = table[0, 0] * 1e12
    figures["coarse_step_ps"] = float(np.mean(np.diff(table[:, 0]))) * 1e12
    figures.update(slew_ratios(end_waves, end_cycles))

    places = step_places(sweeps)
    figures["sweep_bands"] = len(swept)
    for k, band in enumerate(swept):
        figures[f"swept_band_{k}"] = band
    figures["fine_step_ratio_band"] = places["band"]
    figures["fine_step_ratio_code"] = places["code"]
    for k, (band, code) in enumerate(places["reversals"]):
        figures[f"fine_reversal_{k}_band"] = band
        figures[f"fine_reversal_{k}_code"] = code


    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    folder = spice.run_folder("dco")
    np.savetxt(folder / "band_ends.txt", table, header="period at code 0 and code 63, s, one row a band")
    for band, periods in sweeps.items():
        np.savetxt(folder / f"sweep_band{band}.txt", periods, header=f"period of band {band} by fine code, s")
    if args.plot:
        from cauvet import plots
        plots.tuning_curves(args.plot, sweeps, table, title=f"DCO tuning, {spice.corner()}, schematic")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
