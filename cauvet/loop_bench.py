import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

from cauvet import measure, spice
from cauvet.spice import ROOT, SimulationError

N = 5
T_REF = 10e-9
T_TARGET = T_REF / N
INITIAL_ERROR = 400e-12
RELEASE = 6e-9
SETTLE_CYCLES = 14
LOCK_CYCLES = 32
STEP = 20e-12
VVP = ROOT / "build/logic/loop_cosim.vvp"

# default filter gains, from model.design_gains with g measured at typ
KP_REGISTER = 70
KI_REGISTER = 40

BANDS = [f"c_{k}" for k in range(15)]
FINE = [f"f1a_{k}" for k in range(8)] + [f"f1b_{k}" for k in range(8)] + [f"f2_{k}" for k in range(8)]
TDC = [f"q_{k}" for k in range(32)] + ["sign"]
SAVES = ["ref", "fb", "vdda#branch"] + FINE + BANDS


def decode_fine(levels):
    """Fine code from the 24 thermometer lines (f1a, f1b, f2 order)."""
    levels = list(levels)
    if len(levels) != len(FINE) or any(level not in (0, 1) for level in levels):
        raise ValueError(f"expected {len(FINE)} code lines of 0 or 1, got {levels!r}")
    f1a, f2 = levels[:8], levels[16:]
    return 8 * int(sum(f1a)) + int(sum(f2))


def loop_deck(band, fine, ref_on, ref_start, stop):
    vdd = spice.vdd()
    lines = ["cauvet transistor loop"]
    lines += spice.header_lines()
    lines += spice.netlist_lines()
    lines += [
        f'.include "{ROOT / "spice/dco.spice"}"',
        f'.include "{ROOT / "spice/cauvet_analog.spice"}"',
        f'.include "{spice.STDCELLS}"',
        "",
        "* the macro and its code drivers are measured on vdda",
        f"vdda vdda 0 {vdd}",
        f"vio vio 0 {vdd}",
        "",
        "* reference through a kit buffer",
    ]
    if ref_on:
        lines.append(f"vref ref_source 0 pulse(0 {vdd} {ref_start:.6e} 80p 80p 4.92n 10n)")
    else:
        lines.append("vref ref_source 0 0")
    lines += [
        "rref ref_source ref_in 50",
        "xref_buffer ref ref_in vio 0 sg13g2_buf_2",
        "",
        "* bench levels: enable, reset, ratio 5",
        f"ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})",
        "ren en_source en 1k",
        f"vrst rst_source 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {vdd})",
        "rrst rst_source rst_n 1k",
        "rn2 vdda n_2 1k",
        "rn1 n_1 0 1k",
        "rn0 vdda n_0 1k",
        "",
        "xmacro vdda 0 ref en " + " ".join(BANDS),
        "+ " + " ".join(FINE),
        "+ n_0 n_1 n_2 rst_n clr " + " ".join(TDC),
        "+ fb dith_clk clk_out cauvet_analog",
        "cload clk_out 0 200f",
        "",
        "* logic inputs through kit buffers",
    ]
    for name in TDC + ["dith_clk"]:
        lines.append(f"xin_{name} {name}_b {name} vio 0 sg13g2_buf_2")
    lines += [
        f"ainputs [ref rst_n " + " ".join(f"{n}_b" for n in ["dith_clk"] + TDC) + "]",
        "+ [ref_d rst_d " + " ".join(f"{n}_d" for n in ["dith_clk"] + TDC) + "] input_bridge",
        f".model input_bridge adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}"
        " rise_delay=10p fall_delay=10p)",
        "",
        "* logic: all inputs in one vector and all outputs in another, msb first",
        "acosim [ref_d dith_clk_d rst_d sign_d " + " ".join(f"q_{k}_d" for k in range(31, -1, -1)) + "]",
        "+ [clr_d " + " ".join(f"c_{k}_d" for k in range(14, -1, -1)),
        "+ " + " ".join(f"{n}_d" for n in _fine_msb_first()) + "] logic",
        f'.model logic d_cosim simulation="ivlng" delay=150p',
        f'+ sim_args=["{VVP}" "+band={band}" "+fine={fine}" "+kp={KP_REGISTER}" "+ki={KI_REGISTER}"]',
        "",
        "* code lines through kit buffers",
        "aoutputs [clr_d " + " ".join(f"{n}_d" for n in BANDS + FINE) + "]",
        "+ [clr_a " + " ".join(f"{n}_a" for n in BANDS + FINE) + "] code_bridge",
        f".model code_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f}"
        " input_load=1f t_rise=30p t_fall=30p)",
    ]
    for name in ["clr"] + BANDS + FINE:
        lines.append(f"xout_{name} {name} {name}_a vdda 0 sg13g2_buf_2")
    saves = SAVES
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        "rusage all",
        "wrdata loop.dat " + " ".join(f"v({s})" if s != "vdda#branch" else "i(vdda)" for s in saves),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), saves


def _fine_msb_first():
    return ([f"f1a_{k}" for k in range(7, -1, -1)] + [f"f1b_{k}" for k in range(7, -1, -1)]
            + [f"f2_{k}" for k in range(7, -1, -1)])


def run_loop(folder, name, band, fine, ref_on, ref_start, stop):
    deck, saves = loop_deck(band, fine, ref_on, ref_start, stop)
    spice.run(deck, folder, name)
    (folder / "loop.dat").rename(folder / f"{name}.dat")
    return spice.read_wrdata(folder / f"{name}.dat", saves)


