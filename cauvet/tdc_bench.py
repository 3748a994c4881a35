import argparse
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
import resource
import sys
from pathlib import Path

import numpy as np

from cauvet import measure, spice

DECK = spice.ROOT / "bench/tdc_tb.sp"
CHAIN = 32
# the skewed chain resets through its small devices, about 2.5 ns at typ, so the bench
# runs at 6 ns rather than the reference's 10 ns to save time
PERIOD = "6n"
TRAN = "tran 10p $&tstop 0 10p"


def deck_text(period, step, first, cycles, taps=None, high="1.2n", max_step=None):
    text = DECK.read_text()
    if max_step is not None:
        if text.count(TRAN) != 1:
            raise spice.SimulationError(f"{DECK} holds no single '{TRAN}' line")
        text = text.replace(TRAN, f"tran {max_step} $&tstop 0 {max_step}")
    text = text.replace(".lib cornerMOSlv.lib mos_tt\n.temp 25\n", "\n".join(spice.header_lines()) + "\n")
    text = text.replace(".include sg13g2_stdcell.spice", f'.include "{spice.STDCELLS}"')
    for leaf in ("pfd", "tdc"):
        path = spice.ROOT / "build/xschem" / f"{leaf}.spice"
        if not path.exists():
            raise spice.SimulationError(f"missing netlist {path}")
        text = text.replace(f".include ../build/xschem/{leaf}.spice", f'.include "{path}"')
    text = re.sub(r"^\.param supply=\S+ period=\S+ high=\S+ step=\S+ first=\S+ cycles=\S+$",
                  f".param supply={spice.vdd()} period={period} high={high} step={step} first={first} cycles={cycles}",
                  text, flags=re.M)
    if taps:
        # save the chain and the sampling clock to count the taps passed at each sample
        nodes = " ".join([f"v(xtdc.{taps}.clkb)", f"v(xtdc.{taps}.clk)"]
                         + [f"v(xtdc.{taps}.t_{k})" for k in range(1, CHAIN + 1)])
        text = text.replace("let tstop =", f"save {nodes}\nlet tstop =", 1)
        text = text.replace(".endc", f"setplot tran1\nwrdata tdc_taps.txt {nodes}\n.endc", 1)
    return text


def read_lines(log, key, width):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith(key + " ")]
    if not rows or any(len(row) != width for row in rows):
        raise spice.SimulationError(f"no complete '{key}' lines in the log")
    return np.array(rows, dtype=float).T


def segment(args):
    folder, step_ps, first_ps, cycles, period, max_step_ps = args
    text = deck_text(period, f"{step_ps}p", f"{first_ps}p", cycles, max_step=f"{max_step_ps}p")
    log = spice.run(text, folder, "tdc_sweep")
    if re.search(r"meas\S*\s.*fail|measure.*(error|out of interval)", log, re.I):
        raise spice.SimulationError(f"a .meas failed in {folder}")
    points = read_lines(log, "point", 5)
    if points.shape[1] != cycles:
        raise spice.SimulationError(f"{folder}: {points.shape[1]} points for {cycles} cycles")
    pulse = read_lines(log, "pulse", 6) if "pulse " in log else None
    return points, pulse


def sweep(folder, step_ps, first_ps, cycles, jobs=1, period=PERIOD, max_step_ps=10.0):
    """The delay sweep split into jobs runs, one folder each; the pulse timing comes from the run holding zero delay."""
    per = -(-cycles // jobs)
    tasks = []
    for k in range(jobs):
        count = min(per, cycles - k * per)
        if count > 0:
            part = folder / f"part{k}" if jobs > 1 else folder
            if jobs > 1:
                part.mkdir(exist_ok=True)
                shutil.copy(folder / ".spiceinit", part / ".spiceinit")
            tasks.append((part, step_ps, first_ps + k * per * step_ps, count, period, max_step_ps))
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ProcessPoolExecutor(len(tasks)) as pool:
        parts = list(pool.map(segment, tasks))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    delay, count, sign, count_late, sign_late = np.concatenate([p[0] for p in parts], axis=1)
    pulses = [p[1] for p in parts if p[1] is not None]
    if not pulses:
        raise spice.SimulationError("the sweep does not reach zero delay, so no pulse timing")
    figures = measure.tdc_transfer(delay, count, sign, CHAIN)
    figures.update(measure.tdc_zero_bin(delay, count, sign))
    figures["hold_errors"] = int(((count != count_late) | (sign != sign_late)).sum())
    names = ["zero_delay_ps", "ref_to_up_ps", "fb_to_dn_ps", "up_width_ps", "dn_width_ps", "reset_delay_ps"]
    figures.update({name: float(values[0]) for name, values in zip(names, pulses[0])})
    return figures, np.column_stack([delay, count, sign]), cpu


def capture(folder, delay_ps):
    """Three cycles at the reference period, with the counting half's taps bracketed by its two sampler clocks."""
    # the half that counts is the one whose input leads
    half = "xup" if delay_ps >= 0 else "xdn"
    text = deck_text("10n", "0", f"{delay_ps}p", 3, taps=half, high="5n")
    log = spice.run(text, folder, "tdc_capture")
    delay, count, sign, count_late, sign_late = read_lines(log, "point", 5)
    data = np.loadtxt(folder / "tdc_taps.txt", ndmin=2)
    # wrdata can write a breakpoint time twice, and crossings rejects time that does not advance
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    t = data[:, 0]
    half = spice.vdd() / 2
    clkb_edges = measure.crossings(t, data[:, 1], half, "fall")
    clk_edges = measure.crossings(t, data[:, 3], half, "rise")
    if len(clk_edges) < 3 or len(clkb_edges) < 3:
        raise spice.SimulationError("fewer than three samples in tdc_capture")

    def passed(when):
        total = 0
        for k in range(CHAIN):
            v = data[:, 2 * (k + 2) + 1]
            edges = measure.crossings(t, v, half, "both")
            total += bool(np.any((edges < when) & (edges > when - 2e-9)))
        return total

    return {
        "count": count.tolist(),
        "count_late": count_late.tolist(),
        "passed_at_clkb": [passed(edge) for edge in clkb_edges[-3:]],
        "passed_at_clk": [passed(edge) for edge in clk_edges[-3:]],
        "sign": sign.tolist(),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=10.0, help="delay step in ps")
    parser.add_argument("--first", type=float, default=-900.0, help="first delay in ps")
    parser.add_argument("--cycles", type=int, default=181)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs in parallel, one folder each")
    parser.add_argument("--capture", type=float, help="one capture point at this delay in ps instead of the sweep")
    parser.add_argument("--max-step", type=float, default=10.0, help="maximum step of the transient in ps")
    args = parser.parse_args()
    if not args.max_step > 0:
        parser.error(f"the maximum step must be positive, not {args.max_step}")
    folder = spice.run_folder("tdc")
    if args.capture is not None:
        result = capture(folder, args.capture)
        for key, value in result.items():
            print(f"{key} = {value}")
        # the samplers close between the clkb fall and the clk rise
        ok = result["count"] == result["count_late"] and all(
            low - 1 <= c <= high + 1
            for c, low, high in zip(result["count"], result["passed_at_clkb"], result["passed_at_clk"]))
        print(f"capture_ok = {int(ok)}")
        return 0 if ok else 1
    figures, table, cpu = sweep(folder, args.step, args.first, args.cycles, args.jobs, max_step_ps=args.max_step)
    np.savetxt(folder / "tdc_transfer.txt", table, fmt="%.1f %d %d", header="delay_ps count sign")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
