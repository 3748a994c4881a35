import argparse
import math
import os
import re
import resource
import sys

from cauvet import spice

HEADER = "cauvet_header.spice"

# deck and the figures it must print, for each block
BENCHES = {
    "coarse": ("coarse_tb_ring.sp", ["band0_ps", "band15_ps", "step_min_ps", "step_max_ps",
                                     "duty_min_pct", "duty_max_pct"]),
    "fine": ("fine_tb_weights.sp", ["spacing1_ps", "spacing2_ps", "ramp_ratio", "mix_a_ratio",
                                    "p1a_ratio", "mix_ratio", "a_step_min_ps", "a_step_max_ps",
                                    "fine2_step_min_ps", "fine2_step_max_ps", "delay_rise_ps",
                                    "delay_fall_ps", "supply_ua"]),
    "fine_codes": ("fine_tb_codes.sp", ["delay_rise_ps", "delay_fall_ps", "step_mean_ps",
                                        "step_max_ps", "step_min_ps", "span_ps", "reversals"]),
    "bias": ("bias_tb.sp", ["vbn_on_v", "vbp_on_v", "power_uw", "start_ns", "vbn_off_v",
                            "vbp_off_v", "off_na"]),
    "outbuf": ("outbuf_tb.sp", ["duty_min_pct", "duty_max_pct", "delay_rise_max_ps",
                                "delay_fall_max_ps", "power_600_uw"]),
}

FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)\s*$")
FAILED_MEASURE = re.compile(r"meas\S*\s.*fail|measure.*(error|out of interval)", re.I)


def header_text():
    """Models, corner and leaf netlists for a deck's .include of cauvet_header.spice."""
    lines = spice.header_lines() + [f'.include "{spice.STDCELLS}"'] + spice.netlist_lines()
    return "\n".join(lines) + "\n"


def parse_figures(log, names):
    """The named figures of a run's log; a missing, repeated or non-finite figure or a failed .meas is an error."""
    if not isinstance(log, str):
        raise spice.SimulationError("the log is not text")
    bad = [line for line in log.splitlines() if FAILED_MEASURE.search(line)]
    if bad:
        raise spice.SimulationError(f"a measurement failed: {bad[0].strip()}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise spice.SimulationError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise spice.SimulationError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"figures missing from the log: {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_deck(deck, names, folder_name, replace=None):
    """Run one bench deck with the corner's header beside it and return its figures and CPU seconds."""
    folder = spice.run_folder(folder_name)
    (folder / HEADER).write_text(header_text())
    text = (spice.ROOT / "bench" / deck).read_text()
    if HEADER not in text:
        raise spice.SimulationError(f"{deck} does not include {HEADER}")
    for old, new in (replace or {}).items():
        if old not in text:
            raise spice.SimulationError(f"{deck} holds no {old!r} to replace")
        text = text.replace(old, new)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(text, folder, deck.removesuffix(".sp"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    return parse_figures(log, names), cpu


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("block", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="a corner of cauvet.spice.CORNERS, in place of SIGNOFF_CORNER")
    args = parser.parse_args(argv)
    if args.corner:
        if args.corner not in spice.CORNERS:
            parser.error(f"unknown corner {args.corner}")
        os.environ["SIGNOFF_CORNER"] = args.corner
    deck, names = BENCHES[args.block]
    print(f"{args.block} bench at {spice.corner()}", flush=True)
    figures, cpu = run_deck(deck, names, args.block)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
