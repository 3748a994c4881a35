import numpy as np
import pytest

from cauvet import band_change_bench, block_bench, divider_bench, spice
from cauvet.measure import MeasureError

VDD = 1.2
EDGE = 20e-12
STEP = 2e-12


def square(rises, high, stop):
    """A waveform with 20 ps edges rising at each time in rises and falling high seconds later."""
    knots_t, knots_v = [0.0], [0.0]
    for rise in rises:
        knots_t += [rise, rise + EDGE, rise + high, rise + high + EDGE]
        knots_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, knots_t, knots_v)


def divider_waves(ratio, period=1.1e-9, release=3.05e-9, first=1, delay=150e-12, spacing=None, runt=None):
    """Clock, rst_n, fb and dith_clk of a divider that counts ratio (or spacing) clock rises."""
    spacing = spacing or ratio
    stop = release + (4 * ratio + 6) * period
    clock = np.arange(0.3e-9, stop, period)
    time, clk = square(clock, period / 2, stop)
    _, rst_n = square([release], stop, stop)
    after = clock[clock > release + EDGE / 2]
    fb_rises = [after[first - 1 + k * spacing] + delay for k in range(5) if first - 1 + k * spacing < after.size]
    _, fb = square(fb_rises, period, stop)
    dith_rises = [after[k] + delay for k in range(0, after.size, 2)]
    _, dith = square(dith_rises, period, stop)
    if runt is not None:
        # a pulse that reaches 40 % of the supply, between the counting levels
        bump = (time > runt) & (time < runt + 100e-12)
        fb = np.where(bump, 0.4 * VDD, fb)
    return time, clk, rst_n, fb, dith


# figures printed by a deck

LOG = """Circuit: bench
vbn_on_v = 0.67
note = something else
power_uw = 70.5
"""


def test_parse_figures_known_answer_in_either_order():
    figures = block_bench.parse_figures(LOG, ["vbn_on_v", "power_uw"])
    assert figures == {"vbn_on_v": 0.67, "power_uw": 70.5}
    assert block_bench.parse_figures(LOG, ["power_uw", "vbn_on_v"]) == {"power_uw": 70.5, "vbn_on_v": 0.67}
    reordered = "\n".join(reversed(LOG.splitlines()))
    assert block_bench.parse_figures(reordered, ["vbn_on_v", "power_uw"]) == figures


@pytest.mark.parametrize("log", [
    LOG.replace("power_uw = 70.5", ""),
    LOG.replace("70.5", "seventy"),
    LOG.replace("70.5", "nan"),
    LOG.replace("70.5", "inf"),
    LOG + "power_uw = 71\n",
    LOG + "meas tran ta when v(ca)=0.6 rise=3 failed!\n",
    LOG + "Error: measure  tb  (WHEN) : out of interval\n",
    "",
    None,
])
def test_parse_figures_fails_on_garbled_logs(log):
    with pytest.raises(spice.SimulationError):
        block_bench.parse_figures(log, ["vbn_on_v", "power_uw"])


def test_every_block_deck_includes_the_header_and_no_kit_path():
    for deck, _ in block_bench.BENCHES.values():
        text = (spice.ROOT / "bench" / deck).read_text()
        assert block_bench.HEADER in text
        assert "/opt/pdk" not in text and ".lib " not in text


# divider count

@pytest.mark.parametrize("ratio", [4, 5, 6])
def test_divider_counts_known_ratio(ratio):
    result = divider_bench.divider_count(*divider_waves(ratio), VDD, ratio)
    assert result["counts"]
    assert result["first"] == 1
    assert result["fb_intervals"] == [ratio] * 4
    assert set(result["dith_intervals"]) == {2}
    assert result["runts"] == 0


def test_divider_first_edge_one_late_still_counts_and_is_reported():
    result = divider_bench.divider_count(*divider_waves(5, first=2), VDD, 5)
    assert result["counts"] and result["first"] == 2


@pytest.mark.parametrize("ratio, spacing", [(4, 5), (5, 4), (5, 6), (6, 5), (4, 8)])
def test_divider_wrong_ratio_fails(ratio, spacing):
    result = divider_bench.divider_count(*divider_waves(ratio, spacing=spacing), VDD, ratio)
    assert not result["counts"]
    assert set(result["fb_intervals"]) == {spacing}


