import cocotb
import numpy as np

from cauvet import model
from ctrl_bench import (ACQUIRE, BAND, BYPASS, CAL_SUM, CALIBRATE, CALRES, CTRL, DESIGN_KI, DESIGN_KP, FINE,
                        FINE_UNIT, GAIN, HELD, HOLD, ID, LOCKCFG, NORMAL, OFF, OVERRIDE, POWER_UP, RESET_VALUES, SEARCH,
                        STATUS, TRACK, T, Bench, build_plant, calibrated_gains, ctrl_word, fields, progress,
                        search_count, signed)
from ctrl_cases import CASES, SWEEP_STEPS

COLD_LIMIT = 1000
# integrator words in 2^-12 codes
BAND_STEP = 178176
CENTRE = 131072
TOP_WORD = 262143
# the model's samples fall half a reference period from its own reset, which the bench's release
# need not match, so lock times agree to a few cycles and CALRES to its rounding
AGREEMENT_US = 0.3
AGREEMENT_CALRES = 0.05
# sim-time backstop far beyond every case's own limit in reference cycles
BACKSTOP_US = 60


def thermometer(count):
    return (1 << count) - 1


async def calibration_figures(bench):
    total = signed(await bench.apb.read(CALRES))
    gain = await bench.apb.read(GAIN)
    kp, ki = gain & 0xFF, gain >> 8
    bench.figures.update(calres=total, kp=kp, ki=ki)
    return total, kp, ki


async def check_status(bench, cal_fail=0):
    status = await bench.apb.status()
    assert status["cal_done"], "cal_done is low after lock"
    assert status["cal_fail"] == cal_fail, f"cal_fail reads {status['cal_fail']}"
    assert not status["search_fail"], "search_fail is set"
    return status


# cases

async def design_gains_loaded(bench):
    N = bench.N
    status = await bench.poll(lambda status: status["state"] >= SEARCH, 100, every=1)
    assert status is not None, "the sequencer did not reach the band search"
    gain = await bench.apb.read(GAIN)
    assert gain == DESIGN_KP[N] | DESIGN_KI[N] << 8, f"GAIN reads {gain:#06x} in the search at N = {N}"


async def cold(bench, spec):
    await bench.start()
    await design_gains_loaded(bench)
    await bench.lock(COLD_LIMIT)
    await check_status(bench)
    total, _, _ = await calibration_figures(bench)
    g = bench.case.g(bench.N)
    bench.figures["g_error_pct"] = round(100 * (total / CAL_SUM - g) / g, 2)
    bench.figures["band"] = (await bench.apb.read(BAND)) & 0xF
    bench.check_start_up()
    bench.codes_in_range()


async def agreement(bench, spec):
    # the start-up model's logic against the RTL on the same plant: band, calibration and lock time
    from cauvet import startup

    await bench.start()
    await bench.lock(COLD_LIMIT)
    total, kp, ki = await calibration_figures(bench)
    band = (await bench.apb.read(BAND)) & 0xF
    result = startup.run(bench.case.dco, bench.case.tdc(), bench.N, samples=COLD_LIMIT + 100)
    model_us = result.lock_time * 1e6
    bench.figures.update(model_lock_us=round(model_us, 3), model_calres=result.calres, model_band=result.band)
    assert result.locked, "the start-up model did not lock"
    assert result.band == band, f"the model locked in band {result.band}, the RTL in band {band}"
    assert abs(result.calres - total) <= AGREEMENT_CALRES * abs(total), \
        f"CALRES {total} in the RTL against {result.calres} in the model"
    assert abs(model_us - bench.figures["lock_us"]) <= AGREEMENT_US, \
        f"lock at {bench.figures['lock_us']:.3f} us in the RTL against {model_us:.3f} us in the model"


