import argparse
import math
import sys
import time

import numpy as np

from cauvet import measure, model, spice
from cauvet.loop_bench import in_parallel

say = spice.say
TARGETS = {4: 400e6, 5: 500e6, 6: 600e6}
CAL_PHASES = 8
# 400 us of locked loop hold four periods of 10 kHz; the first 2,000 cycles are left out
JITTER_CYCLES = 42002
JITTER_SETTLE = 2000
JITTER_SEED = 5
# half the kicks and noise phases of ring_noise's own default, for the bench's CPU budget
# (doc/ring_noise.rst compares the two at typ)
NOISE_KICKS = 10
NOISE_PHASES = 10


class Plant:
    """One corner's blocks as the model reads them: the TDC's measured transfer and, for each ratio,
    the lock band's code, fine step and loop gain."""

    def __init__(self, points, transfer):
        self.transfer = transfer
        self.tau = transfer["tau_s"]
        self.tdc = model.make_tdc(self.tau, 0.0, 0.0, sweep=table_columns(transfer["table"]))
        by_target = {round(point["target_hz"]): point for point in points}
        self.points = {}
        for N, target in TARGETS.items():
            if round(target) not in by_target:
                raise measure.MeasureError(f"no DCO point near {target / 1e6:.0f} MHz")
            self.points[N] = by_target[round(target)]

    def g(self, N):
        return N * self.points[N]["fine_step_s"] / self.tau

    def lock_code(self, N):
        return float(self.points[N]["lock_code"])


def table_columns(table):
    """(delay, count, sign) columns of a TDC table with one row a point."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3:
        raise measure.MeasureError(f"a TDC table needs rows of delay, count and sign, not shape {table.shape}")
    return table[:, 0], table[:, 1], table[:, 2]


def design_gains(N):
    """The registers' reset gains at N and the design gain product g0 they were designed at."""
    g0 = N * model.DESIGN_FINE_STEP[N] / model.DESIGN_TAU
    defaults = model.loop_defaults(model.DESIGN_TAU, model.DESIGN_FINE_STEP[N], N)
    return g0, defaults


def calibrated(plant, N):
    """Calibration at each of CAL_PHASES dith_clk phases, with the bandwidth and margin it leaves at
    both synchroniser outcomes."""
    g0, defaults = design_gains(N)
    word = model.preset_word(plant.lock_code(N))
    results = []
    for k in range(CAL_PHASES):
        phase = k * model.dith_period(N) / CAL_PHASES
        cal = model.calibrate(plant.tdc, plant.points[N]["fine_step_s"], N, plant.lock_code(N), word, phase,
                              g0, defaults.kp_register, defaults.ki_register)
        loops = {outcome: model.linear_loop(plant.g(N), cal.kp_register * model.KP_UNIT,
                                            cal.ki_register * model.KI_UNIT, model.loop_delay(N, outcome))
                 for outcome in model.OUTCOMES}
        results.append((phase, cal, loops))
    return g0, defaults, results


def locked_jitter(plant, N, kp, ki, noise, outcome, seed=JITTER_SEED):
    """Integrated jitter (s) of the locked loop's DCO edges from 10 kHz to 50 MHz, with the ring's
    per-period noise (None for quantization alone)."""
    from cauvet import ring_noise

    period = model.T_REF / N
    lock = plant.lock_code(N)
    deviations = None
    if noise is not None:
        deviations = ring_noise.period_noise(JITTER_CYCLES * N, period, ring_white(noise, period),
                                             noise["flicker_phase_coefficient"], seed)
    run = model.simulate(plant.tau, 0.0, 0.0, plant.points[N]["fine_step_s"], N, 0.0, kp, ki, model.GEAR_CYCLES,
                         lock, lock, 0.0, steps=JITTER_CYCLES, outcome=outcome,
                         sweep=table_columns(plant.transfer["table"]), period_noise=deviations)
    edges = run.edges[JITTER_SETTLE * N:]
    return model.band_rms(edges, N * model.F_REF), run


def ring_white(noise, period):
    """The ring's white period jitter (s) at period: it is measured at the 500 MHz lock point and
    grows as the root of the period; the flicker coefficient is taken as it is."""
    return noise["white_period_jitter_s"] * math.sqrt(period / noise["period_s"])


