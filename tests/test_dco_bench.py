import math

import numpy as np
import pytest

from cauvet import dco_bench
from cauvet.measure import MeasureError
from cauvet.spice import SimulationError

VDD = 1.2
LEVEL = VDD / 2
EDGE = 40e-12
SAMPLE = 5e-12


def waveform(edges, start_high=True, stop=None):
    """Piecewise-linear clock whose mid-level crossings fall exactly on the given edge times."""
    level = VDD if start_high else 0.0
    knots_t, knots_v = [0.0], [level]
    for t in edges:
        knots_t += [t - EDGE / 2, t + EDGE / 2]
        knots_v += [level, VDD - level]
        level = VDD - level
    stop = edges[-1] + 1e-9 if stop is None else stop
    knots_t.append(stop)
    knots_v.append(level)
    time = np.arange(0.0, stop, SAMPLE)
    return time, np.interp(time, knots_t, knots_v)


def alternate(first, periods):
    """Edges of a clock that holds each period for two whole periods, starting with first."""
    edges = [first]
    for period in periods:
        for _ in range(4):
            edges.append(edges[-1] + period / 2)
    return edges


PERIODS = [2.000e-9, 2.004e-9, 2.011e-9, 2.013e-9, 2.020e-9]


def windows_for(edges, lead=0.3e-9):
    """A window a code that opens lead after the code's first edge and closes before its fourth."""
    return [(edges[4 * k] + lead, edges[4 * k + 3] + 0.9 * (edges[4 * k + 4] - edges[4 * k + 3]))
            for k in range(len(PERIODS))]


# code_cycles

@pytest.mark.parametrize("start_high", [True, False])
def test_code_cycles_periods_and_kinds(start_high):
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges, start_high)
    cycles = dco_bench.code_cycles(time, value, LEVEL, windows_for(edges))
    periods = [second - first for first, second, _ in cycles]
    assert np.allclose(periods, PERIODS, rtol=0, atol=1e-16)

    # the first edge after each window opens is the second of the code, of the other kind
    kind = "rise" if start_high else "fall"
    assert [item[2] for item in cycles] == [kind] * len(PERIODS)


def test_code_cycles_takes_first_period_after_the_change():
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges)
    cycles = dco_bench.code_cycles(time, value, LEVEL, [(edges[0] - 1e-12, edges[8])])
    assert cycles[0][0] == pytest.approx(edges[0], abs=1e-16)
    assert cycles[0][1] - cycles[0][0] == pytest.approx(PERIODS[0], abs=1e-16)


def test_code_cycles_period_past_the_next_change_fails():
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match="no whole period"):
        dco_bench.code_cycles(time, value, LEVEL, [(edges[1] + 1e-12, edges[3] - 1e-12)])


@pytest.mark.parametrize("windows, message", [
    ([], "pairs"),
    ([0.3e-9, 1e-9], "pairs"),
    ([(1e-9, 0.5e-9)], "end after"),
    ([(0.3e-9, math.nan)], "finite"),
    ([("a", "b")], "not numeric"),
    ([(20e-9, 30e-9)], "no whole period"),
])
def test_code_cycles_garbled_windows(windows, message):
    time, value = waveform(alternate(0.6e-9, PERIODS))
    with pytest.raises(MeasureError, match=message):
        dco_bench.code_cycles(time, value, LEVEL, windows)


def test_code_cycles_garbled_waveform():
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match="strictly increasing"):
        dco_bench.code_cycles(time[::-1], value[::-1], LEVEL, windows_for(edges))
    value[100] = math.nan
    with pytest.raises(MeasureError, match="non-finite"):
        dco_bench.code_cycles(time, value, LEVEL, windows_for(edges))


def test_code_cycles_missing_edge():
    edges = alternate(0.6e-9, PERIODS)
    windows = windows_for(edges)
    del edges[9:11]
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match="no whole period"):
        dco_bench.code_cycles(time, value, LEVEL, windows)


# line_change