async def bands(bench, spec):
    first, last = spec["bands"]
    N, case = bench.N, bench.case
    counts = {band: search_count(case, N, band) for band in (first, first + 1)}
    bench.figures.update(count_first=round(counts[first], 2), count_next=round(counts[first + 1], 2))
    assert counts[first + 1] < 14.95, f"band {first + 1} counts {counts[first + 1]:.2f} and could be taken"
    if first:
        assert counts[first] > 16.2, f"band {first} counts {counts[first]:.2f} and could be passed"
    else:
        assert counts[0] < 15.0, f"band 0 counts {counts[0]:.2f}, not short of 16"
    _, code = case.dco.lock_point(N)
    bench.figures["lock_code"] = round(code, 2)

    await bench.start()
    await bench.lock(COLD_LIMIT)
    status = await check_status(bench)
    assert (await bench.apb.read(BAND)) & 0xF == last, "BAND does not read the band of lock"
    visited = bench.loop.bands[max(i for i, band in enumerate(bench.loop.bands) if band == 15):]
    expected = list(range(15, first - 1, -1)) + ([last] if last != first else [])
    assert visited == expected, f"bands {visited}, not {expected}"
    assert not status["search_fail"]
    # a move in acquisition shifts the integrator by the band step against the band's direction,
    # after the move sample's own update of at most a quarter code (DR-2)
    acquiring = [move for move in bench.loop.moves if move[1] != CENTRE or move[3] != CENTRE]
    assert acquiring or first == last, "no band move in acquisition"
    for band, before, after_band, after in acquiring:
        shifted = min(max(before - BAND_STEP * (after_band - band), 0), TOP_WORD)
        bench.figures["moved_codes"] = round((after - before) / 4096, 2)
        assert abs(after - shifted) <= 1024, (f"the move from band {band} to {after_band} took the integrator "
                                              f"from {before / 4096:.2f} to {after / 4096:.2f} codes")
    await calibration_figures(bench)
    bench.check_start_up()
    bench.codes_in_range()


async def lock_code_start(bench, spec):
    await bench.start()
    await bench.lock(COLD_LIMIT)
    acquiring = [move for move in bench.loop.moves if move[1] != CENTRE or move[3] != CENTRE]
    bench.figures.update(band=bench.loop.bands[-1], band_moves=len(acquiring))
    assert len(acquiring) <= 2, f"{len(acquiring)} band moves in acquisition, bands {bench.loop.bands}"
    await check_status(bench)
    bench.check_start_up()
    bench.codes_in_range()
    await calibrated(bench)


async def calibrated(bench):
    """CALRES against the plant's g, and GAIN against the integer formula from CALRES."""
    N = bench.N
    g = bench.case.g(N)
    total, kp, ki = await calibration_figures(bench)
    error = 100 * (total / CAL_SUM - g) / g
    bench.figures.update(g_plant=round(g, 4), g_cal=round(total / CAL_SUM, 4), g_error_pct=round(error, 2))
    assert abs(error) <= 5, f"CALRES/160 = {total / CAL_SUM:.3f} against g = {g:.3f} ({error:+.1f} %)"
    expected = calibrated_gains(total, N)
    assert expected is not None, f"CALRES {total} lies outside 0.4 to 2.5 G0 with cal_fail low"
    assert (kp, ki) == expected, f"GAIN reads kp {kp}, ki {ki}, not {expected} from CALRES {total}"


async def calibration(bench, spec):
    await bench.start()
    status = await bench.poll(lambda status: status["cal_done"], COLD_LIMIT)
    assert status is not None, "cal_done did not rise within 10 us"
    assert not status["cal_fail"], "cal_fail is set"
    bench.figures["cal_done_us"] = round(bench.cycles() / 100, 2)
    await calibrated(bench)
    bench.codes_in_range()


async def gain(bench, spec):
    await bench.start()
    await bench.lock(COLD_LIMIT)
    await check_status(bench)
    await calibrated(bench)
    bench.codes_in_range()


async def cal_fail(bench, spec):
    N = bench.N
    bench.figures["g_plant"] = round(bench.case.g(N), 4)
    await bench.start()
    status = await bench.poll(lambda status: status["cal_done"], COLD_LIMIT)
    assert status is not None, "cal_done did not rise within 10 us"
    assert status["cal_fail"], "cal_fail is low"
    total, kp, ki = await calibration_figures(bench)
    assert calibrated_gains(total, N) is None, f"CALRES {total} lies inside 0.4 to 2.5 G0"
    assert (kp, ki) == (DESIGN_KP[N], DESIGN_KI[N]), f"GAIN reads kp {kp}, ki {ki}, not the design gains"
    await bench.lock(2 * COLD_LIMIT)
    bench.codes_in_range()


