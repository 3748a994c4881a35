import json
import math

import numpy as np
import pytest

from cauvet import dco_scope
from cauvet.measure import MeasureError
from cauvet.spice import SimulationError

from clock_waves import EDGE, LEVEL, SAMPLE, VDD, waveform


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


# window_cycles

@pytest.mark.parametrize("start_high", [True, False])
def test_window_cycles_periods_and_kinds(start_high):
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges, start_high)
    cycles = dco_scope.window_cycles(time, value, LEVEL, windows_for(edges))
    assert np.allclose([second - first for first, second, _ in cycles], PERIODS, rtol=0, atol=1e-16)

    # the first edge after each window opens is the second of the code, of the other kind
    kind = "rise" if start_high else "fall"
    assert [item[2] for item in cycles] == [kind] * len(PERIODS)


@pytest.mark.parametrize("reverse", [False, True])
def test_window_cycles_windows_in_either_order(reverse):
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges)
    windows = windows_for(edges)
    order = slice(None, None, -1) if reverse else slice(None)
    cycles = dco_scope.window_cycles(time, value, LEVEL, windows[order])
    assert np.allclose([second - first for first, second, _ in cycles], PERIODS[order], rtol=0, atol=1e-16)


def test_window_cycles_takes_first_period_after_the_change():
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges)
    cycles = dco_scope.window_cycles(time, value, LEVEL, [(edges[0] - 1e-12, edges[8])])
    assert cycles[0][0] == pytest.approx(edges[0], abs=1e-16)
    assert cycles[0][1] - cycles[0][0] == pytest.approx(PERIODS[0], abs=1e-16)


def test_window_cycles_period_past_the_next_change_fails():
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match="no whole period"):
        dco_scope.window_cycles(time, value, LEVEL, [(edges[1] + 1e-12, edges[3] - 1e-12)])


@pytest.mark.parametrize("windows, message", [
    ([], "pairs"),
    ([0.3e-9, 1e-9], "pairs"),
    ([(1e-9, 0.5e-9)], "end after"),
    ([(0.3e-9, math.nan)], "finite"),
    ([("a", "b")], "not numeric"),
    ([(20e-9, 30e-9)], "no whole period"),
])
def test_window_cycles_garbled_windows(windows, message):
    time, value = waveform(alternate(0.6e-9, PERIODS))
    with pytest.raises(MeasureError, match=message):
        dco_scope.window_cycles(time, value, LEVEL, windows)


def test_window_cycles_garbled_waveform():
    edges = alternate(0.6e-9, PERIODS)
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match="strictly increasing"):
        dco_scope.window_cycles(time[::-1], value[::-1], LEVEL, windows_for(edges))
    value[100] = math.nan
    with pytest.raises(MeasureError, match="non-finite"):
        dco_scope.window_cycles(time, value, LEVEL, windows_for(edges))


def test_window_cycles_missing_edge():
    edges = alternate(0.6e-9, PERIODS)
    windows = windows_for(edges)
    del edges[9:11]
    time, value = waveform(edges)
    with pytest.raises(MeasureError, match="no whole period"):
        dco_scope.window_cycles(time, value, LEVEL, windows)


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
    begin, change, settled = dco_scope.line_change(time, lines, 0.5e-9, VDD)
    assert begin == pytest.approx(1.0e-9 + 4e-12, abs=1e-15)
    assert change == pytest.approx(1.1e-9 + 20e-12, abs=1e-15)
    assert settled == pytest.approx(1.1e-9 + 36e-12, abs=1e-15)


def test_line_change_missing_or_wrong_way():
    time, value = line(1.0e-9, True)
    with pytest.raises(MeasureError, match="no line moved"):
        dco_scope.line_change(time, {}, 0.5e-9, VDD)
    with pytest.raises(MeasureError, match="does not fall"):
        dco_scope.line_change(time, {"f2_0": (value, False)}, 0.5e-9, VDD)
    with pytest.raises(MeasureError, match="does not rise"):
        dco_scope.line_change(time, {"f2_0": (value, True)}, 1.5e-9, VDD)


# lock band

def ladder(first=1.1e-9, coarse=200e-12, span=1.3):
    code0 = first + coarse * np.arange(16)
    return np.column_stack([code0, code0 + span * coarse])


