import math
from typing import NamedTuple

import numpy as np

from cauvet import measure, model
from cauvet.plant import RESTART_PERIODS, Pfd

T = model.T_REF

# states as STATUS reads them
OFF, POWER, SEARCH, ACQUIRE, CALIBRATE, TRACK, HOLD = range(7)
STATE_NAMES = ("off", "power-up", "band search", "acquire", "calibrate", "track", "hold")

# sequence
POWER_SAMPLES = 20
RESTART_SAMPLES = 3
WINDOW = 16
CODE_START = 32 << model.INTEGRATOR_BITS
ACQUIRED_RUN = 16
ACQUIRED_ERROR = 4
END_RUN = 16
SATURATED_RUN = 4
BAND_STEP = 178176
ACQUIRE_KP = 1
ACQUIRE_KI = 8
WIDE_KP = 4
WIDE_KI = 8
# calibration window on the integrator, 5.25 to 57.75 codes
CAL_LOW_WORD, CAL_HIGH_WORD = 21504, 236544
# track band steps past 61.5 and 2 codes, and the samples that a step settles
STEP_HIGH_WORD, STEP_LOW_WORD = 251904, 8192
SETTLE_STEP = 3
# a track step shifts the integrator by 42.5 codes, between the band steps of the recorded plants
# (41.3 to 43.3 codes) where acquisition's 43.5 leaves up to 2.2 codes to the loop
TRACK_SHIFT = 174080
BANDS = 16

# calibration pair
PAIR = 17
HELD_UNTIL = 12
READ_BEFORE, READ_UP, READ_DOWN = 2, 7, 12
PAIRS = 8
# 2^12 codes x 160 g over the 10 samples from before to down and the 8 pairs
LOCK_SHIFT = 8192
HOLD_OFFSET = 1024
# samples after the last pair for the three divisions, one quotient bit a sample
DIVIDE_SAMPLES = 17
G0_SUM = {4: 210, 5: 206, 6: 305}
DESIGN_KP = {4: 30, 5: 33, 6: 23}
DESIGN_KI = {4: 4, 5: 4, 6: 3}

# lock detector reset values
LOCK_WINDOW = 2
LOCK_COUNT = 32
LOCK_BOUND = 32

TOP = model.TOP
# a dith_clk edge this close to a falling reference edge meets its write
COINCIDENT = 1e-12


class Result(NamedTuple):
    lock_time: float
    locked: bool
    band: int
    code: float
    cal_done: bool
    cal_fail: bool
    calres: int
    kp: int
    ki: int
    search_fail: bool
    lost: bool
    states: list
    errors: np.ndarray
    lock_verdict: dict


