import json
import os
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from cauvet import measure, model, plant
from cauvet.measure import phase_errors

ROOT = Path(__file__).resolve().parent.parent.parent
T = 10000.0
T_S = model.T_REF
RELEASE = 23000.0
# reference cycles a late lock is waited for after a case's limit, to print when it came
LATE_CYCLES = 500

# registers
CTRL, STATUS, BAND, FINE, GAIN, CALRES, LOCKCFG, ID = range(8)
OVERRIDE = 1 << 15
NORMAL, HOLD, BYPASS = 0, 1, 2
OFF, POWER_UP, SEARCH, ACQUIRE, CALIBRATE, TRACK, HELD = range(7)
RESET_VALUES = {CTRL: 0x0151, BAND: 0x000F, FINE: 0x4000, GAIN: 0x0421, CALRES: 0x0000,
                LOCKCFG: 0x8202, ID: 0xCA01}
DESIGN_KP = {4: 30, 5: 33, 6: 23}
DESIGN_KI = {4: 4, 5: 4, 6: 3}
G0_SUM = {4: 210, 5: 206, 6: 305}
CAL_SUM = 160
FINE_UNIT = 512


def ctrl_word(n_div=5, enable=1, mode=NORMAL, skip_cal=0, dither=1, restart=0):
    return enable | restart << 1 | mode << 2 | n_div << 4 | skip_cal << 7 | dither << 8


def fields(status):
    return dict(state=status & 7, locked=status >> 3 & 1, lost=status >> 4 & 1, cal_done=status >> 5 & 1,
                cal_fail=status >> 6 & 1, search_fail=status >> 7 & 1)


def signed(word):
    return word - 0x10000 if word & 0x8000 else word