def test_divider_runt_fails():
    time, clk, rst_n, fb, dith = divider_waves(5, runt=6.0e-9)
    result = divider_bench.divider_count(time, clk, rst_n, fb, dith, VDD, 5)
    assert result["runts"] == 1 and not result["counts"]


def test_divider_edge_cut_off_by_the_end_of_the_record_is_no_runt():
    time, clk, rst_n, fb, dith = divider_waves(5)
    rises = divider_bench.measure.crossings(time, dith, 0.3 * VDD, "rise")
    # end the record halfway up the last dith_clk edge
    keep = time < rises[-1] + EDGE / 2
    result = divider_bench.divider_count(time[keep], clk[keep], rst_n[keep], fb[keep], dith[keep], VDD, 5)
    assert result["runts"] == 0 and result["counts"]


def test_divider_late_first_edge_and_no_edge_fail():
    assert not divider_bench.divider_count(*divider_waves(4, first=6), VDD, 4)["counts"]
    time, clk, rst_n, fb, dith = divider_waves(5)
    result = divider_bench.divider_count(time, clk, rst_n, np.zeros_like(fb), dith, VDD, 5)
    assert not result["counts"] and result["first"] == -1


def test_divider_count_rejects_garbled_input():
    time, clk, rst_n, fb, dith = divider_waves(5)
    with pytest.raises(MeasureError):
        divider_bench.divider_count(time, clk, np.zeros_like(rst_n), fb, dith, VDD, 5)
    with pytest.raises(MeasureError):
        divider_bench.divider_count(time, clk[:-1], rst_n, fb, dith, VDD, 5)
    with pytest.raises(MeasureError):
        divider_bench.divider_count(time, np.where(time > 5e-9, np.nan, clk), rst_n, fb, dith, VDD, 5)
    with pytest.raises(MeasureError):
        divider_bench.divider_count(time[::-1], clk, rst_n, fb, dith, VDD, 5)
    for ratio in (3, 7, True, "5"):
        with pytest.raises(MeasureError):
            divider_bench.divider_count(time, clk, rst_n, fb, dith, VDD, ratio)
    with pytest.raises(MeasureError):
        divider_bench.divider_count(time, clk, rst_n, fb, dith, "high", 5)


# dco_out following fine1's edges

def stage_waves(period=0.5e-9, delay=120e-12, high=VDD, low=0.0, skip=None, stop=6e-9, start_high=False):
    """A source clock and a copy of it late by delay whose halves reach high and low; skip drops a pulse."""
    rises = np.arange(0.3e-9, stop - period, period)
    time, source = square(rises, period / 2, stop)
    late = [rise + delay for k, rise in enumerate(rises) if k != skip]
    _, copy = square(late, period / 2, stop)
    clk = low + copy * (high - low) / VDD
    if start_high:
        source, clk = VDD - source, VDD - clk
    return time, clk, source


@pytest.mark.parametrize("start_high", [False, True])
def test_clock_follows_full_swing(start_high):
    time, clk, source = stage_waves(start_high=start_high)
    result = divider_bench.clock_follows(time, clk, source, VDD, 0.8e-9)
    assert result["follows"]
    assert result["swing"] == pytest.approx(1.0)
    assert abs(result["clk_rises"] - result["source_rises"]) <= 1


@pytest.mark.parametrize("high, low, swing", [(0.8 * VDD, 0.0, 0.8), (VDD, 0.15 * VDD, 0.85)])
def test_clock_follows_reports_a_short_swing(high, low, swing):
    time, clk, source = stage_waves(high=high, low=low)
    result = divider_bench.clock_follows(time, clk, source, VDD, 0.8e-9)
    assert not result["follows"]
    assert result["swing"] == pytest.approx(swing)


