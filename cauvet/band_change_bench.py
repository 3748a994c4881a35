import argparse
import os
import resource
import sys

import numpy as np

from cauvet import dco_bench, measure, spice

STEP = 10e-12
BIAS_RISE = 0.5e-9
FIRST_RISE = 40e-9
FIRST_RUN = 20e-9
RUN = 60e-9
LOW = 5e-9
CHANGE = 2e-9
# band before the run and after each change, all at fine code 32
BANDS = (6, 15, 14)
CODE = 32
TOLERANCE = 0.01
# periods at the end of a run that give its settled period
TAIL = 3


def schedule():
    """Times (s) of en's rises and drops and of the band changes."""
    rises = [FIRST_RISE]
    drops = [FIRST_RISE + FIRST_RUN]
    for _ in BANDS[1:]:
        rises.append(drops[-1] + LOW)
        drops.append(rises[-1] + RUN)
    changes = [drop + CHANGE for drop in drops[:-1]]
    return rises, drops, changes


def levels(band, code):
    major, minor = divmod(code, 8)
    lines = {f"c_{k}": k < band for k in range(15)}
    lines.update({f"f1a_{k}": k < major for k in range(8)})
    lines.update({f"f1b_{k}": k < major + 1 for k in range(8)})
    lines.update({f"f2_{k}": k < minor for k in range(8)})
    return lines