def calibrated_gains(total, N):
    """kp and ki the logic must load from a calibration sum, or None where it must keep the design gains."""
    g0 = G0_SUM.get(N, G0_SUM[5])
    kp0, ki0 = DESIGN_KP.get(N, 33), DESIGN_KI.get(N, 4)
    if not 0.4 * g0 <= total <= 2.5 * g0:
        return None
    return tuple(min(max((gain * g0 + total // 2) // total, 1), 255) for gain in (kp0, ki0))


# plants

def build_plant(spec, N):
    """A corner's recorded plant, moved where the case asks: the coarse step in fine steps, the
    fine step or tau scaled, a given t0, or a (band, code) placed at T/N."""
    case = plant.read_case(ROOT / "tests/cases" / f"plant_{spec['corner']}.json")
    dco = case.dco
    if "fine_scale" in spec:
        scale = spec["fine_scale"]
        band, code = dco.lock_point(N)
        dco = plant.Dco(0.0, dco.coarse_step * scale, dco.fine_step * scale)
        dco = dco._replace(t0=T_S / N - band * dco.coarse_step - code * dco.fine_step)
    if "coarse_codes" in spec:
        dco = dco._replace(coarse_step=spec["coarse_codes"] * dco.fine_step)
    if "t0_ps" in spec:
        dco = dco._replace(t0=spec["t0_ps"] * 1e-12)
    if "place" in spec:
        band, code = spec["place"]
        dco = dco._replace(t0=T_S / N - band * dco.coarse_step - code * dco.fine_step)
    case = case._replace(dco=dco)
    if "tau_scale" in spec:
        case = case._replace(tau=case.tau * spec["tau_scale"])
    return case


def search_count(case, N, band):
    """fb edges in a band search window of 16 samples at code 32."""
    return 16 * T_S / (N * case.dco.period(band, 32))


# the plant around the logic

class Loop:
    """DCO, divider, PFD and TDC around cauvet_ctrl, in ps. drift, when set, is (start, rate): the
    period moves by rate ps for every ps from start. The DCO's first edge after each rise of en
    comes first_edge ps plus one period of its code after it, as in the start-up model.

    The DCO's period is read from the code lines at each of its edges, after the dith_clk edge
    it makes there has acted, so that with no delay the period that starts at a dith_clk edge
    runs at the code that edge set, as in the model.
    """

    def __init__(self, dut, case, dith_delay=0.0, first_edge=0.0):
        self.dut = dut
        self.dco = case.dco
        self.pfd = plant.Pfd(case.tdc())
        self.dith_delay = float(dith_delay)
        self.first_edge = float(first_edge)
        self.references = []
        self.feedback = []
        self.words = []
        self.bands = []
        # (band, last code, next band, first code) at each band change
        self.moves = []
        self.last_integrator = None
        self.codes = (64, -1)
        self.seen = set()
        self.edges = 0
        self.stall = 0.0
        self.drift = None
        precision = cocotb.simulator.get_precision()
        self.steps_per_ps = 10.0 ** (-12 - precision)

    def now(self):
        return get_sim_time("step") / self.steps_per_ps

    def period(self):
        dut = self.dut
        band = plant.band_of(dut.c.value.to_unsigned())
        code = plant.code_of(dut.f1a.value.to_unsigned(), dut.f2.value.to_unsigned())
        self.codes = (min(self.codes[0], code), max(self.codes[1], code))
        self.seen.add(code)
        # the filter's integrator (2^-12 codes) across each band change
        integrator = dut.filter.integrator.value.to_unsigned()
        if self.bands and self.bands[-1] != band:
            self.moves.append((self.bands[-1], self.last_integrator, band, integrator))
        if not self.bands or self.bands[-1] != band:
            self.bands.append(band)
        self.last_integrator = integrator
        period = self.dco.period(band, code) * 1e12
        if self.drift:
            start, rate = self.drift
            period += rate * (self.now() - start)
        return period

    def _pfd(self, edge, time):
        level = int(self.dut.clr.value)
        if level or self.pfd.cleared:
            self.pfd.clear(level)
        before = self.pfd.comparisons
        edge(time * 1e-12)
        if self.pfd.comparisons != before:
            q, sign = self.pfd.taps()
            self.dut.q.value = q
            self.dut.sign.value = sign
            self.words.append((time, self.pfd.word))

    async def run(self, origin):
        dut = self.dut
        scale = self.steps_per_ps
        steps = get_sim_time("step")
        next_ref = origin + T
        edge = None
        toggles = deque()
        count, ratio, dith = 0, max(dut.n.value.to_unsigned(), 1), 0
        read_only = False
        dut.dith_clk.value = 0
        dut.fb.value = 0

        while True:
            if edge is None and int(dut.en.value):
                edge = self.now() + self.first_edge + plant.RESTART_PERIODS * self.period()
            times = [next_ref] + ([edge] if edge is not None else []) + ([toggles[0]] if toggles else [])
            when = min(times)
            target = round(when * scale)
            if edge is None:
                timer = Timer(max(target - steps, 1), "step")
                fired = await First(timer, RisingEdge(dut.en))
                steps = get_sim_time("step")
                if fired is not timer:
                    continue
            else:
                # an event in the step of a ReadOnly waits one step, since nothing can be written there
                if read_only and target <= steps:
                    target = steps + 1
                if target > steps:
                    await Timer(target - steps, "step")
                steps = target
            read_only = False

            if next_ref == when:
                self.references.append(when)
                self._pfd(self.pfd.ref_edge, when)
                next_ref += T

            if toggles and toggles[0] == when:
                toggles.popleft()
                dith ^= 1
                dut.dith_clk.value = dith

            if edge == when:
                if not int(dut.en.value):
                    edge = None
                else:
                    self.edges += 1
                    count += 1
                    if count >= ratio:
                        count = 0
                        dut.fb.value = 1
                        self.feedback.append(when)
                        self._pfd(self.pfd.fb_edge, when)
                        ratio = max(dut.n.value.to_unsigned(), 1)
                    elif count == ratio // 2:
                        dut.fb.value = 0
                    if self.dith_delay:
                        toggles.append(when + self.dith_delay)
                    else:
                        dith ^= 1
                        dut.dith_clk.value = dith
                        if dith:
                            await ReadOnly()
                            read_only = True
                    edge = when + self.period() + self.stall
                    self.stall = 0.0

    def errors(self, start, count):
        """Phase errors (ps) of the first count reference cycles after start (ps)."""
        references = [time for time in self.references if time > start][:count]
        if len(references) < count:
            raise measure.MeasureError(f"{len(references)} reference cycles after {start:.0f} ps, "
                                       f"{count} needed")
        feedback = [time for time in self.feedback if references[0] - T <= time <= references[-1] + T]
        return phase_errors(references, feedback, T)

    def words_after(self, start, count):
        return [word for time, word in self.words if time > start][:count]


class Apb:
    """APB master on ref_clk. Every phase is driven at a falling edge, and read data is taken a
    nanosecond before the rising edge that ends the access."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def _access(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await Timer(4, "ns")
        if not int(dut.pready.value):
            raise AssertionError("pready is low")
        value = None if write else dut.prdata.value.to_unsigned()
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value

    async def write(self, address, data):
        await self._access(address, True, data)

    async def read(self, address):
        return await self._access(address, False)

    async def status(self):
        return fields(await self.read(STATUS))


class Bench:
    """One case: the logic from reset with the plant around it, timed in reference cycles from the
    reset's release."""

    def __init__(self, dut, name, case, N, dith_delay=0.0, first_edge=0.0):
        self.dut = dut
        self.name = name
        self.case = case
        self.N = N
        self.loop = Loop(dut, case, dith_delay, first_edge)
        self.apb = Apb(dut)
        self.figures = {}
        self.release = None
        self.en_lows = []
        self.bias_drops = []
        # (time, en) at each change of the coarse lines
        self.band_changes = []

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.q.value = 0
        dut.sign.value = 0
        dut.fb.value = 0
        dut.dith_clk.value = 0
        origin = get_sim_time("step") / self.loop.steps_per_ps
        Clock(dut.ref_clk, 10, "ns", impl="gpi").start(start_high=True)
        await Timer(1, "ns")
        cocotb.start_soon(self.loop.run(origin))
        await Timer(RELEASE - 1000.0, "ps")
        dut.rst_n.value = 1
        self.release = self.loop.now()
        cocotb.start_soon(self._watch_en())
        cocotb.start_soon(self._watch_bias())
        cocotb.start_soon(self._watch_band())
        if self.N != 5:
            await self.apb.write(CTRL, ctrl_word(n_div=self.N))

    async def _watch_en(self):
        dut = self.dut
        await RisingEdge(dut.en)
        while True:
            await FallingEdge(dut.en)
            fell = self.loop.now()
            await RisingEdge(dut.en)
            self.en_lows.append(self.loop.now() - fell)

    async def _watch_bias(self):
        dut = self.dut
        if not int(dut.bias_en.value):
            await RisingEdge(dut.bias_en)
        await FallingEdge(dut.bias_en)
        self.bias_drops.append(self.loop.now())

    async def _watch_band(self):
        dut = self.dut
        while True:
            await dut.c.value_change
            await ReadOnly()
            self.band_changes.append((self.loop.now(), int(dut.en.value)))

    def check_bands_en_low(self, since=0):
        """Every change of the coarse lines from the index since on came with en low."""
        high = [time for time, en in self.band_changes[since:] if en]
        assert not high, f"the band changed with en high at {(high[0] - self.release) / T:.1f} cycles"

    def check_start_up(self):
        """bias_en never fell, every drop of en lasted one reference cycle, and the band changed only
        with en low."""
        assert not self.bias_drops, f"bias_en fell at {(self.bias_drops[0] - self.release) / T:.1f} cycles"
        long = [low for low in self.en_lows if abs(low - T) > 1.0]
        assert not long, f"en dropped for {long[0] / T:.2f} reference cycles"
        self.check_bands_en_low()
        self.figures["en_drops"] = len(self.en_lows)

    def cycles(self):
        """Reference cycles since the reset's release."""
        if self.release is None:
            return 0.0
        return (self.loop.now() - self.release) / T

    async def wait(self, cycles):
        await Timer(round(cycles * T * self.loop.steps_per_ps), "step")

    async def rise(self, signal, limit):
        """Time (ps) at which signal is or goes high before limit cycles from the release, or None."""
        left = limit - self.cycles()
        if int(signal.value):
            return self.loop.now()
        if left <= 0:
            return None
        timer = Timer(round(left * T * self.loop.steps_per_ps), "step")
        fired = await First(timer, RisingEdge(signal))
        return None if fired is timer else self.loop.now()

    async def fall(self, signal, limit):
        """Time (ps) at which signal is or goes low before limit cycles from the release, or None."""
        left = limit - self.cycles()
        if not int(signal.value):
            return self.loop.now()
        if left <= 0:
            return None
        timer = Timer(round(left * T * self.loop.steps_per_ps), "step")
        fired = await First(timer, FallingEdge(signal))
        return None if fired is timer else self.loop.now()

    async def stays(self, signal, cycles):
        """Whether signal stays high for the next cycles reference cycles."""
        if not int(signal.value):
            return False
        timer = Timer(round(cycles * T * self.loop.steps_per_ps), "step")
        return await First(timer, FallingEdge(signal)) is timer

    async def poll(self, condition, limit, every=4):
        """STATUS fields once condition holds on them, polled until limit cycles from the release."""
        while True:
            status = await self.apb.status()
            if condition(status):
                return status
            if self.cycles() >= limit:
                return None
            await self.wait(every)

    def phase(self):
        """Phase error (ps) of the last reference cycle whose feedback edge is in, NaN after a slip."""
        done = [time for time in self.loop.references[-4:] if time < self.loop.now() - T / 2]
        return float(self.loop.errors(done[-1] - 1.0, 1)[0])

    async def align(self, code, target=0.0, tolerance=10.0):
        """Walk the phase error to target (ps) with FINE overridden about code, then leave FINE at code."""
        rate = self.N * self.case.dco.fine_step * 1e12
        for _ in range(20):
            miss = self.phase() - target
            if abs(miss) <= tolerance:
                break
            if np.isnan(miss):
                miss = -T / 4
            cycles = max(4, int(np.ceil(abs(miss) / (8 * rate))))
            await self.apb.write(FINE, OVERRIDE | round((code - miss / (cycles * rate)) * FINE_UNIT))
            await self.wait(cycles - 2)
            await self.apb.write(FINE, OVERRIDE | round(code * FINE_UNIT))
            await self.wait(2)
        self.figures["preset_phase_ps"] = round(self.phase(), 1)

    def lock_verdict(self, start):
        errors = self.loop.errors(start, 32)
        verdict = measure.lock(errors * 1e-12)
        words = self.loop.words_after(start, 32)
        verdict["mean_word"] = float(np.mean(words)) if words else float("nan")
        return verdict

    async def lock(self, limit, hold=32):
        """Lock within limit cycles of the release, held for hold cycles, and the lock definition over
        the 32 cycles after locked rose. Records the lock time."""
        when = await self.rise(self.dut.locked, limit)
        if when is None:
            # run on for the record, the case has failed
            late = await self.rise(self.dut.locked, limit + LATE_CYCLES)
            if late is not None:
                self.figures["late_lock_us"] = round((late - self.release) * 1e-6, 3)
        assert when is not None, f"locked did not rise within {limit:.0f} reference cycles ({limit / 100:g} us)"
        self.figures["lock_us"] = round((when - self.release) * 1e-6, 3)
        held = await self.stays(self.dut.locked, max(hold, 33))
        assert held, "locked fell again within the cycles after it rose"
        verdict = self.lock_verdict(when)
        self.figures["phase_ps"] = round(verdict["phase_error"] * 1e12, 1)
        self.figures["worst_ps"] = round(verdict["worst"] * 1e12, 1)
        self.figures["drift_ps"] = round(verdict["drift"] * 1e12, 2)
        assert verdict["locked"], (f"the 32 cycles after locked rose miss the lock definition: worst "
                                   f"{verdict['worst'] * 1e12:.1f} ps, drift {verdict['drift'] * 1e12:.1f} ps, "
                                   f"{verdict['slips']} slips")
        return when

    def codes_in_range(self):
        low, high = self.loop.codes
        self.figures["code_low"], self.figures["code_high"] = low, high
        assert 0 <= low and high <= model.CODE_MAX, f"codes {low} to {high} left 0 to 63"

    def save(self):
        path = os.environ.get("LOGIC_FIGURES")
        if path:
            with open(path, "a") as figures:
                finite = {key: value for key, value in self.figures.items() if np.isfinite(value)}
                figures.write(json.dumps(dict(case=self.name, **finite)) + "\n")


def progress(text):
    path = os.environ.get("LOGIC_PROGRESS")
    if path:
        with open(path, "a") as log:
            log.write(text + "\n")