def _divide(numerator, denominator):
    """Signed division rounded to nearest, halves away from zero."""
    quotient = (abs(numerator) + denominator // 2) // denominator
    return quotient if numerator >= 0 else -quotient


def _clamp(value, low, high):
    return low if value < low else high if value > high else value


class Logic:
    """cauvet_ctrl at its reset values, one falling reference edge (a sample) at a time, with the
    modulator and the calibration step on dith_clk's rising edge."""

    def __init__(self, N, skip_cal=False):
        self.N = N
        self.skip_cal = skip_cal
        self.kp0, self.ki0 = DESIGN_KP.get(N, 33), DESIGN_KI.get(N, 4)
        self.state = OFF
        self.bias_en = False
        self.en = False
        self.clr = True
        self.band = 15
        self.integrator = CODE_START
        self.gear = model.Gear(model.GEAR_CYCLES)
        self.kp, self.ki = self.kp0, self.ki0
        self.count = 0
        self.window_start = 0
        self.gap = False
        self.acquired_run = 0
        self.high_run = 0
        self.low_run = 0
        self.move = 0
        self.cal_sample = 0
        self.pairs = 0
        self.readings = []
        self.held_sum = 0
        self.dividing = 0
        self.calres = 0
        self.cal_done = False
        self.cal_fail = False
        self.search_fail = False
        self.lock_run = 0
        self.lock_sum = 0
        self.saturated_run = 0
        self.locked = False
        self.lost = False
        self.step_toggle = 0
        self.step_down = False
        # track band steps, counted modulo 16, and the samples before en may drop
        self.t = 0
        self.settle = 0
        # dith_clk side: hold words of (y, t)
        self.words = [(CODE_START >> 2, 0)] * 3
        self.pointer = 0
        self.capture = 0
        self.synchronised = 0
        self.accumulator = 0
        self.code_reg = 32
        self.running = False
        self.step_sync = [0, 0, 0]
        self.offset = 0
        self.offset_left = 0
        self.clipped = False
        self.step_reg = 0

    # johnson pointer 000 001 011 111 110 100, slots 0 1 2 0 1 2
    @staticmethod
    def _slot(state):
        return {0b000: 0, 0b111: 0, 0b001: 1, 0b110: 1}.get(state, 2)

    @staticmethod
    def _next_pointer(state):
        return ((state << 1) & 0b110) | (~state >> 2 & 1)

    def sample(self, word, fb_count):
        """One falling reference edge with the TDC word and the synchronised fb edge count."""
        valid = not self.clr
        held = (self.state == CALIBRATE and not self.dividing and self.cal_sample <= HELD_UNTIL
                or self.state == HOLD)
        error = word if valid and not held else 0
        saturated = valid and abs(word) == model.TDC_RANGE
        widened = self.state == ACQUIRE and saturated

        # filter, with wider gains through acquisition
        kp, ki = self.kp, self.ki
        if self.state == ACQUIRE:
            kp = min(kp * (WIDE_KP if widened else ACQUIRE_KP), model.REGISTER_MAX)
            ki = min(ki * (WIDE_KI if widened else ACQUIRE_KI), model.REGISTER_MAX)

        hold = self.gear.holds(error)
        y, integrator = model.filter_step(self.integrator, error, kp, ki, hold)
        load = None
        keep_gear = False
        # the hold word takes t as this edge finds it
        t_written = self.t
        settling = self.settle > 0
        if settling:
            self.settle -= 1

        # sequencer
        if self.state == OFF:
            self.state, self.count, self.bias_en = POWER, 0, True
            load = CODE_START
        elif self.state == POWER:
            load = CODE_START
            self.count += 1
            if self.count == POWER_SAMPLES:
                self.state, self.en, self.band, self.count = SEARCH, True, 15, 0
        elif self.state == SEARCH:
            load = CODE_START
            if self.gap:
                self.gap, self.en, self.count = False, True, 0
            else:
                if self.count == RESTART_SAMPLES - 1:
                    self.window_start = fb_count
                if self.count == RESTART_SAMPLES + WINDOW - 1:
                    edges = fb_count - self.window_start
                    if edges >= WINDOW or self.band == 0:
                        self._acquire()
                    else:
                        self.en, self.band, self.gap = False, self.band - 1, True
                self.count += 1
        elif self.move:
            self.move += 1
            if self.move == 2:
                self.en = True
            elif self.move == 3:
                self.clr, self.move = False, 0
        elif self.state == ACQUIRE and valid:
            self._end_runs(integrator)
            self.acquired_run = self.acquired_run + 1 if abs(word) <= ACQUIRED_ERROR else 0
            if self.high_run == END_RUN:
                load = self._band_move(+1, integrator)
            elif self.low_run == END_RUN:
                load = self._band_move(-1, integrator)
            elif self.acquired_run == ACQUIRED_RUN:
                if CAL_LOW_WORD <= integrator <= CAL_HIGH_WORD:
                    self._calibrate_or_track()
                else:
                    load = self._band_move(+1 if integrator > CAL_HIGH_WORD else -1, integrator, at_end=False)
                    if load is None:
                        self._calibrate_or_track()
        elif self.state == CALIBRATE:
            load = self._calibration_sample(word, y)
        elif self.state in (TRACK, HOLD) and valid:
            load = self._track_step(integrator, settling)
            keep_gear = load is not None
            self._track_sample(word, integrator, saturated)

        if load is not None:
            integrator = load
            if not keep_gear:
                self.gear = model.Gear(model.GEAR_CYCLES)
        self.integrator = integrator

        # hold words
        slot = self._slot(self._next_pointer(self.pointer))
        self.words[slot] = (y, t_written)
        self.pointer = self._next_pointer(self.pointer)
        return y

    def _end_runs(self, integrator):
        """Samples in a row with the integrator at 0 or at its top word. y is never read, because the
        widened kick alone can hold it at an end."""
        self.high_run = self.high_run + 1 if integrator == TOP else 0
        self.low_run = self.low_run + 1 if integrator == 0 else 0

    def _acquire(self):
        self.state, self.clr = ACQUIRE, False
        self.kp, self.ki = self.kp0, self.ki0
        self.acquired_run = self.high_run = self.low_run = 0

    def _band_move(self, direction, integrator, at_end=True):
        band = self.band + direction
        if not 0 <= band <= 15:
            self.search_fail = self.search_fail or at_end
            self.high_run = self.low_run = 0
            return None
        self.band, self.en, self.clr, self.move = band, False, True, 1
        self.acquired_run = self.high_run = self.low_run = 0
        return _clamp(integrator - direction * BAND_STEP, 0, TOP)

    def _calibrate_or_track(self):
        if self.skip_cal:
            self._track()
            return
        self.state, self.cal_sample, self.pairs = CALIBRATE, 0, 0
        self.readings, self.held_sum, self.clipped, self.dividing = [], 0, False, 0

    def _calibration_sample(self, word, y):
        if self.dividing:
            self.dividing -= 1
            return self._finish_calibration() if not self.dividing else None
        k = self.cal_sample
        if k in (READ_BEFORE, READ_UP, READ_DOWN):
            self.readings.append(word)
        if k == READ_BEFORE:
            self.held_sum += self.integrator
        if k in (READ_BEFORE, READ_UP):
            self.step_toggle ^= 1
            self.step_down = k == READ_UP
        load = None
        # the held word sits HOLD_OFFSET above and below the integrator in turn, so the phase
        # walks across the TDC's steps and their rounding averages out over the pairs
        if k == 0:
            self.resume = self.integrator
            load = _clamp(self.integrator + (HOLD_OFFSET if self.pairs % 2 == 0 else -HOLD_OFFSET), 0, TOP)
        elif k == HELD_UNTIL:
            load = self.resume
        if k == PAIR - 1:
            self.pairs += 1
            if self.pairs == PAIRS:
                self.dividing = DIVIDE_SAMPLES
                return load
        self.cal_sample = (k + 1) % PAIR
        return load

    def _finish_calibration(self):
        readings = np.array(self.readings, dtype=int).reshape(PAIRS, 3)
        before, up, down = readings.T
        total = int(np.sum((up - before) + (up - down)))
        self.calres = total
        g0 = G0_SUM.get(self.N, G0_SUM[5])
        failed = (self.clipped or bool(np.any(np.abs(readings) >= model.TDC_RANGE))
                  or not 0.4 * g0 <= total <= 2.5 * g0)
        self.cal_fail, self.cal_done = failed, True
        if not failed:
            self.kp = _clamp((self.kp0 * g0 + total // 2) // total, 1, model.REGISTER_MAX)
            self.ki = _clamp((self.ki0 * g0 + total // 2) // total, 1, model.REGISTER_MAX)
        self._track()
        # the phase walks g (held - lock) steps a sample while the filter is held, so the
        # readings before and after each pair's two steps give the held word's offset
        held = self.held_sum >> 3
        if failed:
            return held
        drift = int(np.sum(down - before))
        return _clamp(held - _divide(LOCK_SHIFT * drift, total), 0, TOP)

    def _track(self):
        self.state = TRACK
        self.lock_run = self.lock_sum = self.saturated_run = 0
        self.high_run = self.low_run = 0

    def _track_step(self, integrator, settling):
        """A band step with en high once the integrator passes 61.5 or 2 codes in track: the
        band and t move together and the integrator by the band's shift."""
        if self.state != TRACK or settling:
            return None
        if integrator >= STEP_HIGH_WORD and self.band < BANDS - 1:
            direction = +1
        elif integrator <= STEP_LOW_WORD and self.band > 0:
            direction = -1
        else:
            return None
        self.band += direction
        self.t = (self.t + direction) % BANDS
        self.settle = SETTLE_STEP
        return _clamp(integrator - direction * TRACK_SHIFT, 0, TOP)

    def dco_band(self):
        """The band on the coarse lines: band - t from the ref side plus t as the dith side took it."""
        return (self.band - self.t + self.step_reg) % BANDS

    def _track_sample(self, word, integrator, saturated):
        self.saturated_run = self.saturated_run + 1 if saturated else 0
        self._end_runs(integrator)
        if self.saturated_run == SATURATED_RUN or END_RUN in (self.high_run, self.low_run):
            self.locked, self.lost = False, True
            self._acquire()
            return
        if self.locked:
            return
        if abs(word) <= LOCK_WINDOW:
            self.lock_run += 1
            self.lock_sum += word
            if self.lock_run == LOCK_COUNT:
                self.locked = abs(self.lock_sum) <= LOCK_BOUND
                self.lock_run = self.lock_sum = 0
        else:
            self.lock_run = self.lock_sum = 0

    def dith_edge(self):
        """One rising dith_clk edge: the modulator's code and the calibration step, clipped to 0 to 63."""
        word, self.step_reg = self.words[self._slot(self.synchronised)]
        total = self.accumulator + (word & (1 << model.OUTPUT_BITS) - 1)
        whole = word >> model.OUTPUT_BITS
        code_reg = model.CODE_MAX if whole == model.CODE_MAX else whole + (total >> model.OUTPUT_BITS)
        running = self.running or self.synchronised != 0
        self.capture, self.synchronised = self.pointer, self.capture
        self.accumulator = total & (1 << model.OUTPUT_BITS) - 1
        self.code_reg, self.running = code_reg, running

        # calibration step
        seen = self.step_sync[2]
        self.step_sync = [self.step_toggle, self.step_sync[0], self.step_sync[1]]
        if self.offset_left:
            self.offset_left -= 1
            if not self.offset_left:
                self.offset = 0
        if self.step_sync[2] != seen:
            self.offset = -model.CAL_STEP if self.step_down else model.CAL_STEP
            self.offset_left = self.N
        return self.code()

    def code(self):
        code = (self.code_reg if self.running else 32) + self.offset
        if not 0 <= code <= model.CODE_MAX:
            self.clipped = self.clipped or self.state == CALIBRATE
            code = _clamp(code, 0, model.CODE_MAX)
        return code


def run(dco, tdc, N, samples=1000, dco_phase=0.0, dith_delay=0.0, outcome="taken", skip_cal=False,
        disturb=None, after_lock=LOCK_COUNT, step_delay=0.0):
    """Start-up from reset (rst_n rising at time 0) with the plant closing the loop.

    A period that starts with the coarse lines at another band than the period before, with en
    high (a track step), is step_delay (s) longer, the most that the ring's own transition adds.

    The DCO's first edge comes dco_phase (s) plus RESTART_PERIODS of its period after en rises,
    and dith_clk's rising edge follows every second DCO edge by dith_delay. A dith_clk edge within
    COINCIDENT of a falling reference edge sees that edge's write when outcome is "taken", and
    the code it sets times the DCO period that starts at its own DCO edge.
    """
    if outcome not in model.OUTCOMES:
        raise ValueError(f"outcome must be one of {model.OUTCOMES}, not {outcome!r}")
    logic = Logic(N, skip_cal)
    pfd = Pfd(tdc)
    fb_edges, counts, states = [], [], []
    dith_pending = []
    edges, dith_level = 0, 0
    last_edge, next_dco = 0.0, math.inf
    last_band = None
    code = logic.code()
    locked_at = None
    k, rise_done = 0, False

    while k < samples:
        fall = (k + 0.5) * T
        if next_dco is None:
            # the next period waits for a dith_clk edge or a write that lands on this DCO edge
            now = last_edge + COINCIDENT
            if not (dith_pending and dith_pending[0] <= now or fall <= now or not rise_done and k * T <= now):
                band = logic.dco_band()
                next_dco = last_edge + dco.period(band, code) if logic.en else math.inf
                if band != last_band and last_band is not None and logic.en:
                    next_dco += step_delay
                last_band = band
                continue
        times = [(next_dco if next_dco is not None else math.inf, 2, "dco"), (fall, 1, "fall")]
        if not rise_done:
            times.append((k * T, 0, "rise"))
        if dith_pending:
            dith = dith_pending[0]
            taken_first = outcome == "taken"
            times.append((dith, 1.5 if taken_first else 0.5, "dith"))
            if abs(dith - fall) <= COINCIDENT:
                times = [(fall if name == "dith" else time, order, name) for time, order, name in times]
        time, _, kind = min(times)

        if kind == "rise":
            pfd.ref_edge(k * T)
            rise_done = True
        elif kind == "dith":
            dith_pending.pop(0)
            code = logic.dith_edge()
        elif kind == "dco":
            last_edge = next_dco
            next_dco = None
            edges += 1
            if edges % N == 0:
                fb_edges.append(last_edge)
                pfd.fb_edge(last_edge)
            dith_level ^= 1
            if dith_level:
                dith_pending.append(last_edge + dith_delay)
        else:
            # the count reaches the falling edge through a capture flop and a synchroniser flop
            synchronised = counts[-2] if len(counts) > 1 else 0
            counts.append(len(fb_edges))
            was_en = logic.en
            logic.sample(pfd.word, synchronised)
            pfd.clear(logic.clr)
            states.append(logic.state)
            if logic.en and not was_en:
                code = logic.code()
                next_dco = fall + dco_phase + RESTART_PERIODS * dco.period(logic.dco_band(), code)
                last_band = logic.dco_band()
            elif not logic.en:
                next_dco = math.inf
            if disturb is not None:
                disturb(k, logic, pfd)
            if logic.locked and locked_at is None:
                locked_at = k
            k, rise_done = k + 1, False
            if locked_at is not None and k >= locked_at + 1 + after_lock:
                break

    errors = measure.phase_errors(np.arange(k) * T, np.array(fb_edges), T)
    verdict = {}
    if locked_at is not None and errors.size >= locked_at + 1 + LOCK_COUNT:
        verdict = measure.lock(errors[locked_at + 1:locked_at + 1 + LOCK_COUNT])
    return Result((locked_at + 0.5) * T if locked_at is not None else math.inf, locked_at is not None,
                  logic.band, logic.integrator / (1 << model.INTEGRATOR_BITS), logic.cal_done, logic.cal_fail, logic.calres, logic.kp, logic.ki,
                  logic.search_fail, logic.lost, states, errors, verdict)