async def relock(bench, spec):
    dut = bench.dut
    N = bench.N
    await bench.start()
    await preset(bench, lock_code(bench.case, N), None, skip_cal=False)
    await bench.lock(bench.cycles() + 300)
    assert not (await bench.apb.status())["lost"], "lost is set before the disturbance"

    bench.loop.stall = spec["stall_cycles"] * T
    fell = await bench.fall(dut.locked, bench.cycles() + 20)
    assert fell is not None, "locked did not fall within 20 cycles of the DCO's stop"
    status = await bench.apb.status()
    assert status["lost"] and not status["locked"], f"STATUS after the loss: {status}"
    assert status["state"] in (ACQUIRE, CALIBRATE), f"state {status['state']} after the loss"

    again = await bench.lock(bench.cycles() + COLD_LIMIT)
    bench.figures["relock_us"] = round((again - fell) * 1e-6, 3)
    status = await bench.apb.status()
    assert status["lost"], "lost cleared itself"
    await bench.apb.write(STATUS, 0x0000)
    assert (await bench.apb.status())["lost"], "a write of 0 cleared lost"
    await bench.apb.write(STATUS, 1 << 4)
    status = await bench.apb.status()
    assert not status["lost"], "a write of 1 did not clear lost"
    assert status["locked"], "locked fell at the clear"
    assert status["cal_done"] and not status["cal_fail"], f"STATUS after the relock: {status}"
    before = await bench.apb.read(STATUS)
    await bench.apb.write(STATUS, 0xFFEF)
    after = await bench.apb.read(STATUS)
    assert after == before, f"STATUS moved from {before:#06x} to {after:#06x} at a write of 0xffef"
    total, kp, ki = await calibration_figures(bench)
    assert (kp, ki) == calibrated_gains(total, N), \
        f"GAIN reads kp {kp}, ki {ki} after the relock, not from CALRES {total}"
    bench.codes_in_range()


async def sweep(bench, spec):
    await bench.start()
    when = await bench.lock(COLD_LIMIT, hold=200)
    verdict = bench.lock_verdict(when + 168 * T)
    assert verdict["locked"], \
        f"the last 32 of 200 cycles miss the lock definition (worst {verdict['worst'] * 1e12:.1f} ps)"
    assert not (await bench.apb.status())["lost"], "lost is set"
    await check_status(bench)
    bench.figures["delay_ps"] = round(bench.loop.dith_delay, 1)
    bench.codes_in_range()