def line(start, rising, length=40e-12, stop=3e-9):
    """A code line that ramps linearly over length from start."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    time = np.arange(0.0, stop, 1e-12)
    return time, np.interp(time, [0, start, start + length, stop], [low, low, high, high])


@pytest.mark.parametrize("swap", [False, True])
def test_line_change_first_begin_last_settle(swap):
    time, early = line(1.0e-9, True)
    _, late = line(1.1e-9, False)
    lines = {"f2_0": (early, True), "f1a_3": (late, False)}
    if swap:
        lines = dict(reversed(list(lines.items())))
    begin, change, settled = dco_bench.line_change(time, lines, 0.5e-9, VDD)
    assert begin == pytest.approx(1.0e-9 + 4e-12, abs=1e-15)
    assert change == pytest.approx(1.1e-9 + 20e-12, abs=1e-15)
    assert settled == pytest.approx(1.1e-9 + 36e-12, abs=1e-15)


def test_line_change_missing_or_wrong_way():
    time, value = line(1.0e-9, True)
    with pytest.raises(MeasureError, match="no line moved"):
        dco_bench.line_change(time, {}, 0.5e-9, VDD)
    with pytest.raises(MeasureError, match="does not fall"):
        dco_bench.line_change(time, {"f2_0": (value, False)}, 0.5e-9, VDD)
    with pytest.raises(MeasureError, match="does not rise"):
        dco_bench.line_change(time, {"f2_0": (value, True)}, 1.5e-9, VDD)


# node edges and the change margin

def test_node_edges_known_transitions():
    time, value = ramps([1e-9, 2e-9], 100e-12, 200e-12)
    edges = dco_bench.node_edges(time, value, VDD)
    assert np.allclose(edges, [(0.97e-9, 1e-9, 1.03e-9), (1.94e-9, 2e-9, 2.06e-9)], rtol=0, atol=1e-15)


@pytest.mark.parametrize("change, gap, margin", [
    # quiet node: 400 ps after the first edge's end, 500 ps before the next one's middle
    (1.5e-9, 0.5e-9, min(1.94e-9 - 1.53e-9, 1.45e-9 - 1.03e-9)),
    # change just after the first edge: the previous edge ends after the lines begin
    (1.05e-9, 0.95e-9, 1.0e-9 - 1.03e-9),
    # change just before the second edge: the lines settle after it starts
    (1.92e-9, 0.08e-9, 1.94e-9 - 1.95e-9),
])
def test_change_margin_known_answers(change, gap, margin):
    time, value = ramps([1e-9, 2e-9, 3e-9], 100e-12, 200e-12)
    edges = dco_bench.node_edges(time, value, VDD)
    begin, settled = change - 50e-12, change + 30e-12
    found = dco_bench.change_margin(edges, begin, change, settled)
    assert found == pytest.approx((gap, margin), abs=1e-15)


def test_change_margin_garbled():
    time, value = ramps([1e-9, 2e-9], 100e-12, 100e-12)
    edges = dco_bench.node_edges(time, value, VDD)
    with pytest.raises(MeasureError, match="out of order"):
        dco_bench.change_margin(edges, 1.5e-9, 1.4e-9, 1.6e-9)
    with pytest.raises(MeasureError, match="both sides"):
        dco_bench.change_margin(edges, 2.4e-9, 2.5e-9, 2.6e-9)
    with pytest.raises(MeasureError, match="both sides"):
        dco_bench.change_margin(edges, 0.4e-9, 0.5e-9, 0.6e-9)


# lock band and dither codes

def ladder(first=1.1e-9, coarse=200e-12, span=1.3):
    code0 = first + coarse * np.arange(16)
    return np.column_stack([code0, code0 + span * coarse])


@pytest.mark.parametrize("start", [0, 15, 4])
def test_lock_band_from_either_side(start):
    # 2.0 ns lies in band 4 (1.9 to 2.16 ns) and band 3 (1.7 to 1.96 ns) is below it
    assert dco_bench.lock_band(ladder(), 2.0e-9, start) == 4


def test_lock_band_keeps_the_first_bracketing_band():
    # 2.0 ns lies in bands 3 and 4 of a ladder with a span of 1.6 steps
    table = ladder(span=1.6)
    assert dco_bench.lock_band(table, 2.0e-9, 4) == 4
    assert dco_bench.lock_band(table, 2.0e-9, 0) == 3


def test_lock_band_gap_or_out_of_range():
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_bench.lock_band(ladder(span=0.5), 2.05e-9, 4)
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_bench.lock_band(ladder(), 0.5e-9, 7)
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_bench.lock_band(ladder(), 9e-9, 7)
    with pytest.raises(MeasureError, match="shape"):
        dco_bench.lock_band(ladder()[:15], 2e-9, 4)


def test_first_band_matches_preset_guess():
    assert dco_bench.first_band(2e-9, "typ") == 4
    assert dco_bench.first_band(2e-9, "slow") == 1
    assert dco_bench.first_band(2e-9, "fast") == 9
    assert dco_bench.first_band(0.1e-9, "typ") == 0
    assert dco_bench.first_band(20e-9, "typ") == 15


def test_dither_codes_from_ends_and_from_sweep():
    # 2.0 ns lies 0.1/0.26 of the way from code 0 to code 63: code 24, group crossing 23 to 24
    assert dco_bench.dither_codes([1.9e-9, 2.16e-9], 2.0e-9) == [24, 25, 24, 23, 24, 23]
    sweep = 1.9e-9 + 0.26e-9 * (np.arange(64) / 63) ** 2
    code = int(round(63 * math.sqrt(0.1 / 0.26)))
    assert code == 39
    # code 39 is itself below the crossing of 39 to 40, so the repeated code drops out
    assert dco_bench.dither_codes(sweep, 2.0e-9) == [39, 40, 39, 40, 39]


def test_dither_codes_clipped_at_the_ends():
    assert dco_bench.dither_codes([1.9e-9, 2.16e-9], 1.0e-9) == [0, 1, 0, 7, 8, 7]
    assert dco_bench.dither_codes([1.9e-9, 2.16e-9], 3.0e-9) == [62, 63, 62, 55, 56, 55]


@pytest.mark.parametrize("periods", [[2e-9], [2.1e-9, 2e-9], [2e-9, math.nan], np.ones(10) * 2e-9])
def test_dither_codes_garbled(periods):
    with pytest.raises(MeasureError):
        dco_bench.dither_codes(periods, 2e-9)


# raw files

def write_raw(path, names, rows, points=None, flags="real"):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) + 1}", f"No. Points: {rows.shape[0] if points is None else points}",
              "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{k + 1}\tv({name})\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())


def test_read_raw_known_values(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-12, 1.1, 2.1], [2e-12, 1.2, 2.2]]
    write_raw(tmp_path / "w.raw", ["a", "b"], rows)
    waves = dco_bench.read_raw(tmp_path / "w.raw", ["a", "b"])
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12])
    assert np.allclose(waves["a"], [1.0, 1.1, 1.2])
    assert np.allclose(waves["b"], [2.0, 2.1, 2.2])


def test_read_raw_garbled(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-12, 1.1, 2.1]]
    path = tmp_path / "w.raw"
    with pytest.raises(SimulationError, match="no waveform"):
        dco_bench.read_raw(path, ["a", "b"])
    write_raw(path, ["a", "b"], rows)
    with pytest.raises(SimulationError, match="2 vectors for 3 names"):
        dco_bench.read_raw(path, ["a", "b", "c"])
    write_raw(path, ["a", "b"], rows, points=3)
    with pytest.raises(SimulationError, match="bytes"):
        dco_bench.read_raw(path, ["a", "b"])
    write_raw(path, ["a", "b"], rows, flags="complex")
    with pytest.raises(SimulationError, match="header"):
        dco_bench.read_raw(path, ["a", "b"])
    path.write_bytes(b"Title: test\nValues:\n 0 0\n")
    with pytest.raises(SimulationError, match="not a binary"):
        dco_bench.read_raw(path, ["a", "b"])


# check_stopped

def stop_case(extra=None):
    edges = [1.0e-9, 2.0e-9, 3.0e-9]
    if extra is not None:
        edges.append(extra)
    edges.append(5.0e-9)
    return waveform(edges, start_high=False, stop=6e-9)


def test_check_stopped_passes_quiet_ring():
    time, value = stop_case()
    dco_bench.check_stopped(time, value, LEVEL, 2.05e-9, 3.3e-9, 3.6e-9)


@pytest.mark.parametrize("stopped, changed, started, message", [
    (2.05e-9, 2.9e-9, 3.6e-9, "still running"),
    (1.05e-9, 3.3e-9, 3.6e-9, "still running"),
    (3.3e-9, 2.05e-9, 3.6e-9, "out of order"),
])
def test_check_stopped_rejects(stopped, changed, started, message):
    time, value = stop_case()
    with pytest.raises(MeasureError, match=message):
        dco_bench.check_stopped(time, value, LEVEL, stopped, changed, started)


def test_check_stopped_rejects_edge_after_change():
    time, value = stop_case(extra=3.5e-9)
    with pytest.raises(MeasureError, match="still running"):
        dco_bench.check_stopped(time, value, LEVEL, 2.05e-9, 3.3e-9, 3.6e-9)


def test_check_stopped_rejects_low_rest():
    time, value = stop_case()
    with pytest.raises(MeasureError, match="rests low"):
        dco_bench.check_stopped(time, VDD - value, LEVEL, 2.05e-9, 3.3e-9, 3.6e-9)


# transition and spacing

def ramps(edges, rise, fall, start_high=False, stop=6e-9):
    """Clock whose rising ramps last rise and falling ramps fall, each centred on its edge time."""
    level = VDD if start_high else 0.0
    knots_t, knots_v = [0.0], [level]
    for t in edges:
        length = fall if level else rise
        knots_t += [t - length / 2, t + length / 2]
        knots_v += [level, VDD - level]
        level = VDD - level
    knots_t.append(stop)
    knots_v.append(level)
    time = np.arange(0.0, stop, 1e-12)
    return time, np.interp(time, knots_t, knots_v)


@pytest.mark.parametrize("start_high", [False, True])
def test_transition_mean_of_both_edges(start_high):
    time, value = ramps([1e-9, 2e-9, 3e-9, 4e-9], 100e-12, 200e-12, start_high)
    result = dco_bench.transition(time, value, 0.5e-9, 4.5e-9, VDD)
    assert result == pytest.approx(0.6 * 150e-12, rel=1e-6)


def test_transition_counts_only_edges_that_begin_in_window():
    time, value = ramps([1e-9, 2e-9, 3e-9], 100e-12, 300e-12)
    assert dco_bench.transition(time, value, 0.5e-9, 1.5e-9, VDD) == pytest.approx(60e-12, rel=1e-6)
    assert dco_bench.transition(time, value, 1.5e-9, 2.5e-9, VDD) == pytest.approx(180e-12, rel=1e-6)


@pytest.mark.parametrize("start_high", [False, True])
def test_spacing_known_delay(start_high):
    edges = [1e-9, 2e-9, 3e-9, 4e-9]
    time, early = ramps(edges, 100e-12, 100e-12, start_high)
    _, late = ramps([t + 33e-12 for t in edges], 100e-12, 100e-12, start_high)
    assert dco_bench.spacing(time, early, late, 0.5e-9, 4.5e-9, VDD) == pytest.approx(33e-12, abs=1e-16)


def test_transition_and_spacing_empty_window():
    time, value = ramps([1e-9, 2e-9], 100e-12, 100e-12)
    with pytest.raises(MeasureError, match="no interpolator transition"):
        dco_bench.transition(time, value, 3e-9, 4e-9, VDD)
    with pytest.raises(MeasureError, match="no interpolator input edges"):
        dco_bench.spacing(time, value, value, 3e-9, 4e-9, VDD)


def test_slew_ratios_known_answer():
    edges = [1e-9, 2e-9, 3e-9, 4e-9]
    time, ca_ramp = ramps(edges, 100e-12, 100e-12)
    waves = {"time": time, "xdco.xfine1.ca_ramp": ca_ramp,
             "xdco.xfine1.cb_ramp": ramps([t + 50e-12 for t in edges], 100e-12, 100e-12)[1],
             "xdco.xfine1.mix_a": ramps([t + 150e-12 for t in edges], 200e-12, 200e-12)[1],
             "xdco.p1a": ramps([t + 200e-12 for t in edges], 50e-12, 50e-12)[1],
             "xdco.p1b": ramps([t + 210e-12 for t in edges], 50e-12, 50e-12)[1],
             "xdco.xfine2.mix": ramps([t + 300e-12 for t in edges], 30e-12, 30e-12)[1]}
    ratios = dco_bench.slew_ratios(waves, [(0.9e-9, 2.9e-9, "rise"), (1.9e-9, 3.9e-9, "fall")])
    assert ratios["slew_ratio_fine1"] == pytest.approx(60e-12 / 50e-12, rel=1e-6)
    assert ratios["slew_ratio_fine1_out"] == pytest.approx(120e-12 / 50e-12, rel=1e-6)
    assert ratios["slew_ratio_fine2"] == pytest.approx(18e-12 / 10e-12, rel=1e-4)


# duty over both kinds of cycle

def test_duties_rise_and_fall_cycles():
    period, lag = 2e-9, 150e-12
    rises = [0.5e-9 + k * period for k in range(6)]
    edges = sorted(rises + [t + 0.48 * period for t in rises])
    time, clk_out = waveform([t + lag for t in edges], start_high=False, stop=14e-9)
    waves = {"time": time, "clk_out": clk_out}
    cycles = [(rises[1], rises[2], "rise"), (rises[2] + 0.48 * period, rises[3] + 0.48 * period, "fall")]
    low, high = dco_bench.duties([(waves, cycles)])
    assert low == pytest.approx(48.0, abs=1e-9)
    assert high == pytest.approx(48.0, abs=1e-9)


def test_duties_without_cycle_in_range():
    time, clk_out = waveform([1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError, match="400 to 600 MHz"):
        dco_bench.duties([({"time": time, "clk_out": clk_out}, [(1e-9, 2e-9, "rise")])])


# margins and line delays over a lock band's changes

def lock_waves(change, fine1_edges, fine2_edges):
    """Code lines moving from code 7 to code 8 from change, with 40 ps ramps, and the interpolator
    nodes switching at the given edge times with 100 ps transitions."""
    time = np.arange(0.0, 6e-9, 1e-12)
    waves = {"time": time}
    before, after = dco_bench.code_levels(7), dco_bench.code_levels(8)
    for name in dco_bench.FINE_LINES:
        if before[name] == after[name]:
            waves[name] = np.full(time.size, VDD * before[name])
        else:
            waves[name] = line(change, bool(after[name]), stop=6e-9)[1]
    for node in dco_bench.STAGE_NODES["fine1"]:
        waves[node] = ramps(fine1_edges, 100e-12, 100e-12, stop=6e-9)[1]
    waves[dco_bench.STAGE_NODES["fine2"][0]] = ramps(fine2_edges, 100e-12, 100e-12, stop=6e-9)[1]
    waves["dco_out"] = np.interp(time, *waveform([0.9e-9, 1.5e-9, 2.9e-9, 3.5e-9], start_high=False, stop=6e-9))
    return waves


@pytest.mark.parametrize("stage_edges", [(0, 1), (1, 0)])
def test_margins_by_stage(stage_edges):
    early, late = [1.0e-9, 2.5e-9, 4.0e-9], [1.0e-9, 2.06e-9, 4.0e-9]
    edges = (early, late) if stage_edges == (0, 1) else (late, early)
    waves = lock_waves(2.0e-9, *edges)
    time = waves["time"]
    moved = {name: (waves[name], bool(level)) for name, level in dco_bench.code_levels(8).items()
             if level != dco_bench.code_levels(7)[name]}
    change = dco_bench.line_change(time, moved, 1.5e-9, VDD)
    result = dict(band=3, codes=[7, 8], changes=[None, change])
    found = dco_bench.margins(waves, result, 1)

    # lines: 10 % at 2.004 ns, middle at 2.020 ns, 90 % at 2.036 ns; quiet gap of 500 ps against
    # an edge that starts 24 ps after the lines have settled
    quiet = (2.5e-9 - 2.02e-9, min(2.47e-9 - 2.036e-9, 2.004e-9 - 1.03e-9))
    tight = (2.06e-9 - 2.02e-9, 2.03e-9 - 2.036e-9)
    expected = (quiet, tight) if stage_edges == (0, 1) else (tight, quiet)
    assert found["fine1"] == pytest.approx(expected[0], abs=1e-15)
    assert found["fine2"] == pytest.approx(expected[1], abs=1e-15)

    delays = dco_bench.line_delays(waves, result)
    assert delays == pytest.approx((2.02e-9 - 0.9e-9, 2.02e-9 - 0.9e-9), abs=1e-15)


def test_margins_without_a_moved_stage_fails():
    waves = lock_waves(2.0e-9, [1.0e-9, 2.5e-9], [1.0e-9, 2.5e-9])
    result = dict(band=3, codes=[7, 7], changes=[None, None])
    with pytest.raises(MeasureError, match="no change"):
        dco_bench.margins(waves, result, 1)
    with pytest.raises(MeasureError, match="no code change"):
        dco_bench.line_delays(waves, result)


@pytest.mark.parametrize("reverse", [False, True])
def test_line_delays_least_and_most_either_order(reverse):
    time = np.arange(0.0, 6e-9, 1e-12)
    dco_out = np.interp(time, *waveform([0.9e-9, 1.5e-9, 2.9e-9, 3.5e-9], start_high=False, stop=6e-9))
    changes = [None, (1.4e-9, 1.42e-9, 1.44e-9), (3.4e-9, 3.45e-9, 3.47e-9)]
    if reverse:
        changes = [None] + changes[:0:-1]
    result = dict(band=2, codes=[0, 1, 2], changes=changes)
    least, most = dco_bench.line_delays({"time": time, "dco_out": dco_out}, result)
    assert least == pytest.approx(1.42e-9 - 0.9e-9, abs=1e-15)
    assert most == pytest.approx(3.45e-9 - 2.9e-9, abs=1e-15)
