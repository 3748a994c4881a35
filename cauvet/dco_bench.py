import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cauvet import spice
from cauvet.measure import MeasureError, crossings, dco_figures, period_duty, stage_margin

BANDS = 16
CODES = 64
STEP = 10e-12

# Run (a) judges only band ends, whose rows hold wide margins, so it takes a longer step than the
# fine sweep: at most 15 ps and 55 steps in band 0's estimated period (13 ps at fast)
BAND_ENDS_STEP = 15e-12
BAND_ENDS_STEPS_A_PERIOD = 55
LINE_OHMS = 1000
BIAS_SOURCE_OHMS = 100
CODE_WIRE = "4f"
TARGET_PERIOD = 2e-9
SETTLE = 0.15e-9

# vbn and vbp move to the running ring's level after the ring starts from rest, with a time
# constant of about 3.7 ns at typ and 6 ns at slow, so the first code is held five time constants
# from en's rise (scaled by the corner's delay); after a band change en is low for under a
# nanosecond and the first period lies within 0.4 ps of the settled one, far inside the margins
# of the band-end rows, so a restart holds none
SETTLE_HOLD = 20e-9

# lock periods at N = 4, 5 and 6 from the 100 MHz reference
LOCK_PERIODS = {4: 2.5e-9, 5: 2e-9, 6: 10e-9 / 6}

COARSE_LINES = [f"c_{k}" for k in range(15)]
FINE_LINES = [f"f1a_{k}" for k in range(8)] + [f"f1b_{k}" for k in range(8)] + [f"f2_{k}" for k in range(8)]
LINES = ["en"] + COARSE_LINES + FINE_LINES
PROBES = ["dco_out", "clk_out"]
INTERPOLATOR_PROBES = ["xdco.ca", "xdco.xfine1.cb", "p1a", "p1b", "xdco.xfine2.mix"]

# fine lines through the retiming: seven a stage, since f1a_7 and f2_7 are always low, f1b_0
# is always high and f1b_k equals f1a_(k-1)
RETIMED_INPUTS = [f"f1a_{k}" for k in range(7)] + [f"f2_{k}" for k in range(7)]
RETIMED_DCO_LINES = ([f"f1a_q_{k}" for k in range(7)] + ["vss", "vdd"] + [f"f1a_q_{k}" for k in range(7)]
                     + [f"f2_q_{k}" for k in range(7)] + ["vss"])
# the retimed lines of each fine stage with their complements inside the stage, and the nodes of
# the stage's tri-state buffers
STAGE_LINES = {
    "fine1": [f"f1a_q_{k}" for k in range(7)] + [f"xdco.xfine1.f1a_{k}_n" for k in range(7)]
    + [f"xdco.xfine1.f1b_{k}_n" for k in range(1, 8)],
    "fine2": [f"f2_q_{k}" for k in range(7)] + [f"xdco.xfine2.f2_{k}_n" for k in range(7)],
}
STAGE_NODES = {
    "fine1": ["xdco.ca", "xdco.xfine1.cb", "p1a", "p1b"],
    "fine2": ["p1a", "p1b", "xdco.xfine2.mix"],
}
CAPTURE = "xretime.capture"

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


def deck_head(title):
    """Title, corner header, kit cells, the leaf netlists and the dco with its retiming."""
    lines = [f"* {title}"]
    lines += spice.header_lines()
    lines.append(f'.include "{spice.STDCELLS}"')
    lines += spice.netlist_lines()
    lines.append(f'.include "{spice.ROOT / "spice/dco.spice"}"')
    lines.append(f'.include "{spice.ROOT / "spice/retime_bit.spice"}"')
    lines.append(f'.include "{spice.ROOT / "spice/code_retime.spice"}"')
    return lines


def bias_lines():
    supply = spice.vdd()
    return ["", "* bias enable, held high",
            f"vbias_en bias_en_source 0 {supply}",
            f"rbias_en bias_en_source bias_en_drive {BIAS_SOURCE_OHMS}",
            "xdrive_bias_en bias_en bias_en_drive vdd vss sg13g2_buf_2",
            "xbias vdd vss bias_en vbn vbp bias"]