@pytest.mark.parametrize("start", [0, 15, 4])
def test_lock_band_from_either_side(start):
    # 2.0 ns lies in band 4 (1.9 to 2.16 ns) and band 3 (1.7 to 1.96 ns) is below it
    assert dco_scope.lock_band(ladder(), 2.0e-9, start) == 4


def test_lock_band_keeps_the_first_bracketing_band():
    # 2.0 ns lies in bands 3 and 4 of a ladder with a span of 1.6 steps
    table = ladder(span=1.6)
    assert dco_scope.lock_band(table, 2.0e-9, 4) == 4
    assert dco_scope.lock_band(table, 2.0e-9, 0) == 3


def test_lock_band_gap_or_out_of_range():
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_scope.lock_band(ladder(span=0.5), 2.05e-9, 4)
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_scope.lock_band(ladder(), 0.5e-9, 7)
    with pytest.raises(MeasureError, match="no band brackets"):
        dco_scope.lock_band(ladder(), 9e-9, 7)
    with pytest.raises(MeasureError, match="shape"):
        dco_scope.lock_band(ladder()[:15], 2e-9, 4)
    garbled = ladder()
    garbled[3, 1] = math.nan
    with pytest.raises(MeasureError, match="non-finite"):
        dco_scope.lock_band(garbled, 2e-9, 4)


def test_first_band_matches_preset_guess():
    assert dco_scope.first_band(2e-9, "typ") == 4
    assert dco_scope.first_band(2e-9, "slow") == 1
    assert dco_scope.first_band(2e-9, "fast") == 9
    assert dco_scope.first_band(0.1e-9, "typ") == 0
    assert dco_scope.first_band(20e-9, "typ") == 15


# raw files

def write_raw(path, names, rows, points=None, flags="real"):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) + 1}", f"No. Points: {rows.shape[0] if points is None else points}",
              "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{k + 1}\tv({name})\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_read_raw_known_values(tmp_path, names):
    rows = [[0.0, 1.0, 2.0], [1e-12, 1.1, 2.1], [2e-12, 1.2, 2.2]]
    write_raw(tmp_path / "w.raw", names, rows)
    waves = dco_scope.read_raw(tmp_path / "w.raw", names)
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12])
    assert np.allclose(waves[names[0]], [1.0, 1.1, 1.2])
    assert np.allclose(waves[names[1]], [2.0, 2.1, 2.2])


def test_read_raw_garbled(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-12, 1.1, 2.1]]
    path = tmp_path / "w.raw"
    with pytest.raises(SimulationError, match="no waveform"):
        dco_scope.read_raw(path, ["a", "b"])
    write_raw(path, ["a", "b"], rows)
    with pytest.raises(SimulationError, match="2 vectors for 3 names"):
        dco_scope.read_raw(path, ["a", "b", "c"])
    write_raw(path, ["a", "b"], rows, points=3)
    with pytest.raises(SimulationError, match="bytes"):
        dco_scope.read_raw(path, ["a", "b"])
    write_raw(path, ["a", "b"], rows, flags="complex")
    with pytest.raises(SimulationError, match="header"):
        dco_scope.read_raw(path, ["a", "b"])
    path.write_bytes(b"Title: test\nValues:\n 0 0\n")
    with pytest.raises(SimulationError, match="not a binary"):
        dco_scope.read_raw(path, ["a", "b"])


# figures of the whole scope

T0 = 1.1e-9
COARSE = 200e-12
FINE = 1.3 * COARSE / 63


def ends_and_sweeps(bumps):
    table = np.column_stack([T0 + COARSE * np.arange(16), T0 + COARSE * np.arange(16) + 63 * FINE])
    sweeps = {}
    for band in (0, 1, 4, 15):
        sweeps[band] = table[band, 0] + FINE * np.arange(64)
        if band in bumps:
            code, amount = bumps[band]
            sweeps[band][code:] += amount
        table[band] = sweeps[band][0], sweeps[band][-1]
    return table, sweeps


