import math

import numpy as np
import pytest

from cauvet import dco_sweep
from cauvet.measure import MeasureError

T0 = 1.1e-9
COARSE = 200e-12
FINE = 1.3 * COARSE / 63


def periods(band, bump=None):
    values = T0 + COARSE * band + FINE * np.arange(64)
    if bump:
        code, amount = bump
        values[code:] += amount
    return values


def rows(bumps=None, corner="typ", sample=1):
    bumps = bumps or {}
    return [dco_sweep.band_row(corner, sample, band, periods(band, bumps.get(band))) for band in range(16)]


# numbers and ranges

@pytest.mark.parametrize("text, numbers", [("0-15", list(range(16))), ("3", [3]), ("7,0-2,2", [0, 1, 2, 7])])
def test_parse_numbers(text, numbers):
    assert dco_sweep.parse_numbers(text, 0, 15) == numbers


@pytest.mark.parametrize("text", ["", "a", "3-1", "16", "0-16", "1-"])
def test_parse_numbers_garbled(text):
    with pytest.raises(ValueError):
        dco_sweep.parse_numbers(text, 0, 15)


# rows and figures

def test_band_row_round_trip():
    row = dco_sweep.band_row("slow", 2, 5, periods(5))
    assert row["status"] == "ok"
    assert float(row["p0_ps"]) == pytest.approx(2100.0, abs=1e-3)
    assert float(row["p63_ps"]) == pytest.approx(2100.0 + 260.0, abs=1e-3)
    failed = dco_sweep.band_row("slow", 2, 5, message="no whole period")
    assert failed["status"] == "failed" and failed["p0_ps"] == ""


@pytest.mark.parametrize("reverse", [False, True])
def test_run_figures_every_band(reverse):
    found = rows({3: (40, -5e-12), 12: (20, 9e-12)})
    if reverse:
        found = found[::-1]
    figures = dco_sweep.run_figures(found)
    assert figures["fine_reversals"] == 1
    assert figures["reversal_places"] == [(3, 40)]
    assert (figures["fine_step_ratio_band"], figures["fine_step_ratio_code"]) == (12, 20)
    mean = (63 * FINE + 9e-12) / 63
    assert figures["fine_step_ratio_max"] == pytest.approx((FINE + 9e-12) / mean, rel=1e-4)
    assert figures["f_max_mhz"] == pytest.approx(1e3 / 1.1, rel=1e-6)


def test_run_figures_needs_every_band_measured():
    with pytest.raises(MeasureError, match="15 of 16"):
        dco_sweep.run_figures(rows()[:15])
    broken = rows()
    broken[4] = dco_sweep.band_row("typ", 1, 4, message="no whole period")
    with pytest.raises(MeasureError, match="band 4 failed"):
        dco_sweep.run_figures(broken)


def test_band_summary_known_answer():
    row = dco_sweep.band_row("typ", 1, 0, periods(0, (10, -6e-12)))
    first, last, mean, ratio, code, reversals = dco_sweep.band_summary(row)
    assert first == pytest.approx(1100.0, abs=1e-3)
    assert mean == pytest.approx((63 * FINE - 6e-12) * 1e12 / 63, abs=1e-4)
    assert reversals == [10]
    assert ratio == pytest.approx(FINE * 1e12 / mean, rel=1e-3)
    assert code != 10


# the generated page

def test_summary_partial_sweep_says_so():
    text = dco_sweep.summary(rows()[:1], "abc1234", "python -m cauvet.dco_sweep --bands 0")
    assert "has not been run yet" in text
    assert "1 of the\n240 band runs" in text
    assert "abc1234" in text
    assert "Figures over every band" not in text


def test_summary_whole_run_and_failure():
    found = rows({7: (33, -5e-12)})
    found[2] = dco_sweep.band_row("typ", 1, 2, message="no whole period")
    text = dco_sweep.summary(found + rows(sample=2), "abc1234", "make dco-sweep")
    assert "failed: no whole period" in text
    assert "typ, sample 1: not measured (band 2 failed)" in text
    assert "typ, sample 2: f_min" in text
    assert math.isclose(len([line for line in text.splitlines() if line.startswith("   * - typ")]), 32)
