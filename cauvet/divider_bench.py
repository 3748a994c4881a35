import argparse
import os
import re
import resource
import sys

import numpy as np

from cauvet import block_bench, measure, spice

DECK = "divider_tb.sp"
RATIOS = (4, 5, 6)
PHASES = 8
TEST_HZ = 900e6
# bisection bounds and count: 5 halvings of 1.6 GHz leave 50 MHz
LOW_HZ = 900e6
HIGH_HZ = 2500e6
HALVINGS = 5
MAX_STEP = 10e-12
# runts show as a different edge count at 30, 50 and 70 % of the supply
LEVELS = (0.3, 0.5, 0.7)


def divider_count(time, clk, rst_n, fb, dith, supply, ratio, fb_edges=4):
    """Clock edges between the release and the first fb rise and between consecutive fb and dith_clk rises.

    Returns first (clock rises from the rst_n rise to the first fb rise, that one included),
    fb_intervals and dith_intervals (clock rises in each interval), runts (edge counts that differ
    between thresholds) and counts, true when every fb interval holds ratio clock rises, every dith_clk
    interval two, no runt is seen, at least fb_edges fb rises come and the first within ratio + 1.
    """
    if isinstance(ratio, bool) or ratio not in RATIOS:
        raise measure.MeasureError(f"ratio must be one of {RATIOS}, not {ratio!r}")
    supply = measure._scalar("supply", supply)
    if supply <= 0:
        raise measure.MeasureError("supply must be positive")
    half = supply / 2
    releases = measure.crossings(time, rst_n, half, "rise")
    if releases.size != 1:
        raise measure.MeasureError(f"rst_n rises {releases.size} times, once expected")
    release = releases[0]
    clock = measure.crossings(time, clk, half, "rise")
    clock = clock[clock > release]

    def rises(value):
        # count up to the last settled sample, so that an edge cut off by the end of the record is no runt
        settled = (value < LEVELS[0] * supply) | (value > LEVELS[-1] * supply)
        end = time[np.flatnonzero(settled)[-1]] if np.any(settled) else time[0]
        counts = {level: measure.crossings(time, value, level * supply, "rise") for level in LEVELS}
        counts = {level: edges[(edges > release) & (edges <= end)] for level, edges in counts.items()}
        sizes = {edges.size for edges in counts.values()}
        return counts[0.5], len(sizes) > 1

    fb_rises, fb_runt = rises(fb)
    dith_rises, dith_runt = rises(dith)
    if fb_rises.size == 0:
        return dict(first=-1, fb_intervals=[], dith_intervals=[], runts=int(fb_runt) + int(dith_runt),
                    counts=False)
    first = int(np.searchsorted(clock, fb_rises[0], side="left"))
    fb_intervals = np.diff(np.searchsorted(clock, fb_rises, side="left")).tolist()
    dith_intervals = np.diff(np.searchsorted(clock, dith_rises, side="left")).tolist()
    runts = int(fb_runt) + int(dith_runt)
    counts = (runts == 0 and fb_rises.size >= fb_edges and 1 <= first <= ratio + 1
              and all(k == ratio for k in fb_intervals)
              and len(dith_intervals) >= 2 and all(k == 2 for k in dith_intervals))
    return dict(first=first, fb_intervals=fb_intervals, dith_intervals=dith_intervals, runts=runts,
                counts=bool(counts))


def max_step(frequency):
    return min(MAX_STEP, 1 / frequency / 50)


def run_ratio(frequency, ratio, step_scale=1.0):
    """The eight release phases at one clock frequency and ratio; returns one divider_count result a phase."""
    step = max_step(frequency) * step_scale
    name = f"divider/{frequency / 1e6:.0f}_{ratio}"
    folder = spice.run_folder(name)
    (folder / block_bench.HEADER).write_text(block_bench.header_text())
    text = (spice.ROOT / "bench" / DECK).read_text()
    line = re.compile(r"^\.param fclk=\S+ ratio=\S+ step=\S+$", re.M)
    if not line.search(text):
        raise spice.SimulationError(f"{DECK} has no .param line for fclk, ratio and step")
    text = line.sub(f".param fclk={frequency:.6g} ratio={ratio} step={step:.4g}", text)
    for old in folder.glob("divider_*.txt"):
        old.unlink()
    log = spice.run(text, folder, "divider")
    if "divider runs done" not in log:
        raise spice.SimulationError(f"{name}: the runs did not finish")
    results = []
    for phase in range(PHASES):
        waves = spice.read_wrdata(folder / f"divider_{phase}.txt", ["clk", "rst_n", "fb", "dith_clk"])
        keep = np.append(True, np.diff(waves["time"]) > 0)
        waves = {key: values[keep] for key, values in waves.items()}
        results.append(divider_count(waves["time"], waves["clk"], waves["rst_n"], waves["fb"],
                                     waves["dith_clk"], spice.vdd(), ratio))
    return results


def counts_at(frequency, step_scale=1.0, report=print):
    """Every ratio at every release phase; stops at the first ratio that miscounts."""
    firsts = []
    for ratio in RATIOS:
        results = run_ratio(frequency, ratio, step_scale)
        good = all(result["counts"] for result in results)
        firsts += [result["first"] for result in results]
        report(f"  {frequency / 1e6:.0f} MHz, N = {ratio}: first fb at clock rise "
               f"{[r['first'] for r in results]}, counts {int(good)}")
        if not good:
            bad = next(r for r in results if not r["counts"])
            report(f"  miscount: {bad}")
            return False, firsts
    return True, firsts


def highest(check, low, high, halvings):
    """Bisection by count: low must pass; returns the highest passing frequency found and whether high passed."""
    if check(high):
        return high, True
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        if check(middle):
            low = middle
        else:
            high = middle
    return low, False


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of cauvet.spice.CORNERS, in place of SIGNOFF_CORNER")
    parser.add_argument("--step-scale", type=float, default=1.0, help="maximum step over its default")
    parser.add_argument("--no-search", action="store_true", help="the 900 MHz check only")
    parser.add_argument("--at", type=float, action="append", help="count at this clock in MHz only (repeatable)")
    args = parser.parse_args(argv)
    if args.corner:
        if args.corner not in spice.CORNERS:
            parser.error(f"unknown corner {args.corner}")
        os.environ["SIGNOFF_CORNER"] = args.corner
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"divider bench at {spice.corner()}", flush=True)

    def report(text):
        print(text, flush=True)

    if args.at:
        for frequency in args.at:
            good, _ = counts_at(frequency * 1e6, args.step_scale, report)
            print(f"counts_{frequency:.0f} = {int(good)}")
        return 0

    good, firsts = counts_at(TEST_HZ, args.step_scale, report)
    print(f"counts_900 = {int(good)}")
    if good:
        print(f"first_edge_min = {min(firsts)}")
        print(f"first_edge_max = {max(firsts)}")
    if good and not args.no_search:
        fmax, at_end = highest(lambda f: counts_at(f, args.step_scale, report)[0], LOW_HZ, HIGH_HZ, HALVINGS)
        if at_end:
            print(f"the divider counts right at the top of the search, {HIGH_HZ / 1e6:.0f} MHz")
        print(f"fmax_mhz = {fmax / 1e6:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
