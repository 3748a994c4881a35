import pytest

from cauvet import loop_bench, spice


def levels(code):
    m, l = divmod(code, 8)
    return [int(k < m) for k in range(8)] + [int(k < m + 1) for k in range(8)] + [int(k < l) for k in range(8)]


@pytest.mark.parametrize("code", [0, 1, 7, 8, 23, 24, 37, 56, 63])
def test_decode_fine_known_codes(code):
    assert loop_bench.decode_fine(levels(code)) == code


def test_decode_fine_counts_lines_not_positions():
    # a code line that lags its neighbours during a change reads as the count of high lines
    lines = levels(24)
    lines[16:24] = [1, 1, 1, 1, 1, 1, 1, 0]
    assert loop_bench.decode_fine(lines) == 31


def test_decode_fine_order_of_groups():
    # f1a and f2 carry the code; f1b is one more than f1a
    assert loop_bench.decode_fine(levels(17)) == 17
    assert loop_bench.decode_fine(levels(17)[::-1]) == 10


@pytest.mark.parametrize("bad", [[], [1] * 23, [1] * 25, ["high"] * 24])
def test_decode_fine_rejects_garbled_lines(bad):
    with pytest.raises(ValueError):
        loop_bench.decode_fine(bad)


# preset

def line(codes, first=1.9e-9, step=4.0e-12):
    return {code: first + step * (code - codes[0]) for code in codes}


def test_fractional_code_on_a_straight_line():
    periods = line(range(20, 27))
    assert loop_bench.fractional_code(periods, 1.9e-9 + 4.0e-12 * 2.25) == pytest.approx(22.25, abs=1e-9)
    assert loop_bench.fine_step(periods) == pytest.approx(4.0e-12, rel=1e-12)


def test_fractional_code_between_unequal_steps():
    # the pair that brackets the target sets the fraction, not the mean step
    periods = {10: 2.000e-9, 11: 2.002e-9, 12: 2.010e-9}
    assert loop_bench.fractional_code(periods, 2.006e-9) == pytest.approx(11.5, abs=1e-9)
    assert loop_bench.fractional_code(periods, 2.001e-9) == pytest.approx(10.5, abs=1e-9)


def test_fractional_code_order_of_the_dict():
    forward = line(range(30, 37))
    backward = dict(reversed(list(forward.items())))
    target = 1.9e-9 + 4.0e-12 * 3.6
    assert loop_bench.fractional_code(forward, target) == pytest.approx(loop_bench.fractional_code(backward, target))
    assert loop_bench.fine_step(forward) == pytest.approx(loop_bench.fine_step(backward))


@pytest.mark.parametrize("periods, target", [
    ({}, 2e-9),
    ({5: 2e-9}, 2e-9),
    (line(range(20, 27)), 1.0e-9),
    (line(range(20, 27)), 3.0e-9),
    ({1: 2.01e-9, 2: 2.00e-9}, 2.005e-9),
    ({1: 2.00e-9, 3: 2.01e-9}, 2.005e-9),
    ({1: 2.00e-9, 2: float("nan")}, 2.005e-9),
    ({"a": 2.00e-9, "b": 2.01e-9}, 2.005e-9),
])
def test_fractional_code_garbled(periods, target):
    with pytest.raises(ValueError):
        loop_bench.fractional_code(periods, target)


@pytest.mark.parametrize("code, word", [(0, 0), (24.4, 24986), (32.0, 32768), (63.9999, 65535)])
def test_preset_word(code, word):
    assert loop_bench.preset_word(code) == word


@pytest.mark.parametrize("bad", [-0.1, 64, float("nan"), "24", True])
def test_preset_word_garbled(bad):
    with pytest.raises(ValueError):
        loop_bench.preset_word(bad)


GAINS = dict(kp=61, ki=8, gear=32)
START = "loop_cosim: band 4 fine 24075/1024 kp 61 ki 8 gear 32"


def test_logic_started_known_line():
    log = "Circuit: cauvet transistor loop\n" + START + "\nNo. of Data Rows : 3001\n"
    loop_bench.logic_started(log, 4, 24075 / 1024, GAINS)


@pytest.mark.parametrize("log", [
    "",                                                        # the logic never printed
    "/tmp/x/loop_cosim.vvp: Unable to open input file.\n",     # d_cosim lost the file
    START.replace("band 4", "band 6") + "\n",                  # the defaults, not the presets
    START.replace("kp 61", "kp 16") + "\n",                    # another gain
    START + "\n" + START + "\n",                               # two logics started
    START[:30] + "\n",                                         # a cut line
])
def test_logic_started_rejects(log):
    with pytest.raises(loop_bench.SimulationError):
        loop_bench.logic_started(log, 4, 24075 / 1024, GAINS)


def test_failed_lines_known_answers():
    log = "\n".join([
        "Circuit: cauvet transistor loop",
        "Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 36/0.",
        "/tmp/tmp.zq/main/build/logic/loop_cosim.vvp: Unable to open input file.",
        "Error: no such vector v(fb)",
        "Warning: redefinition of .subckt coarse_cell, ignored",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
        "No. of Data Rows : 3001",
    ])
    assert spice.failed_lines(log) == [
        "Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 36/0.",
        "/tmp/tmp.zq/main/build/logic/loop_cosim.vvp: Unable to open input file.",
        "Error: no such vector v(fb)",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    ]
    # the same lines in the other order give the same failures in that order
    reordered = "\n".join(reversed(log.splitlines()))
    assert spice.failed_lines(reordered) == list(reversed(spice.failed_lines(log)))


def test_failed_lines_clean_log():
    assert spice.failed_lines("Circuit: x\nWarning: redefinition of .subckt a, ignored\n") == []


def test_fit_dco_known_line():
    periods = {21: 1988.0e-12, 22: 1992.5e-12, 23: 1997.0e-12, 24: 2001.5e-12}
    t0, slope = loop_bench.fit_dco(periods, offset=0.9e-12)
    assert slope == pytest.approx(4.5e-12)
    assert t0 == pytest.approx(1988.0e-12 - 21 * 4.5e-12 + 0.9e-12)
    # the same codes given in the other order fit the same line
    again = loop_bench.fit_dco(dict(reversed(list(periods.items()))), offset=0.9e-12)
    assert again == pytest.approx((t0, slope))


@pytest.mark.parametrize("periods, offset", [
    ({23: 2e-9}, 0.0),                                  # one code
    ({23: 2e-9, 24: 1.99e-9}, 0.0),                     # falling periods
    ({23: 2e-9, 24: float("nan")}, 0.0),
    ({23: 2e-9, 24: -2e-9}, 0.0),
    ({23.5: 2e-9, 24: 2.01e-9}, 0.0),                   # a fractional code
    ({23: 2e-9, 24: 2.01e-9}, float("inf")),
    ([2e-9, 2.01e-9], 0.0),                             # not a dict
])
def test_fit_dco_garbled(periods, offset):
    with pytest.raises(ValueError):
        loop_bench.fit_dco(periods, offset)


def test_behavioural_macro_lines():
    lines = loop_bench.macro_lines(1.2, (1.8899e-9, 4.671e-12))
    text = "\n".join(lines)
    assert "dco_behav t0=1.889900e-09 step=0 fine=4.671000e-12" in text
    assert "xtdc vdda 0 up dn " + " ".join(loop_bench.TDC) + " tdc" in text
    assert "xmacro" not in text
    with pytest.raises(ValueError):
        loop_bench.macro_lines(1.2, (1.8899e-9, -4.671e-12))