def divide_by_five_lines():
    supply = spice.vdd()
    # divide by 5 (n = 101)
    return [f"vn_0 n_0_source 0 {supply}", "rn_0 n_0_source n_0 1k",
            "vn_1 n_1_source 0 0", "rn_1 n_1_source n_1 1k",
            f"vn_2 n_2_source 0 {supply}", "rn_2 n_2_source n_2 1k",
            f"vrst rst_source 0 pwl(0 0 0.2n 0 0.25n {supply})", "rrst rst_source rst_n 1k"]


def retime_nodeset(levels, supply):
    """First guess for the retiming's latch nodes from its input levels (0 or 1 by line), so that
    the stopped ring's operating point need not find their states by leakage alone."""
    guesses = []
    for line in RETIMED_INPUTS:
        high = levels[line] * supply
        low = supply - high
        bit = f"xretime.xbit_{line}"
        group, _, k = line.rpartition("_")
        guesses += [f"v({group}_q_{k})={high:g}", f"v({bit}.held)={high:g}", f"v({bit}.held_n)={low:g}",
                    f"v({bit}.middle)={high:g}", f"v({bit}.middle_n)={low:g}", f"v({bit}.gate)={low:g}"]
    return ".nodeset " + " ".join(guesses)


def source_lines(names, sources):
    """Each line from its source through a buf_2's output resistance, with 20 um of wire."""
    lines = []
    for line in names:
        lines += [f"v{line} {line}_source 0 {sources[line]}", f"r{line} {line}_source {line} {LINE_OHMS}",
                  f"cwire_{line} {line} vss {CODE_WIRE}"]
    return lines


def sweep_step(corner=None):
    """Maximum step of run (b) at the corner: 10 ps, scaled down with the gate delay where it is
    shorter than typ's (6.5 ps at fast, and at a crossing)."""
    delay = CORNER_DELAY.get(corner or spice.corner(), min(CORNER_DELAY.values()))
    return min(STEP, STEP * delay)


def band_ends_step(corner=None):
    """Maximum step of run (a) at the corner; the fastest corner's at a crossing."""
    delay = CORNER_DELAY.get(corner or spice.corner(), min(CORNER_DELAY.values()))
    return min(BAND_ENDS_STEP, delay * T0_ESTIMATE / BAND_ENDS_STEPS_A_PERIOD)


def start_hold(corner=None):
    """Hold of the first code after a start from rest at the corner; the slowest corner's at a crossing."""
    return SETTLE_HOLD * CORNER_DELAY.get(corner or spice.corner(), max(CORNER_DELAY.values()))


def clock_root_lines():
    """dco_out, fb and dith_clk loaded as in cauvet_analog: their wires and the inputs at their ends."""
    return ["", "* clock root and divider on dco_out, fb into the pfd, dith_clk into the logic's input buffer",
            "cw_dco_out dco_out vss 8f $ 40 um x 0.2 fF/um to the divider and outbuf",
            "xoutbuf vdd vss dco_out clk_out outbuf",
            "cclock_root clk_out vss 200f",
            "xdivider vdd vss dco_out n_0 n_1 n_2 rst_n fb dith_clk divider",
            "cw_fb fb vss 6f $ 30 um x 0.2 fF/um to the pfd",
            "cin_fb fb vss 1.5f $ the pfd's input, two 0.6 um gates",
            "cw_dith dith_clk vss 10f $ 50 um x 0.2 fF/um to the logic's port",
            "cin_dith dith_clk vss 2f $ the logic's input buffer"]


