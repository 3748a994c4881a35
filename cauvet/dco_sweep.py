import argparse
import csv
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from cauvet import dco_scope, spice
from cauvet.measure import MeasureError, dco_figures, step_places

OUT = spice.ROOT / "build/dco_sweep"
SUMMARY = spice.ROOT / "doc/dco_sweep.rst"
CONFIG = "signoff/cauvet.toml"
CORNERS = ("typ", "slow", "fast")
SAMPLES = (1, 2, 3, 4, 5)
FIELDS = ["corner", "sample", "band", "status", "cpu_s", "message"] + [f"p{code}_ps" for code in range(dco_scope.CODES)]


def parse_numbers(text, low, high):
    """Numbers and ranges such as '0-3,7' within low to high."""
    numbers = []
    for part in text.split(","):
        first, dash, last = part.partition("-")
        try:
            first, last = int(first), int(last if dash else first)
        except ValueError:
            raise ValueError(f"not a number or range: {part!r}") from None
        if not low <= first <= last <= high:
            raise ValueError(f"{part!r} lies outside {low} to {high}")
        numbers += range(first, last + 1)
    return sorted(set(numbers))


def record_samples(corners, folder):
    """Each corner's mismatch samples as signoff gives them to the dco bench, which records them
    under CAUVET_DCO_RECORD and simulates nothing. signoff then reports every row unmeasured, and
    its verdict is not read here."""
    env = dict(os.environ, CAUVET_DCO_RECORD=str(folder))
    command = ["signoff", "sim", CONFIG, "dco", "--corner", ",".join(corners), "--samples", str(len(SAMPLES)),
               "--out", str(OUT / "signoff"), "-j", "2"]
    subprocess.run(command, cwd=spice.ROOT, env=env, capture_output=True, text=True)
    samples = {}
    for corner in corners:
        for sample in SAMPLES:
            path = folder / f"{corner}_seed{sample}.json"
            if not path.exists():
                raise spice.SimulationError(f"signoff gave no sample {sample} at {corner} ({path})")
            samples[corner, sample] = json.loads(path.read_text())
    return samples


def use_sample(sample, folder):
    """Point the bench's decks at one recorded sample, with its own copies of header and netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sample["header"])
    (folder / "cells.spice").write_text(sample["netlist"])
    os.environ.update(SIGNOFF_CORNER=sample["SIGNOFF_CORNER"], SIGNOFF_VDD=sample["SIGNOFF_VDD"],
                      SIGNOFF_TEMP=sample["SIGNOFF_TEMP"], SIGNOFF_SEED=sample["SIGNOFF_SEED"],
                      SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder))


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def band_row(corner, sample, band, periods=None, cpu=0.0, message=""):
    row = dict(corner=corner, sample=sample, band=band, status="ok" if periods is not None else "failed",
               cpu_s=f"{cpu:.1f}", message=message)
    for code in range(dco_scope.CODES):
        row[f"p{code}_ps"] = f"{periods[code] * 1e12:.3f}" if periods is not None else ""
    return row


def run_figures(rows):
    """The bench's figures over every band of one corner and sample, from the rows of a whole sweep."""
    sweeps = {}
    for row in rows:
        if row["status"] != "ok":
            raise MeasureError(f"band {row['band']} failed")
        sweeps[int(row["band"])] = np.array([float(row[f"p{code}_ps"]) for code in range(dco_scope.CODES)]) * 1e-12
    if sorted(sweeps) != list(range(dco_scope.BANDS)):
        raise MeasureError(f"{len(sweeps)} of {dco_scope.BANDS} bands swept")
    table = np.array([[sweeps[band][0], sweeps[band][-1]] for band in range(dco_scope.BANDS)])
    figures = dco_figures(table, sweeps)
    places = step_places(sweeps)
    figures["fine_step_ratio_band"], figures["fine_step_ratio_code"] = places["band"], places["code"]
    figures["reversal_places"] = places["reversals"]
    return figures


def band_summary(row):
    """Code 0 and 63 periods, mean step, largest step over the mean and reversals of one band row."""
    periods = np.array([float(row[f"p{code}_ps"]) for code in range(dco_scope.CODES)])
    steps = np.diff(periods)
    mean = steps.mean()
    ratio = steps.max() / mean if mean > 0 else float("inf")
    reversals = [int(code) + 1 for code in np.flatnonzero(steps <= 0)]
    return periods[0], periods[-1], mean, ratio, int(np.argmax(steps)) + 1, reversals


