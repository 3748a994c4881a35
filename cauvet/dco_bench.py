import os
import resource
import subprocess
import sys

import numpy as np

from cauvet import spice
from cauvet.measure import MeasureError, crossings, dco_figures, period_duty

BANDS = 16
CODES = 64
SOURCE_OHMS = 100
CODE_WIRE = "2f"
TARGET_PERIOD = 2e-9

COARSE_LINES = [f"c_{k}" for k in range(15)]
FINE_LINES = [f"f1a_{k}" for k in range(8)] + [f"f1b_{k}" for k in range(8)] + [f"f2_{k}" for k in range(8)]
LINES = ["en"] + COARSE_LINES + FINE_LINES
PROBES = ["dco_out", "clk_out"]
INTERPOLATOR_PROBES = ["xdco.ca", "xdco.xfine1.cb", "xdco.xfine1.mix_a", "xdco.xfine1.mix_b",
                       "xdco.p1a", "xdco.p1b", "xdco.xfine2.mix"]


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


def deck(title, sources, control, probes):
    supply = spice.vdd()
    lines = [f"* {title}"]
    lines += spice.header_lines()
    lines.append(f'.include "{spice.STDCELLS}"')
    lines += spice.netlist_lines()
    lines.append(f'.include "{spice.ROOT / "spice/dco.spice"}"')
    lines += ["", f"vdd vdd 0 {supply}", "vss vss 0 0"]

    lines += ["", "* code lines from the logic, each through a kit buffer and 20 um of wire"]
    for line in LINES:
        lines.append(f"v{line} {line}_source 0 {sources[line]}")
        lines.append(f"r{line} {line}_source {line}_drive {SOURCE_OHMS}")
        lines.append(f"xdrive_{line} {line} {line}_drive vdd vss sg13g2_buf_2")
        lines.append(f"cwire_{line} {line} vss {CODE_WIRE}")

    lines += ["", "* bias enable, held high"]
    lines.append(f"vbias_en bias_en_source 0 {supply}")
    lines.append(f"rbias_en bias_en_source bias_en_drive {SOURCE_OHMS}")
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
    lines.append("cdith dith_clk vss 5f $ logic input and wire")
    # divide by 5 (n = 101)
    lines.append(f"vn_0 n_0_source 0 {supply}")
    lines.append("rn_0 n_0_source n_0 1k")
    lines.append("vn_1 n_1_source 0 0")
    lines.append("rn_1 n_1_source n_1 1k")
    lines.append(f"vn_2 n_2_source 0 {supply}")
    lines.append("rn_2 n_2_source n_2 1k")
    lines.append(f"vrst rst_source 0 pwl(0 0 0.2n 0 0.25n {supply})")
    lines.append("rrst rst_source rst_n 1k")

    lines += ["", ".save " + " ".join(f"v({probe})" for probe in probes)]
    lines += [".control", "set num_threads=1"] + control
    lines += ["wrdata waves.txt " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_paused(text, folder, name):
    """spice.run for a deck whose control block pauses the transient, which ngspice reports as an interruption."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.PDK_ROOT))
    path = folder / f"{name}.sp"
    path.write_text(text)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    stops = sum(1 for line in text.splitlines() if line.startswith("stop when"))
    met = sum(1 for line in log.splitlines() if "condition met: stop" in line)
    if proc.returncode != 0 or bad or met != stops:
        problems = "; ".join(bad[:5])
        raise spice.SimulationError(f"{name}: ngspice failed in {folder} ({met} of {stops} pauses) {problems}")
    return log


def run_deck(name, sources, control, probes):
    folder = spice.run_folder(f"dco/{name}")
    text = deck(f"cauvet dco bench, {name}", sources, control, probes)
    if any(line.startswith("stop when") for line in control):
        log = run_paused(text, folder, name)
    else:
        log = spice.run(text, folder, name)
    waves = spice.read_wrdata(folder / "waves.txt", probes)

    # wrdata repeats the time point at each breakpoint
    keep = np.append(True, np.diff(waves["time"]) > 0)
    return {name: values[keep] for name, values in waves.items()}, log


def rises(waves, probe, start, stop):
    edges = crossings(waves["time"], waves[probe], spice.vdd() / 2, "rise")
    return edges[(edges > start) & (edges < stop)]


def clean_period(waves, start, stop, skip, label):
    """Period between rising edges skip and skip+1 of dco_out after start, both before stop."""
    edges = rises(waves, "dco_out", start, stop)
    if edges.size < skip + 2:
        raise MeasureError(f"{label}: {edges.size} rising edges between {start:g} and {stop:g} s")
    return edges[skip], edges[skip + 1]


class Control:
    """ngspice commands that pause the transient on dco_out's own edges and switch the code lines there."""

    def __init__(self, band, code):
        self.initial = dict(en=0, **band_levels(band), **code_levels(code))
        self.levels = dict(self.initial)
        self.lines = []

    def sources(self):
        return {line: f"dc {level * spice.vdd():g}" for line, level in self.initial.items()}

    def set(self, **levels):
        for line, level in levels.items():
            if self.levels[line] != level:
                self.lines.append(f"alter v{line} dc={level * spice.vdd():g}")
                self.levels[line] = level

    def mark(self, label):
        self.lines += ["let now = time[length(time) - 1]", f"echo mark {label} $&now"]

    def edges(self, *kinds):
        half = spice.vdd() / 2
        for kind in kinds:
            self.lines += ["delete all", f"stop when v(dco_out) {'>' if kind == 'rise' else '<'} {half:g}", "resume"]

    def wait(self, seconds):
        self.lines += ["delete all", f"let later = now + {seconds:.6g}", "stop when time > $&later", "resume"]

    def restart(self, band):
        """Drop en, let the ring stop, change the band, raise en."""
        self.set(en=0)
        self.mark(f"stop {self.band}")

        # the last edge reaches osc_in about half a period after en drops; now - change is 1.5 periods
        self.lines += ["delete all", "let later = now + 0.75 * (now - change) + 0.1n",
                       "stop when time > $&later", "resume"]
        self.set(**band_levels(band), **code_levels(0))
        self.mark(f"changed {band}")
        self.wait(0.2e-9)
        self.start(band)

    def start(self, band):
        self.band = band
        self.set(en=1)
        self.mark(f"start {band}")

    def run(self, name, stop, probes):
        self.lines[:0] = ["stop when time > 0.3n", f"tran 10p {stop:.6g} 0 10p"]
        self.set(en=0)
        self.mark(f"stop {self.band}")
        self.wait(0.3e-9)
        self.lines.append("delete all")
        waves, log = run_deck(name, self.sources(), self.lines, probes)

        marks = {}
        for line in log.splitlines():
            if line.startswith("mark "):
                *label, value = line.split()[1:]
                marks[" ".join(label)] = float(value)

        edges = crossings(waves["time"], waves["dco_out"], spice.vdd() / 2, "both")
        for label, time in marks.items():
            if label.startswith("changed") and np.any((edges > time - 0.05e-9) & (edges < time + 0.2e-9)):
                raise MeasureError(f"ring still running at {label}")
        return waves, marks


def window(marks, start, stop):
    if start not in marks or stop not in marks:
        raise MeasureError(f"the run did not reach {start if start not in marks else stop}")
    return marks[start], marks[stop] + 20e-12


def band_ends():
    """Run (a): every band at codes 0 and 63, the band changed only with en low."""
    control = Control(0, 0)
    for band in range(BANDS):
        if band:
            control.restart(band)
        else:
            control.start(band)

        # dco_out rests high, so start-up gives a fall first; the first rise opens a clean period
        control.edges("fall", "rise", "fall", "rise", "fall")
        control.set(**code_levels(CODES - 1))
        control.mark(f"code {band} {CODES - 1}")
        control.lines.append("let change = now")
        control.edges("rise", "fall", "rise")
    waves, marks = control.run("band_ends", 1e-6, PROBES + INTERPOLATOR_PROBES)

    table = np.zeros((BANDS, 2))
    cycles = []
    for band in range(BANDS):
        start, change = window(marks, f"start {band}", f"code {band} {CODES - 1}")
        r1, r2 = clean_period(waves, start, change, 0, f"band {band} code 0")
        change, stop = window(marks, f"code {band} {CODES - 1}", f"stop {band}")
        r3, r4 = clean_period(waves, change, stop, 0, f"band {band} code {CODES - 1}")
        table[band] = r2 - r1, r4 - r3
        cycles += [(r1, r2), (r3, r4)]
    return table, waves, cycles


def sweeps(bands, table):
    """Run (b): two periods a code, each change made just after a falling edge of dco_out."""
    control = Control(bands[0], 0)
    for index, band in enumerate(bands):
        if index:
            control.restart(band)
        else:
            control.start(band)

        # code 0 runs two whole periods after start-up, every later code one mixed and one clean
        control.edges("fall", "rise", "fall", "rise", "fall", "rise", "fall")
        for code in range(1, CODES):
            control.set(**code_levels(code))
            control.mark(f"code {band} {code}")
            control.lines.append("let change = now")
            control.edges("rise", "fall", "rise")
            if code < CODES - 1:
                control.edges("fall")
    waves, marks = control.run("sweeps", 2e-6, PROBES)

    result = {band: np.zeros(CODES) for band in bands}
    cycles = []
    for band in bands:
        labels = [f"start {band}"] + [f"code {band} {code}" for code in range(1, CODES)] + [f"stop {band}"]
        for code in range(CODES):
            start, stop = window(marks, labels[code], labels[code + 1])
            r1, r2 = clean_period(waves, start, stop, 0 if code else 1, f"band {band} code {code}")
            result[band][code] = r2 - r1
            cycles.append((r1, r2))
    return result, waves, cycles


def duties(runs):
    """Duty cycle at clk_out over the clean cycles that lie in 400 to 600 MHz."""
    level = spice.vdd() / 2
    values = []
    for waves, cycles in runs:
        for r1, r2 in cycles:
            period = r2 - r1
            if 1 / 600e6 <= period <= 1 / 400e6:
                # outbuf's edges lag dco_out's, so the window runs on to just short of the next cycle
                duty = period_duty(waves["time"], waves["clk_out"], level, r1 - 0.02 * period, r2 + 0.98 * period)[1]
                values.append(duty)
    if not values:
        raise MeasureError("no measured code lies in 400 to 600 MHz")
    return 100 * min(values), 100 * max(values)


def transition(time, value, start, stop, supply):
    """Mean 20-80 % transition time of the edges of value in the window."""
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
    """Mean delay from each mid-level crossing of early to the next like crossing of late."""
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
    """Interpolator output slew over the delay between its two inputs, mean over run (a)'s clean cycles."""
    supply = spice.vdd()
    time = waves["time"]
    fine1, fine2 = [], []
    for r1, r2 in cycles:
        gap1 = spacing(time, waves["xdco.ca"], waves["xdco.xfine1.cb"], r1, r2, supply)
        gap2 = spacing(time, waves["xdco.p1a"], waves["xdco.p1b"], r1, r2, supply)
        slew1 = 0.5 * (transition(time, waves["xdco.xfine1.mix_a"], r1, r2, supply)
                       + transition(time, waves["xdco.xfine1.mix_b"], r1, r2, supply))
        slew2 = transition(time, waves["xdco.xfine2.mix"], r1, r2, supply)
        fine1.append(slew1 / gap1)
        fine2.append(slew2 / gap2)
    return float(np.mean(fine1)), float(np.mean(fine2))


def main():
    table, end_waves, end_cycles = band_ends()

    # The fine stages see the same drive from cell 0's mux in every band, so the steps of the
    # unswept bands are taken from the swept ones. Band 0 has the shortest period and gives the
    # interpolators the least time to settle.
    middle = table.mean(axis=1)
    target = int(np.argmin(np.abs(middle - TARGET_PERIOD)))
    bands = [0] if target == 0 else [0, target]
    swept, sweep_waves, sweep_cycles = sweeps(bands, table)

    figures = dco_figures(table, swept)
    figures["duty_min_pct"], figures["duty_max_pct"] = duties([(end_waves, end_cycles), (sweep_waves, sweep_cycles)])
    figures["t0_ps"] = table[0, 0] * 1e12
    figures["coarse_step_ps"] = float(np.mean(np.diff(table[:, 0]))) * 1e12
    figures["fine_step_ps"] = float(np.mean([(p[-1] - p[0]) / (CODES - 1) for p in swept.values()])) * 1e12
    figures["sweep_band"] = target
    figures["slew_ratio_fine1"], figures["slew_ratio_fine2"] = slew_ratios(end_waves, end_cycles)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice cpu {cpu:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
