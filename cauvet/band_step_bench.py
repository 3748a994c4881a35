"""Band steps with en high on the bare DCO, as the logic's track steps make them.

The dco bench's deck (schematic) starts band 6 at code 32 and steps the band by one, up and down
between bands 5 and 7, with en high, each step a given delay after a rise or a fall of dco_out:
0, 0.25, 0.5 and 0.75 of a half period at typ (scaled with the corner's gate delay). For each step
it prints the half periods around it, whether dco_out's edges still alternate (no edge lost or
added), and how far the half period that holds the step runs past the longer of the two bands'
half periods, or under the shorter. make bench-band-step CORNER=slow runs one corner.
"""
import argparse
import os
import resource
import sys

import numpy as np

from cauvet import dco_bench, measure, spice
from cauvet.dco_bench import Control, band_levels, sorted_edges

START_BAND = 6
CODE = 32
STEPS = ((6, 7), (7, 6), (6, 5), (5, 6))
DELAYS = (0.0, 0.25, 0.5, 0.75)
# a half period of band 6 at code 32 at typ, scaled with the corner's gate delay
HALF_TYP = 1.1e-9
# half periods read before the step and after it
BEFORE = 2
AFTER = 6


def step_halves(times, kinds, edge_time, before=BEFORE, after=AFTER, late=20e-12):
    """(halves before, the step's half, halves after, alternating) around the dco_out edge found
    at edge_time (s), which is the transient's first point past the edge, up to late after it
    (and up to 1 ps before it, for the 6 digits in which ngspice prints the time):
    the half periods of the before edges up to it, the one that starts at it, and the after ones
    that follow. times must increase; alternating tells whether kinds alternate."""
    times = np.asarray(times, dtype=float)
    kinds = list(kinds)
    if times.ndim != 1 or times.size != len(kinds) or times.size < 2:
        raise measure.MeasureError("edges need one time and one kind each, at least two")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("edge times must be finite and increasing")
    if any(kind not in ("rise", "fall") for kind in kinds):
        raise measure.MeasureError("an edge is a rise or a fall")
    edge_time = measure._scalar("edge_time", edge_time)
    found = np.flatnonzero((times <= edge_time + 1e-12) & (times >= edge_time - late))
    if found.size != 1:
        raise measure.MeasureError(f"no single edge up to {late * 1e12:g} ps before {edge_time:g} s")
    index = int(found[0])
    if index < before or index + after + 1 >= times.size:
        raise measure.MeasureError(f"too few edges around {edge_time:g} s")
    window = slice(index - before, index + after + 2)
    halves = np.diff(times[window])
    alternating = all(a != b for a, b in zip(kinds[window], kinds[window][1:]))
    return halves[:before], float(halves[before]), halves[before + 1:], alternating


def step_excess(old, steps, new):
    """How far the half periods around a step (steps) run past the longer band's half periods
    (positive), or under the shorter band's (negative), whichever is further; 0 between them."""
    old, new = np.asarray(old, dtype=float), np.asarray(new, dtype=float)
    steps = np.atleast_1d(np.asarray(steps, dtype=float))
    if old.size == 0 or new.size == 0 or steps.size == 0:
        raise measure.MeasureError("half periods of both bands and of the step are needed")
    if not (np.all(np.isfinite(old)) and np.all(np.isfinite(new)) and np.all(np.isfinite(steps))):
        raise measure.MeasureError("half periods must be finite")
    if np.any(old <= 0) or np.any(new <= 0) or np.any(steps <= 0):
        raise measure.MeasureError("half periods must be positive")
    longest, shortest = max(old.max(), new.max()), min(old.min(), new.min())
    over = float(steps.max() - longest)
    under = float(steps.min() - shortest)
    if over <= 0 and under >= 0:
        return 0.0
    return over if over > -under else under


def plan(control, half):
    labels = []
    for kind in ("rise", "fall"):
        for delay in DELAYS:
            for old, new in STEPS:
                label = f"{kind} {delay:g} {old} {new}"
                control.edges(kind)
                control.mark(f"edge {label}")
                if delay:
                    control.wait(delay * half)
                control.set(**band_levels(new))
                control.mark(f"step {label}")
                control.edges(*(("fall", "rise") * (AFTER // 2 + 1)))
                labels.append((label, old, new))
    return labels


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="a corner of cauvet.spice.CORNERS, in place of SIGNOFF_CORNER")
    parser.add_argument("--measure-only", action="store_true", help="measure the waves of the last run again")
    args = parser.parse_args(argv)
    if args.corner:
        if args.corner not in spice.CORNERS:
            parser.error(f"unknown corner {args.corner}")
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner()
    delay = dco_bench.CORNER_DELAY.get(corner, 1.0)
    step = dco_bench.sweep_step("fast")
    print(f"band step bench at {corner}, step {step * 1e12:.1f} ps", flush=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    control = Control(START_BAND, CODE)
    control.start(START_BAND, dco_bench.start_hold(corner) / 2)
    labels = plan(control, HALF_TYP * delay)
    control.stop()
    if args.measure_only:
        folder = spice.run_folder("dco/band_step")
        waves = spice.read_wrdata(folder / "waves.txt", ["dco_out"])
        marks = {}
        for line in (folder / "band_step.log").read_text().splitlines():
            if line.startswith("mark "):
                *label, value = line.split()[1:]
                marks[" ".join(label)] = float(value)
    else:
        waves, marks = control.run("band_step", ["dco_out"], step)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start

    times, kinds = sorted_edges(waves["time"], waves["dco_out"], spice.vdd() / 2)
    excesses, broken = [], 0
    for label, old, new in labels:
        before, held, after, alternating = step_halves(times, kinds, marks[f"edge {label}"])
        # the band's own halves: the two before the step, the last two of those after it; the
        # step's half and the one after it may both carry it
        excess = step_excess(before, [held, after[0]], after[-2:])
        excesses.append(excess)
        broken += not alternating
        name = label.replace(" ", "_").replace(".", "p")
        print(f"step_{name}_excess_ps = {excess * 1e12:.1f}")
        print(f"step_{name}_halves_ps = " + ", ".join(f"{value * 1e12:.0f}"
                                                      for value in [*before, held, *after]))
    print(f"steps = {len(labels)}")
    print(f"edges_broken = {broken}")
    print(f"excess_max_ps = {max(excesses) * 1e12:.1f}")
    print(f"excess_min_ps = {min(excesses) * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