def deck(title, sources, control, probes, retime=False):
    supply = spice.vdd()
    lines = deck_head(title)
    lines += ["", f"vdd vdd 0 {supply}", "vss vss 0 0"]

    # The lines only change while the ring is stopped or just after an edge of dco_out, so a source
    # resistance near a buf_2's own output stands in for the 40 kit buffers (160 devices). The loop
    # bench keeps the buffers, because there the code edges matter.
    lines += ["", "* enable and code lines, 20 um of wire each at 0.2 fF/um"]
    lines += source_lines(LINES, sources)

    lines += bias_lines()

    # The retiming loads p1a and p1b, so it is always in the deck. Without retime the lines drive
    # the dco directly and its outputs go nowhere.
    fine = RETIMED_DCO_LINES if retime else FINE_LINES
    lines += ["", "xdco vdd vss en " + " ".join(COARSE_LINES) + " " + " ".join(fine) + " vbn vbp dco_out p1a p1b dco"]
    outputs = [f"f1a_q_{k}" for k in range(7)] + [f"f2_q_{k}" for k in range(7)]
    lines.append("xretime vdd vss p1a p1b " + " ".join(RETIMED_INPUTS + outputs) + " code_retime")
    # KLU's transient operating point failed at fast with mismatch on the margins deck of band 9
    # without this first guess, and the sparse solver failed too
    lines.append(retime_nodeset({line: int(float(sources[line].split()[-1]) > supply / 2) for line in RETIMED_INPUTS},
                                supply))

    lines += clock_root_lines()
    lines += divide_by_five_lines()

    lines += ["", ".save " + " ".join(f"v({probe})" for probe in probes)]
    # KLU: the same edges as the sparse solver in about five sixths of the CPU time (doc/cpu_time.rst)
    lines += [".control", "set num_threads=1", "option klu"] + control
    lines += ["wrdata waves.txt " + " ".join(f"v({probe})" for probe in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_paused(text, folder, name):
    """spice.run for a deck whose control block pauses the transient, which ngspice reports as an interruption."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.PDK_ROOT))
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, returncode = spice.ngspice(path.name, folder, env, name)
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    stops = sum(1 for line in text.splitlines() if line.startswith("stop when"))
    met = sum(1 for line in log.splitlines() if "condition met: stop" in line)
    if returncode != 0 or bad or met != stops:
        problems = "; ".join(bad[:5])
        raise spice.SimulationError(f"{name}: ngspice failed in {folder} ({met} of {stops} pauses) {problems}")
    return log


# The stopped ring with the retiming's latches reaches its operating point only through the
# transient operating point's source stepping, which fails on one solver setting or another with
# small changes of the deck or the mismatch sample (doc/failures/retime-operating-point), so a deck
# that finds none is run again with the next setting: 1 TOhm from every node to ground (about a
# picoampere), then the sparse solver, then both.
SOLVER_SETTINGS = [("KLU", []), ("KLU with rshunt", ["option rshunt=1e12"]),
                   ("sparse", None), ("sparse with rshunt", ["option rshunt=1e12"])]

# decks whose operating point needed a later setting, with that setting
RETRIED_DECKS = {}


def solver_text(text, setting):
    """The deck text with one of SOLVER_SETTINGS in its control block."""
    label, options = setting
    if "option klu\n" not in text:
        raise ValueError("the deck has no 'option klu' line")
    lines = (["option klu"] if label.startswith("KLU") else []) + (options or [])
    return text.replace("option klu\n", "".join(line + "\n" for line in lines), 1)


def run_settings(text, folder, name, settings=SOLVER_SETTINGS, run=spice.run):
    """Run a deck with each solver setting in turn until one finds the operating point, as (log, setting)."""
    for k, setting in enumerate(settings):
        try:
            return run(solver_text(text, setting), folder, name), setting
        except spice.SimulationError:
            log_path = folder / f"{name}.log"
            last = k == len(settings) - 1
            if last or not log_path.exists() or not spice.operating_point_failed(log_path.read_text()):
                raise
            log_path.rename(folder / f"{name}_{k}.log")
            print(f"# {name}: no operating point with {setting[0]}, run again", file=sys.stderr)


def run_deck(name, sources, control, probes, retime=False):
    folder = spice.run_folder(f"dco/{name}")
    text = deck(f"cauvet dco bench, {name}", sources, control, probes, retime)
    run = run_paused if any(line.startswith("stop when") for line in control) else spice.run
    log, setting = run_settings(text, folder, name, run=run)
    if setting is not SOLVER_SETTINGS[0]:
        RETRIED_DECKS[name] = setting[0]
    return spice.read_wrdata(folder / "waves.txt", probes), log


def opposite(kind):
    return "fall" if kind == "rise" else "rise"


def sorted_edges(time, value, level):
    """Mid-level crossings of value in time order, with "rise" or "fall" for each."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    times = np.concatenate([rises, falls])
    kinds = np.array(["rise"] * rises.size + ["fall"] * falls.size)
    order = np.argsort(times, kind="stable")
    return times[order], kinds[order]


def increasing_times(values, name, too_few):
    """values as a float array of at least two finite, strictly increasing times."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} are not numeric: {error}") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(too_few)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must be finite and strictly increasing")
    return values


def code_cycles(time, value, level, bounds, guard=20e-12):
    """Last whole period of value before each bound after the first, as (first edge, second edge, kind).

    The marks come from ngspice with six digits, so every window is shifted late by guard to keep
    the edge just before a mark inside the window that the mark closes."""
    bounds = increasing_times(bounds, "bounds", "at least two bounds are needed for one code")

    times, kinds = sorted_edges(time, value, level)

    cycles = []
    for start, stop in zip(bounds[:-1] + guard, bounds[1:] + guard):
        inside = (times > start) & (times <= stop)
        edge_times, edge_kinds = times[inside][-3:], kinds[inside][-3:]
        if edge_times.size < 3:
            raise MeasureError(f"{edge_times.size} edges between {start:g} and {stop:g} s, 3 needed")
        if edge_kinds[0] != edge_kinds[2] or edge_kinds[1] == edge_kinds[0]:
            raise MeasureError(f"edges between {start:g} and {stop:g} s do not alternate")
        cycles.append((float(edge_times[0]), float(edge_times[2]), str(edge_kinds[2])))
    return cycles


def check_stopped(time, value, level, stopped, changed, started, lead=0.15e-9, guard=20e-12):
    """The ring is stopped across a band change: one edge after en drops, before the change, and none
    from then until lead after en rises again, with dco_out resting high. The marks are rounded as in
    code_cycles, so the edge that en follows is kept out by guard."""
    if not stopped < changed < started:
        raise MeasureError(f"marks out of order: {stopped:g}, {changed:g}, {started:g} s")
    edges = crossings(time, value, level, "both")
    after = edges[(edges > stopped + guard) & (edges <= started + lead)]
    if after.size != 1 or after[0] >= changed:
        raise MeasureError(f"ring still running at {changed:g} s ({after.size} edges after en dropped)")
    if np.interp(changed, time, value) < level:
        raise MeasureError(f"dco_out rests low at {changed:g} s")


class Control:
    """ngspice commands that pause the transient on dco_out's own edges and switch the lines there."""

    def __init__(self, band, code):
        self.initial = dict(en=0, **band_levels(band), **code_levels(code))
        self.levels = dict(self.initial)
        self.lines = []
        self.band = band
        self.last = None
        self.stops = 0
        self.held = 0.0
        self.labels = {}
        self.restarts = []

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
        self.stops += len(kinds)
        self.last = kinds[-1]

    def wait(self, seconds):
        self.lines += ["delete all", f"let later = now + {seconds:.6g}", "stop when time > $&later", "resume"]

    def start(self, band, hold=None):
        """Raise en and keep the code until hold after en's rise (none: two periods), then to the next rise."""
        if hold is not None and not (np.isfinite(hold) and hold >= 0):
            raise ValueError(f"a hold must be a finite time of at least 0 s, not {hold!r}")
        self.band = band
        self.set(en=1)
        label = f"start {band}"
        self.mark(label)
        self.labels[band] = [label]

        # dco_out rests high, so start-up gives a fall first and the first rise opens a clean period
        self.edges("fall", "rise", "fall", "rise")
        if hold is not None:
            self.wait(hold)
            self.held += hold
            self.edges("fall", "rise")

    def change(self, code):
        """New code just after an edge, then the period of the other edge type, which is clean."""
        self.set(**code_levels(code))
        label = f"code {self.band} {code}"
        self.mark(label)
        self.labels[self.band].append(label)
        self.edges(opposite(self.last), self.last, opposite(self.last))

    def stop(self):
        # drop en only after a fall, because a rising fin against a falling en can leave a runt at cell 0
        if self.last == "rise":
            self.edges("fall")
        self.set(en=0)
        label = f"stop {self.band}"
        self.mark(label)
        self.labels[self.band].append(label)

    def restart(self, band, hold=None):
        """Drop en, let the edge in flight leave the ring, change the band, raise en."""
        self.stop()
        stopped = f"stop {self.band}"
        self.edges("rise")
        self.mark(f"quiet {self.band}")
        self.wait(SETTLE)
        self.set(**band_levels(band), **code_levels(0))
        changed = f"changed {band}"
        self.mark(changed)
        self.wait(0.2e-9)
        self.start(band, hold)
        self.restarts.append((stopped, changed, f"start {band}"))

    def run(self, name, probes, step=STEP, retime=False):
        # every pause waits for at most half a period of band 15 at the slow corner
        stop = 1e-9 + 3e-9 * self.stops + self.held
        # the last wait lets clk_out follow the last edge, which the duty window needs; outbuf
        # lags dco_out by up to 0.3 ns at slow with mismatch, which a 0.3 ns wait cut off
        self.wait(1e-9)
        lines = ["stop when time > 0.2n", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}"] + self.lines + ["delete all"]
        waves, log = run_deck(name, self.sources(), lines, probes, retime)

        marks = {}
        for line in log.splitlines():
            if line.startswith("mark "):
                *label, value = line.split()[1:]
                marks[" ".join(label)] = float(value)
        for labels in list(self.labels.values()) + self.restarts:
            missing = [label for label in labels if label not in marks]
            if missing:
                raise MeasureError(f"{name}: the run did not reach {missing[0]}")

        level = spice.vdd() / 2
        for stopped, changed, started in self.restarts:
            check_stopped(waves["time"], waves["dco_out"], level, marks[stopped], marks[changed], marks[started])
        return waves, marks

    def cycles(self, waves, marks, band):
        bounds = [marks[label] for label in self.labels[band]]
        return code_cycles(waves["time"], waves["dco_out"], spice.vdd() / 2, bounds)


def band_ends(step=STEP):
    """Run (a): every band at codes 0 and 63, the band changed only with en low."""
    control = Control(0, 0)
    for band in range(BANDS):
        if band:
            control.restart(band)
        else:
            control.start(band, start_hold())
        control.change(CODES - 1)
    control.stop()
    waves, marks = control.run("band_ends", PROBES + INTERPOLATOR_PROBES, step)

    table = np.zeros((BANDS, 2))
    cycles = []
    for band in range(BANDS):
        low, high = control.cycles(waves, marks, band)
        table[band] = low[1] - low[0], high[1] - high[0]
        cycles += [low, high]
    return table, waves, cycles


def code_periods(band, codes, step=STEP, hold=None):
    """Period of the bare DCO at one band for each fine code in codes, 1.5 periods a code.

    The loop bench's preset reads these with no hold, so its first code is measured in the
    second period after the start."""
    codes = [int(code) for code in codes]
    control = Control(band, codes[0])
    control.start(band, hold)
    for code in codes[1:]:
        control.change(code)
    control.stop()
    name = f"periods_band{band}_{codes[0]}_{codes[-1]}_{len(codes)}"
    waves, marks = control.run(name, ["dco_out"], step)
    cycles = control.cycles(waves, marks, band)
    return {code: second - first for code, (first, second, _) in zip(codes, cycles)}


def retimed_cycles(time, value, level, changes, guard=20e-12):
    """One fall-to-fall period a code in a run whose logic word changes at falls of value, as
    (first edge, second edge, "fall") for the first code and then for each change.

    changes are the marks printed after each change and after the run's last fall. A word set at a
    fall lands through the retiming before the next fall and takes effect from the rise after it, so
    the first code runs from the fall of the first change to the next fall, and the word of change k
    from the fall after change k to the fall after that. The marks are rounded as in code_cycles."""
    changes = increasing_times(changes, "marks", "a change and the end mark are needed")

    falls = crossings(time, value, level, "fall")
    rises = crossings(time, value, level, "rise")
    opening = falls[falls <= changes[0] + guard]
    if not opening.size:
        raise MeasureError(f"no fall before the first change at {changes[0]:g} s")
    edges = [opening[-1]]
    for k, (start, stop) in enumerate(zip(changes[:-1] + guard, changes[1:] + guard)):
        inside = falls[(falls > start) & (falls <= stop)]
        expected = 2 if k == changes.size - 2 else 1
        if inside.size != expected:
            raise MeasureError(f"{inside.size} falls between {start:g} and {stop:g} s, {expected} expected")
        edges += list(inside)
    cycles = []
    for first, second in zip(edges[:-1], edges[1:]):
        if np.count_nonzero((rises > first) & (rises < second)) != 1:
            raise MeasureError(f"edges between {first:g} and {second:g} s do not alternate")
        cycles.append((float(first), float(second), "fall"))
    return cycles


def retimed_run(band, codes, name, step=STEP):
    """Codes in one band through the retiming, as the loop applies them, one period a code.

    The logic's lines change at each fall of dco_out that follows a rise, since in the loop they
    change a fixed delay after the rise. Returns each code's period, the waves, the cycles and the
    line margins of every change."""
    codes = [int(code) for code in codes]
    if len(codes) < 2:
        raise ValueError("a retimed run needs at least two codes")
    control = Control(band, codes[0])
    control.start(band, start_hold())
    for k, code in enumerate(codes[1:], start=1):
        # a pause on a fall right after another would end at once, so each waits for a rise first
        control.edges(*(["rise", "fall"] if control.last == "fall" else ["fall"]))
        control.set(**code_levels(code))
        control.mark(f"change {k}")
    control.edges("rise", "fall", "rise", "fall")
    control.mark("last fall")
    control.stop()
    probes = PROBES + [CAPTURE] + sorted({probe for stage in STAGE_LINES
                                          for probe in STAGE_LINES[stage] + STAGE_NODES[stage]})
    waves, marks = control.run(name, probes, step, retime=True)
    labels = [f"change {k}" for k in range(1, len(codes))] + ["last fall"]
    missing = [label for label in labels if label not in marks]
    if missing:
        raise MeasureError(f"{name}: the run did not reach {missing[0]}")
    supply = spice.vdd()
    cycles = retimed_cycles(waves["time"], waves["dco_out"], supply / 2, [marks[label] for label in labels])
    periods = np.array([second - first for first, second, _ in cycles])
    return periods, waves, cycles, line_margins(waves, marks["change 1"], codes, band)


def first_band(period, corner):
    """The loop preset's first guess of the band for a period, before it checks codes 0 and 63."""
    delay = CORNER_DELAY.get(corner, 1.0)
    return int(np.clip(round((period - delay * T0_ESTIMATE) / (delay * COARSE_STEP_ESTIMATE) - 0.65), 0, BANDS - 1))


def position(ends, period):
    """Fine code (with a fraction) at which the straight line between codes 0 and 63 meets period."""
    return (CODES - 1) * (period - ends[0]) / (ends[1] - ends[0])


def lock_band(table, period, first):
    """Band whose codes 0 and 63 bracket period, found as the loop's preset finds it: one band at a
    time from first, down while period lies below code 0 and up while it lies above code 63, then
    the neighbour if period lies in the band's outer quarter and nearer the neighbour's middle."""
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, 2) or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= table[:, 0]):
        raise MeasureError(f"band table has shape {table.shape}, a non-finite period or a falling band")
    band = int(first)
    for _ in range(3):
        low, high = table[band]
        if period < low and band > 0:
            band -= 1
        elif period > high and band < BANDS - 1:
            band += 1
        else:
            break
    low, high = table[band]
    if not low <= period <= high:
        raise MeasureError(f"no band brackets {period * 1e9:.3f} ns after three tries")
    here = position(table[band], period)
    neighbour = band + 1 if here > 47 else band - 1 if here < 16 else None
    if neighbour is not None and 0 <= neighbour < BANDS:
        low, high = table[neighbour]
        if low <= period <= high and abs(position(table[neighbour], period) - 31.5) < abs(here - 31.5):
            band = neighbour
    return band


