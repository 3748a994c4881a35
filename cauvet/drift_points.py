"""The ring's period on transistors at each corner and where temperature and supply move from it.

make drift-points runs the bare DCO (schematic, as the dco bench does) at codes 0, 32 and 63 of
the lock bands of N = 4, 5 and 6 recorded in tests/cases/plant_CORNER.json, at the corner and at
each condition of spice.DRIFTS that moves from it, all at one step, and writes the periods to
tests/cases/drift_points.json, which the drift bench reads. It takes about 15 runs of the DCO
and is not part of CI.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from cauvet import dco_bench, model_blocks, spice

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "tests/cases/drift_points.json"
CODES = (32, 63)
# the fast corner's step serves every condition, so that each ratio compares runs at one step
STEP = dco_bench.sweep_step("fast")
# the slowest corner's start hold, halved as in the model bench's dco points
HOLD = dco_bench.start_hold("slow") / 2


def moves(corner):
    """Conditions of spice.DRIFTS that move from corner."""
    return [name for name in spice.DRIFTS if name.startswith(f"drift_{corner}_")]


def lock_bands(corner):
    record = json.loads((ROOT / "tests/cases" / f"plant_{corner}.json").read_text())
    return sorted({int(point["band"]) for point in record["points"]})


def measure_condition(condition, bands):
    """Periods {band: {code: period (ps)}} and CPU seconds of one condition's DCO run."""
    os.environ["SIGNOFF_CORNER"] = condition
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        os.environ.pop(key, None)
    before = spice.children_cpu()
    periods = model_blocks.dco_run("drift_points", [(band, CODES) for band in bands], STEP, HOLD)
    cpu = spice.children_cpu() - before
    return {str(band): {str(code): round(value * 1e12, 3) for code, value in table.items()}
            for band, table in periods.items()}, cpu


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # changes to the circuits or the code that runs them; documents do not move a period
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "xschem", "spice",
                            "cauvet", "bench", "Makefile"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise RuntimeError("git rev-parse failed: " + head.stderr.strip())
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=4, help="DCO runs at once, one thread each")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    jobs = []
    for corner in ("typ", "slow", "fast"):
        bands = lock_bands(corner)
        for condition in [corner] + moves(corner):
            jobs.append((condition, corner, bands))
    print(f"drift points: {len(jobs)} DCO runs, {args.jobs} at once, step {STEP * 1e12:.1f} ps", flush=True)
    started = time.time()
    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(measure_condition, condition, bands): (condition, corner)
                   for condition, corner, bands in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            condition, corner = futures[future]
            periods, cpu = future.result()
            process, vdd, temp, passives = spice.CORNERS[condition]
            results[condition] = dict(corner=corner, process=process, vdd=vdd, temp=temp, passives=passives,
                                      cpu_s=round(cpu), periods_ps=periods)
            print(f"drift points: {done} of {len(jobs)}, {condition} ({process}, {vdd:g} V, {temp:g} C) "
                  f"in {cpu:.0f} CPU s, {time.time() - started:.0f} s since the start", flush=True)

    record = dict(
        generated=("by cauvet/drift_points.py (make drift-points); periods of the bare DCO, schematic, at codes "
                   "0, 32 and 63 of each corner's lock bands, at the corner and where temperature and supply "
                   "move from it"),
        run=f"make drift-points on commit {commit()} (schematic)",
        step_ps=round(STEP * 1e12, 3),
        conditions={name: results[name] for name, _, _ in jobs})
    args.output.write_text(json.dumps(record, indent=1) + "\n")
    print(f"drift points: wrote {args.output.relative_to(ROOT) if args.output.is_relative_to(ROOT) else args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