def test_clock_follows_counts_a_lost_pulse():
    time, clk, source = stage_waves(skip=5)
    result = divider_bench.clock_follows(time, clk, source, VDD, 0.8e-9)
    assert result["source_rises"] - result["clk_rises"] == 1
    time, clk, source = stage_waves(skip=None)
    lost = np.where((time > 2.8e-9) & (time < 3.9e-9), 0.0, clk)
    result = divider_bench.clock_follows(time, lost, source, VDD, 0.8e-9)
    assert not result["follows"]
    assert result["source_rises"] - result["clk_rises"] == 2


def test_clock_follows_rejects_garbled_input():
    time, clk, source = stage_waves()
    with pytest.raises(MeasureError):
        divider_bench.clock_follows(time, clk[:-1], source, VDD, 0.8e-9)
    with pytest.raises(MeasureError):
        divider_bench.clock_follows(time, clk, np.where(time > 2e-9, np.nan, source), VDD, 0.8e-9)
    with pytest.raises(MeasureError):
        divider_bench.clock_follows(time[::-1], clk, source, VDD, 0.8e-9)
    with pytest.raises(MeasureError):
        divider_bench.clock_follows(time, clk, source, "high", 0.8e-9)
    with pytest.raises(MeasureError):
        divider_bench.clock_follows(time, clk, source, VDD, 5.9e-9)


@pytest.mark.parametrize("follows, counts, part", [
    (True, True, None), (False, True, "fine2"), (False, False, "fine2"), (True, False, "divider")])
def test_counts_at_names_the_failing_part(monkeypatch, follows, counts, part):
    def run_ratio(frequency, ratio, step_scale=1.0):
        last = ratio == divider_bench.RATIOS[-1]
        return [dict(first=1, counts=counts or not last, follows=follows or not last,
                     swing=1.0 if follows or not last else 0.6)] * divider_bench.PHASES

    monkeypatch.setattr(divider_bench, "run_ratio", run_ratio)
    good, firsts, swing, found = divider_bench.counts_at(1e9, report=lambda text: None)
    assert (good, found) == (part is None, part)
    assert len(firsts) == len(divider_bench.RATIOS) * divider_bench.PHASES
    assert swing == (1.0 if follows else 0.6)


def test_fine1_edges_known_and_unknown_corner():
    for corner in ("typ", "slow", "fast", "slow_cold"):
        ramp, spacing = divider_bench.fine1_edges(corner)
        assert 0 < spacing < ramp < 1e-9
    with pytest.raises(spice.SimulationError):
        divider_bench.fine1_edges("nokit")


# bisection by count

@pytest.mark.parametrize("limit", [1234e6, 2222e6, 950e6])
def test_highest_finds_the_limit_by_count(limit):
    calls = []

    def check(frequency):
        calls.append(frequency)
        return frequency <= limit

    found, at_end = divider_bench.highest(check, 900e6, 2500e6, 5)
    assert not at_end
    assert len(calls) == 6
    assert found <= limit < found + 1600e6 / 32 + 1


def test_highest_stops_at_a_passing_top():
    found, at_end = divider_bench.highest(lambda frequency: True, 900e6, 2500e6, 5)
    assert found == 2500e6 and at_end


# band change: settling and bias excursion