def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=spice.ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def summary(rows, revision, command):
    runs = len(CORNERS) * len(SAMPLES) * dco_scope.BANDS
    ok = sum(row["status"] == "ok" for row in rows)
    lines = ["DCO sweep of every band", "=======================", "",
             "This page is written by ``cauvet/dco_sweep.py`` (``make dco-sweep``) from its result table",
             "``build/dco_sweep/result.csv``. The sweep runs the full-scope deck's 64-code sweep",
             "(``cauvet/dco_scope.py``) in each of the 16 bands with the sign-off's mismatch samples at typ,",
             "slow and fast, the codes changed through kit buffers at dith_clk edges as in the loop. Only the",
             "fourteen fine lines that reach the retiming are driven, because f1a_7, f2_7 and f1b_0 to f1b_7",
             "end at the macro's port. The figures come from the schematic.", "",
             f"The table below was made by ``{command}`` on commit {revision}. It holds {len(rows)} of the",
             f"{runs} band runs of the whole sweep, {ok} of them measured."]
    if len(rows) < runs:
        lines += ["The full sweep has not been run yet, so no row of the specification is judged over every",
                  "band from this page."]
    lines += ["", "Band runs", "---------", "", ".. list-table::", "   :header-rows: 1", ""]
    header = ["Corner", "Sample", "Band", "Code 0 (ps)", "Code 63 (ps)", "Mean step (ps)",
              "Largest step over mean (code)", "Reversals (codes)", "CPU (s)"]
    lines += ["   * - " + header[0]] + [f"     - {name}" for name in header[1:]]
    for row in rows:
        if row["status"] == "ok":
            first, last, mean, ratio, code, reversals = band_summary(row)
            cells = [f"{first:.1f}", f"{last:.1f}", f"{mean:.2f}", f"{ratio:.2f} ({code})",
                     ", ".join(map(str, reversals)) or "none"]
        else:
            cells = [f"failed: {row['message']}", "", "", "", ""]
        cells = [row["corner"], row["sample"], row["band"]] + cells + [row["cpu_s"]]
        lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]

    whole = []
    for corner in CORNERS:
        for sample in SAMPLES:
            chosen = [row for row in rows if row["corner"] == corner and str(row["sample"]) == str(sample)]
            if len(chosen) == dco_scope.BANDS:
                try:
                    whole.append((corner, sample, run_figures(chosen)))
                except MeasureError as error:
                    whole.append((corner, sample, str(error)))
    if whole:
        lines += ["", "Figures over every band", "-----------------------", ""]
        for corner, sample, figures in whole:
            if isinstance(figures, str):
                lines.append(f"- {corner}, sample {sample}: not measured ({figures})")
                continue
            places = ", ".join(f"band {band} code {code}" for band, code in figures["reversal_places"]) or "none"
            lines.append(f"- {corner}, sample {sample}: f_min {figures['f_min_mhz']:.0f} MHz, f_max "
                         f"{figures['f_max_mhz']:.0f} MHz, overlap {figures['band_overlap_min_codes']} codes, span "
                         f"{figures['fine_span_min_steps']:.3f} steps, mean step {figures['fine_step_mean_max_ps']:.2f}"
                         f" ps, largest ratio {figures['fine_step_ratio_max']:.2f} (band "
                         f"{figures['fine_step_ratio_band']} code {figures['fine_step_ratio_code']}), reversals "
                         f"{figures['fine_reversals']} ({places})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="every band of the dco at every corner and mismatch sample")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", default="1-5", help="signoff's sample numbers, 1 to 5")
    parser.add_argument("--bands", default="0-15")
    parser.add_argument("--result", default=str(OUT / "result.csv"))
    parser.add_argument("--summary", default=str(SUMMARY))
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners or any(corner not in CORNERS for corner in corners):
        parser.error(f"corners must come from {', '.join(CORNERS)}")
    try:
        samples = parse_numbers(args.samples, SAMPLES[0], SAMPLES[-1])
        bands = parse_numbers(args.bands, 0, dco_scope.BANDS - 1)
    except ValueError as error:
        parser.error(str(error))
    result = Path(args.result)
    command = "python -m cauvet.dco_sweep " + " ".join(argv if argv is not None else sys.argv[1:])

    print(f"recording the mismatch samples of {', '.join(corners)} from signoff", flush=True)
    recorded = record_samples(corners, OUT / "samples")

    rows = []
    steps = [(corner, sample, band) for corner in corners for sample in samples for band in bands]
    failures = 0
    for k, (corner, sample, band) in enumerate(steps, 1):
        print(f"step {k} of {len(steps)}: {corner}, sample {sample}, band {band}", flush=True)
        use_sample(recorded[corner, sample], OUT / f"{corner}_sample{sample}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            periods = dco_scope.sweep_band(band)[0]
            row = band_row(corner, sample, band, periods)
        except (spice.SimulationError, MeasureError) as error:
            row = band_row(corner, sample, band, message=str(error).replace("\n", " "))
            failures += 1
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        row["cpu_s"] = f"{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}"
        rows.append(row)
        rows.sort(key=lambda item: (CORNERS.index(item["corner"]), int(item["sample"]), int(item["band"])))
        write_rows(result, rows)
        Path(args.summary).write_text(summary(rows, commit(), command))
        print(f"  {row['status']}, {row['cpu_s']} CPU s {row['message']}", flush=True)

    print(f"{len(steps) - failures} of {len(steps)} band runs measured; table {result}, summary {args.summary}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
