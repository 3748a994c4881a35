import pytest

from cauvet import loop_bench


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
