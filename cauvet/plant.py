import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from cauvet import model

BANDS = 16
# the ring's first edge after en rises, in periods of the band and code it starts at
RESTART_PERIODS = 1.0


class Dco(NamedTuple):
    """Period law T = t0 + band*coarse_step + code*fine_step (s), or in a measured band the
    straight lines between its measured codes ({band: {code: period}})."""
    t0: float
    coarse_step: float
    fine_step: float
    measured: dict = {}

    def period(self, band, code):
        if not 0 <= band < BANDS or not 0 <= code <= model.CODE_MAX:
            raise ValueError(f"band {band!r} and code {code!r} lie outside the DCO")
        if band in self.measured:
            codes = sorted(self.measured[band])
            return float(np.interp(code, codes, [self.measured[band][c] for c in codes]))
        return self.t0 + band * self.coarse_step + code * self.fine_step

    def lock_point(self, N):
        """(band, code) of the period T_REF/N: the slowest band whose code lies in 0 to 63."""
        target = model.T_REF / N
        for band in range(BANDS - 1, -1, -1):
            code = (target - self.t0 - band * self.coarse_step) / self.fine_step
            if 0 <= code <= model.CODE_MAX:
                return band, code
        raise ValueError(f"no band reaches {1e-6 / target:.1f} MHz")


class Case(NamedTuple):
    """One corner's plant as recorded in tests/cases: the DCO's line and the TDC's tau and zero bin."""
    name: str
    dco: Dco
    tau: float
    zero_low: float
    zero_high: float
    run: str

    def tdc(self):
        if math.isfinite(self.zero_low) and math.isfinite(self.zero_high):
            return model.make_tdc(self.tau, self.zero_high - self.zero_low, 0.5 * (self.zero_low + self.zero_high))
        return model.make_tdc(self.tau, 0.0, 0.0)

    def g(self, N):
        return N * self.dco.fine_step / self.tau


def read_case(path):
    """A plant case: a JSON object with t0_ps, coarse_step_ps, fine_step_ps, tau_ps, zero_low_ps,
    zero_high_ps (null where the TDC has no zero bin) and run."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path}: a plant case is a JSON object")
    values = {}
    for key in ("t0_ps", "coarse_step_ps", "fine_step_ps", "tau_ps"):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: {key} must be a positive number, not {value!r}")
        values[key] = float(value) * 1e-12
    for key in ("zero_low_ps", "zero_high_ps"):
        value = record.get(key, "missing")
        if value is None:
            values[key] = math.nan
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} must be a number or null, not {value!r}")
        else:
            values[key] = float(value) * 1e-12
    if values["zero_low_ps"] > values["zero_high_ps"]:
        raise ValueError(f"{path}: the zero bin's low edge lies above its high edge")
    if not isinstance(record.get("run"), str) or not record["run"]:
        raise ValueError(f"{path}: run must name the run that made the figures")
    dco = Dco(values["t0_ps"], values["coarse_step_ps"], values["fine_step_ps"])
    return Case(path.stem, dco, values["tau_ps"], values["zero_low_ps"], values["zero_high_ps"], record["run"])


class Pfd:
    """Tri-state PFD with the flash TDC behind it.

    A reference edge raises up and a feedback edge raises dn, and an edge that finds its own output
    already high is lost (a cycle slip). When both are high the TDC's word is taken from the time
    between the two edges and both fall. The word read by the logic is the last one taken, so it
    keeps its sign through slips. clr high holds both low.
    """

    def __init__(self, tdc):
        self.tdc = tdc
        self.up = None
        self.dn = None
        self.cleared = True
        self.word = 0
        self.comparisons = 0

    def clear(self, level):
        self.cleared = bool(level)
        if self.cleared:
            self.up = self.dn = None

    def ref_edge(self, time):
        if not self.cleared and self.up is None:
            self.up = time
            self._compare()

    def fb_edge(self, time):
        if not self.cleared and self.dn is None:
            self.dn = time
            self._compare()

    def _compare(self):
        if self.up is not None and self.dn is not None:
            self.word = int(self.tdc(self.dn - self.up))
            self.comparisons += 1
            self.up = self.dn = None

    def taps(self):
        """(q, sign) as the TDC's outputs carry the word: a thermometer of abs(word) ones."""
        return (1 << abs(self.word)) - 1, int(self.word > 0)


def code_of(f1a, f2):
    """Fine code from the banks' thermometer codes: eight fine1 steps and eight fine2 steps."""
    major, minor = bin(f1a).count("1"), bin(f2).count("1")
    if f1a != (1 << major) - 1 or f2 != (1 << minor) - 1:
        raise ValueError(f"f1a {f1a:08b} and f2 {f2:08b} must be thermometer codes")
    return 8 * major + minor


def band_of(c):
    band = bin(c).count("1")
    if c != (1 << band) - 1:
        raise ValueError(f"c {c:015b} must be a thermometer code")
    return band
