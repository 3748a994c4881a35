import json

import numpy as np
import pytest

from cauvet import measure, model, plant, startup

PS = 1e-12
CASES = "tests/cases"


def typ():
    return plant.read_case(f"{CASES}/plant_typ.json")


def ideal_tdc(tau):
    # a zero bin one tau wide, centred, so the transfer is round(x / tau)
    return model.make_tdc(tau, tau, 0.0)


# plant

def test_period_law_and_lock_point():
    dco = plant.Dco(1010 * PS, 200 * PS, 5 * PS)
    assert dco.period(3, 10) == pytest.approx(1660 * PS)
    band, code = dco.lock_point(5)
    assert band == 4 and code == pytest.approx(38.0)
    with pytest.raises(ValueError):
        dco.period(16, 0)
    with pytest.raises(ValueError):
        dco.period(0, 64)


def test_measured_band_is_interpolated():
    dco = plant.Dco(1000 * PS, 200 * PS, 5 * PS, {2: {0: 1400 * PS, 63: 1715 * PS}})
    assert dco.period(2, 21) == pytest.approx(1505 * PS)
    assert dco.period(3, 21) == pytest.approx(1705 * PS)


def test_read_case(tmp_path):
    case = typ()
    assert case.dco.t0 == pytest.approx(959.35 * PS)
    assert case.tau == pytest.approx(18.861 * PS)
    assert case.g(5) == pytest.approx(5 * case.dco.fine_step / case.tau)
    assert "deaf662" in case.run


@pytest.mark.parametrize("change", [
    {"t0_ps": -1.0}, {"tau_ps": "fast"}, {"fine_step_ps": None}, {"zero_low_ps": 5.0, "zero_high_ps": -5.0},
    {"run": ""}, {"coarse_step_ps": float("nan")},
])
def test_garbled_case_fails(tmp_path, change):
    record = json.loads(open(f"{CASES}/plant_typ.json").read())
    record.update(change)
    path = tmp_path / "plant_bad.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        plant.read_case(path)


def test_unreadable_case_fails(tmp_path):
    path = tmp_path / "plant_bad.json"
    path.write_text("{ t0_ps: 1")
    with pytest.raises(ValueError):
        plant.read_case(path)
    with pytest.raises(ValueError):
        plant.read_case(tmp_path / "missing.json")


def test_pfd_late_and_early_feedback():
    pfd = plant.Pfd(ideal_tdc(20 * PS))
    pfd.clear(False)
    pfd.ref_edge(0.0)
    pfd.fb_edge(100 * PS)
    assert pfd.word == 5
    pfd.fb_edge(10e-9 - 60 * PS)
    pfd.ref_edge(10e-9)
    assert pfd.word == -3
    assert pfd.taps() == (0b111, 0)


def test_pfd_slips_and_clear():
    pfd = plant.Pfd(model.make_tdc(20 * PS, 20 * PS, 0.0))
    pfd.clear(False)
    # a second reference edge while up is high is lost, so the word keeps the late sign
    pfd.ref_edge(0.0)
    pfd.ref_edge(10e-9)
    pfd.fb_edge(13e-9)
    assert pfd.word == 32 and pfd.comparisons == 1
    pfd.clear(True)
    pfd.ref_edge(20e-9)
    pfd.fb_edge(20e-9)
    assert pfd.comparisons == 1
    assert pfd.taps() == ((1 << 32) - 1, 1)


def test_thermometer_codes():
    assert plant.code_of(0b00000111, 0b00011111) == 29
    assert plant.code_of(0, 0) == 0 and plant.code_of(0xFF, 0xFF) == 72
    assert plant.band_of(0b111) == 3 and plant.band_of(0x7FFF) == 15
    with pytest.raises(ValueError):
        plant.code_of(0b101, 0)
    with pytest.raises(ValueError):
        plant.band_of(0b10)


# start-up model

def test_divide_rounds_to_nearest_both_signs():
    assert startup._divide(7, 2) == 4 and startup._divide(-7, 2) == -4
    assert startup._divide(5, 3) == 2 and startup._divide(-5, 3) == -2


@pytest.mark.parametrize("N", model.RATIOS)
def test_typ_plant_locks_within_ten_microseconds(N):
    case = typ()
    result = startup.run(case.dco, case.tdc(), N, samples=1500)
    assert result.locked and result.lock_verdict["locked"]
    assert result.lock_time < 10e-6
    assert result.cal_done and not result.cal_fail
    assert abs(case.dco.period(result.band, result.code) - model.T_REF / N) < case.dco.fine_step


