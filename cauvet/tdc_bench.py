import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from cauvet import measure, spice

DECK = spice.ROOT / "bench/tdc_tb.sp"
CHAIN = 32


def deck_text(period, step, first, cycles, taps=False, high="1.2n"):
    text = DECK.read_text()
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
        nodes = " ".join(["v(xtdc.stop_2)", "v(xtdc.stop_3)"] + [f"v(xtdc.t_{k})" for k in range(1, CHAIN + 1)])
        text = text.replace("let tstop =", f"save {nodes}\nlet tstop =", 1)
        text = text.replace(".endc", f"setplot tran1\nwrdata tdc_taps.txt {nodes}\n.endc", 1)
    return text


def read_lines(log, key, width):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith(key + " ")]
    if not rows or any(len(row) != width for row in rows):
        raise spice.SimulationError(f"no complete '{key}' lines in the log")
    return np.array(rows, dtype=float).T


def sweep(folder, step, first, cycles):
    text = deck_text("3n", step, first, cycles)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(text, folder, "tdc_sweep")
    if re.search(r"meas\S*\s.*fail|measure.*(error|out of interval)", log, re.I):
        raise spice.SimulationError("a .meas failed in tdc_sweep")
    delay, count, sign, count_late, sign_late = read_lines(log, "point", 5)
    pulse = read_lines(log, "pulse", 6)
    figures = measure.tdc_transfer(delay, count, sign, CHAIN)
    figures.update(measure.tdc_zero_bin(delay, count, sign))
    figures["hold_errors"] = int(((count != count_late) | (sign != sign_late)).sum())
    names = ["zero_delay_ps", "ref_to_up_ps", "fb_to_dn_ps", "up_width_ps", "dn_width_ps", "reset_delay_ps"]
    figures.update({name: float(values[0]) for name, values in zip(names, pulse)})
    return figures, np.column_stack([delay, count, sign]), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start


def capture(folder, delay_ps):
    """Three cycles at the reference period, with the tap count bracketed by the two sampler clocks."""
    text = deck_text("10n", "0", f"{delay_ps}p", 3, taps=True, high="5n")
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
    parser.add_argument("--step", default="10p")
    parser.add_argument("--first", default="-1100p")
    parser.add_argument("--cycles", type=int, default=221)
    parser.add_argument("--capture", type=float, help="one capture point at this delay in ps instead of the sweep")
    args = parser.parse_args()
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
    figures, table, cpu = sweep(folder, args.step, args.first, args.cycles)
    np.savetxt(folder / "tdc_transfer.txt", table, fmt="%.1f %d %d", header="delay_ps count sign")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
