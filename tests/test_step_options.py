import math

import numpy as np
import pytest

from cauvet import dco_bench, loop_bench, tdc_bench


def tran_lines(text):
    return [line for line in text.splitlines() if line.startswith("tran ")]


# loop bench

GAINS = dict(kp=33, ki=4, gear=32)


@pytest.fixture
def loop_steps():
    saved = loop_bench.STEP, loop_bench.SETTLING_STEP
    yield
    loop_bench.STEP, loop_bench.SETTLING_STEP = saved


def test_loop_default_steps(loop_steps):
    transistor, _ = loop_bench.loop_deck(4, 23.3, False, 0.0, 62e-9, GAINS)
    behavioural, _ = loop_bench.loop_deck(4, 23.3, False, 0.0, 62e-9, GAINS, dco_fit=(1.9e-9, 4e-12))
    assert tran_lines(transistor) == ["tran 2.000e-11 6.200000e-08 0 2.000e-11"]
    assert tran_lines(behavioural) == ["tran 1.000e-10 6.200000e-08 0 1.000e-10"]


@pytest.mark.parametrize("order", ["transistor first", "behavioural first"])
def test_loop_halved_steps(loop_steps, order):
    loop_bench.set_steps(10e-12, 50e-12)
    decks = {
        "transistor": lambda: loop_bench.loop_deck(4, 23.3, False, 0.0, 62e-9, GAINS)[0],
        "behavioural": lambda: loop_bench.loop_deck(4, 23.3, False, 0.0, 62e-9, GAINS, dco_fit=(1.9e-9, 4e-12))[0],
    }
    names = ["transistor", "behavioural"] if order == "transistor first" else ["behavioural", "transistor"]
    lines = {name: tran_lines(decks[name]()) for name in names}
    assert lines["transistor"] == ["tran 1.000e-11 6.200000e-08 0 1.000e-11"]
    assert lines["behavioural"] == ["tran 5.000e-11 6.200000e-08 0 5.000e-11"]


@pytest.mark.parametrize("steps", [(0.0, 100e-12), (20e-12, -1e-12), (math.nan, 100e-12), (20e-12, math.inf)])
def test_loop_rejects_bad_steps(loop_steps, steps):
    with pytest.raises(ValueError):
        loop_bench.set_steps(*steps)
    assert (loop_bench.STEP, loop_bench.SETTLING_STEP) == (20e-12, 100e-12)


# dco bench

class Stopped(Exception):
    pass


def control_lines(monkeypatch, *args):
    seen = []

    def capture(name, sources, control, probes, retime=False):
        seen.append(control)
        raise Stopped

    monkeypatch.setattr(dco_bench, "run_deck", capture)
    with pytest.raises(Stopped):
        dco_bench.Control(*args[:2]).run("sweep", ["dco_out"], *args[2:])
    return seen[0]


def test_dco_default_step(monkeypatch):
    assert tran_lines("\n".join(control_lines(monkeypatch, 4, 0))) == ["tran 1e-11 1e-09 0 1e-11"]


def test_dco_half_step(monkeypatch):
    assert tran_lines("\n".join(control_lines(monkeypatch, 4, 0, 5e-12))) == ["tran 5e-12 1e-09 0 5e-12"]


def test_dco_runs_pass_their_steps(monkeypatch):
    steps = []

    def run(self, name, probes, step=dco_bench.STEP, retime=False):
        steps.append((step, retime))
        raise Stopped

    monkeypatch.setattr(dco_bench.Control, "run", run)
    for call in (lambda: dco_bench.retimed_run(4, [24, 25], "sweep", 5e-12), lambda: dco_bench.band_ends(5e-12),
                 lambda: dco_bench.retimed_run(4, [24, 25], "sweep")):
        with pytest.raises(Stopped):
            call()
    assert steps == [(5e-12, True), (5e-12, False), (10e-12, True)]


@pytest.mark.parametrize("corner, step", [("typ", 15e-12), ("slow", 15e-12), ("fast", 13e-12),
                                          ("slow_cold", 13e-12)])
def test_band_ends_step_by_corner(corner, step):
    assert dco_bench.band_ends_step(corner) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("corner, step", [("typ", 10e-12), ("slow", 10e-12), ("fast", 6.5e-12),
                                          ("slow_cold", 6.5e-12)])
def test_sweep_step_by_corner(corner, step):
    assert dco_bench.sweep_step(corner) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("corner, argv, expected", [
    ("typ", [], (15e-12, 10e-12)),
    ("fast", [], (13e-12, 6.5e-12)),
    ("typ", ["--step", "5"], (15e-12, 5e-12)),
    ("fast", ["--step", "3.25"], (13e-12, 3.25e-12)),
    ("typ", ["--band-ends-step", "7.5", "--step", "5"], (7.5e-12, 5e-12)),
])
def test_dco_main_steps(monkeypatch, corner, argv, expected):
    seen = []

    def band_ends(step):
        seen.append(step)
        raise Stopped

    def retimed_run(band, codes, name, step=dco_bench.STEP):
        seen.append(step)
        raise Stopped

    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(dco_bench, "band_ends", band_ends)
    with pytest.raises(Stopped):
        dco_bench.main(argv)
    assert seen[0] == pytest.approx(expected[0], rel=1e-9)
    table = np.column_stack([1e-9 + 0.2e-9 * np.arange(16), 1.26e-9 + 0.2e-9 * np.arange(16)])
    monkeypatch.setattr(dco_bench, "band_ends", lambda step: (table, None, None))
    monkeypatch.setattr(dco_bench, "retimed_run", retimed_run)
    with pytest.raises(Stopped):
        dco_bench.main(argv)
    assert seen[1] == pytest.approx(expected[1], rel=1e-9)


@pytest.mark.parametrize("step", ["0", "-5", "nan", "five"])
def test_dco_rejects_bad_step(step):
    with pytest.raises(SystemExit):
        dco_bench.main(["--step", step])
    with pytest.raises(SystemExit):
        dco_bench.main(["--band-ends-step", step])


# tdc bench

def test_tdc_default_step():
    text = tdc_bench.deck_text("6n", "10p", "-900p", 181)
    assert tran_lines(text) == ["tran 10p $&tstop 0 10p"]


@pytest.mark.parametrize("max_step", ["5p", "10p", "2.5p"])
def test_tdc_max_step(max_step):
    text = tdc_bench.deck_text("6n", "5p", "-120p", 49, max_step=max_step)
    assert tran_lines(text) == [f"tran {max_step} $&tstop 0 {max_step}"]
    assert ".param supply=1.2 period=6n high=1.2n step=5p first=-120p cycles=49" in text


def test_tdc_deck_without_its_tran_line(monkeypatch, tmp_path):
    garbled = tmp_path / "tdc_tb.sp"
    garbled.write_text(tdc_bench.DECK.read_text().replace(tdc_bench.TRAN, "tran 20p $&tstop"))
    monkeypatch.setattr(tdc_bench, "DECK", garbled)
    with pytest.raises(tdc_bench.spice.SimulationError):
        tdc_bench.deck_text("6n", "10p", "-900p", 181, max_step="5p")