def settling_clock(periods, start=10e-9):
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    return square(rises, min(periods) / 2, rises[-1] + 1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_known_answer_from_either_side(sign):
    # five periods outside 1 %, then settled at 4 ns; the first settled period ends at edge 7
    periods = [4e-9 * (1 + sign * x) for x in (0.2, 0.1, 0.05, 0.03, 0.015)] + [4e-9] * 8
    time, value = settling_clock(periods)
    start = 9.5e-9
    result = band_change_bench.settling(time, value, VDD / 2, start, time[-1])
    assert result["period"] == pytest.approx(4e-9, abs=1e-13)
    end_of_first_settled = 10e-9 + EDGE / 2 + sum(periods[:6])
    assert result["settle_time"] == pytest.approx(end_of_first_settled - start, abs=1e-12)
    assert result["first_period"] == pytest.approx(periods[0], abs=1e-13)


def test_settling_ignores_a_period_inside_the_tolerance():
    periods = [4.8e-9, 4.03e-9] + [4e-9] * 6
    time, value = settling_clock(periods)
    result = band_change_bench.settling(time, value, VDD / 2, 9.5e-9, time[-1])
    assert result["settle_time"] == pytest.approx(10e-9 + EDGE / 2 + sum(periods[:2]) - 9.5e-9, abs=1e-12)


def test_settling_rejects_short_or_unsettled_runs():
    time, value = settling_clock([4e-9] * 3)
    with pytest.raises(MeasureError):
        band_change_bench.settling(time, value, VDD / 2, 9.5e-9, time[-1])
    time, value = settling_clock([4e-9 * (1 + 0.05 * k) for k in range(10)])
    with pytest.raises(MeasureError):
        band_change_bench.settling(time, value, VDD / 2, 9.5e-9, time[-1])
    with pytest.raises(MeasureError):
        band_change_bench.settling(time, value, VDD / 2, 20e-9, 10e-9)
    with pytest.raises(MeasureError):
        band_change_bench.settling(time, value, VDD / 2, "start", 10e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_picks_the_largest_either_way(sign):
    time = np.linspace(0, 100e-9, 10001)
    value = 0.6 + sign * (0.02 * np.exp(-((time - 40e-9) / 2e-9) ** 2) - 0.005 * np.exp(-((time - 70e-9) / 2e-9) ** 2))
    assert band_change_bench.excursion(time, value, 10e-9, 10e-9, 90e-9) == pytest.approx(0.02, rel=1e-3)
    assert band_change_bench.excursion(time, value, 10e-9, 55e-9, 90e-9) == pytest.approx(0.005, rel=1e-2)
    assert band_change_bench.excursion(time, value, 90e-9, 10e-9, 50e-9) == pytest.approx(0.02, rel=1e-3)


def test_excursion_rejects_garbled_input():
    time = np.linspace(0, 100e-9, 101)
    value = np.full_like(time, 0.6)
    with pytest.raises(MeasureError):
        band_change_bench.excursion(time, value, 50e-9, 90e-9, 40e-9)
    with pytest.raises(MeasureError):
        band_change_bench.excursion(time, value, 10e-9, 20e-9, 200e-9)
    with pytest.raises(MeasureError):
        band_change_bench.excursion(time, value[:-1], 10e-9, 20e-9, 90e-9)
    with pytest.raises(MeasureError):
        band_change_bench.excursion(time, np.where(time > 50e-9, np.nan, value), 10e-9, 20e-9, 90e-9)


def test_reference_time_known_reports():
    text = " Reference value :  6.97983e-08\r Reference value :  1.49778e-07\r"
    assert spice.reference_time(text) == pytest.approx(1.49778e-07)
    # a report cut short by the read does not count, whichever comes first
    assert spice.reference_time(text + " Reference value :  1.9") == pytest.approx(1.49778e-07)
    assert spice.reference_time(" Reference value :  1.9\r Reference value :  2.5e-08\n") == pytest.approx(2.5e-08)


@pytest.mark.parametrize("text", ["", "Reference value :\r", " Reference value :  abc\r",
                                  "Note: Reference value :  1e-9\r", " Reference value :  1e-9"])
def test_reference_time_garbled(text):
    assert spice.reference_time(text) is None


@pytest.mark.parametrize("order", [1, -1])
def test_cpu_figures_one_a_run_and_retries_summed(monkeypatch, order):
    times = [("loop_quiet", 200.0), ("loop_settling", 600.0), ("loop_quiet", 50.0)]
    monkeypatch.setattr(spice, "CPU_TIMES", times[::order])
    assert spice.cpu_figures() == {"cpu_s_loop_quiet": 250.0, "cpu_s_loop_settling": 600.0}


def test_reap_records_the_process_and_its_exit_code(monkeypatch):
    import subprocess
    monkeypatch.setattr(spice, "CPU_TIMES", [])
    # a busy child, so that its CPU time is well above zero
    before = spice.children_cpu()
    proc = subprocess.Popen(["python3", "-c", "sum(range(3_000_000)); raise SystemExit(3)"])
    assert spice.reap(proc, "busy") == 3
    (name, seconds), = spice.CPU_TIMES
    assert name == "busy" and 0.01 < seconds < 30
    # the reaped child counts in the bench's own total too
    assert spice.children_cpu() - before == pytest.approx(seconds, abs=0.005)


def test_ngspice_fails_without_a_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CPU_TIMES", [])
    log, code = spice.ngspice("missing.sp", tmp_path, {"PATH": "/usr/local/bin:/usr/bin:/bin"}, "missing")
    assert code == 1 and "no such file" in log.lower()
    assert [name for name, _ in spice.CPU_TIMES] == ["missing"]
    assert not list(tmp_path.iterdir())


# band steps with en high

def alternating_edges(halves, start=1e-9, first="rise"):
    times = start + np.concatenate([[0.0], np.cumsum(halves)])
    other = "fall" if first == "rise" else "rise"
    kinds = [first if k % 2 == 0 else other for k in range(times.size)]
    return times, kinds


def test_step_halves_around_an_edge():
    from cauvet import band_step_bench
    halves = [1.0e-9, 1.1e-9, 1.3e-9, 1.2e-9, 1.25e-9, 1.2e-9, 1.25e-9, 1.2e-9, 1.25e-9, 1.2e-9]
    times, kinds = alternating_edges(halves)
    before, held, after, alternating = band_step_bench.step_halves(times, kinds, times[2], before=2, after=6)
    assert np.allclose(before, [1.0e-9, 1.1e-9])
    assert held == pytest.approx(1.3e-9)
    assert np.allclose(after, halves[3:9])
    assert alternating
    # the same edges named from falls first read alike, and so does the edge found 5 ps late
    times_f, kinds_f = alternating_edges(halves, first="fall")
    assert band_step_bench.step_halves(times_f, kinds_f, times_f[2])[1] == pytest.approx(1.3e-9)
    assert band_step_bench.step_halves(times, kinds, times[2] + 5e-12)[1] == pytest.approx(1.3e-9)


def test_step_halves_flags_a_lost_edge():
    from cauvet import band_step_bench
    times, kinds = alternating_edges([1e-9] * 10)
    kinds[4] = kinds[3]
    assert not band_step_bench.step_halves(times, kinds, times[2])[3]


@pytest.mark.parametrize("case", ["unsorted", "nan", "kind", "no edge", "early", "too few"])
def test_step_halves_garbled(case):
    from cauvet import band_step_bench, measure
    times, kinds = alternating_edges([1e-9] * 10)
    edge = times[2]
    if case == "unsorted":
        times = times[::-1]
    elif case == "nan":
        times[5] = np.nan
    elif case == "kind":
        kinds[3] = "up"
    elif case == "no edge":
        edge = times[2] + 0.3e-9
    elif case == "early":
        edge = times[2] - 5e-12
    else:
        edge = times[-2]
    with pytest.raises(measure.MeasureError):
        band_step_bench.step_halves(times, kinds, edge)


@pytest.mark.parametrize("old, steps, new, excess", [
    ([1.10e-9, 1.14e-9], [1.33e-9, 1.04e-9], [1.01e-9, 1.04e-9], 0.19e-9),
    ([1.01e-9, 1.04e-9], [1.05e-9, 1.12e-9], [1.10e-9, 1.14e-9], 0.0),
    ([1.10e-9, 1.14e-9], [0.95e-9, 1.10e-9], [1.01e-9, 1.04e-9], -0.06e-9),
])
def test_step_excess_known_answers(old, steps, new, excess):
    from cauvet import band_step_bench
    assert band_step_bench.step_excess(old, steps, new) == pytest.approx(excess, abs=1e-15)
    # the bands in the other order give the same answer
    assert band_step_bench.step_excess(new, steps[::-1], old) == pytest.approx(excess, abs=1e-15)


@pytest.mark.parametrize("old, steps, new", [([], [1e-9], [1e-9]), ([1e-9], [], [1e-9]),
                                             ([np.nan], [1e-9], [1e-9]), ([1e-9], [-1e-9], [1e-9])])
def test_step_excess_garbled(old, steps, new):
    from cauvet import band_step_bench, measure
    with pytest.raises(measure.MeasureError):
        band_step_bench.step_excess(old, steps, new)
