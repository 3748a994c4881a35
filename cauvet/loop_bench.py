import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from cauvet import dco_bench, measure, spice
from cauvet.spice import ROOT, SimulationError, operating_point_failed

N = 5
T_REF = 10e-9
T_TARGET = T_REF / N
INITIAL_STEPS = 11
EN_RISE = 1e-9
RELEASE = 6e-9
SETTLE_CYCLES = 14
LOCK_CYCLES = 32
# the short transistor run: ten reference cycles from a late feedback edge of eight TDC steps,
# so that kp's correction spans several steps and its slope stands out of the dither even
# where a preset error holds the error at a few steps
SHORT_CYCLES = 10
START_STEPS = 8
STEP = 20e-12
# the settling run's events are the behavioural DCO's and the TDC's, whose edges the truncation
# error control resolves: over 8 cycles at typ a 100 ps step read the same errors within one TDC
# decision and cut the CPU time by 13 %
SETTLING_STEP = 100e-12
PRESET_BITS = 10
# bias_en is high from the start, as after power-up, so the bias is settled at the operating
# point and the ring's period is steady from its first cycles; the quiet runs are judged over
# JUDGED_LENGTH from this long after reset, or from the preset's landing if that comes later
SETTLED = 14e-9
JUDGED_LENGTH = 23e-9
# the quiet runs' period is taken over whole reference cycles of the judged span
JUDGED_CYCLES = 2
# the second quiet run's landing is predicted from the first run's dith_clk edges, which its
# other whole code moves by up to about 150 ps at slow, so the span starts half a dith_clk
# interval after the predicted landing; its first judged edge is the next one either way
LAND_MARGIN = T_TARGET
QUIET_LENGTH = SETTLED + JUDGED_LENGTH
# the first quiet run's reference rises during reset, so that its first falling edge after reset
# writes the preset at 7 ns and the preset lands before the judged span
QUIET_REF_START = 2e-9
# the ten-cycle run's drift is fitted over the cycles after the correction's first writes land
DRIFT_FIRST = 3
# the model's predicted slope agrees with the measured one within this share of the larger
SLOPE_TOLERANCE = 0.25
# the word written after a comparison reaches the code 1.3 to 1.7 reference periods after it
# at N = 5, so the code held from 1.5 to 2.5 periods after a comparison is that comparison's
HELD_WINDOW = (1.5, 2.5)
VVP = ROOT / "build/logic/loop_cosim.vvp"
# ngspice lowercases the strings of a .model line, so the logic is copied into each run
# folder and named there in lower case (a clone under mktemp's mixed-case folder lost it)
VVP_NAME = "loop_cosim.vvp"

BANDS = [f"c_{k}" for k in range(15)]
FINE = [f"f1a_{k}" for k in range(8)] + [f"f1b_{k}" for k in range(8)] + [f"f2_{k}" for k in range(8)]
TDC = [f"q_{k}" for k in range(32)] + ["sign"]
SAVES = ["ref", "fb", "dith_clk", "vdda#branch"] + FINE + BANDS + TDC
# the retimed lines at each fine stage with their complements inside it, and the nodes of the
# stage's tri-state buffers, for the margin from a line change to the stage's next edge; the
# retiming takes the logic's lines on capture's rise
STAGE_LINES = {stage: [f"xmacro.{name}" for name in names] for stage, names in dco_bench.STAGE_LINES.items()}
STAGE_NODES = {stage: [f"xmacro.{name}" for name in names] for stage, names in dco_bench.STAGE_NODES.items()}
RETIMED_INPUTS = dco_bench.RETIMED_INPUTS
CAPTURE = "xmacro.xretime.capture"
# the retimed f1a and f2 lines that the ring runs at, inside the macro
RETIMED = ([f"xmacro.f1a_q_{k}" for k in range(7)] + [f"xmacro.f2_q_{k}" for k in range(7)])
TRANSISTOR_SAVES = (SAVES + ["clk_out", CAPTURE] + [line for lines in STAGE_LINES.values() for line in lines]
                    + sorted({node for nodes in STAGE_NODES.values() for node in nodes}))


def decode_fine(levels):
    """Fine code from the 24 thermometer lines (f1a, f1b, f2 order)."""
    levels = list(levels)
    if len(levels) != len(FINE) or any(level not in (0, 1) for level in levels):
        raise ValueError(f"expected {len(FINE)} code lines of 0 or 1, got {levels!r}")
    f1a, f2 = levels[:8], levels[16:]
    return 8 * int(sum(f1a)) + int(sum(f2))


def decode_retimed(levels):
    """Fine code from the 14 retimed thermometer lines (f1a_q, then f2_q)."""
    levels = list(levels)
    if len(levels) != len(RETIMED) or any(level not in (0, 1) for level in levels):
        raise ValueError(f"expected {len(RETIMED)} retimed lines of 0 or 1, got {levels!r}")
    f1a, f2 = levels[:7], levels[7:]
    for name, bank in (("f1a", f1a), ("f2", f2)):
        if bank != sorted(bank, reverse=True):
            raise ValueError(f"the retimed {name} lines {bank} are not a thermometer code")
    return 8 * int(sum(f1a)) + int(sum(f2))