def dither_codes(ends, period):
    """Codes a loop locked at period visits, from a band's code 0 and code 63 periods: the nearest code
    and its upper neighbour, and the crossing of eight codes nearest it, which moves fine1's lines."""
    ends = np.asarray(ends, dtype=float)
    if ends.shape != (2,) or not np.all(np.isfinite(ends)) or ends[1] <= ends[0]:
        raise MeasureError(f"dither codes need rising code 0 and code 63 periods, not {ends!r}")
    code = int(np.clip(round(float(position(ends, period))), 0, CODES - 2))
    group = int(np.clip(8 * round(code / 8), 8, CODES - 8))
    sequence = [code, code + 1, code, group - 1, group, group - 1]
    return [value for k, value in enumerate(sequence) if k == 0 or value != sequence[k - 1]]


def line_margins(waves, first_change, codes, band):
    """Worst margin from a change of each fine stage's retimed lines to that stage's next edge, as
    {stage: (margin, time to the next edge, changes)}, with the capture's lead over dco_out."""
    supply = spice.vdd()
    figures = {}
    for stage in STAGE_LINES:
        lines = {line: waves[line] for line in STAGE_LINES[stage]}
        nodes = {node: waves[node] for node in STAGE_NODES[stage]}
        figures[stage] = stage_margin(waves["time"], lines, nodes, supply, after=first_change)
        if figures[stage][2] == 0:
            raise MeasureError(f"the codes {codes} moved no line of {stage} in band {band}")
    # the ring stops after the last rise of dco_out, so the captures before it are judged
    captures = crossings(waves["time"], waves[CAPTURE], supply / 2, "rise")
    rises = crossings(waves["time"], waves["dco_out"], supply / 2, "rise")
    figures["capture_lead"] = capture_lead(captures[(captures > first_change) & (captures < rises[-1])], rises)
    return figures


