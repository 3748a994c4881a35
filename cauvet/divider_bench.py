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
# dco_out follows the clock when every half period reaches 10 % of either rail
SWING = 0.9

# fine1's p1a as fine2 sees it in the dco bench's deck (code 36 of the lock band, or band 5 at the
# crossings, schematic): the 0-100 % ramp of its 20-80 % transition, and the delay from p1a to p1b;
# at slow_cold the deck starts at code 0 and moves to code 36 after 15 ns, because its operating
# point at code 36 fails
FINE1_EDGES = {
    "typ": (203e-12, 21.0e-12),
    "slow": (285e-12, 29.8e-12),
    "fast": (152e-12, 15.2e-12),
    "fast_hot": (213e-12, 18.4e-12),
    "fast_wcs": (152e-12, 15.2e-12),
    "slow_bcs": (284e-12, 29.4e-12),
    "slow_cold": (253e-12, 30.9e-12),
}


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


def clock_follows(time, clk, source, supply, after):
    """Whether clk follows source after the time after: every half period of clk between mid-level
    crossings reaches within 10 % of its rail, and clk rises as often as source, give or take one.

    Returns swing (smallest excursion of a half period over the supply), rises of clk and of
    source, and follows."""
    supply = measure._scalar("supply", supply)
    after = measure._scalar("after", after)
    if supply <= 0:
        raise measure.MeasureError("supply must be positive")
    time, clk = measure._waveform(time, clk)
    _, source = measure._waveform(time, source)
    edges = measure.crossings(time, clk, supply / 2, "both")
    edges = edges[edges > after]
    clk_rises = measure.crossings(time, clk, supply / 2, "rise")
    source_rises = measure.crossings(time, source, supply / 2, "rise")
    clk_count = int(np.sum(clk_rises > after))
    source_count = int(np.sum(source_rises > after))
    if source_count < 2:
        raise measure.MeasureError(f"the source rises {source_count} times after {after:g} s, two needed")

    # the half periods between whole pairs of crossings; the one cut by the record's end is left out
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        if not np.any(inside):
            continue
        segment = clk[inside]
        high = np.interp(0.5 * (start + stop), time, clk) > supply / 2
        swings.append(segment.max() / supply if high else 1 - segment.min() / supply)
    swing = float(min(swings)) if swings else 0.0
    follows = bool(swings) and swing >= SWING and abs(clk_count - source_count) <= 1
    return dict(swing=swing, clk_rises=clk_count, source_rises=source_count, follows=follows)


def fine1_edges(corner):
    """0-100 % ramp and p1a to p1b delay of fine1's outputs at a corner, s."""
    if corner not in FINE1_EDGES:
        raise spice.SimulationError(f"fine1's edges are not measured at {corner}")
    return FINE1_EDGES[corner]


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
    edges = re.compile(r"^\.param p1_edge=\S+ p1_spacing=\S+$", re.M)
    if not edges.search(text):
        raise spice.SimulationError(f"{DECK} has no .param line for p1_edge and p1_spacing")
    ramp, spacing = fine1_edges(spice.corner())
    text = edges.sub(f".param p1_edge={ramp:.4g} p1_spacing={spacing:.4g}", text)
    for old in folder.glob("divider_*.txt"):
        old.unlink()
    log = spice.run(text, folder, "divider")
    if "divider runs done" not in log:
        raise spice.SimulationError(f"{name}: the runs did not finish")
    results = []
    for phase in range(PHASES):
        waves = spice.read_wrdata(folder / f"divider_{phase}.txt", ["clk", "rst_n", "fb", "dith_clk", "p1a"])
        keep = np.append(True, np.diff(waves["time"]) > 0)
        waves = {key: values[keep] for key, values in waves.items()}
        result = divider_count(waves["time"], waves["clk"], waves["rst_n"], waves["fb"],
                               waves["dith_clk"], spice.vdd(), ratio)

        # the first period is fine2's start from the operating point
        result.update(clock_follows(waves["time"], waves["clk"], waves["p1a"], spice.vdd(),
                                    0.3e-9 + 1 / frequency))
        results.append(result)
    return results


def counts_at(frequency, step_scale=1.0, report=print):
    """Every ratio at every release phase; stops at the first ratio that fails.

    Returns whether all counted right behind a dco_out that follows the clock, the first fb edges,
    the smallest swing of dco_out, and the part that failed ("fine2" when dco_out does not follow,
    "divider" when it follows and the divider miscounts, None)."""
    firsts, swings = [], []
    for ratio in RATIOS:
        results = run_ratio(frequency, ratio, step_scale)
        firsts += [result["first"] for result in results]
        swings += [result["swing"] for result in results]
        follows = all(result["follows"] for result in results)
        good = follows and all(result["counts"] for result in results)
        report(f"  {frequency / 1e6:.0f} MHz, N = {ratio}: first fb at clock rise "
               f"{[r['first'] for r in results]}, dco_out swing {min(r['swing'] for r in results):.3f}, "
               f"follows {int(follows)}, counts {int(good)}")
        if not follows:
            bad = next(r for r in results if not r["follows"])
            report(f"  fine2 does not follow the clock: {bad}")
            return False, firsts, min(swings), "fine2"
        if not good:
            bad = next(r for r in results if not r["counts"])
            report(f"  miscount: {bad}")
            return False, firsts, min(swings), "divider"
    return True, firsts, min(swings), None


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
            good, _, swing, part = counts_at(frequency * 1e6, args.step_scale, report)
            print(f"counts_{frequency:.0f} = {int(good)}")
            print(f"swing_{frequency:.0f}_pct = {100 * swing:.1f}")
            if part:
                print(f"at {frequency:.0f} MHz the {part} fails")
        return 0

    good, firsts, swing, part = counts_at(TEST_HZ, args.step_scale, report)
    print(f"counts_900 = {int(good)}")
    print(f"swing_900_pct = {100 * swing:.1f}")
    if part:
        print(f"at 900 MHz the {part} fails")
    if good:
        print(f"first_edge_min = {min(firsts)}")
        print(f"first_edge_max = {max(firsts)}")
    if good and not args.no_search:
        parts = {}

        def check(frequency):
            passed, _, _, parts[frequency] = counts_at(frequency, args.step_scale, report)
            return passed

        fmax, at_end = highest(check, LOW_HZ, HIGH_HZ, HALVINGS)
        if at_end:
            print(f"the divider counts right at the top of the search, {HIGH_HZ / 1e6:.0f} MHz")
        print(f"fmax_mhz = {fmax / 1e6:.0f}")
        failed = [frequency for frequency, name in parts.items() if name]
        if failed:
            lowest = min(failed)
            # which part set the limit: fine2 when its dco_out stopped following before the divider miscounted
            print(f"fail_mhz = {lowest / 1e6:.0f}")
            print(f"fail_fine2 = {int(parts[lowest] == 'fine2')}")
            print(f"at {lowest / 1e6:.0f} MHz the {parts[lowest]} fails")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