@pytest.mark.parametrize("N", model.RATIOS)
def test_calibration_reads_the_plant_gain(N):
    case = typ()
    tdc = ideal_tdc(case.tau)
    result = startup.run(case.dco, tdc, N, samples=1500)
    assert result.calres / 160 == pytest.approx(case.g(N), rel=0.05)
    g0 = startup.G0_SUM[N]
    assert result.kp == (startup.DESIGN_KP[N] * g0 + result.calres // 2) // result.calres


def test_calibration_that_cannot_succeed_keeps_the_design_gains():
    case = typ()
    # four times tau puts g near 0.3 g0, under the 0.4 g0 that the calibration accepts
    tdc = model.make_tdc(4 * case.tau, 4 * (case.zero_high - case.zero_low), 0.0)
    result = startup.run(case.dco, tdc, 5, samples=3000, after_lock=400)
    assert result.cal_fail and result.cal_done
    assert (result.kp, result.ki) == (startup.DESIGN_KP[5], startup.DESIGN_KI[5])
    # the design gains at a quarter of g0 settle slowly, so lock is judged on the run's last cycles
    assert result.locked and result.lock_time < 10e-6
    assert measure.lock(result.errors[-32:])["locked"]


def test_band_zero_short_of_the_count_is_taken():
    # band 0 reaches 600 MHz only below code 32, so its window counts under 16 (DR-17)
    case = typ()
    dco = plant.Dco(1580 * PS, case.dco.coarse_step, case.dco.fine_step)
    assert 32 * dco.fine_step + dco.t0 > model.T_REF / 6
    result = startup.run(dco, case.tdc(), 6, samples=2000)
    assert result.band == 0 and result.locked and not result.search_fail


def test_loss_of_lock_sets_lost_and_relocks():
    case = typ()
    stopped = {}

    def disturb(k, logic, pfd):
        if logic.locked and "at" not in stopped:
            stopped["at"] = k
            logic.integrator = min(logic.integrator + 20 * 4096, model.TOP)
        if "at" in stopped and k > stopped["at"] and logic.state == startup.ACQUIRE:
            stopped["lost"] = logic.lost

    result = startup.run(case.dco, case.tdc(), 5, samples=3000, disturb=disturb, after_lock=10 ** 6)
    assert stopped.get("lost") is True
    assert result.lost
    states = result.states[stopped["at"]:]
    assert startup.ACQUIRE in states and states[-1] == startup.TRACK


def test_outcome_must_be_known():
    case = typ()
    with pytest.raises(ValueError):
        startup.run(case.dco, case.tdc(), 5, outcome="late")


def placed(corner, N, band, code):
    """A corner's plant moved so that band's lock code at N is code."""
    case = plant.read_case(f"{CASES}/plant_{corner}.json")
    dco = case.dco._replace(t0=model.T_REF / N - band * case.dco.coarse_step - code * case.dco.fine_step)
    return case._replace(dco=dco)


def test_band_end_read_on_the_integrator():
    # fast, N = 4, lock code 12.5 in band 12, first edge 14/32: judged on y, the widened kick held
    # y at an end and the band hopped between 11 and 12 to the end of the run (DR-38)
    case = placed("fast", 4, 12, 12.5)
    result = startup.run(case.dco, case.tdc(), 4, samples=2000, dco_phase=14 / 32 * model.T_REF)
    assert result.locked and result.lock_verdict["locked"] and result.lock_time < 10e-6
    assert result.band in (11, 12)


def test_end_run_counts_the_integrator_at_its_end():
    logic = startup.Logic(5)
    for _ in range(startup.END_RUN):
        logic._end_runs(model.TOP)
    assert logic.high_run == startup.END_RUN and logic.low_run == 0
    logic._end_runs(model.TOP - 1)
    assert logic.high_run == 0
    for _ in range(3):
        logic._end_runs(0)
    assert logic.low_run == 3 and logic.high_run == 0


@pytest.mark.parametrize("code, edge", [(4.9, 22), (5.0, 22), (5.1, 6), (5.2, 22)])
def test_calibration_window_read_on_the_integrator(code, edge):
    # fast, N = 5, band 9: judged on one sample of y, the -5 step clipped and cal_fail was set on
    # a healthy plant (DR-39)
    case = placed("fast", 5, 9, code)
    result = startup.run(case.dco, case.tdc(), 5, samples=2000, dco_phase=edge / 32 * model.T_REF)
    assert result.cal_done and not result.cal_fail
    assert result.locked and result.lock_verdict["locked"]
    word = result.code * (1 << model.INTEGRATOR_BITS)
    assert startup.CAL_LOW_WORD <= word <= startup.CAL_HIGH_WORD


# track band steps

class Scaled:
    """A plant's DCO whose period is scaled by a factor that a test moves."""

    def __init__(self, dco):
        self.dco = dco
        self.scale = 1.0

    def period(self, band, code):
        return self.dco.period(band, code) * self.scale


@pytest.mark.parametrize("step_delay", [0.0, 275e-12])
@pytest.mark.parametrize("move, direction", [(0.12, -1), (-0.12, +1)])
def test_track_steps_follow_a_drift_with_en_high(move, direction, step_delay):
    # a 12 % move over 150 us, more than a band (about 9.5 % at typ): the loop must step once or
    # twice (the drift bench moves over 1 ms; a move over 30 us saturates the TDC before a step)
    case = typ()
    dco = Scaled(case.dco)
    seen = {"bands": [], "en_falls": 0, "lost": False}
    state = {}

    def disturb(k, logic, pfd):
        if logic.locked and "at" not in state:
            state["at"], state["band"] = k, logic.band
        if "at" in state:
            dco.scale = 1.0 + move * min((k - state["at"]) / 15000, 1.0)
            if state.get("en") and not logic.en:
                seen["en_falls"] += 1
            seen["lost"] = seen["lost"] or logic.lost
            if not seen["bands"] or seen["bands"][-1] != logic.band:
                seen["bands"].append(logic.band)
        state["en"] = logic.en

    result = startup.run(dco, case.tdc(), 5, samples=17000, disturb=disturb, after_lock=15600,
                         step_delay=step_delay)
    assert seen["en_falls"] == 0 and not seen["lost"] and result.locked
    bands = seen["bands"]
    assert len(bands) >= 2 and all(b - a == direction for a, b in zip(bands, bands[1:]))
    # the period after the move sits at the new band's lock code
    assert result.band == bands[-1]
    assert 0 < result.code < 63


def test_coarse_lines_take_the_step_with_the_fine_code():
    logic = startup.Logic(5)
    logic.state, logic.clr, logic.band = startup.TRACK, False, 6
    logic.integrator = startup.STEP_HIGH_WORD + 100
    logic.sample(0, 0)
    # the band in use moves at once, the coarse lines only when the dith side reads the word
    assert logic.band == 7 and logic.t == 1
    assert logic.dco_band() == 6
    assert logic.integrator == startup.STEP_HIGH_WORD + 100 - startup.TRACK_SHIFT
    for _ in range(4):
        logic.sample(0, 0)
        logic.dith_edge()
        logic.dith_edge()
    assert logic.dco_band() == 7


def test_step_delay_lengthens_the_period_after_a_band_change_with_en_high():
    # a step of band and t without the integrator's shift: the coarse lines move when the dith
    # side reads the word, and only from there do the runs with and without the delay part
    case = typ()

    def disturb(k, logic, pfd):
        if k == 700 and logic.state == startup.TRACK:
            logic.t = (logic.t + 1) % 16
            logic.band = (logic.band + 1) % 16

    plain = startup.run(case.dco, case.tdc(), 5, samples=800, disturb=disturb, after_lock=10 ** 6)
    delayed = startup.run(case.dco, case.tdc(), 5, samples=800, disturb=disturb, after_lock=10 ** 6,
                          step_delay=100e-12)
    # the two runs part at the step and not before
    k = 650
    assert np.allclose(plain.errors[:k], delayed.errors[:k], equal_nan=True)
    assert not np.allclose(plain.errors[:760], delayed.errors[:760], equal_nan=True)


def test_no_step_past_the_last_band():
    logic = startup.Logic(5)
    logic.state, logic.clr, logic.band = startup.TRACK, False, 15
    logic.integrator = model.TOP
    for _ in range(startup.END_RUN):
        logic.sample(0, 0)
    assert logic.band == 15 and logic.t == 0
    assert logic.lost and logic.state == startup.ACQUIRE