def preset_codes():
    """Band and fine code whose period lies nearest T_TARGET, from this corner's own DCO.

    The bare DCO is measured with the dco bench's 10 ps step, not the loop's 20 ps: the loop
    deck's many events keep its actual step near 10 ps, and a 20 ps preset came 3 codes low.
    """
    from cauvet import dco_bench
    delay = dco_bench.CORNER_DELAY.get(spice.corner(), 1.0)
    first, coarse = delay * dco_bench.T0_ESTIMATE, delay * dco_bench.COARSE_STEP_ESTIMATE
    band = int(np.clip(round((T_TARGET - first) / coarse - 0.65), 0, 15))

    # one band at a time until codes 0 and 63 bracket the target
    for _ in range(3):
        ends = dco_bench.code_periods(band, [0, 63])
        if T_TARGET < ends[0] and band > 0:
            band -= 1
        elif T_TARGET > ends[63] and band < 15:
            band += 1
        else:
            break
    if not ends[0] <= T_TARGET <= ends[63]:
        raise SimulationError(f"no band brackets the {T_TARGET * 1e9:.3f} ns period after three tries")

    # the curve bows within a group of eight codes, so a nearest code on the edge of the set moves it once
    estimate = int(round(63 * (T_TARGET - ends[0]) / (ends[63] - ends[0])))
    periods = {}
    for _ in range(2):
        codes = [code for code in range(estimate - 3, estimate + 4) if 0 <= code <= 63 and code not in periods]
        periods.update(dco_bench.code_periods(band, codes))
        code = min(periods, key=lambda c: abs(periods[c] - T_TARGET))
        if code not in (min(periods), max(periods)) or code in (0, 63):
            break
        estimate = code + (3 if code == max(periods) else -3)
    return band, code, periods[code]


def reference_delay(folder):
    """Delay from the reference source's start to its edge at the PFD, through the kit buffer."""
    vdd = spice.vdd()
    lines = ["cauvet reference path"] + spice.header_lines() + spice.netlist_lines() + [
        f'.include "{spice.STDCELLS}"',
        f"vio vio 0 {vdd}",
        f"vref ref_source 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)",
        "rref ref_source ref_in 50",
        "xref_buffer ref ref_in vio 0 sg13g2_buf_2",
        f"vclr clr 0 {vdd}",
        "xpfd vio 0 ref 0 clr up dn pfd",
        ".control",
        "set num_threads=1",
        "save ref",
        f"tran {STEP:.3e} 3n 0 {STEP:.3e}",
        "wrdata ref.dat v(ref)",
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), folder, "reference_delay")
    data = spice.read_wrdata(folder / "ref.dat", ["ref"])
    edges = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    if edges.size != 1:
        raise SimulationError(f"reference path gave {edges.size} rising edges in 3 ns")
    return edges[0] - 1e-9


def rising_edges(data, node):
    return measure.crossings(data["time"], data[node], spice.vdd() / 2, "rise")


def analyse(folder, plot=None):
    """Lock, phase error and power of a finished closed-loop run in folder."""
    setup = json.loads((folder / "loop.json").read_text())
    data = spice.read_wrdata(folder / "loop_closed.dat", SAVES)
    ref = rising_edges(data, "ref")
    fb = rising_edges(data, "fb")
    ref = ref[ref > setup["ref_start"] + 0.5 * T_REF]
    errors = measure.edge_errors(ref, fb)
    if errors.size < LOCK_CYCLES + 1:
        raise SimulationError(f"only {errors.size} comparisons in the closed-loop run")
    verdict = measure.lock(errors)
    window = (ref[-LOCK_CYCLES - 1], ref[-1])
    power = measure.average_power(data["time"], data["vdda#branch"], setup["vdd"], *window)

    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"worst_error_ps = {verdict['worst'] * 1e12:.2f}")
    print(f"drift_ps = {verdict['drift'] * 1e12:.2f}")
    print(f"cycles = {errors.size}")
    print(f"locked = {int(verdict['locked'])}")
    print(f"phase_error_ps = {verdict['phase_error'] * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")

    np.savetxt(folder / "phase_error.txt", np.column_stack([ref[:errors.size], errors]))
    if plot:
        from cauvet import plots
        levels = np.vstack([data[n] > setup["vdd"] / 2 for n in FINE]).T
        codes = np.array([decode_fine(row) for row in levels])
        plots.lock_transient(plot, ref[:errors.size], errors, data["time"], codes,
                             title=f"Transistor loop, {setup['corner']}, N = {N}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor loop at N = 5")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--analyse", metavar="FOLDER", help="only analyse the finished run in FOLDER")
    args = parser.parse_args(argv)
    if args.analyse:
        analyse(Path(args.analyse), args.plot)
        return 0

    folder = spice.run_folder("loop")
    band, fine, period = preset_codes()
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_period_ps = {period * 1e12:.3f}")

    # feedback edges with the reference held low
    quiet = run_loop(folder, "loop_quiet", band, fine, False, 0.0, RELEASE + 30e-9)
    fb_quiet = rising_edges(quiet, "fb")
    later = fb_quiet[fb_quiet > RELEASE + 16e-9]
    if later.size == 0:
        raise SimulationError("the divider gave no feedback edge with the reference held low")
    delay = reference_delay(folder)
    ref_start = later[0] - T_REF - INITIAL_ERROR - delay

    # closed loop
    stop = ref_start + (SETTLE_CYCLES + LOCK_CYCLES + 2.5) * T_REF
    run_loop(folder, "loop_closed", band, fine, True, ref_start, stop)
    (folder / "loop.json").write_text(json.dumps(dict(
        corner=spice.corner(), vdd=spice.vdd(), band=band, fine=fine, ref_start=ref_start)))
    analyse(folder, args.plot)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