async def registers(bench, spec):
    dut = bench.dut
    apb = bench.apb
    await bench.start()

    # reset values
    for address, value in RESET_VALUES.items():
        read = await apb.read(address)
        assert read == value, f"register {address} resets to {read:#06x}, not {value:#06x}"
    status = fields(await apb.read(STATUS))
    assert status["state"] in (POWER_UP, SEARCH) and not any(status[key] for key in status if key != "state"), \
        f"STATUS after reset: {status}"

    # read-only registers
    for address in (CALRES, ID):
        for data in (0xFFFF, 0x0000, 0x5A5A):
            await apb.write(address, data)
            read = await apb.read(address)
            assert read == RESET_VALUES[address], f"a write of {data:#06x} moved register {address} to {read:#06x}"

    # writable fields
    for data in (0xFFFF, 0x0000, 0xA5A5, 0x5A5A, 0x8202):
        await apb.write(LOCKCFG, data)
        read = await apb.read(LOCKCFG)
        assert read == data, f"LOCKCFG reads {read:#06x} after {data:#06x}"
    for data in (0xFFFF, 0x0000, 0x1234, 0xEDCB, RESET_VALUES[GAIN]):
        await apb.write(GAIN, data)
        read = await apb.read(GAIN)
        assert read == data, f"GAIN reads {read:#06x} after {data:#06x}"
    for band in (0, 7, 9, 15, 3):
        await apb.write(BAND, OVERRIDE | 0x7FF0 | band)
        read = await apb.read(BAND)
        assert read == OVERRIDE | band, f"BAND reads {read:#06x} with band {band} overridden"
    await bench.wait(4)
    assert dut.c.value.to_unsigned() == thermometer(3), "c does not carry the overridden band"
    for word in (0x7FFF, 0x0000, 0x2A5A, 0x4000 + 0x123):
        await apb.write(FINE, OVERRIDE | word)
        await bench.wait(2)
        read = await apb.read(FINE)
        assert read == OVERRIDE | word, f"FINE reads {read:#06x} with {word:#06x} overridden"
    assert (await apb.read(FINE)) == (await apb.read(FINE)), "an overridden FINE moved"
    await apb.write(FINE, 0x4000)
    await apb.write(BAND, 0x000F)
    assert not (await apb.read(BAND)) & 0x7FF0, "BAND's unused bits read 1"

    # CTRL, every field; restart reads 0
    for data, n_div in ((ctrl_word(n_div=7, mode=3, skip_cal=1, dither=0), 7),
                        (ctrl_word(n_div=4, mode=BYPASS), 4), (0xFFFF, 7),
                        (ctrl_word(n_div=6, mode=HOLD, skip_cal=1), 6), (ctrl_word(), 5)):
        await apb.write(CTRL, data)
        read = await apb.read(CTRL)
        assert read == data & 0x01FD, f"CTRL reads {read:#06x} after {data:#06x}"
        assert dut.n.value.to_unsigned() == n_div, f"n carries {dut.n.value} with n_div {n_div}"
        assert int(dut.bypass.value) == ((data >> 2 & 3) == BYPASS), f"bypass is wrong in mode {data >> 2 & 3}"

    # STATUS is read only but for lost, and the block off
    await apb.write(CTRL, ctrl_word(enable=0))
    await bench.wait(4)
    before = await apb.read(STATUS)
    assert fields(before)["state"] == OFF, f"state {fields(before)['state']} with enable low"
    for data in (0xFFFF, 0x00EF, 0x0000):
        await apb.write(STATUS, data)
        read = await apb.read(STATUS)
        assert read == before, f"STATUS moved from {before:#06x} to {read:#06x} at a write of {data:#06x}"
    assert not int(dut.bias_en.value) and not int(dut.en.value), "bias_en or en is high with enable low"
    assert int(dut.clr.value), "clr is low with enable low"
    assert dut.c.value.to_unsigned() == thermometer(15), "the band is not 15 with enable low"

    # restart through CTRL
    await apb.write(CTRL, ctrl_word())
    await bench.wait(4)
    assert int(dut.bias_en.value), "bias_en is low after enable"
    state = await bench.poll(lambda status: status["state"] >= ACQUIRE, bench.cycles() + 500)
    assert state is not None, "the sequencer did not reach acquire after enable"
    await apb.write(CTRL, ctrl_word(restart=1))
    status = await apb.status()
    assert status["state"] == SEARCH, f"state {status['state']} after restart"
    assert (await apb.read(CTRL)) == ctrl_word(), "restart does not read 0"

    # a change of n_div restarts too
    state = await bench.poll(lambda status: status["state"] >= ACQUIRE, bench.cycles() + 500)
    assert state is not None, "the sequencer did not reach acquire after restart"
    await apb.write(CTRL, ctrl_word(n_div=4))
    status = await apb.status()
    assert status["state"] == SEARCH, f"state {status['state']} after a change of n_div"
    assert dut.n.value.to_unsigned() == 4


async def preset(bench, code, gain, phase=0.0, skip_cal=True, band=None):
    """The bench preset: BAND (the lock band unless given) and FINE overridden, GAIN written (unless
    None) and skip_cal, the phase walked to phase (ps) with FINE, then FINE released, and BAND
    released once acquisition has ended in the preset band. Returns the time of FINE's release."""
    apb = bench.apb
    if band is None:
        band, _ = bench.case.dco.lock_point(bench.N)
    await apb.write(BAND, OVERRIDE | band)
    await apb.write(FINE, OVERRIDE | round(code * FINE_UNIT))
    if gain is not None:
        await apb.write(GAIN, gain)
    await apb.write(CTRL, ctrl_word(n_div=bench.N, skip_cal=int(skip_cal)))
    status = await bench.poll(lambda status: status["state"] == ACQUIRE, bench.cycles() + 100, every=1)
    assert status is not None, "the sequencer did not reach acquire with BAND overridden"
    await bench.align(code, phase)
    await apb.write(FINE, round(code * FINE_UNIT))
    released = bench.loop.now()
    # an override holds locked low, and with BAND released in acquisition a preset near an
    # end of the band would move it
    status = await bench.poll(lambda status: status["state"] in (CALIBRATE, TRACK), bench.cycles() + 100, every=1)
    assert status is not None, "acquisition did not end after the preset"
    await apb.write(BAND, band)
    return released


def lock_code(case, N):
    return case.dco.lock_point(N)[1]


