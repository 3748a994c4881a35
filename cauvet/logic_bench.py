import argparse
import contextlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

from cauvet.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench/logic"
TOP = "cauvet_ctrl"
TEST_MODULE = "test_ctrl"
RESET_CASE = "reset"
SEED = 20240
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
RESET_LINE = re.compile(r"^reset test: (\d+) failures?$")


def run_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/runs/logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def say(text):
    sys.stderr.write(text + "\n")
    sys.stderr.flush()


# results

def parse_results(text):
    """Case name to 1 (failed) or 0 (passed) from a cocotb results file; a skipped case has failed."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"the results are not XML: {error}") from None
    results = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name or not NAME.match(name):
            raise ValueError(f"a test case has the name {name!r}")
        if name in results:
            raise ValueError(f"the case {name} is reported twice")
        failed = any(testcase.find(tag) is not None for tag in ("failure", "error", "skipped"))
        results[name] = int(failed)
    if not results:
        raise ValueError("the results hold no test case")
    return results


def read_figures(text):
    """Figures of each case from the lines of JSON that the cases write, one object a line."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ValueError(f"figures line {number}: {error}") from None
        if not isinstance(record, dict) or not isinstance(record.get("case"), str):
            raise ValueError(f"figures line {number} names no case")
        values = {key: value for key, value in record.items() if key != "case"}
        for key, value in values.items():
            if (not NAME.match(key) or isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value)):
                raise ValueError(f"figures line {number}: {key} = {value!r} is not a named number")
        figures.setdefault(record["case"], {}).update(values)
    return figures


def summary(results, order):
    """Printed lines for the cases in order, then failures and cases."""
    missing = [name for name in order if name not in results]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    extra = sorted(set(results) - set(order))
    if extra:
        raise ValueError(f"results for unknown cases {', '.join(extra)}")
    lines = [f"case_{name} = {results[name]}" for name in order]
    lines.append(f"failures = {sum(results[name] for name in order)}")
    lines.append(f"cases = {len(order)}")
    return lines


FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)$")


def read_output(text):
    """Figures from the bench's printed lines, and the case results checked against failures and cases."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"the line {line!r} is not a figure")
        name, value = match[1], float(match[2])
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        figures[name] = value
    results = {name[5:]: value for name, value in figures.items() if name.startswith("case_")}
    if any(value not in (0, 1) for value in results.values()):
        raise ValueError("a case result is neither 0 nor 1")
    if "failures" not in figures or "cases" not in figures:
        raise ValueError("failures or cases is missing")
    if figures["cases"] != len(results) or figures["failures"] != sum(results.values()):
        raise ValueError(f"{len(results)} cases with {sum(results.values()):g} failures printed against "
                         f"cases = {figures['cases']:g} and failures = {figures['failures']:g}")
    return figures, {name: int(value) for name, value in results.items()}


# runs

@contextlib.contextmanager
def output_to(path):
    """Send this process's standard output (and its children's) to a file, because cocotb logs there."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(path, "w") as log:
        os.dup2(log.fileno(), 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def simulation_env(figures_file):
    # Only the bench's own files get pytest's assertion rewriting. cocotb rewrites every module
    # imported by default, which more than doubles the start-up through scipy and control.
    return {"LOGIC_FIGURES": str(figures_file), "COCOTB_REWRITE_ASSERTION_FILES": "test_ctrl.py ctrl_bench.py",
            "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MPLBACKEND": "Agg"}


def run_cases(folder, names=None):
    """Build the logic and run the named cocotb cases (all without names); their results and figures."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.name == f"{TOP}.sv" for source in sources):
        raise RuntimeError(f"rtl/{TOP}.sv does not exist")
    for path in (str(BENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results_file = folder / "results.xml"
    figures_file = folder / "figures.jsonl"
    for stale in (results_file, figures_file):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    say(f"logic bench: building {TOP} from {len(sources)} files")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ps", "1fs"),
                 always=True, log_file=folder / "build.log")
    say(f"logic bench: running the cases in {folder}")
    # the runner exits on a simulator failure
    try:
        with output_to(folder / "sim.log"):
            runner.test(hdl_toplevel=TOP, test_module=TEST_MODULE, test_dir=folder, build_dir=folder / "sim",
                        testcase=names, seed=SEED, results_xml=str(results_file),
                        extra_env=simulation_env(figures_file))
    except SystemExit as error:
        raise RuntimeError(f"the simulation ended with code {error.code} (see {folder / 'sim.log'})") from None
    if not results_file.exists():
        raise RuntimeError(f"the simulation left no results (see {folder / 'sim.log'})")
    results = parse_results(results_file.read_text())
    figures = read_figures(figures_file.read_text()) if figures_file.exists() else {}
    return results, figures


def reset_result(log):
    """1 if the reset test's log ends with failures, 0 if with none."""
    lines = [line for line in log.splitlines() if line.strip()]
    match = RESET_LINE.match(lines[-1]) if lines else None
    if not match:
        raise ValueError("the reset test's log does not end with its count of failures")
    return int(int(match[1]) > 0)


def run_reset(folder):
    say("logic bench: reset test")
    build = folder / "reset"
    log = build / "tb_reset.log"
    log.unlink(missing_ok=True)
    result = subprocess.run(["make", "-f", "mk/logic.mk", "test-reset", f"LOGIC_BUILD={build}"],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if not log.exists():
        raise RuntimeError(f"the reset test could not run (see {folder / 'reset.log'})")
    failed = reset_result(log.read_text())
    say(f"logic bench: reset test {'failed' if failed or result.returncode else 'passed'}")
    return int(failed or result.returncode != 0)


def follow(path, stop):
    """Copy the progress lines the cases write to this process's standard error as they come."""
    position = 0
    while True:
        done = stop.is_set()
        if path.exists():
            with open(path) as progress:
                progress.seek(position)
                text = progress.read()
                cut = text.rfind("\n") + 1
                if cut:
                    sys.stderr.write(text[:cut])
                    sys.stderr.flush()
                    position += len(text[:cut].encode())
        if done:
            return
        time.sleep(0.5)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    for path in (str(BENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    import ctrl_cases

    parser = argparse.ArgumentParser(description="cocotb cases of cauvet_ctrl around the plant, and the reset test")
    parser.add_argument("--cases", help="comma-separated case names (default: every case and the reset test)")
    args = parser.parse_args(argv)
    order = list(ctrl_cases.CASES) + [RESET_CASE]
    if args.cases:
        chosen = [name.strip() for name in args.cases.split(",") if name.strip()]
        unknown = [name for name in chosen if name not in order]
        if unknown:
            parser.error(f"unknown cases {', '.join(unknown)}")
        order = [name for name in order if name in chosen]

    folder = run_folder()
    simulated = [name for name in order if name != RESET_CASE]
    results, figures = {}, {}
    if simulated:
        progress = folder / "progress.txt"
        progress.unlink(missing_ok=True)
        os.environ["LOGIC_PROGRESS"] = str(progress)
        stop = threading.Event()
        watcher = threading.Thread(target=follow, args=(progress, stop), daemon=True)
        watcher.start()
        try:
            results, figures = run_cases(folder, None if args.cases is None else simulated)
        finally:
            stop.set()
            watcher.join()
    if RESET_CASE in order:
        results[RESET_CASE] = run_reset(folder)

    lines = summary(results, order)
    for name in order:
        for key, value in sorted(figures.get(name, {}).items()):
            print(f"{key}_{name} = {value:g}")
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, MeasureError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