def pwl(points, supply):
    """A PWL source from (time, level) steps with 50 ps edges, starting at the first level."""
    start = points[0][1]
    text = [f"0 {start * supply:g}"]
    level = start
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:.6g} {level * supply:g} {time + 50e-12:.6g} {new * supply:g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def deck():
    supply = spice.vdd()
    rises, drops, changes = schedule()
    stop = drops[-1]
    lines = dco_bench.deck_head("band change on the macro, bias_en raised once and en dropped for each band move")
    lines.append(f'.include "{spice.ROOT / "spice/cauvet_analog.spice"}"')
    lines += ["", f"vdd vdd 0 {supply}", "vss vss 0 0", ""]

    enable = [(0, 0)]
    for rise, drop in zip(rises, drops):
        enable += [(rise, 1), (drop, 0)]
    sources = {"bias_en": [(0, 0), (BIAS_RISE, 1)], "en": enable[:-1]}
    steps = {}
    for change, band in zip([0] + changes, BANDS):
        for name, high in levels(band, CODE).items():
            steps.setdefault(name, []).append((change, int(high)))
    sources.update(steps)
    # divide by 5, rst_n released after the supply settles, ref low and clr high hold the pfd
    sources.update({"n_0": [(0, 1)], "n_1": [(0, 0)], "n_2": [(0, 1)], "rst_n": [(0, 0), (1e-9, 1)],
                    "ref": [(0, 0)], "clr": [(0, 1)]})

    lines.append("* every input through 500 ohm, a kit buffer and 20 um of wire")
    for name, points in sources.items():
        lines.append(f"v{name} {name}_source 0 {pwl(points, supply)}")
        lines.append(f"r{name} {name}_source {name}_pad 500")
        lines.append(f"xb{name} {name} {name}_pad vdd vss sg13g2_buf_2")
        lines.append(f"cw{name} {name} vss 2f")

    codes = [f"c_{k}" for k in range(15)] + [f"{bank}_{k}" for bank in ("f1a", "f1b", "f2") for k in range(8)]
    outputs = [f"q_{k}" for k in range(32)]
    lines += ["", "xmacro vdd vss ref bias_en en " + " ".join(codes),
              "+ n_0 n_1 n_2 rst_n clr " + " ".join(outputs), "+ sign fb dith_clk clk_out cauvet_analog"]
    lines += ["", "* clock root, the logic's inputs and the tdc's output buffers", "cclock_root clk_out vss 200f"]
    for name in ["fb", "dith_clk", "sign"] + outputs:
        lines.append(f"xo{name} o_{name} {name} vdd vss sg13g2_buf_2")

    probes = "v(xmacro.dco_out) v(xmacro.vbn) v(xmacro.vbp) v(en)"
    lines += ["", f".save {probes}", ".control", "set num_threads=1", "option klu",
              f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}", f"wrdata band_change.txt {probes}",
              'echo "band change run done"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling(time, value, level, start, stop, tolerance=TOLERANCE, tail=TAIL):
    """Settled period (mean of the last tail periods before stop) and the time from start to the end of
    the first period after which every period lies within tolerance of it; rising edges at level."""
    start = measure._scalar("start", start)
    stop = measure._scalar("stop", stop)
    if stop <= start:
        raise measure.MeasureError(f"empty window {start:g} to {stop:g} s")
    if isinstance(tail, bool) or int(tail) != tail or tail < 1:
        raise measure.MeasureError(f"tail must be a whole number of periods, not {tail!r}")
    edges = measure.crossings(time, value, level, "rise")
    edges = edges[(edges > start) & (edges <= stop)]
    if edges.size < tail + 2:
        raise measure.MeasureError(f"{edges.size} rising edges between {start:g} and {stop:g} s, "
                                   f"at least {tail + 2} needed")
    periods = np.diff(edges)
    settled = float(np.mean(periods[-tail:]))
    outside = np.flatnonzero(np.abs(periods - settled) > tolerance * settled)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first >= periods.size - tail:
        raise measure.MeasureError("the period does not settle before the tail")
    return dict(period=settled, settle_time=float(edges[first + 1] - start), periods=int(periods.size),
                first_period=float(periods[0]))


def excursion(time, value, before, start, stop):
    """Largest distance (V) of value between start and stop from its level at the time before."""
    time, value = measure._waveform(time, value)
    before = measure._scalar("before", before)
    start = measure._scalar("start", start)
    stop = measure._scalar("stop", stop)
    if not start < stop:
        raise measure.MeasureError(f"empty window {start:g} to {stop:g} s")
    if min(before, start) < time[0] or max(before, stop) > time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s or {before:g} s lies outside the data")
    reference = np.interp(before, time, value)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise measure.MeasureError("no sample in the window")
    return float(np.max(np.abs(value[inside] - reference)))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of cauvet.spice.CORNERS, in place of SIGNOFF_CORNER")
    parser.add_argument("--measure-only", action="store_true", help="measure the waves of the last run again")
    args = parser.parse_args(argv)
    if args.corner:
        if args.corner not in spice.CORNERS:
            parser.error(f"unknown corner {args.corner}")
        os.environ["SIGNOFF_CORNER"] = args.corner
    print(f"band change bench at {spice.corner()}", flush=True)
    folder = spice.run_folder("band_change")
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = (folder / "band_change.log").read_text() if args.measure_only else spice.run(deck(), folder, "band_change")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    if "band change run done" not in log:
        raise spice.SimulationError("the band change run did not finish")
    waves = spice.read_wrdata(folder / "band_change.txt", ["dco_out", "vbn", "vbp", "en"])
    keep = np.append(True, np.diff(waves["time"]) > 0)
    waves = {key: values[keep] for key, values in waves.items()}

    rises, drops, changes = schedule()
    level = spice.vdd() / 2
    time = waves["time"]
    for k, band in enumerate(BANDS):
        # en's own rise at the macro's pin, after its buffer
        en_rise = measure.crossings(time, waves["en"], level, "rise")
        en_rise = float(en_rise[(en_rise > rises[k] - 1e-9) & (en_rise < rises[k] + 1e-9)][0])
        end = min(drops[k], float(time[-1]))
        figures = settling(time, waves["dco_out"], level, en_rise, end)
        print(f"band_{band}_period_ps = {figures['period'] * 1e12:.1f}")
        print(f"band_{band}_settle_ns = {figures['settle_time'] * 1e9:.3f}")
        print(f"band_{band}_first_period_ps = {figures['first_period'] * 1e12:.1f}")
        if k:
            # from just before en drops to the end of the band's run, against the ripple of the 10 ns before
            before = drops[k - 1] - 0.1e-9
            for node in ("vbn", "vbp"):
                swing = excursion(time, waves[node], before, before, end)
                ripple = excursion(time, waves[node], before, before - 10e-9 + 0.1e-9, before)
                print(f"band_{band}_{node}_excursion_mv = {swing * 1e3:.2f}")
                print(f"band_{band}_{node}_ripple_before_mv = {ripple * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
