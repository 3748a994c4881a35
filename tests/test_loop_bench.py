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