async def bench_preset(bench, spec):
    N = bench.N
    band, _ = bench.case.dco.lock_point(N)
    gain = DESIGN_KP[N] | DESIGN_KI[N] << 8
    start = spec["steps"] * bench.case.tau * 1e12
    await bench.start()
    released = await preset(bench, lock_code(bench.case, N), gain, start)
    when = await bench.lock(bench.cycles() + 150)
    bench.figures["preset_lock_cycles"] = round((when - released) / T)
    settled = bench.lock_verdict(released + 14 * T)
    bench.figures["settled_worst_ps"] = round(settled["worst"] * 1e12, 1)
    assert settled["locked"], (f"cycles 15 to 46 after the release miss the lock definition "
                               f"(worst {settled['worst'] * 1e12:.1f} ps, drift {settled['drift'] * 1e12:.1f} ps)")
    assert set(bench.loop.bands) <= {15, band} and bench.loop.bands[-1] == band, f"bands {bench.loop.bands}"
    status = await bench.apb.status()
    assert status["state"] == TRACK and not status["cal_done"], f"STATUS with skip_cal: {status}"
    assert (await bench.apb.read(GAIN)) == gain, "GAIN does not read the written gains"
    bench.codes_in_range()


async def band_override(bench, spec):
    band = spec["band"]
    await bench.start()
    await bench.apb.write(BAND, OVERRIDE | band)
    await bench.wait(200)
    assert set(bench.loop.bands) == {band}, f"bands {bench.loop.bands} with band {band} overridden"
    status = await bench.apb.status()
    assert status["state"] == ACQUIRE, f"state {status['state']}"
    assert not status["search_fail"] and not status["locked"], f"STATUS {status}"
    assert bench.loop.codes[0] == 0, "the code did not run to 0 in a band too slow to lock"
    assert (await bench.apb.read(BAND)) == OVERRIDE | band


async def modes(bench, spec):
    dut = bench.dut
    N = bench.N
    await bench.start()
    await preset(bench, lock_code(bench.case, N), DESIGN_KP[N] | DESIGN_KI[N] << 8)
    await bench.lock(bench.cycles() + 150)

    await bench.apb.write(CTRL, ctrl_word(mode=HOLD, skip_cal=1))
    await bench.wait(2)
    status = await bench.apb.status()
    assert status["state"] == HELD and not status["locked"] and not int(dut.locked.value), f"hold: {status}"
    frozen = await bench.apb.read(FINE)
    await bench.wait(20)
    assert (await bench.apb.read(FINE)) == frozen, "the fine word moved in hold"

    bench.loop.seen.clear()
    await bench.wait(10)
    dithered = sorted(bench.loop.seen)
    await bench.apb.write(CTRL, ctrl_word(mode=HOLD, skip_cal=1, dither=0))
    await bench.wait(4)
    bench.loop.seen.clear()
    await bench.wait(10)
    plain = sorted(bench.loop.seen)
    bench.figures.update(hold_codes=len(dithered), plain_codes=len(plain))
    assert len(dithered) == 2 and dithered[1] == dithered[0] + 1, f"codes {dithered} in hold with the dither on"
    assert plain == dithered[:1], f"codes {plain} in hold with the dither off, against {dithered} with it on"

    await bench.apb.write(CTRL, ctrl_word(mode=NORMAL, skip_cal=1))
    resumed = bench.loop.now()
    again = await bench.lock(bench.cycles() + 150)
    bench.figures["hold_relock_cycles"] = round((again - resumed) / T)

    await bench.apb.write(CTRL, ctrl_word(mode=BYPASS, skip_cal=1))
    await bench.wait(2)
    assert int(dut.bypass.value), "bypass is low in mode bypass"
    await bench.apb.write(CTRL, ctrl_word(mode=NORMAL, skip_cal=1))
    await bench.wait(2)
    assert not int(dut.bypass.value), "bypass is high in mode normal"
    bench.codes_in_range()


async def fine_override(bench, spec):
    dut = bench.dut
    await bench.start()
    await bench.lock(COLD_LIMIT)
    fine = (await bench.apb.read(FINE)) & 0x7FFF
    await bench.apb.write(FINE, OVERRIDE | min(fine + spec["codes"] * FINE_UNIT, 0x7FFF))
    fell = await bench.fall(dut.locked, bench.cycles() + 2)
    assert fell is not None, "locked stayed high with FINE overridden"
    status = await bench.apb.status()
    assert not status["locked"] and status["state"] == TRACK, f"STATUS with FINE overridden: {status}"
    rose = await bench.rise(dut.locked, bench.cycles() + spec["cycles"])
    assert rose is None, f"locked rose {(rose - fell) / T:.0f} cycles into the override"
    words = [abs(word) for word in bench.loop.words_after(bench.loop.now() - 50 * T, 50)]
    bench.figures["override_saturated_words"] = sum(1 for word in words if word == 32)

    await bench.apb.write(FINE, fine)
    released = bench.loop.now()
    when = await bench.lock(bench.cycles() + COLD_LIMIT)
    bench.figures["relock_us"] = round((when - released) * 1e-6, 3)
    bench.codes_in_range()


