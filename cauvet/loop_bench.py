import argparse
import json
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from cauvet import measure, spice
from cauvet.spice import ROOT, SimulationError

N = 5
T_REF = 10e-9
T_TARGET = T_REF / N
INITIAL_STEPS = 11
RELEASE = 6e-9
SETTLE_CYCLES = 14
LOCK_CYCLES = 32
# the short transistor run: ten reference cycles from a late feedback edge of five TDC steps,
# inside the +-150 ps lock window at every corner (94 ps at typ, 136 ps at slow) and large
# enough that the proportional path's move (about half a code) stands out of the dither
SHORT_CYCLES = 10
START_STEPS = 5
STEP = 20e-12
# the settling run's events are the behavioural DCO's and the TDC's, whose edges the truncation
# error control resolves: over 8 cycles at typ a 100 ps step read the same errors within one TDC
# decision and cut the CPU time by 13 %
SETTLING_STEP = 100e-12
PRESET_BITS = 10
# the bias settles in about 25 ns after en at typ and 35 ns at slow
QUIET_LENGTH = 56e-9
BIAS_SETTLED = 36e-9
VVP = ROOT / "build/logic/loop_cosim.vvp"
# ngspice lowercases the strings of a .model line, so the logic is copied into each run
# folder and named there in lower case (a clone under mktemp's mixed-case folder lost it)
VVP_NAME = "loop_cosim.vvp"

BANDS = [f"c_{k}" for k in range(15)]
FINE = [f"f1a_{k}" for k in range(8)] + [f"f1b_{k}" for k in range(8)] + [f"f2_{k}" for k in range(8)]
TDC = [f"q_{k}" for k in range(32)] + ["sign"]
SAVES = ["ref", "fb", "dith_clk", "vdda#branch"] + FINE + BANDS