def error_transfer(loop, offsets):
    """|1 / (1 + G)|^2 of the linear loop at offsets (Hz), which the DCO's own noise sees."""
    num, den = loop.open_loop.num[0][0], loop.open_loop.den[0][0]
    z = np.exp(2j * np.pi * np.asarray(offsets, dtype=float) / model.F_REF)
    return np.abs(np.polyval(den, z) / (np.polyval(den, z) + np.polyval(num, z))) ** 2


def device_jitter(noise, N, loop, band=model.JITTER_BAND):
    """Jitter (s) of the ring's device noise through the linear loop's error transfer 1/(1 + G),
    over the band: the device term alone, as a check on the cycle model's run, which also holds
    the quantization that the noise dithers."""
    from cauvet import ring_noise

    period = model.T_REF / N
    offsets = np.geomspace(band[0], band[1], 4000)
    level = ring_noise.phase_noise(offsets, period, ring_white(noise, period), noise["flicker_phase_coefficient"])
    phase_power = 2 * np.trapezoid(level * error_transfer(loop, offsets), offsets)
    return math.sqrt(phase_power) * period / (2 * math.pi)


def measure_blocks():
    """The block runs at this corner: DCO points and the ring's noise, TDC transfer, divider speed."""
    from cauvet import model_blocks, ring_noise

    def dco_chain():
        say("step 1 of 5: DCO periods near 400, 500 and 600 MHz")
        points = model_blocks.dco_points()
        middle = next(point for point in points if round(point["target_hz"]) == round(TARGETS[5]))
        say("step 2 of 5: the ring's impulse sensitivity and device noise at the 500 MHz lock point")
        code = int(round(middle["lock_code"]))
        nearest = min(middle["periods"], key=lambda measured: abs(measured - code))
        noise = ring_noise.dco_noise(middle["band"], code, kicks=NOISE_KICKS, groups=1,
                                     period_estimate=middle["periods"][nearest], phases=NOISE_PHASES)
        return points, noise

    def tdc_chain():
        say("step 1 of 5: PFD and TDC transfer with the loop's drivers, beside the DCO runs")
        return model_blocks.tdc_transfer()

    def divider_chain():
        say("step 1 of 5: the divider's highest counting frequency, beside the DCO runs")
        return model_blocks.divider_fmax()

    (points, noise), transfer, divider = in_parallel(dco_chain, tdc_chain, divider_chain)
    return points, noise, transfer, divider


def print_blocks(points, noise, transfer, divider):
    print("# block figures at this corner (schematic)")
    for point in points:
        mhz = round(point["target_hz"] / 1e6)
        print(f"dco_band_{mhz} = {point['band']}")
        print(f"dco_lock_code_{mhz} = {point['lock_code']:.4f}")
        print(f"dco_fine_step_{mhz}_ps = {point['fine_step_s'] * 1e12:.4f}")
    print(f"tdc_tau_ps = {transfer['tau_s'] * 1e12:.3f}")
    print(f"tdc_zero_low_ps = {transfer['zero_low_s'] * 1e12:.2f}")
    print(f"tdc_zero_high_ps = {transfer['zero_high_s'] * 1e12:.2f}")
    print(f"ring_white_period_jitter_fs = {noise['white_period_jitter_s'] * 1e15:.3f}")
    print(f"ring_flicker_phase_coefficient = {noise['flicker_phase_coefficient']:.4g}")
    for ratio, limit in sorted(divider["ratio_limits"].items()):
        print(f"divider_fmax_n{ratio}_mhz = {limit / 1e6:.0f}")


START_PHASES = 8
START_DITH_DELAYS = 4
START_SAMPLES = 2000


def dco_law(points):
    """The DCO as the start-up model reads it: the measured bands' periods between their measured
    codes, and the straight line through them elsewhere."""
    from cauvet import model_blocks, plant

    t0, coarse, fine = model_blocks.band_line(points)
    measured = {point["band"]: {int(code): float(period) for code, period in point["periods"].items()}
                for point in points}
    return plant.Dco(t0, coarse, fine, measured)


def start_ups(points, transfer, ratios=model.RATIOS):
    """Start-up runs from reset at each ratio over the DCO's start phase against the reference,
    dith_clk's delay behind its DCO edge and both synchroniser outcomes."""
    from cauvet import startup

    dco = dco_law(points)
    tdc = model.make_tdc(transfer["tau_s"], 0.0, 0.0, sweep=table_columns(transfer["table"]))
    runs = {}
    for N in ratios:
        runs[N] = []
        for phase in range(START_PHASES):
            for delay in range(START_DITH_DELAYS):
                for outcome in model.OUTCOMES:
                    result = startup.run(dco, tdc, N, samples=START_SAMPLES,
                                         dco_phase=(phase + 0.5) * model.T_REF / START_PHASES,
                                         dith_delay=delay * model.T_REF / N / START_DITH_DELAYS, outcome=outcome)
                    runs[N].append(result)
    return dco, runs