async def band_write(bench, spec):
    dut = bench.dut
    await bench.start()
    await bench.lock(COLD_LIMIT)
    band = (await bench.apb.read(BAND)) & 0xF
    since = len(bench.band_changes)
    await bench.apb.write(BAND, OVERRIDE | (band + 1))
    await bench.wait(4)
    assert (await bench.apb.read(BAND)) == OVERRIDE | (band + 1), "BAND does not read the overridden band"
    assert len(bench.band_changes) > since, "the coarse lines did not change"
    bench.check_bands_en_low(since)
    assert int(dut.en.value), "en is low after the override's band change"
    rose = await bench.rise(dut.locked, bench.cycles() + spec["cycles"])
    assert rose is None, "locked rose with BAND overridden"
    assert bench.loop.bands[-1] == band + 1, f"bands {bench.loop.bands} with band {band + 1} overridden"

    # released, acquisition takes the loop back to its own band
    await bench.apb.write(BAND, band + 1)
    released = bench.loop.now()
    when = await bench.lock(bench.cycles() + COLD_LIMIT)
    bench.figures.update(relock_us=round((when - released) * 1e-6, 3), band=bench.loop.bands[-1])
    assert bench.loop.bands[-1] == band, f"the loop relocked in band {bench.loop.bands[-1]}, not {band}"
    bench.check_start_up()
    bench.codes_in_range()


async def held_offset(bench, spec):
    dut = bench.dut
    N = bench.N
    band, code = bench.case.dco.lock_point(N)
    await bench.start()
    released = await preset(bench, code + spec["offset"], DESIGN_KP[N])
    rose = await bench.rise(dut.locked, bench.cycles() + 200)
    assert rose is None, f"locked rose {(rose - released) / T:.0f} cycles after the release with the offset held"
    verdict = bench.lock_verdict(bench.loop.now() - 34 * T)
    bench.figures.update(held_mean_word=round(verdict["mean_word"], 2),
                         held_worst_ps=round(verdict["worst"] * 1e12, 1))
    assert abs(verdict["mean_word"]) > model.MEAN_WORD_LIMIT, \
        f"the mean word {verdict['mean_word']:.2f} shows no held offset"
    assert verdict["worst"] < 150e-12, "the held offset left the TDC's window of the lock definition"
    assert bench.loop.bands[-1] == band

    await bench.apb.write(GAIN, DESIGN_KP[N] | DESIGN_KI[N] << 8)
    when = await bench.lock(bench.cycles() + 400)
    bench.figures["lock_after_ki_cycles"] = round((when - released) / T)
    bench.codes_in_range()


async def end_loss(bench, spec):
    dut = bench.dut
    N = bench.N
    band, code = spec["plant"]["place"]
    await bench.start()
    await preset(bench, code, DESIGN_KP[N] | DESIGN_KI[N] << 8, band=band)
    await bench.lock(bench.cycles() + 150)

    # the lock code climbs past 63 slowly enough for the loop to follow it to the end
    rate = -spec["codes_per_cycle"] * bench.case.dco.fine_step * 1e12 / T
    bench.loop.drift = (bench.loop.now(), rate)
    start = bench.cycles()
    fell = await bench.fall(dut.locked, start + spec["limit"])
    assert fell is not None, f"locked did not fall within {spec['limit']} cycles of the start of the drift"
    bench.figures["loss_cycles"] = round((fell - bench.release) / T - start)
    words = [abs(word) for time, word in bench.loop.words if time < fell][-4:]
    if spec["cause"] == "end":
        assert max(words) < 32, f"TDC words {words} before the loss: the loss came from saturation"
    else:
        assert min(words) == 32, f"TDC words {words} before the loss: the loss did not come from saturation"
    assert bench.loop.codes[1] == model.CODE_MAX, f"the code reached only {bench.loop.codes[1]}"
    status = await bench.apb.status()
    assert status["lost"] and status["state"] == ACQUIRE, f"STATUS after the loss: {status}"