def retimed_codes(data, vdd):
    """A function giving the code that the ring runs at, read from the retimed lines at given times (s)."""
    def code_at(times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        levels = np.vstack([np.interp(times, data["time"], data[n]) > vdd / 2 for n in RETIMED]).T
        return np.array([decode_retimed(row.astype(int)) for row in levels], dtype=int)
    return code_at


def decode_tdc(levels):
    """Signed TDC word from the 32 q lines and sign, as the logic counts them."""
    levels = list(levels)
    if len(levels) != len(TDC) or any(level not in (0, 1) for level in levels):
        raise ValueError(f"expected {len(TDC)} TDC lines of 0 or 1, got {levels!r}")
    count = int(sum(levels[:32]))
    return count if levels[32] else -count


def tdc_words(data, vdd, times):
    """TDC words read from the q lines and sign at the given times (s)."""
    levels = np.vstack([np.interp(times, data["time"], data[n]) > vdd / 2 for n in TDC]).T
    return np.array([decode_tdc(row) for row in levels], dtype=int)


def falls_after(edges, falls):
    """The first falling edge after each edge, where the filter takes that comparison's word."""
    falls = np.asarray(falls, dtype=float)
    index = np.searchsorted(falls, edges, side="right")
    if np.any(index >= falls.size):
        raise SimulationError("a comparison has no falling reference edge after it in the record")
    return falls[index]


def ring_period(rises, code_at, whole, periods, start, cycles):
    """Mean ring period (s) at the whole code over whole reference cycles, from clk_out's rises.

    The periods that start within cycles reference periods from start are taken, each paired with
    the retimed code at its start, middle and end. A period in which the code changes is left out,
    and every other is moved to the whole code by the bare DCO's difference between its code and
    the whole code (periods maps codes to s). Whole reference cycles hold the same share of the
    periods that the reference's own switching shortens.
    """
    rises = measure._edges("clk_out rising edges", rises, 3)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of reference cycles, not {cycles!r}")
    if not np.isfinite(start):
        raise ValueError(f"start must be finite, not {start!r}")
    end = start + cycles * T_REF
    if rises[0] > start or rises[-1] < end:
        raise ValueError(f"the clk_out edges from {rises[0] * 1e9:.3f} to {rises[-1] * 1e9:.3f} ns do not "
                         f"span the {cycles} reference cycles from {start * 1e9:.3f} ns")
    first = np.flatnonzero((rises[:-1] >= start) & (rises[:-1] < end))
    begin, finish = rises[first], rises[first + 1]
    codes = np.vstack([code_at(begin + 1e-12), code_at(0.5 * (begin + finish)), code_at(finish - 1e-12)])
    steady = np.all(codes == codes[0], axis=0)
    if np.count_nonzero(steady) < 3:
        raise ValueError(f"{np.count_nonzero(steady)} periods at one code, at least 3 needed")
    if whole not in periods or any(int(code) not in periods for code in codes[0, steady]):
        raise ValueError("a period's code was not measured on the bare DCO")
    moved = [periods[int(code)] - periods[whole] for code in codes[0, steady]]
    return float(np.mean((finish - begin)[steady] - np.array(moved)))


def preset_step(periods, code):
    """Mean step (s a code) of the bare DCO over the codes from one below code's whole code to two
    above, where the loop runs near a preset of code."""
    whole = int(np.floor(code))
    measured = [c for c in range(whole - 1, whole + 3) if c in periods]
    if len(measured) < 2 or whole not in measured or whole + 1 not in measured:
        raise ValueError(f"codes {whole} and {whole + 1} around {code!r} were not both measured")
    low, high = measured[0], measured[-1]
    step = (periods[high] - periods[low]) / (high - low)
    if not np.isfinite(step) or step <= 0:
        raise ValueError(f"the periods around code {code!r} do not rise")
    return float(step)


def placement_shift(quiet_land, run_land, edge, quiet_offset, run_offset, whole_offset=0.0):
    """Delay (s) of a run's feedback edge near time edge against the quiet run's edge there.

    Both runs hold their preset's whole code from the ring's start until their preset lands (at
    quiet_land and run_land), the run's whole code whole_offset (s) over the quiet run's period,
    and then run quiet_offset and run_offset (s) over the quiet run's whole code's period.
    """
    values = (quiet_land, run_land, edge, quiet_offset, run_offset, whole_offset)
    if not all(isinstance(v, (int, float, np.integer, np.floating)) and not isinstance(v, bool)
               and np.isfinite(v) for v in values):
        raise ValueError(f"placement figures must be finite, not {values!r}")
    extra = (max(0.0, min(edge, run_land) - EN_RISE) * whole_offset + max(0.0, edge - run_land) * run_offset
             - max(0.0, edge - quiet_land) * quiet_offset)
    return extra / T_TARGET


def correction_drift(errors, first=DRIFT_FIRST):
    """Slope (s a cycle) of the phase errors from cycle first on, after the correction has landed."""
    errors = np.asarray(errors, dtype=float)[first:]
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{errors.size} finite errors after cycle {first}, at least 3 needed")
    return float(np.polyfit(np.arange(errors.size, dtype=float), errors, 1)[0])


def held_slope(errors, cycles, samples, codes, end):
    """Slope (codes a second) of the mean code held over HELD_WINDOW after each comparison against its error.

    Comparisons whose window runs past the record's end are left out.
    """
    first, last = HELD_WINDOW
    held = [codes[(samples > cycle + first * T_REF) & (samples < cycle + last * T_REF)] for cycle in cycles]
    judged = [k for k, values in enumerate(held) if values.size > 0 and cycles[k] + last * T_REF <= end]
    return measure.code_response(np.asarray(errors)[judged], [float(np.mean(held[k])) for k in judged])


def slopes_agree(measured, predicted, tolerance=SLOPE_TOLERANCE):
    """Whether two slopes agree within tolerance of the larger magnitude, with the same sign."""
    for name, value in (("measured", measured), ("predicted", predicted)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
            raise ValueError(f"the {name} slope must be a finite number, not {value!r}")
    larger = max(abs(measured), abs(predicted))
    if larger == 0:
        raise ValueError("both slopes are zero")
    return bool(measured * predicted > 0 and abs(measured - predicted) <= tolerance * larger)


def preset_word(code):
    """The 6.10 fixed-point preset word for a fractional fine code."""
    if isinstance(code, bool) or not isinstance(code, (int, float, np.integer, np.floating)) or not 0 <= code < 64:
        raise ValueError(f"preset code must lie in 0 to 64, not {code!r}")
    return min(int(round(code * 2 ** PRESET_BITS)), 64 * 2 ** PRESET_BITS - 1)


def fractional_code(periods, target):
    """Fine code (with a fraction) whose mean period is target, between the two measured codes that bracket it.

    The modulator dithers between neighbouring codes, so the mean period is the straight line
    between their periods. periods maps consecutive codes to periods (s).
    """
    if not isinstance(periods, dict) or len(periods) < 2:
        raise ValueError("at least two measured codes are needed")
    codes = sorted(periods)
    if any(not isinstance(code, (int, np.integer)) or isinstance(code, bool) for code in codes):
        raise ValueError(f"codes must be whole numbers, not {codes!r}")
    values = np.array([periods[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("periods must be positive and finite")
    target = float(target)
    for low, high, first, second in zip(codes, codes[1:], values, values[1:]):
        if high == low + 1 and second > first and first <= target <= second:
            return low + (target - first) / (second - first)
    raise ValueError(f"no pair of neighbouring codes brackets {target * 1e12:.2f} ps with a rising period")


def fine_step(periods):
    """Mean period step (s) a code over the measured codes."""
    codes = sorted(periods)
    if len(codes) < 2 or codes[-1] == codes[0]:
        raise ValueError("at least two different codes are needed")
    return (periods[codes[-1]] - periods[codes[0]]) / (codes[-1] - codes[0])


def loop_deck(band, fine, ref_on, ref_start, stop, gains, dco_fit=None):
    """The loop deck: the whole macro on transistors, or with dco_fit the behavioural DCO and dividers.

    dco_fit is (t0, slope): the behavioural DCO's period is t0 + slope * code (s) in the preset band.
    """
    vdd = spice.vdd()
    lines = ["cauvet transistor loop" if dco_fit is None else "cauvet loop on a behavioural DCO and dividers"]
    lines += spice.header_lines()
    lines += spice.netlist_lines()
    lines += [
        f'.include "{ROOT / "spice/dco.spice"}"',
        f'.include "{ROOT / "spice/retime_bit.spice"}"',
        f'.include "{ROOT / "spice/code_retime.spice"}"',
        f'.include "{ROOT / "spice/cauvet_analog.spice"}"',
        f'.include "{spice.STDCELLS}"',
        "",
        "* the macro, its code drivers and the buffers of its outputs to the logic are measured on vdda",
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
        "* bench levels: bias enable, enable, reset, ratio 5",
        f"ven en_source 0 pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + 100e-12:.6e} {vdd})",
        "ren en_source en 1k",
        "rbias_en vdda bias_en 1k",
        f"vrst rst_source 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 100e-12:.6e} {vdd})",
        "rrst rst_source rst_n 1k",
        "rn2 vdda n_2 1k",
        "rn1 n_1 0 1k",
        "rn0 vdda n_0 1k",
        "",
    ]
    lines += macro_lines(vdd, dco_fit)
    lines += [
        "",
        "* logic inputs through kit buffers",
    ]
    for name in TDC + ["dith_clk"]:
        lines.append(f"xin_{name} {name}_b {name} vdda 0 sg13g2_buf_2")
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
        f'+ sim_args=["{VVP_NAME}" "+band={band}" "+fine={preset_word(fine)}" "+kp={gains["kp"]}" "+ki={gains["ki"]}"'
        f' "+gear={gains["gear"]}"]',
        "",
        "* code lines through kit buffers; the behavioural DCO is no load, so there the bridge drives it",
        "aoutputs [clr_d " + " ".join(f"{n}_d" for n in BANDS + FINE) + "]",
        "+ [clr_a " + " ".join(f"{n}_a" if dco_fit is None else n for n in BANDS + FINE) + "] code_bridge",
        f".model code_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f}"
        " input_load=1f t_rise=30p t_fall=30p)",
    ]
    for name in ["clr"] + (BANDS + FINE if dco_fit is None else []):
        lines.append(f"xout_{name} {name} {name}_a vdda 0 sg13g2_buf_2")
    # a .nodeset starts the solver from the stopped ring's levels; an .ic, which holds them, broke
    # the operating point at slow (doc/failures/loop-fast-operating-point). with bias_en following
    # en the bias was off at the operating point, and KLU's operating point failed at fast
    if dco_fit is None:
        lines += [
            "",
            "* stopped ring as the operating point's first guess",
            # dco_out rests high, so the ring node is high and fine2's mixing node before its
            # restoring inverter is low
            ".nodeset v(xmacro.xdco.ca)=0 v(xmacro.xdco.xfine1.cb)=0 v(xmacro.xdco.xfine2.mix)=0",
        ]
    saves = TRANSISTOR_SAVES if dco_fit is None else SAVES
    step = STEP if dco_fit is None else SETTLING_STEP
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "save " + " ".join(saves),
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        "rusage all",
        "wrdata loop.dat " + " ".join(f"v({s})" if s != "vdda#branch" else "i(vdda)" for s in saves),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), saves


def macro_lines(vdd, dco_fit):
    """The macro: cauvet_analog on transistors, or the behavioural DCO and dividers with the
    transistor PFD and TDC wired as in cauvet_analog."""
    if dco_fit is None:
        return [
            "xmacro vdda 0 ref bias_en en " + " ".join(BANDS),
            "+ " + " ".join(FINE),
            "+ n_0 n_1 n_2 rst_n clr " + " ".join(TDC),
            "+ fb dith_clk clk_out cauvet_analog",
            "cload clk_out 0 200f",
        ]
    t0, slope = dco_fit
    if not (np.isfinite(t0) and np.isfinite(slope) and t0 > 0 and slope > 0):
        raise ValueError(f"the behavioural DCO needs a positive period and slope, not {dco_fit!r}")
    return [
        "* behavioural DCO fitted to this corner's dco bench runs in the preset band, and behavioural",
        "* dividers; the bias, ring, divider and outbuf are not simulated and their supply is not measured",
        f'.include "{ROOT / "bench/models/dco_behav.sp"}"',
        f'.include "{ROOT / "bench/models/divider_behav.sp"}"',
        "xdco vdda 0 en " + " ".join(BANDS),
        "+ " + " ".join(FINE),
        f"+ vbn vbp dco_d dco_behav t0={t0:.6e} step=0 fine={slope:.6e}",
        "xdivider dco_d rst_d fb_d dith_clk_d_source divider_behav ratio=5",
        "afeedback [fb_d dith_clk_d_source] [fb dith_clk] code_bridge",
        "* wire loads of cauvet_analog at 0.2 fF/um: divider to pfd 30 um, pfd to tdc 20 um, divider to the logic's port 50 um",
        "cw_fb fb 0 6f",
        "cw_up up 0 4f",
        "cw_dn dn 0 4f",
        "cw_dith dith_clk 0 10f",
        "xpfd vdda 0 ref fb clr up dn pfd",
        "xtdc vdda 0 up dn " + " ".join(TDC) + " tdc",
    ]


def _fine_msb_first():
    return ([f"f1a_{k}" for k in range(7, -1, -1)] + [f"f1b_{k}" for k in range(7, -1, -1)]
            + [f"f2_{k}" for k in range(7, -1, -1)])


def logic_started(log, band, fine, gains):
    """Raise unless the co-simulated logic printed its start line with these presets."""
    expected = (f"loop_cosim: band {band} fine {preset_word(fine)}/1024 kp {gains['kp']}"
                f" ki {gains['ki']} gear {gains['gear']}")
    lines = [line.strip() for line in log.splitlines() if line.startswith("loop_cosim:")]
    if lines != [expected]:
        raise SimulationError(f"the logic did not start with its presets: expected {expected!r}, got {lines!r}")


def run_loop(folder, name, band, fine, ref_on, ref_start, stop, gains, dco_fit=None):
    if not VVP.exists():
        raise SimulationError(f"missing {VVP}: run make logic")
    shutil.copy(VVP, Path(folder) / VVP_NAME)
    deck, saves = loop_deck(band, fine, ref_on, ref_start, stop, gains, dco_fit)
    solver = "KLU"
    try:
        log = spice.run(deck, folder, name, progress=stop)
    except SimulationError:
        # The transistor deck's operating point is reached only by the transient operating point,
        # which fails on one solver or the other with small changes of the deck
        # (doc/failures/loop-fast-operating-point), so a failed one is tried once on the sparse solver.
        log_path = Path(folder) / f"{name}.log"
        if dco_fit is not None or not operating_point_failed(log_path.read_text()):
            raise
        log_path.rename(Path(folder) / f"{name}_klu.log")
        progress(f"{name}: no operating point on KLU, run again on the sparse solver")
        solver = "sparse"
        log = spice.run(deck.replace("option klu\n", ""), folder, name, progress=stop)
    progress(f"{name}: operating point on {solver} by {operating_point_route(log)}")
    logic_started(log, band, fine, gains)
    (folder / "loop.dat").rename(folder / f"{name}.dat")
    return spice.read_wrdata(folder / f"{name}.dat", saves)


def operating_point_route(log):
    """How ngspice reached the operating point, from its notes in log."""
    routes = [("transient op finished successfully", "the transient operating point"),
              ("source stepping completed", "source stepping"),
              ("gmin stepping completed", "gmin stepping")]
    text = log.lower()
    if operating_point_failed(log):
        raise SimulationError("the log shows a failed operating point")
    for note, route in routes:
        if note in text:
            return route
    if "initial transient solution" not in text:
        raise SimulationError("the log shows no operating point")
    return "Newton iteration"


def band_position(ends, target):
    """Fine code (with a fraction) at which the straight line between codes 0 and 63 meets target."""
    low, high = float(ends[0]), float(ends[63])
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise ValueError(f"codes 0 and 63 must give rising periods, not {low!r} and {high!r}")
    return 63 * (float(target) - low) / (high - low)


def preset_codes():
    """Band, and the periods of the fine codes around T_TARGET, from this corner's own DCO.

    The bare DCO is measured with the dco bench's 10 ps step, not the loop's 20 ps: the loop
    deck's many events keep its actual step near 10 ps, and a 20 ps preset came 3 codes low.
    The codes around the target are read after the dco bench's start hold, because the first
    code read from rest carries the bias's settling into the step near the preset.
    """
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

    # neighbouring bands overlap, so a target in a band's outer quarter can also lie in the
    # neighbour, where the loop keeps room on both sides of the preset
    position = band_position(ends, T_TARGET)
    neighbour = band + 1 if position > 47 else band - 1 if position < 16 else None
    if neighbour is not None and 0 <= neighbour <= 15:
        other = dco_bench.code_periods(neighbour, [0, 63])
        if other[0] <= T_TARGET <= other[63] and abs(band_position(other, T_TARGET) - 31.5) < abs(position - 31.5):
            band, ends = neighbour, other

    # the curve bows within a group of eight codes, so a nearest code on the edge of the set moves it once
    estimate = int(round(band_position(ends, T_TARGET)))
    periods = {}
    for _ in range(2):
        codes = [code for code in range(estimate - 3, estimate + 4) if 0 <= code <= 63 and code not in periods]
        periods.update(dco_bench.code_periods(band, codes, hold=dco_bench.start_hold()))
        code = min(periods, key=lambda c: abs(periods[c] - T_TARGET))
        if code not in (min(periods), max(periods)) or code in (0, 63):
            break
        estimate = code + (3 if code == max(periods) else -3)
    return band, periods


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


def dith_phase(ref_edges, dith_edges):
    """Median time (s) from a reference edge to the next rising dith_clk edge, over the given edges."""
    ref = measure._edges("reference edges", ref_edges, 1)
    dith = measure._edges("dith_clk edges", dith_edges, 2)
    after = np.searchsorted(dith, ref)
    inside = after < dith.size
    if not np.any(inside):
        raise measure.MeasureError("no dith_clk edge follows a reference edge")
    return float(np.median(dith[after[inside]] - ref[inside]))


def fit_dco(periods, offset=0.0):
    """(t0, slope) of the straight line through the measured periods (s) against code, moved by offset (s)."""
    if not isinstance(periods, dict) or len(periods) < 2:
        raise ValueError("at least two measured codes are needed")
    codes = sorted(periods)
    if any(not isinstance(code, (int, np.integer)) or isinstance(code, bool) for code in codes):
        raise ValueError(f"codes must be whole numbers, not {codes!r}")
    values = np.array([periods[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or not np.isfinite(offset):
        raise ValueError("periods and offset must be finite, and periods positive")
    slope, t0 = np.polyfit(np.array(codes, dtype=float), values, 1)
    if slope <= 0:
        raise ValueError(f"the periods fall with the code (slope {slope * 1e12:.3f} ps a code)")
    return float(t0 + offset), float(slope)


def read_codes(data, vdd):
    """Sample times and fine codes, read from the code lines at dith_clk's falling edges.

    The lines are read half a dith_clk cycle after they change, because lines that change
    together reach the DCO a few ps apart.
    """
    samples = measure.crossings(data["time"], data["dith_clk"], vdd / 2, "fall")
    levels = np.vstack([np.interp(samples, data["time"], data[n]) > vdd / 2 for n in FINE]).T
    return samples, np.array([decode_fine(row) for row in levels])


def analyse_settling(folder, plot=None, whole=False):
    """Lock and phase error of the settling run (behavioural DCO and dividers) in folder, or with
    whole of the 46-cycle run with every block on transistors."""
    run = "whole" if whole else "settling"
    setup = json.loads((folder / "loop.json").read_text())
    data = spice.read_wrdata(folder / ("" if whole else "settling") / f"loop_{run}.dat",
                             TRANSISTOR_SAVES if whole else SAVES)
    ref = rising_edges(data, "ref")
    fb = rising_edges(data, "fb")
    ref = ref[ref > setup[f"{run}_ref_start"] + 0.5 * T_REF]
    errors = measure.edge_errors(ref, fb, end=data["time"][-1])
    if errors.size < LOCK_CYCLES + 1:
        raise SimulationError(f"only {errors.size} comparisons in the {run} run")
    from cauvet import model
    cycles = ref[:errors.size]
    falls = measure.crossings(data["time"], data["ref"], setup["vdd"] / 2, "fall")
    words = tdc_words(data, setup["vdd"], falls_after(cycles, falls))
    verdict = model.lock(errors, words)

    # the whole run's figures carry its name, so that they are never read as the bench's
    prefix = "whole_" if whole else ""
    if whole:
        print("# whole run: every block on transistors, the logic")
    else:
        print("# settling run: behavioural DCO and dividers, transistor PFD and TDC, the logic")
    print(f"{prefix}initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"{prefix}worst_error_ps = {verdict['worst'] * 1e12:.2f}")
    print(f"{prefix}drift_ps = {verdict['drift'] * 1e12:.2f}")
    print(f"{prefix}slips = {verdict['slips']}")
    print(f"{prefix}mean_word = {verdict['mean_word']:.3f}")
    print(f"{prefix}cycles = {errors.size}")
    print(f"{prefix or 'settling_'}locked = {int(verdict['locked'])}")
    print(f"{prefix}phase_error_ps = {verdict['phase_error'] * 1e12:.2f}")
    if whole:
        window = (cycles[-LOCK_CYCLES] - 0.5 * T_REF, cycles[-1] + 0.5 * T_REF)
        power = measure.average_power(data["time"], data["vdda#branch"], setup["vdd"], *window)
        print(f"whole_power_mw = {power * 1e3:.4f}")
        line_margins(data, setup["vdd"], prefix)
    np.savetxt(folder / f"{run}_phase_error.txt", np.column_stack([cycles, errors, words]))

    if plot:
        from cauvet import plots

        samples, codes = read_codes(data, setup["vdd"])
        # the model starts from the run's first error and preset, and locks on the run's mean code
        transfer = read_transfer(folder)
        window = (cycles[-LOCK_CYCLES] - 0.5 * T_REF, cycles[-1] + 0.5 * T_REF)
        judged = (samples > window[0]) & (samples < window[1])
        lock_code = float(np.mean(codes[judged]))
        dith = rising_edges(data, "dith_clk")
        dith = dith[(dith > window[0]) & (dith < window[1])]
        phase = dith_phase(cycles[-LOCK_CYCLES:], dith)
        prediction = model.simulate(
            setup["tdc_tau"], 0.0, 0.0, setup["fine_step"], N, float(errors[0]),
            setup["kp"], setup["ki"], setup["gear"], lock_code, setup["fine" if whole else "settling_fine"], phase,
            steps=errors.size, sweep=(transfer[:, 0], transfer[:, 1], transfer[:, 2]))
        prediction = prediction._replace(time=prediction.time + cycles[0],
                                         code_time=prediction.code_time + cycles[0])
        what = "Whole transistor run" if whole else "Settling run (behavioural DCO)"
        plots.lock_transient(plot, cycles, errors, samples, codes, model=prediction,
                             title=f"{what} and model, {setup['corner']}, N = {N}")
    return bool(verdict["locked"])


def analyse_transistor(folder):
    """Count, correction and power of the short run on transistors, started near lock, in folder."""
    setup = json.loads((folder / "loop.json").read_text())
    data = spice.read_wrdata(folder / "transistor" / "loop_transistor.dat", TRANSISTOR_SAVES)
    vdd = setup["vdd"]
    ref = rising_edges(data, "ref")
    fb = rising_edges(data, "fb")
    ref = ref[ref > setup["transistor_ref_start"] + 0.5 * T_REF]
    errors = measure.edge_errors(ref, fb, end=data["time"][-1])
    if errors.size < SHORT_CYCLES:
        raise SimulationError(f"only {errors.size} comparisons in the transistor run, {SHORT_CYCLES} expected")
    errors = errors[:SHORT_CYCLES]
    cycles = ref[:SHORT_CYCLES]
    if np.any(np.isnan(errors)):
        raise SimulationError(f"the transistor run slipped: errors {np.round(errors * 1e12, 1).tolist()} ps")

    # the right count: N output edges between consecutive feedback edges
    owned = fb[(fb > cycles[0] - 0.5 * T_REF) & (fb < cycles[-1] + 0.5 * T_REF)]
    counts = measure.edges_between(owned, rising_edges(data, "clk_out"))
    count_ok = bool(owned.size == SHORT_CYCLES and np.all(counts == N))

    # the right sign: the code held over the cycle after each comparison falls as the error rises
    samples, codes = read_codes(data, vdd)
    end = data["time"][-1]
    slope = held_slope(errors, cycles, samples, codes, end)
    sign_ok = slope < 0

    # the model replays the run's own TDC words through the filter, the crossing and the modulator
    from cauvet import model
    falls = measure.crossings(data["time"], data["ref"], vdd / 2, "fall")
    release = falls[falls > setup["transistor_ref_start"]][0]
    sampled = falls_after(cycles, falls)
    words = tdc_words(data, vdd, sampled)
    dith = rising_edges(data, "dith_clk")
    writes = np.concatenate([[release], sampled[sampled < end]])
    replayed = model.replay(words, writes, dith, setup["kp"], setup["ki"], setup["gear"], setup["fine"])
    before = np.searchsorted(dith, samples, side="right") - 1
    predicted = np.where(before >= 0, replayed[np.maximum(before, 0)], int(np.floor(setup["fine"])))
    predicted_slope = held_slope(errors, cycles, samples, predicted, end)
    after_release = samples > release
    matched = float(np.mean(predicted[after_release] == codes[after_release]))
    drift = correction_drift(errors)

    # the model from the same preset, start error and dith_clk phase, with this bench's own DCO gain
    # at the preset and TDC transfer; the edge errors are compared, since the replay equals the logic
    # by construction
    transfer = read_transfer(folder)
    phase = dith_phase(cycles, dith)
    modelled = model_step(errors, transfer, setup["tdc_tau"], setup["preset_step"], setup["kp"], setup["ki"],
                          setup["gear"], setup["fine"], phase)
    error_pct = model.step_error_pct(errors, modelled.x)
    tdc = model.make_tdc(setup["tdc_tau"], 0.0, 0.0, (transfer[:, 0], transfer[:, 1], transfer[:, 2]))
    bench_words = [tdc(error) for error in errors]

    # the code at which the phase would stand still: the mean code from the fourth comparison to the
    # last less the phase gained between them, not the fitted drift, since kp still moves the phase there
    span = (samples > cycles[DRIFT_FIRST]) & (samples < cycles[-1])
    gained = (errors[-1] - errors[DRIFT_FIRST]) / (errors.size - 1 - DRIFT_FIRST)
    lock_code = float(np.mean(codes[span])) - gained / (N * setup["preset_step"])

    # power over the cycles after the correction's first two
    window = (cycles[2] - 0.5 * T_REF, cycles[-1] + 0.5 * T_REF)
    power = measure.average_power(data["time"], data["vdda#branch"], vdd, *window)

    print("# transistor run: every block on transistors, started near lock")
    print(f"transistor_errors_ps = {' '.join(f'{e * 1e12:.1f}' for e in errors)}")
    print(f"transistor_edges_per_feedback = {' '.join(str(int(c)) for c in counts)}")
    print(f"transistor_count_ok = {int(count_ok)}")
    tau = setup["tdc_tau"]
    print(f"transistor_words = {' '.join(str(int(w)) for w in words)}")
    print(f"transistor_bench_words = {' '.join(str(int(w)) for w in bench_words)}")
    print(f"transistor_code_per_step = {slope * tau:.4f}")
    print(f"transistor_code_per_step_model = {predicted_slope * tau:.4f}")
    agrees = slopes_agree(slope, predicted_slope)
    print(f"transistor_slope_agrees = {int(agrees)}")
    print(f"transistor_codes_replayed = {matched:.3f}")
    # the held slope alone can miss a doubled kp when the integral carries most of the held code
    replay_ok = matched == 1.0
    print(f"transistor_replay_ok = {int(replay_ok)}")
    print(f"transistor_sign_ok = {int(sign_ok)}")
    print(f"transistor_drift_ps_per_cycle = {drift * 1e12:.2f}")
    print(f"transistor_preset_error_codes = {setup['fine'] - lock_code:.3f}")
    print(f"transistor_phase_error_ps = {float(np.mean(errors[-4:])) * 1e12:.2f}")
    print(f"transistor_dith_phase_ps = {phase * 1e12:.1f}")
    print(f"model_errors_ps = {' '.join(f'{e * 1e12:.1f}' for e in modelled.x)}")
    print(f"model_words = {' '.join(str(int(w)) for w in modelled.e)}")
    print(f"model_error_pct = {error_pct:.2f}")
    # macro, code drivers and the buffers of the TDC outputs and dith_clk, all on vdda
    print(f"power_mw = {power * 1e3:.4f}")
    line_margins(data, vdd)
    np.savetxt(folder / "transistor_phase_error.txt", np.column_stack([cycles, errors]))
    return count_ok and sign_ok and agrees and replay_ok


TRANSFER_FILE = "tdc_transfer.txt"
# the ten-cycle run's figures that the model's step takes
RECORD = ("transistor_errors_ps", "transistor_dith_phase_ps", "tdc_tau_ps", "fine_step_ps", "kp_register",
          "ki_register", "gear_cycles", "preset_fine")


def model_step(errors, transfer, tau, fine_step, kp, ki, gear, preset, phase):
    """The model's edge errors over the ten cycles from the run's first error (s), preset and
    dith_clk phase, with the DCO gain (fine step, s) and TDC transfer (rows of delay s, count, sign)
    measured at this corner. The DCO is taken to lock at the preset, which the quiet runs measured,
    and the synchroniser outcome is the one the replay of the run's words matched."""
    from cauvet import model
    transfer = np.asarray(transfer, dtype=float)
    if transfer.ndim != 2 or transfer.shape[1] != 3:
        raise ValueError("the TDC transfer must be rows of delay, count and sign")
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        raise ValueError("at least three finite edge errors are needed")
    return model.simulate(tau, 0.0, 0.0, fine_step, N, float(errors[0]), int(kp), int(ki), int(gear), preset,
                          preset, phase, steps=errors.size, outcome="taken",
                          sweep=(transfer[:, 0], transfer[:, 1], transfer[:, 2]))


def read_record(text):
    """The RECORD figures of a loop bench log ("name = value" lines), in seconds where the log has ps."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in RECORD:
            if name.strip() in found:
                raise measure.MeasureError(f"{name.strip()} appears twice in the record")
            try:
                found[name.strip()] = [float(item) for item in value.split()]
            except ValueError:
                raise measure.MeasureError(f"{name.strip()} holds a value that is not a number: {value!r}") from None
    missing = [name for name in RECORD if name not in found]
    if missing:
        raise measure.MeasureError(f"the record has no {', '.join(missing)}")
    for name, values in found.items():
        if not values or not np.all(np.isfinite(values)) or (name != "transistor_errors_ps" and len(values) != 1):
            raise measure.MeasureError(f"{name} must be {'finite values' if name == 'transistor_errors_ps' else 'one finite value'}")
    scalar = {name: values[0] for name, values in found.items()}
    return dict(errors=np.array(found["transistor_errors_ps"]) * 1e-12, phase=scalar["transistor_dith_phase_ps"] * 1e-12,
                tau=scalar["tdc_tau_ps"] * 1e-12, fine_step=scalar["fine_step_ps"] * 1e-12,
                kp=int(scalar["kp_register"]), ki=int(scalar["ki_register"]), gear=int(scalar["gear_cycles"]),
                preset=scalar["preset_fine"])


def tdc_transfer(folder):
    """The PFD and TDC with the loop's drivers at the loop's own step, kept in the run folder."""
    from cauvet import model_blocks
    found = model_blocks.tdc_transfer(max_step=STEP)
    np.savetxt(folder / TRANSFER_FILE, np.asarray(found["table"], dtype=float),
               header="delay s, count, sign: the PFD and TDC at the loop bench's maximum step")
    return found


def read_transfer(folder):
    """The bench's own PFD and TDC transfer (rows of delay s, count, sign), from its run folder."""
    path = folder / TRANSFER_FILE
    if not path.exists():
        raise SimulationError(f"no TDC transfer {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds no table of delay, count and sign")
    return table


def line_margins(data, vdd, prefix=""):
    """Print each fine stage's worst margin from a change of its retimed lines to its next edge, and
    the retiming's setup and hold against the logic's line changes, after the bias has settled."""
    print(f"# code lines in the lock band of N = {N}")
    after = RELEASE + SETTLED
    for stage in STAGE_LINES:
        lines = {line: data[line] for line in STAGE_LINES[stage]}
        nodes = {node: data[node] for node in STAGE_NODES[stage]}
        # a change after a node's last edge in the record has no next edge there, so it is counted apart
        end = measure.last_edge(data["time"], nodes, vdd)
        margin, gap, count = measure.stage_margin(data["time"], lines, nodes, vdd, after=after, until=end)
        left = sum(1 for change in measure.changes_after(data["time"], lines, vdd, after) if change[0] >= end)
        print(f"{prefix}{stage}_line_changes = {count}")
        print(f"{prefix}{stage}_line_changes_after_record = {left}")
        if count:
            print(f"{prefix}{stage}_line_margin_ps = {margin * 1e12:.1f}")
            print(f"{prefix}{stage}_change_to_edge_ps = {gap * 1e12:.1f}")
    # a change after the record's last capture has no capture in the record, so it is counted apart
    inputs = {line: data[line] for line in RETIMED_INPUTS}
    last = measure.crossings(data["time"], data[CAPTURE], vdd / 2, "rise")[-1]
    setup, hold, count, left = measure.capture_margins(data["time"], inputs, data[CAPTURE], vdd, after=after,
                                                       until=last)
    print(f"{prefix}capture_changes = {count}")
    print(f"{prefix}capture_changes_after_record = {left}")
    if count:
        print(f"{prefix}capture_setup_ps = {setup * 1e12:.1f}")
        print(f"{prefix}capture_hold_ps = {hold * 1e12:.1f}")


def analyse(folder, plot=None):
    settled = analyse_settling(folder, plot)
    transistor = analyse_transistor(folder)
    print(f"locked = {int(settled and transistor)}")


def preset_and_quiet(folder, steps):
    """Steps 1 and 2 of both benches: the preset from this corner's DCO, corrected by the transistor
    loop's period with the modulator running, the gains and the reference path's delay."""
    from cauvet import model

    print(f"step 1 of {steps}: preset codes from the DCO", flush=True)
    band, periods = preset_codes()
    bare = fractional_code(periods, T_TARGET)
    step = fine_step(periods)
    print(f"preset_band = {band}")
    print(f"mean_fine_step_ps = {step * 1e12:.3f}")

    # the reference runs and kp = ki = 0, so the code dithers around the bare preset
    print(f"step 2 of {steps}: the transistor loop with the modulator running and kp = ki = 0, beside the"
          " reference path and the PFD and TDC transfer", flush=True)
    quiet_gains = dict(kp=0, ki=0, gear=model.GEAR_CYCLES)
    data, delay, transfer = in_parallel(
        lambda: run_loop(folder, "loop_quiet", band, bare, True, QUIET_REF_START, RELEASE + QUIET_LENGTH,
                         quiet_gains),
        lambda: reference_delay(spice.run_folder(f"{folder.name}/reference")),
        lambda: tdc_transfer(folder))
    tau = transfer["tau_s"]
    defaults = model.loop_defaults(tau, step, N)
    gains = dict(kp=defaults.kp_register, ki=defaults.ki_register, gear=defaults.gear_cycles)
    plant = SimpleNamespace(tau=tau)
    print(f"tdc_tau_ps = {tau * 1e12:.3f}")
    print(f"loop_gain = {N * step / tau:.4f}")
    print(f"kp_register = {gains['kp']}")
    print(f"ki_register = {gains['ki']}")
    print(f"gear_cycles = {gains['gear']}")
    first = quiet_figures(data, periods, bare, "the first quiet run")
    print(f"preset_fine_bare = {bare:.4f}")
    print(f"loop_period_ps = {first['period'] * 1e12:.3f}")
    first_fine = moved_preset(periods, bare, first["period"], step)
    print(f"preset_fine_first = {first_fine:.4f}")
    return band, periods, first_fine, step, plant, gains, first, delay


def second_quiet(folder, band, periods, first_fine, step, gains, first, delay):
    """The second quiet run at the first preset, placed near zero error: the bench's preset and the
    feedback edges against which the transistor runs are placed."""
    # The second quiet run holds the first preset with its comparisons placed near zero error, so
    # that its code pattern and its PFD and TDC events are those of the closed loop near lock. The
    # first run compares edges nanoseconds apart, and at fast its deck's period missed the closed
    # loop's by 1.3 ps (doc/failures/loop-repairs-attempt-2).
    edge = first["later"][first["later"] > RELEASE + SETTLED]
    if edge.size == 0:
        raise SimulationError("the first quiet run gave no feedback edge in its judged span")
    first["run_offset"] = T_TARGET - first["whole_period"]
    first["whole_offset"] = periods[int(np.floor(first_fine))] - periods[first["whole"]]

    # its reference starts as early as the record allows, and its judged span begins once its
    # preset has landed, which the reference's phase sets
    lead = int((edge[0] - delay) // T_REF)
    quiet_start, _ = place_reference(first, edge[0], 0.0, delay, lead)
    if quiet_start < 0:
        quiet_start, _ = place_reference(first, edge[0], 0.0, delay, lead - 1)
    judged = judged_start(first["dith"], release_fall(quiet_start, delay))
    progress(f"quiet_ref_start_ns = {quiet_start * 1e9:.3f}")
    progress(f"quiet_judged_from_ns = {judged * 1e9:.3f}")
    data = run_loop(folder, "loop_quiet_second", band, first_fine, True, quiet_start, judged + JUDGED_LENGTH,
                    dict(gains, kp=0, ki=0))
    quiet = quiet_figures(data, periods, first_fine, "the second quiet run", judged)
    errors = quiet_errors(data, quiet_start, judged)
    progress(f"quiet_errors_ps = {' '.join(f'{e * 1e12:.1f}' for e in errors)}")
    progress(f"loop_period_first_ps = {quiet['period'] * 1e12:.3f}")
    fine = moved_preset(periods, first_fine, quiet["period"], step)
    progress(f"preset_fine = {fine:.4f}")
    quiet["run_offset"] = T_TARGET - quiet["whole_period"]
    quiet["whole_offset"] = periods[int(np.floor(fine))] - periods[quiet["whole"]]
    return fine, quiet


def exact_fit(periods, preset):
    """The behavioural DCO's line: the bare DCO's measured line moved to give exactly the target at preset."""
    t0, slope = fit_dco(periods)
    return fit_dco(periods, T_TARGET - (t0 + slope * preset))


def release_fall(start, delay):
    """Time (s) of the first falling reference edge after reset, where the logic writes the preset,
    for a reference source that starts at start."""
    values = (start, delay)
    if not all(isinstance(v, (int, float, np.integer, np.floating)) and not isinstance(v, bool)
               and np.isfinite(v) for v in values):
        raise ValueError(f"reference start and delay must be finite, not {values!r}")
    fall = start + delay + 0.5 * T_REF
    return fall + max(0.0, np.ceil((RELEASE + 100e-12 - fall) / T_REF)) * T_REF


def judged_start(dith, release):
    """Start (s) of a quiet run's judged span: RELEASE + SETTLED, or later if the preset written at
    release lands after that (the third dith_clk edge after release, in a run on the same ring)."""
    dith = measure._edges("dith_clk edges", dith, 3)
    index = np.searchsorted(dith, release, side="right") + 2
    if index >= dith.size:
        raise SimulationError("the preset's write lies past the quiet run's dith_clk edges")
    return float(max(RELEASE + SETTLED, dith[index] + LAND_MARGIN))


def moved_preset(periods, preset, period, step):
    """The code at which the bare DCO's periods, all moved by the deck's offset at preset, reach the target.

    period is the deck's period (s) at preset.
    """
    offset = period - bracketed_period(periods, preset)
    if abs(offset) > 5 * step:
        raise SimulationError(f"the loop deck's period is {offset * 1e12:.1f} ps off the bare DCO's at code"
                              f" {preset:.3f}, more than five fine steps")
    try:
        return fractional_code(periods, T_TARGET - offset)
    except ValueError:
        return float(np.clip(preset - (period - T_TARGET) / step, 0.0, 63.999))


def bracketed_period(periods, code):
    """The bare DCO's period (s) at a fractional code, on the straight line between its two whole codes."""
    whole = int(np.floor(code))
    if whole not in periods or whole + 1 not in periods:
        raise SimulationError(f"codes {whole} and {whole + 1} around {code:.3f} were not both measured")
    return periods[whole] + (code - whole) * (periods[whole + 1] - periods[whole])


def quiet_errors(data, ref_start, judged=RELEASE + SETTLED):
    """Phase errors (s) of a quiet run's comparisons in the judged span, from judged (s)."""
    ref = rising_edges(data, "ref")
    ref = ref[(ref > ref_start + 0.5 * T_REF) & (ref > judged)]
    return measure.edge_errors(ref, rising_edges(data, "fb"), end=data["time"][-1])


def quiet_figures(data, periods, preset, what, judged=RELEASE + SETTLED):
    """Feedback edges, release, landing, the whole code's period and the deck's period at the preset
    of a quiet run with the modulator running, judged from judged (s)."""
    vdd = spice.vdd()
    later, settled = quiet_edges(data, what, judged - RELEASE)
    whole = int(np.floor(preset))
    if whole + 1 not in periods:
        raise SimulationError(f"code {whole + 1} above the preset was not measured")
    step = periods[whole + 1] - periods[whole]
    falls = measure.crossings(data["time"], data["ref"], vdd / 2, "fall")
    falls = falls[falls > RELEASE + 100e-12]
    if falls.size == 0:
        raise SimulationError(f"{what} gave no falling reference edge after reset")
    dith = rising_edges(data, "dith_clk")
    after = np.searchsorted(dith, falls[0], side="right") + 2
    if after >= dith.size or dith[after] >= settled[0]:
        raise SimulationError(f"the preset of {what} did not land before the judged span")
    whole_period = ring_period(rising_edges(data, "clk_out"), retimed_codes(data, vdd), whole, periods,
                               judged, JUDGED_CYCLES)
    quiet_offset = step * (preset - whole)
    return dict(later=later, dith=dith, release=float(falls[0]), land=float(dith[after]), whole=whole,
                whole_period=whole_period, quiet_offset=quiet_offset, period=whole_period + quiet_offset)


def place_reference(quiet, edge, error, delay, lead=1):
    """Reference start (s) whose comparison at the quiet run's feedback edge edge sees error, lead
    reference periods after the start, and the expected shift (s) of that edge in the run against
    the quiet run."""
    shift = 0.0
    for _ in range(3):
        start = edge + shift - lead * T_REF - error - delay
        index = np.searchsorted(quiet["dith"], release_fall(start, delay), side="right") + 2
        if index >= quiet["dith"].size:
            raise SimulationError("the run's release lies past the quiet run's dith_clk edges")
        shift = placement_shift(quiet["land"], quiet["dith"][index], edge, quiet["quiet_offset"],
                                quiet["run_offset"], quiet["whole_offset"])
    return edge + shift - lead * T_REF - error - delay, shift


def set_steps(step, settling_step):
    """Maximum steps of the transistor and behavioural decks (s), for a step study."""
    global STEP, SETTLING_STEP
    if not (np.isfinite(step) and np.isfinite(settling_step) and step > 0 and settling_step > 0):
        raise ValueError(f"steps must be positive, not {step!r} and {settling_step!r}")
    STEP, SETTLING_STEP = float(step), float(settling_step)


progress = spice.say


def in_parallel(*chains):
    """Run independent chains of ngspice runs at once, one thread each waiting on its own process,
    and return their results in order; the first failure is raised once both have ended."""
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        futures = [pool.submit(chain) for chain in chains]
        wait(futures)
    return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the loop at N = 5 by the specification's two runs")
    parser.add_argument("--plot", help="write the settling run's lock transient to this PNG")
    parser.add_argument("--analyse", metavar="FOLDER", help="only analyse the finished runs in FOLDER")
    parser.add_argument("--whole", action="store_true",
                        help="run the 46 cycles with every block on transistors instead of the two runs"
                             " (about 45 CPU minutes at typ)")
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help="maximum step of the transistor decks in ps")
    parser.add_argument("--settling-step", type=float, default=SETTLING_STEP * 1e12,
                        help="maximum step of the behavioural decks in ps")
    args = parser.parse_args(argv)
    set_steps(args.step * 1e-12, args.settling_step * 1e-12)
    if args.analyse:
        if args.whole:
            analyse_settling(Path(args.analyse), args.plot, whole=True)
        else:
            analyse(Path(args.analyse), args.plot)
        return 0
    if args.whole:
        return main_whole(args.plot)

    folder = spice.run_folder("loop")
    band, periods, first_fine, step, plant, gains, first, delay = preset_and_quiet(folder, 6)
    initial_error = INITIAL_STEPS * plant.tau
    start_error = START_STEPS * plant.tau
    print(f"initial_error_set_ps = {initial_error * 1e12:.1f}")
    print(f"start_error_set_ps = {start_error * 1e12:.1f}")

    # The behavioural DCO is moved to give exactly the target at the preset it is given, so the
    # settling chain needs no more than the first quiet run's preset and runs beside the second.
    dco_fit = exact_fit(periods, first_fine)
    print(f"behavioural_t0_ps = {dco_fit[0] * 1e12:.3f}")
    print(f"behavioural_slope_ps = {dco_fit[1] * 1e12:.4f}")

    def settling():
        sub = spice.run_folder("loop/settling")
        progress("step 3 of 6: the behavioural loop with the reference held low, beside steps 5 and 6")
        behavioural_quiet = run_loop(sub, "loop_settling_quiet", band, first_fine, False, 0.0,
                                     RELEASE + 20e-9 + T_REF, gains, dco_fit)
        behavioural_later, _ = quiet_edges(behavioural_quiet, "the behavioural loop", settled_after=None)
        ref_start = behavioural_later[0] - T_REF - initial_error - delay
        progress(f"step 4 of 6: the settling run, {SETTLE_CYCLES + LOCK_CYCLES} reference cycles")
        stop = ref_start + (SETTLE_CYCLES + LOCK_CYCLES + 0.7) * T_REF
        run_loop(sub, "loop_settling", band, first_fine, True, ref_start, stop, gains, dco_fit)
        progress("step 4 of 6: the settling run has finished")
        return ref_start

    def transistor():
        sub = spice.run_folder("loop/transistor")
        progress("step 5 of 6: the second quiet run at the first preset, near zero error, beside steps 3 and 4")
        fine, quiet = second_quiet(sub, band, periods, first_fine, step, gains, first, delay)

        # the ten-cycle run, started with the feedback edge late by a few TDC steps, its first
        # comparison in the judged span
        edges = quiet["later"][quiet["later"] > RELEASE + SETTLED]
        if edges.size == 0:
            raise SimulationError("the transistor loop gave no feedback edge in the judged span")
        ref_start, shift = place_reference(quiet, edges[0], start_error, delay)
        progress(f"start_shift_expected_ps = {shift * 1e12:.1f}")
        progress(f"step 6 of 6: the transistor loop started near lock, {SHORT_CYCLES} reference cycles")
        stop = ref_start + (SHORT_CYCLES + 1.7) * T_REF
        run_loop(sub, "loop_transistor", band, fine, True, ref_start, stop, gains)
        progress("step 6 of 6: the transistor run has finished")
        return fine, ref_start

    # the two chains share only the first preset, so they run at once, one ngspice process and
    # one run folder each (DR-30)
    settling_ref_start, (fine, transistor_ref_start) = in_parallel(settling, transistor)
    local = preset_step(periods, fine)
    print(f"fine_step_ps = {local * 1e12:.3f}")

    (folder / "loop.json").write_text(json.dumps(dict(
        corner=spice.corner(), vdd=spice.vdd(), band=band, fine=fine, settling_fine=first_fine,
        fine_step=step, preset_step=local, settling_ref_start=settling_ref_start,
        transistor_ref_start=transistor_ref_start, dco_fit=dco_fit, tdc_tau=plant.tau, **gains)))
    analyse(folder, args.plot)
    print_cpu()
    return 0


def main_whole(plot):
    """The 46 reference cycles with every block on transistors, from 11 TDC steps late."""
    folder = spice.run_folder("loop_whole")
    band, periods, first_fine, step, plant, gains, first, delay = preset_and_quiet(folder, 4)
    print("step 3 of 4: the second quiet run at the first preset, near zero error", flush=True)
    fine, quiet = second_quiet(folder, band, periods, first_fine, step, gains, first, delay)
    print(f"fine_step_ps = {preset_step(periods, fine) * 1e12:.3f}")
    ref_start, shift = place_reference(quiet, quiet["later"][0], INITIAL_STEPS * plant.tau, delay)
    print(f"start_shift_expected_ps = {shift * 1e12:.1f}")
    print(f"step 4 of 4: the whole loop on transistors, {SETTLE_CYCLES + LOCK_CYCLES} reference cycles",
          flush=True)
    stop = ref_start + (SETTLE_CYCLES + LOCK_CYCLES + 0.7) * T_REF
    run_loop(folder, "loop_whole", band, fine, True, ref_start, stop, gains)
    (folder / "loop.json").write_text(json.dumps(dict(
        corner=spice.corner(), vdd=spice.vdd(), band=band, fine=fine, fine_step=step,
        whole_ref_start=ref_start, tdc_tau=plant.tau, **gains)))
    analyse_settling(folder, plot, whole=True)
    print_cpu()
    return 0


def print_cpu():
    """The bench's CPU time, and each ngspice run's (preset, quiet, settling and transistor runs)."""
    for name, seconds in spice.cpu_figures().items():
        print(f"{name} = {seconds:.0f}")
    print(f"cpu_s = {spice.children_cpu():.0f}")


def quiet_edges(data, what, settled_after=SETTLED):
    """Feedback edges 16 ns after reset and dith_clk edges in the judged span, in a run with the reference low."""
    fb = rising_edges(data, "fb")
    later = fb[fb > RELEASE + 16e-9]
    if later.size == 0:
        raise SimulationError(f"{what} gave no feedback edge with the reference held low")
    if settled_after is None:
        return later, None
    dith = rising_edges(data, "dith_clk")
    settled = dith[dith > RELEASE + settled_after]
    if settled.size < 5:
        raise SimulationError(f"{what} gave {settled.size} dith_clk edges in the judged span")
    return later, settled


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