def decode_fine(levels):
    """Fine code from the 24 thermometer lines (f1a, f1b, f2 order)."""
    levels = list(levels)
    if len(levels) != len(FINE) or any(level not in (0, 1) for level in levels):
        raise ValueError(f"expected {len(FINE)} code lines of 0 or 1, got {levels!r}")
    f1a, f2 = levels[:8], levels[16:]
    return 8 * int(sum(f1a)) + int(sum(f2))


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
        "* bench levels: enable, reset, ratio 5",
        f"ven en_source 0 pwl(0 0 1n 0 1.1n {vdd})",
        "ren en_source en 1k",
        "rbias_en en_source bias_en 1k",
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
    # with en low the bias is off, and fine1's ramps (ca, cb) and fine2's mixing node are held by
    # leakage alone, which leaves dco_out and the divider undefined and the operating point fails at fast.
    # a .nodeset starts the solver from the stopped ring's levels; an .ic, which holds them, broke
    # the operating point at slow (doc/failures/loop-fast-operating-point)
    if dco_fit is None:
        lines += [
            "",
            "* stopped ring as the operating point's first guess",
            ".nodeset v(xmacro.xdco.ca)=0 v(xmacro.xdco.xfine1.cb)=0"
            f" v(xmacro.xdco.xfine2.mix)={vdd}",
        ]
    saves = SAVES + (["clk_out"] if dco_fit is None else [])
    step = STEP if dco_fit is None else SETTLING_STEP
    lines += [
        "",
        ".control",
        "set num_threads=1",
        # KLU on the behavioural deck only: on the transistor deck it found no operating point at
        # fast (doc/failures/loop-repairs-attempt-2.rst)
        *(["option klu"] if dco_fit is not None else []),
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
        "* wire loads of cauvet_analog: divider to pfd 30 um, pfd to tdc 20 um, divider to the logic's port 50 um",
        "cw_fb fb 0 3f",
        "cw_up up 0 2f",
        "cw_dn dn 0 2f",
        "cw_dith dith_clk 0 5f",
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
    log = spice.run(deck, folder, name)
    logic_started(log, band, fine, gains)
    (folder / "loop.dat").rename(folder / f"{name}.dat")
    return spice.read_wrdata(folder / f"{name}.dat", saves)


def preset_codes():
    """Band, and the periods of the fine codes around T_TARGET, from this corner's own DCO.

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
                             SAVES + (["clk_out"] if whole else []))
    ref = rising_edges(data, "ref")
    fb = rising_edges(data, "fb")
    ref = ref[ref > setup[f"{run}_ref_start"] + 0.5 * T_REF]
    errors = measure.edge_errors(ref, fb, end=data["time"][-1])
    if errors.size < LOCK_CYCLES + 1:
        raise SimulationError(f"only {errors.size} comparisons in the {run} run")
    verdict = measure.lock(errors)
    cycles = ref[:errors.size]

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
    print(f"{prefix}cycles = {errors.size}")
    print(f"{prefix or 'settling_'}locked = {int(verdict['locked'])}")
    print(f"{prefix}phase_error_ps = {verdict['phase_error'] * 1e12:.2f}")
    if whole:
        window = (cycles[-LOCK_CYCLES] - 0.5 * T_REF, cycles[-1] + 0.5 * T_REF)
        power = measure.average_power(data["time"], data["vdda#branch"], setup["vdd"], *window)
        print(f"whole_power_mw = {power * 1e3:.4f}")
    np.savetxt(folder / f"{run}_phase_error.txt", np.column_stack([cycles, errors]))

    if plot:
        from cauvet import model, plots

        samples, codes = read_codes(data, setup["vdd"])
        # the model starts from the run's first error and preset, and locks on the run's mean code
        plant = model.PLANTS[setup["corner"]]
        window = (cycles[-LOCK_CYCLES] - 0.5 * T_REF, cycles[-1] + 0.5 * T_REF)
        judged = (samples > window[0]) & (samples < window[1])
        lock_code = float(np.mean(codes[judged]))
        dith = rising_edges(data, "dith_clk")
        dith = dith[(dith > window[0]) & (dith < window[1])]
        phase = dith_phase(cycles[-LOCK_CYCLES:], dith)
        prediction = model.simulate(
            plant.tau, plant.width, plant.centre, setup["fine_step"], N, float(errors[0]),
            setup["kp"], setup["ki"], setup["gear"], lock_code, setup["fine"], phase,
            steps=errors.size, sweep=plant.sweep)
        prediction = prediction._replace(time=prediction.time + cycles[0],
                                         code_time=prediction.code_time + cycles[0])
        what = "Whole transistor run" if whole else "Settling run (behavioural DCO)"
        plots.lock_transient(plot, cycles, errors, samples, codes, model=prediction,
                             title=f"{what} and model, {setup['corner']}, N = {N}")
    return bool(verdict["locked"])


def analyse_transistor(folder):
    """Count, correction and power of the short run on transistors, started near lock, in folder."""
    setup = json.loads((folder / "loop.json").read_text())
    data = spice.read_wrdata(folder / "transistor" / "loop_transistor.dat", SAVES + ["clk_out"])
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

    # the right sign: the code held over the cycle after each comparison falls as the error
    # rises; cycles whose following cycle runs past the record are left out
    samples, codes = read_codes(data, vdd)
    held = [codes[(samples > cycle + 0.5 * T_REF) & (samples < cycle + 1.5 * T_REF)] for cycle in cycles]
    judged = [k for k, values in enumerate(held) if values.size > 0 and cycles[k] + 1.5 * T_REF <= data["time"][-1]]
    slope = measure.code_response(errors[judged], [float(np.mean(held[k])) for k in judged])
    sign_ok = slope < 0

    # power over the cycles after the correction's first two
    window = (cycles[2] - 0.5 * T_REF, cycles[-1] + 0.5 * T_REF)
    power = measure.average_power(data["time"], data["vdda#branch"], vdd, *window)

    print("# transistor run: every block on transistors, started near lock")
    print(f"transistor_errors_ps = {' '.join(f'{e * 1e12:.1f}' for e in errors)}")
    print(f"transistor_edges_per_feedback = {' '.join(str(int(c)) for c in counts)}")
    print(f"transistor_count_ok = {int(count_ok)}")
    from cauvet import model
    print(f"transistor_code_per_step = {slope * model.PLANTS[setup['corner']].tau:.4f}")
    print(f"transistor_sign_ok = {int(sign_ok)}")
    print(f"transistor_phase_error_ps = {float(np.mean(errors[-4:])) * 1e12:.2f}")
    # macro, code drivers and the buffers of the TDC outputs and dith_clk, all on vdda
    print(f"power_mw = {power * 1e3:.4f}")
    np.savetxt(folder / "transistor_phase_error.txt", np.column_stack([cycles, errors]))
    return count_ok and sign_ok


def analyse(folder, plot=None):
    settled = analyse_settling(folder, plot)
    transistor = analyse_transistor(folder)
    print(f"locked = {int(settled and transistor)}")


def preset_and_quiet(folder, steps):
    """Steps 1 and 2 of both benches: the preset from this corner's DCO, corrected by the transistor
    loop's period with the reference held low, the gains, that run's feedback edges and the
    reference path's delay."""
    from cauvet import model

    print(f"step 1 of {steps}: preset codes from the DCO", flush=True)
    band, periods = preset_codes()
    fine = fractional_code(periods, T_TARGET)
    step = fine_step(periods)
    plant = model.PLANTS[spice.corner()]
    gains = model.loop_defaults(plant.tau, step, N)
    gains = dict(kp=gains.kp_register, ki=gains.ki_register, gear=gains.gear_cycles)
    print(f"preset_band = {band}")
    print(f"fine_step_ps = {step * 1e12:.3f}")
    print(f"loop_gain = {N * step / plant.tau:.4f}")
    print(f"kp_register = {gains['kp']}")
    print(f"ki_register = {gains['ki']}")
    print(f"gear_cycles = {gains['gear']}")

    # feedback edges with the reference held low, at the preset's whole code
    print(f"step 2 of {steps}: the transistor loop with the reference held low", flush=True)
    quiet = run_loop(folder, "loop_quiet", band, fine, False, 0.0, RELEASE + QUIET_LENGTH, gains)
    later, settled = quiet_edges(quiet, "the transistor loop")

    # the whole deck's period at the preset's whole code corrects the bare DCO's preset
    whole = int(np.floor(fine))
    loop_period = float(settled[-1] - settled[0]) / (2 * (settled.size - 1))
    offset = loop_period - periods[whole]
    print(f"preset_fine_bare = {fine:.4f}")
    print(f"loop_period_ps = {loop_period * 1e12:.3f}")
    print(f"bare_period_ps = {periods[whole] * 1e12:.3f}")
    if abs(offset) > 5 * step:
        raise SimulationError(f"the loop deck's period is {offset * 1e12:.1f} ps off the bare DCO's at the same"
                              f" code, more than five fine steps")
    fine = float(np.clip(fine - offset / step, 0.0, 63.999))
    print(f"preset_fine = {fine:.4f}")
    delay = reference_delay(folder)
    return band, periods, fine, step, plant, gains, later, offset, delay


def in_parallel(*chains):
    """Run independent chains of ngspice runs at once, one thread each waiting on its own process,
    and return their results in order; the first failure is raised once both have ended."""
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        futures = [pool.submit(chain) for chain in chains]
        wait(futures)
    return [future.result() for future in futures]


def set_steps(step, settling_step):
    """Maximum steps of the transistor and behavioural decks (s), for a step study."""
    global STEP, SETTLING_STEP
    if not (np.isfinite(step) and np.isfinite(settling_step) and step > 0 and settling_step > 0):
        raise ValueError(f"steps must be positive, not {step!r} and {settling_step!r}")
    STEP, SETTLING_STEP = float(step), float(settling_step)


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
    band, periods, fine, step, plant, gains, later, offset, delay = preset_and_quiet(folder, 5)

    # the settling run: the behavioural DCO follows the bare DCO's measured line, moved to the loop deck's period
    dco_fit = fit_dco(periods, offset)
    print(f"behavioural_t0_ps = {dco_fit[0] * 1e12:.3f}")
    print(f"behavioural_slope_ps = {dco_fit[1] * 1e12:.4f}")
    initial_error = INITIAL_STEPS * plant.tau
    print(f"initial_error_set_ps = {initial_error * 1e12:.1f}")

    # the transistor run, started near lock with the feedback edge late by a few TDC steps,
    # its first comparison after the bias has settled
    start_error = START_STEPS * plant.tau
    first = later[later > RELEASE + BIAS_SETTLED]
    if first.size == 0:
        raise SimulationError("the transistor loop gave no feedback edge after the bias settled")
    transistor_ref_start = first[0] - T_REF - start_error - delay
    print(f"start_error_set_ps = {start_error * 1e12:.1f}")

    def settling():
        sub = spice.run_folder("loop/settling")
        print("step 3 of 5: the behavioural loop with the reference held low", flush=True)
        behavioural_quiet = run_loop(sub, "loop_settling_quiet", band, fine, False, 0.0,
                                     RELEASE + 20e-9 + T_REF, gains, dco_fit)
        behavioural_later, _ = quiet_edges(behavioural_quiet, "the behavioural loop", settled_after=None)
        ref_start = behavioural_later[0] - T_REF - initial_error - delay
        print(f"step 4 of 5: the settling run, {SETTLE_CYCLES + LOCK_CYCLES} reference cycles", flush=True)
        stop = ref_start + (SETTLE_CYCLES + LOCK_CYCLES + 0.7) * T_REF
        run_loop(sub, "loop_settling", band, fine, True, ref_start, stop, gains, dco_fit)
        print("step 4 of 5: the settling run has finished", flush=True)
        return ref_start

    def transistor():
        sub = spice.run_folder("loop/transistor")
        print(f"step 5 of 5: the transistor loop started near lock, {SHORT_CYCLES} reference cycles,"
              " beside steps 3 and 4", flush=True)
        stop = transistor_ref_start + (SHORT_CYCLES + 0.7) * T_REF
        run_loop(sub, "loop_transistor", band, fine, True, transistor_ref_start, stop, gains)
        print("step 5 of 5: the transistor run has finished", flush=True)

    # the two chains share only the preset, so they run at once, one ngspice process and one
    # run folder each, which halves the bench's serial chain (DR-30)
    settling_ref_start, _ = in_parallel(settling, transistor)

    (folder / "loop.json").write_text(json.dumps(dict(
        corner=spice.corner(), vdd=spice.vdd(), band=band, fine=fine, fine_step=step,
        settling_ref_start=settling_ref_start, transistor_ref_start=transistor_ref_start,
        dco_fit=dco_fit, **gains)))
    analyse(folder, args.plot)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")
    return 0


def main_whole(plot):
    """The 46 reference cycles with every block on transistors, from 11 TDC steps late."""
    folder = spice.run_folder("loop_whole")
    band, periods, fine, step, plant, gains, later, offset, delay = preset_and_quiet(folder, 3)
    ref_start = later[0] - T_REF - INITIAL_STEPS * plant.tau - delay
    print(f"step 3 of 3: the whole loop on transistors, {SETTLE_CYCLES + LOCK_CYCLES} reference cycles",
          flush=True)
    stop = ref_start + (SETTLE_CYCLES + LOCK_CYCLES + 0.7) * T_REF
    run_loop(folder, "loop_whole", band, fine, True, ref_start, stop, gains)
    (folder / "loop.json").write_text(json.dumps(dict(
        corner=spice.corner(), vdd=spice.vdd(), band=band, fine=fine, fine_step=step,
        whole_ref_start=ref_start, **gains)))
    analyse_settling(folder, plot, whole=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")
    return 0


def quiet_edges(data, what, settled_after=BIAS_SETTLED):
    """Feedback edges 16 ns after reset and dith_clk edges after the bias settled, in a run with the reference low."""
    fb = rising_edges(data, "fb")
    later = fb[fb > RELEASE + 16e-9]
    if later.size == 0:
        raise SimulationError(f"{what} gave no feedback edge with the reference held low")
    if settled_after is None:
        return later, None
    dith = rising_edges(data, "dith_clk")
    settled = dith[dith > RELEASE + settled_after]
    if settled.size < 5:
        raise SimulationError(f"{what} gave {settled.size} dith_clk edges after the bias settled")
    return later, settled


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