async def track_step(bench, spec):
    dut = bench.dut
    N = bench.N
    band, code = spec["plant"]["place"]
    direction = spec["direction"]
    await bench.start()
    await preset(bench, code, DESIGN_KP[N] | DESIGN_KI[N] << 8, band=band)
    await bench.lock(bench.cycles() + 150)

    # the lock code moves past the band's end slowly; a step must come with en high and lock held
    rate = -direction * spec["codes_per_cycle"] * bench.case.dco.fine_step * 1e12 / T
    start_time = bench.loop.now()
    bench.loop.drift = (start_time, rate)
    changes = len(bench.band_changes)
    en_lows = len(bench.en_lows)
    held = await bench.stays(dut.locked, spec["limit"])
    assert held, "locked fell while the lock code moved past the band's end"
    steps = bench.band_changes[changes:]
    assert steps, f"the band did not step within {spec['limit']} cycles"
    assert all(en for _, en in steps), "a track step came with en low"
    assert len(bench.en_lows) == en_lows and int(dut.en.value), "en dropped in track"
    assert bench.loop.bands[-1] == band + direction, f"the loop ends in band {bench.loop.bands[-1]}"
    step_time = steps[0][0]
    bench.figures["step_cycles"] = round((step_time - start_time) / T)
    errors = bench.loop.errors(step_time - T, round((bench.loop.now() - step_time) / T) - 2)
    bench.figures["step_worst_ps"] = round(float(np.max(np.abs(errors))), 1)
    words = [abs(word) for time, word in bench.loop.words if time > step_time]
    assert max(words) < 32, "the TDC saturated after the step"
    # back inside the lock definition over the last 32 cycles
    verdict = bench.lock_verdict(bench.loop.now() - 35 * T)
    assert verdict["locked"], (f"the last 32 cycles miss the lock definition: worst "
                               f"{verdict['worst'] * 1e12:.1f} ps, drift {verdict['drift'] * 1e12:.1f} ps")
    status = await bench.apb.status()
    assert status["locked"] and not status["lost"] and status["state"] == TRACK, f"STATUS after the step: {status}"
    assert (await bench.apb.read(BAND)) & 0xF == band + direction, "BAND does not read the band in use"


async def search_fail(bench, spec):
    await bench.start()
    status = await bench.poll(lambda status: status["search_fail"], COLD_LIMIT)
    assert status is not None, "search_fail did not rise"
    bench.figures["search_fail_us"] = round(bench.cycles() / 100, 2)
    assert status["state"] == ACQUIRE and not status["locked"], f"STATUS {status}"
    assert bench.loop.bands[-1] == 0, f"band {bench.loop.bands[-1]}"
    await bench.wait(50)
    status = await bench.apb.status()
    assert status["search_fail"] and status["state"] == ACQUIRE, f"STATUS {status}"


KINDS = dict(cold=cold, bands=bands, calibration=calibration, gain=gain, cal_fail=cal_fail, relock=relock,
             sweep=sweep, registers=registers, bench_preset=bench_preset, band_override=band_override, modes=modes,
             held_offset=held_offset, end_loss=end_loss, track_step=track_step, search_fail=search_fail,
             agreement=agreement, lock_code=lock_code_start, fine_override=fine_override, band_write=band_write)


def make_case(name, spec):
    async def case(dut):
        N = spec["N"]
        plant_case = build_plant(spec["plant"], N)
        delay = 0.0
        if spec["kind"] == "sweep":
            delay = spec["step"] / SWEEP_STEPS * T / N
        bench = Bench(dut, name, plant_case, N, delay, spec.get("first_edge", 0.0) * T)
        progress(f"case {name}: start")
        try:
            await KINDS[spec["kind"]](bench, spec)
        except BaseException as error:
            progress(f"case {name}: FAILED at {bench.cycles():.0f} cycles, {type(error).__name__}: {error}")
            raise
        finally:
            bench.figures["cycles"] = round(bench.cycles())
            bench.save()
        progress(f"case {name}: passed, {bench.cycles():.0f} cycles")

    case.__name__ = case.__qualname__ = name
    return case


for _name, _spec in CASES.items():
    globals()[f"case_{_name}"] = cocotb.test(name=_name, timeout_time=BACKSTOP_US,
                                             timeout_unit="us")(make_case(_name, _spec))