def local_gain(dco, tau, N, band, code):
    """g = N dT / tau with dT the DCO's step over the code either side of code in band."""
    low, high = max(code - 1.0, 0.0), min(code + 1.0, float(model.CODE_MAX))
    return N * (dco.period(band, high) - dco.period(band, low)) / (high - low) / tau


def print_start_ups(dco, runs, tau):
    """Lock time from reset (an unlocked run counts as its whole length), the calibration's g and
    the bandwidth of the gains it sets."""
    print(f"dco_line_t0_ps = {dco.t0 * 1e12:.2f}")
    print(f"dco_line_coarse_step_ps = {dco.coarse_step * 1e12:.2f}")
    print(f"dco_line_fine_step_ps = {dco.fine_step * 1e12:.4f}")
    worst, bandwidths = 0.0, []
    for N, results in runs.items():
        times = [result.lock_time if result.locked and result.lock_verdict.get("locked") else START_SAMPLES * model.T_REF
                 for result in results]
        unlocked = sum(1 for result in results if not (result.locked and result.lock_verdict.get("locked")))
        calibrated = [result for result in results if result.cal_done and not result.cal_fail]
        print(f"lock_time_n{N}_us = {max(times) * 1e6:.2f}")
        print(f"lock_time_n{N}_median_us = {float(np.median(times)) * 1e6:.2f}")
        print(f"start_unlocked_n{N} = {unlocked}")
        print(f"start_cal_fail_n{N} = {sum(1 for result in results if result.cal_fail)}")
        if calibrated:
            measured = [result.calres / 160 for result in calibrated]
            print(f"start_g_min_n{N} = {min(measured):.4f}")
            print(f"start_g_max_n{N} = {max(measured):.4f}")
            for result in calibrated:
                for outcome in model.OUTCOMES:
                    g = local_gain(dco, tau, N, result.band, result.code)
                    loop = model.linear_loop(g, result.kp * model.KP_UNIT, result.ki * model.KI_UNIT,
                                             model.loop_delay(N, outcome))
                    bandwidths.append(loop.bandwidth_hz)
        worst = max(worst, max(times))
    if bandwidths:
        print(f"bw_start_min_mhz = {min(bandwidths) / 1e6:.3f}")
        print(f"bw_start_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"lock_time_us = {worst * 1e6:.2f}")


def run_model(points, noise, transfer, divider):
    plant = Plant(points, transfer)
    say("step 3 of 5: gain calibration and bandwidth at N = 4, 5 and 6")
    print("# model figures at this corner, from the block figures above")
    bandwidths, gains = [], {}
    for N in model.RATIOS:
        g0, defaults, results = calibrated(plant, N)
        print(f"g_n{N} = {plant.g(N):.4f}")
        print(f"g0_n{N} = {g0:.4f}")
        print(f"kp_default_n{N} = {defaults.kp_register}")
        print(f"ki_default_n{N} = {defaults.ki_register}")
        measured = [cal.g for _, cal, _ in results]
        print(f"g_calibrated_min_n{N} = {min(measured):.4f}")
        print(f"g_calibrated_max_n{N} = {max(measured):.4f}")
        failed = [cal.reason for _, cal, _ in results if cal.failed]
        print(f"cal_fail_n{N} = {len(failed)}")
        for reason in sorted(set(failed)):
            print(f"# N = {N}: cal_fail, {reason}")
        for outcome in model.OUTCOMES:
            found = [loops[outcome].bandwidth_hz for _, _, loops in results]
            margins = [loops[outcome].phase_margin_deg for _, _, loops in results]
            if not all(math.isfinite(value) for value in found):
                raise measure.MeasureError(f"an unstable calibrated loop at N = {N}, {outcome}")
            print(f"bw_n{N}_{outcome}_min_mhz = {min(found) / 1e6:.3f}")
            print(f"bw_n{N}_{outcome}_max_mhz = {max(found) / 1e6:.3f}")
            print(f"margin_n{N}_{outcome}_min_deg = {min(margins):.1f}")
            bandwidths += found
        _, cal, _ = results[0]
        gains[N] = (cal.kp_register, cal.ki_register)
    print(f"bw_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(bandwidths) / 1e6:.3f}")

    say("step 4 of 5: start-up from reset at N = 4, 5 and 6 (band search, acquisition, calibration, lock)")
    dco, runs = start_ups(points, transfer)
    print_start_ups(dco, runs, plant.tau)

    say("step 5 of 5: locked runs with the ring's noise, 420 us at each ratio and outcome")
    worst = None
    for N in model.RATIOS:
        kp, ki = gains[N]
        for outcome in model.OUTCOMES:
            total, noisy = locked_jitter(plant, N, kp, ki, noise, outcome)
            quantized, quiet = locked_jitter(plant, N, kp, ki, None, outcome)
            loop = model.linear_loop(plant.g(N), kp * model.KP_UNIT, ki * model.KI_UNIT, model.loop_delay(N, outcome))
            print(f"jitter_n{N}_{outcome}_ps = {total * 1e12:.3f}")
            print(f"jitter_quantization_n{N}_{outcome}_ps = {quantized * 1e12:.3f}")
            print(f"jitter_device_linear_n{N}_{outcome}_ps = {device_jitter(noise, N, loop) * 1e12:.3f}")
            if worst is None or total > worst[0]:
                worst = (total, N, outcome, noisy, quiet)
    total, N, outcome, noisy, quiet = worst
    print("# random jitter is an estimate: the ring's device noise from .noise through its impulse"
          " sensitivity, with the TDC and fine-code quantization of the same run")
    print(f"jitter_worst_n = {N}")
    print(f"jitter_rms_ps = {total * 1e12:.3f}")
    print(f"divider_fmax_mhz = {divider['fmax_hz'] / 1e6:.0f}")
    return dict(N=N, outcome=outcome, noisy=noisy, quiet=quiet, noise=noise, gains=gains[N], g=plant.g(N))


def edge_phase_noise(edges, N):
    """Single-sideband phase noise (offsets Hz, dBc/Hz) of a record of DCO edge deviations (s)."""
    from scipy.signal import welch

    rate = N * model.F_REF
    offsets, density = welch(edges - np.mean(edges), fs=rate, nperseg=2 ** 16)
    return offsets, 10 * np.log10(np.maximum((2 * np.pi * rate) ** 2 * density / 2, 1e-30))


def plot_noise(path, worst):
    from cauvet import plots, ring_noise

    N, noise = worst["N"], worst["noise"]
    settle = JITTER_SETTLE * N
    offsets, total = edge_phase_noise(worst["noisy"].edges[settle:], N)
    _, quantized = edge_phase_noise(worst["quiet"].edges[settle:], N)
    keep = offsets > 0
    period = model.T_REF / N
    ring = 10 * np.log10(ring_noise.phase_noise(offsets[keep], period, ring_white(noise, period),
                                                noise["flicker_phase_coefficient"]))
    kp, ki = worst["gains"]
    loop = model.linear_loop(worst["g"], kp * model.KP_UNIT, ki * model.KI_UNIT, model.loop_delay(N, worst["outcome"]))
    # the sampled loop's error transfer holds up to half the reference
    inside = offsets[keep] < model.F_REF / 2
    error = error_transfer(loop, offsets[keep][inside])
    curves = {"loop, every term (model)": (offsets, total),
              "loop, TDC and fine-code quantization alone (model)": (offsets, quantized),
              "free-running ring, device noise (estimate)": (offsets[keep], ring),
              "ring device noise through the linear loop (estimate)": (offsets[keep][inside],
                                                                       ring[inside] + 10 * np.log10(error))}
    plots.phase_noise(path, curves, title=f"Phase noise by source, {spice.corner()}, N = {N}, "
                                          f"{worst['outcome']} edge (model, schematic blocks)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs at one corner, then the loop model")
    parser.add_argument("--plot", help="write the phase noise by source at the worst ratio to this PNG"
                                       " (default: phase_noise.png in the run folder)")
    args = parser.parse_args(argv)
    say(f"model bench at {spice.corner()}")
    points, noise, transfer, divider = measure_blocks()
    print_blocks(points, noise, transfer, divider)
    worst = run_model(points, noise, transfer, divider)
    plot_noise(args.plot or spice.run_folder("model") / "phase_noise.png", worst)
    for name, seconds in spice.cpu_figures().items():
        print(f"{name} = {seconds:.0f}")
    own = time.process_time()
    print(f"cpu_s_python = {own:.0f}")
    print(f"cpu_s = {spice.children_cpu() + own:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