def capture_lead(captures, rises):
    """Shortest time from a rise of the retiming's capture to the next rise of dco_out. The logic's
    lines change a fixed delay after a rise of dco_out, so they must settle this long before it."""
    captures, rises = np.asarray(captures, dtype=float), np.sort(np.asarray(rises, dtype=float))
    if not captures.size or not np.all(np.isfinite(captures)) or not np.all(np.isfinite(rises)):
        raise MeasureError("no finite capture edges")
    leads = []
    for capture in captures:
        later = rises[rises > capture]
        if not later.size:
            raise MeasureError(f"no rise of dco_out after the capture at {capture:.6g} s")
        leads.append(later[0] - capture)
    return float(min(leads))


def margin_figures(figures, suffix=""):
    """Printed figures of line_margins' result."""
    printed = {f"capture_lead_ps{suffix}": figures["capture_lead"] * 1e12}
    for stage in STAGE_LINES:
        margin, gap, count = figures[stage]
        printed[f"{stage}_line_margin_ps{suffix}"] = margin * 1e12
        printed[f"{stage}_change_to_edge_ps{suffix}"] = gap * 1e12
        printed[f"{stage}_line_changes{suffix}"] = count
    return printed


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
    """Slew over input spacing of fine1's ramps (ca and cb), fine1's mixing node (p1a) and fine2's, mean over the cycles."""
    supply = spice.vdd()
    time = waves["time"]
    ratios = {"slew_ratio_fine1": [], "slew_ratio_fine1_out": [], "slew_ratio_fine2": []}
    for first, second, _ in cycles:
        gap1 = spacing(time, waves["xdco.ca"], waves["xdco.xfine1.cb"], first, second, supply)
        gap2 = spacing(time, waves["p1a"], waves["p1b"], first, second, supply)
        ramps = 0.5 * (transition(time, waves["xdco.ca"], first, second, supply)
                       + transition(time, waves["xdco.xfine1.cb"], first, second, supply))
        ratios["slew_ratio_fine1"].append(ramps / gap1)
        ratios["slew_ratio_fine1_out"].append(transition(time, waves["p1a"], first, second, supply) / gap1)
        ratios["slew_ratio_fine2"].append(transition(time, waves["xdco.xfine2.mix"], first, second, supply) / gap2)
    return {name: float(np.mean(values)) for name, values in ratios.items()}