@pytest.mark.parametrize("reverse", [False, True])
def test_scope_figures_places(reverse):
    table, sweeps = ends_and_sweeps({1: (12, -5e-12), 15: (40, 8e-12), 4: (50, -6e-12)})
    if reverse:
        sweeps = dict(reversed(list(sweeps.items())))
    figures = dco_scope.scope_figures(table, sweeps)
    assert figures["fine_reversals"] == 2
    assert (figures["fine_reversal_0_band"], figures["fine_reversal_0_code"]) == (1, 12)
    assert (figures["fine_reversal_1_band"], figures["fine_reversal_1_code"]) == (4, 50)
    assert (figures["fine_step_ratio_band"], figures["fine_step_ratio_code"]) == (15, 40)
    assert figures["fine_step_ratio_max"] == pytest.approx((FINE + 8e-12) / (FINE + 8e-12 / 63), rel=1e-9)


def test_scope_figures_without_reversal():
    table, sweeps = ends_and_sweeps({})
    figures = dco_scope.scope_figures(table, sweeps)
    assert figures["fine_reversals"] == 0
    assert not [name for name in figures if name.startswith("fine_reversal_")]


def test_scope_figures_garbled():
    table, sweeps = ends_and_sweeps({})
    with pytest.raises(MeasureError):
        dco_scope.scope_figures(table[:15], sweeps)
    sweeps[1] = sweeps[1][:40]
    with pytest.raises(MeasureError, match="40 values"):
        dco_scope.scope_figures(table, sweeps)


def test_end_cycles_takes_codes_0_and_63():
    cycles = [(k * 1e-9, k * 1e-9 + 0.9e-9, "rise") for k in range(64)]
    assert dco_scope.end_cycles(cycles) == [cycles[0], cycles[63]]
    with pytest.raises(MeasureError, match="64 cycles"):
        dco_scope.end_cycles(cycles[:63])


# recorded samples for make dco-sweep

def test_record_sample_keeps_header_and_netlist(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* slow sample 3\n.option seed=3\n")
    netlist.write_text(".include cells\n")
    values = dict(SIGNOFF_CORNER="slow", SIGNOFF_VDD="1.14", SIGNOFF_TEMP="125", SIGNOFF_SEED="3",
                  SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    dco_scope.record_sample(tmp_path / "samples")
    sample = json.loads((tmp_path / "samples/slow_seed3.json").read_text())
    assert sample["header"] == header.read_text()
    assert sample["netlist"] == netlist.read_text()
    assert sample["SIGNOFF_VDD"] == "1.14"


def test_record_sample_without_signoff_fails(tmp_path, monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    with pytest.raises(SimulationError, match="SIGNOFF_VDD"):
        dco_scope.record_sample(tmp_path)


@pytest.mark.parametrize("line, output", [
    ("f1a_0", "f1a_q_0"), ("f1a_6", "f1a_q_6"), ("f1a_7", None),
    ("f1b_0", None), ("f1b_1", "f1a_q_0"), ("f1b_7", "f1a_q_6"),
    ("f2_3", "f2_q_3"), ("f2_7", None),
])
def test_retimed_line_known_answers(line, output):
    assert dco_scope.retimed_line(line) == output


def test_retimed_line_every_code_change_in_either_order():
    # every line that moves between two codes maps to a retimed output that moves with it
    for first, second in [(23, 24), (24, 23), (0, 63), (63, 0), (7, 8), (8, 7)]:
        before, after = dco_scope.code_levels(first), dco_scope.code_levels(second)
        outputs = {dco_scope.retimed_line(line) for line in before if before[line] != after[line]}
        outputs.discard(None)
        assert outputs
        for output in outputs:
            group, _, k = output.rpartition("_q_")
            source = f"{group}_{k}"
            assert before[source] != after[source]


@pytest.mark.parametrize("line", ["f1a_8", "f3_0", "f1a", "", "f2_-1", "c_0"])
def test_retimed_line_garbled(line):
    with pytest.raises(ValueError):
        dco_scope.retimed_line(line)


@pytest.mark.parametrize("first, second", [(7, 8), (8, 7), (0, 63), (63, 0), (23, 24)])
def test_set_fine_ramps_only_driven_lines(first, second):
    control = dco_scope.Control(4, first)
    moved = control.set_fine(second, "update")
    before, after = dco_scope.code_levels(first), dco_scope.code_levels(second)
    assert moved == {line: bool(after[line]) for line in before if before[line] != after[line]}
    ramped = {line.split()[1][2:].split("[")[0] for line in control.lines}
    assert ramped == set(moved) & set(dco_scope.RETIMED_INPUTS)
    assert control.set_fine(second, "update") == {}
