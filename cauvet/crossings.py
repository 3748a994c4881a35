import argparse
import os
import resource
import sys
import time

from cauvet import block_bench, divider_bench, measure, spice, tdc_bench

BLOCKS = ["coarse", "fine", "bias", "outbuf", "divider", "tdc"]
# a cut of the tdc sweep: 25 delays from -120 to +120 ps still give tau and the zero bin
TDC_FIRST_PS = -120.0
TDC_STEP_PS = 10.0
TDC_CYCLES = 25
# the specification's duty window and the plan's TDC step
DUTY = (45.0, 55.0)
TAU_MAX_PS = 25.0


def verdict(block, figures):
    """Misses of the rows and budgets that a block's shortest bench can show, as text; empty when none."""
    misses = []
    if block == "outbuf" and not DUTY[0] <= figures["duty_min_pct"] <= figures["duty_max_pct"] <= DUTY[1]:
        misses.append(f"duty {figures['duty_min_pct']:.2f} to {figures['duty_max_pct']:.2f} % outside 45 to 55 %")
    if block == "divider" and figures["counts_900"] != 1:
        misses.append("miscounts at 900 MHz")
    if block == "tdc":
        if not 0 < figures["tau_ps"] <= TAU_MAX_PS:
            misses.append(f"tau {figures['tau_ps']:.1f} ps over 25 ps")
        if not figures["zero_width_ps"] > 0:
            misses.append("no zero bin")
        if figures["sign_errors"] or figures["nonmonotonic"]:
            misses.append(f"{figures['sign_errors']} sign errors, {figures['nonmonotonic']} reversals")
    return "; ".join(misses)


def run_block(block, report):
    if block in block_bench.BENCHES:
        deck, names = block_bench.BENCHES[block]
        figures, cpu = block_bench.run_deck(deck, names, block)
        return figures, cpu
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if block == "divider":
        good, firsts, swing, _ = divider_bench.counts_at(divider_bench.TEST_HZ, report=report)
        figures = {"counts_900": int(good), "first_edge_min": min(firsts), "first_edge_max": max(firsts),
                   "swing_900_pct": 100 * swing}
    else:
        folder = spice.run_folder("tdc_cut")
        result, table, _ = tdc_bench.sweep(folder, TDC_STEP_PS, TDC_FIRST_PS, TDC_CYCLES)
        keys = ["tau_ps", "offset_ps", "zero_low_ps", "zero_high_ps", "zero_width_ps", "sign_errors",
                "nonmonotonic", "ref_to_up_ps", "fb_to_dn_ps", "up_width_ps", "reset_delay_ps"]
        figures = {key: result[key] for key in keys}
    return figures, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(spice.CROSSINGS),
                        help="one crossing (repeatable); all four by default")
    parser.add_argument("--block", action="append", choices=BLOCKS, help="one block (repeatable); all by default")
    args = parser.parse_args(argv)
    corners = args.corner or list(spice.CROSSINGS)
    blocks = args.block or BLOCKS
    total = len(corners) * len(blocks)
    done = 0
    failures = []
    began = time.monotonic()

    def report(text):
        print(text, flush=True)

    for corner in corners:
        os.environ["SIGNOFF_CORNER"] = corner
        process, supply, temp, passives = spice.CORNERS[corner]
        report(f"== {corner}: {process}, {supply} V, {temp} C, res and cap {passives}")
        for block in blocks:
            done += 1
            report(f"[{done}/{total}] {corner} {block} ({time.monotonic() - began:.0f} s elapsed)")
            try:
                figures, cpu = run_block(block, report)
            except (spice.SimulationError, measure.MeasureError) as error:
                failures.append(f"{corner} {block}: {error}")
                report(f"{corner}.{block}.failed = 1")
                report(f"  {error}")
                continue
            for name, value in figures.items():
                report(f"{corner}.{block}.{name} = {value:.6g}")
            report(f"{corner}.{block}.cpu_s = {cpu:.1f}")
            miss = verdict(block, figures)
            if miss:
                failures.append(f"{corner} {block}: {miss}")
                report(f"  miss: {miss}")
    report(f"crossings: {len(failures)} failures")
    for failure in failures:
        report(f"  {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