def replot(folder, path):
    """Tuning curves from the tables that a finished run left in folder."""
    from cauvet import plots
    table = np.loadtxt(folder / "band_ends.txt", ndmin=2)
    sweeps = {int(p.stem.removeprefix("sweep_band")): np.loadtxt(p) for p in folder.glob("sweep_band*.txt")}
    if table.shape != (BANDS, 2) or not sweeps:
        raise MeasureError(f"{folder} holds no complete run")
    plots.tuning_curves(path, sweeps, table, title="DCO tuning, schematic")


def print_figures(figures):
    """Print the figures with the decks that needed a solver retry and the CPU time of each run."""
    figures["retried_decks"] = len(RETRIED_DECKS)
    for name, setting in RETRIED_DECKS.items():
        print(f"# {name}: operating point with {setting}")
    figures.update(spice.cpu_figures())
    figures["cpu_s"] = spice.children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="dco tuning at one corner")
    parser.add_argument("--plot", help="write the tuning curves to this PNG")
    parser.add_argument("--replot", metavar="FOLDER", help="only plot the tables of a finished run in FOLDER")
    parser.add_argument("--step", type=float,
                        help="maximum step of the fine sweep and the margin runs in ps (default: 10, 6.5 at fast)")
    parser.add_argument("--band-ends-step", type=float,
                        help="maximum step of run (a) in ps (default: 15, or 55 steps in band 0's estimated period)")
    parser.add_argument("--margins", action="store_true",
                        help="only the band ends and the code line margins in the lock bands of N = 4, 5 and 6")
    args = parser.parse_args(argv)
    if args.step is None:
        args.step = sweep_step() * 1e12
    if args.band_ends_step is None:
        args.band_ends_step = band_ends_step() * 1e12
    for name, value in (("step", args.step), ("band ends step", args.band_ends_step)):
        if not (np.isfinite(value) and value > 0):
            parser.error(f"the {name} must be positive, not {value}")
    step = args.step * 1e-12
    if args.replot:
        replot(Path(args.replot), args.plot)
        return

    table, end_waves, end_cycles = band_ends(args.band_ends_step * 1e-12)
    if args.margins:
        figures = {"t0_ps": table[0, 0] * 1e12}
        for n, period in LOCK_PERIODS.items():
            band = lock_band(table, period, first_band(period, spice.corner()))
            codes = dither_codes(table[band], period)
            figures[f"lock_band_n{n}"] = band
            figures[f"lock_code_n{n}"] = codes[0]
            margins = retimed_run(band, codes, f"margins_band{band}", step)[3]
            figures.update(margin_figures(margins, f"_n{n}"))
        print_figures(figures)
        return

    # Only the band nearest 500 MHz is swept, because the fine stages see the same drive from cell 0's
    # mux in every band and that band is the operating point. The other bands take its shape.
    middle = table.mean(axis=1)
    target = int(np.argmin(np.abs(middle - TARGET_PERIOD)))

    # run (b): the 64 codes and then the codes of a loop locked at N = 5 in that band, whose changes
    # move fine1's lines both ways, for the code line margins
    codes = list(range(CODES)) + dither_codes(table[target], LOCK_PERIODS[5])
    periods, sweep_waves, sweep_cycles, margins = retimed_run(target, codes, "sweep", step)
    periods, sweep_cycles = periods[:CODES], sweep_cycles[:CODES]

    figures = dco_figures(table, {target: periods})
    figures["duty_min_pct"], figures["duty_max_pct"] = duties([(end_waves, end_cycles), (sweep_waves, sweep_cycles)])
    figures["t0_ps"] = table[0, 0] * 1e12
    figures["coarse_step_ps"] = float(np.mean(np.diff(table[:, 0]))) * 1e12
    figures["fine_step_ps"] = (periods[-1] - periods[0]) / (CODES - 1) * 1e12
    figures["sweep_band"] = target
    figures.update(slew_ratios(end_waves, end_cycles))

    figures.update(margin_figures(margins))
    print_figures(figures)

    folder = spice.run_folder("dco")
    np.savetxt(folder / "band_ends.txt", table, header="period at code 0 and code 63, s, one row a band")
    np.savetxt(folder / f"sweep_band{target}.txt", periods, header=f"period of band {target} by fine code, s")
    if args.plot:
        from cauvet import plots
        plots.tuning_curves(args.plot, {target: periods}, table,
                            title=f"DCO tuning, {spice.corner()}, schematic")


if __name__ == "__main__":
    # make dco-sweep takes each sample's header from signoff this way, and nothing is simulated
    if "CAUVET_DCO_RECORD" in os.environ:
        from cauvet.dco_scope import record_sample
        record_sample(Path(os.environ["CAUVET_DCO_RECORD"]))
        sys.exit(0)
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
