"""Lock held while temperature and supply move: the start-up model (the logic's sequencer, filter,
modulator and lock detector, sample for sample) around each corner's recorded plant, locked from
reset at N = 4, 5 and 6, and then the ring's period moved over 1 ms to where temperature and supply
take it, as the DCO's transistor runs of tests/cases/drift_points.json measure at the same band and
code. It counts each loss of lock and each stop of the DCO (en falling) after the first lock.

Each corner's lock code is taken where its plant puts it and, with the line moved, at both ends of
the calibration window.
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from cauvet import measure, model, plant, startup

ROOT = Path(__file__).resolve().parent.parent
POINTS = ROOT / "tests/cases/drift_points.json"
CORNERS = ("typ", "slow", "fast")
# the move's length and the samples held at its end, in reference cycles
RAMP_CYCLES = 100_000
HOLD_CYCLES = 2_000
# samples from reset in which the first lock must come
LOCK_LIMIT = 3_000
# lock codes at the calibration window's ends (5.25 to 57.75 codes), half a code inside
PLACES = {"plant": None, "low": 5.75, "high": 57.25}
# start phases of the DCO's first edge after en, tried in turn until the band search takes the
# placed band, in this many steps of a reference period
START_PHASES = 32
PLACE_STEP = 2.0
PLACE_TRIES = 14
# the bench's moves: temperature and supply together to the ends that move the period most
# (make drift runs every condition of the points)
SIGNOFF_MOVES = ("hot_low", "cold_high")


# the most that a band step with en high lengthened a half period of the bare DCO beyond the
# longer band's, at typ, slow and fast (make bench-band-step on commit STEPRUN, schematic); each
# track step in the model adds it to the period that starts with the new band
STEP_DELAY = {"typ": 205.0e-12, "slow": 275.2e-12, "fast": 144.0e-12}


class DriftError(ValueError):
    pass


def _period_table(name, table):
    """{band: {code: period (s)}} from a condition's periods_ps, each band with codes 0, 32 and 63."""
    if not isinstance(table, dict) or not table:
        raise DriftError(f"{name}: periods_ps must be a table of bands")
    out = {}
    for band, codes in table.items():
        try:
            key = int(band)
        except (TypeError, ValueError):
            raise DriftError(f"{name}: band {band!r} is not a whole number") from None
        if not 0 <= key < plant.BANDS or not isinstance(codes, dict):
            raise DriftError(f"{name}: band {band!r} must be 0 to 15 with a table of codes")
        row = {}
        for code, value in codes.items():
            try:
                number = int(code)
            except (TypeError, ValueError):
                raise DriftError(f"{name}: code {code!r} is not a whole number") from None
            if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                    or value <= 0 or not 0 <= number <= model.CODE_MAX):
                raise DriftError(f"{name}: band {band} code {code!r}: {value!r} is not a positive period")
            row[number] = float(value) * 1e-12
        if sorted(row) != [0, 32, model.CODE_MAX]:
            raise DriftError(f"{name}: band {band} needs codes 0, 32 and 63, not {sorted(row)}")
        out[key] = row
    return out


def _line(table):
    """(t0, S, dT) through every period of a table."""
    rows = [(band, code, period) for band, codes in table.items() for code, period in codes.items()]
    rows = np.array(rows, dtype=float)
    if np.unique(rows[:, 0]).size < 2:
        raise DriftError("a line across bands needs periods in two bands")
    design = np.column_stack([np.ones(len(rows)), rows[:, 0], rows[:, 1]])
    return np.linalg.lstsq(design, rows[:, 2], rcond=None)[0]


class Ratio:
    """The moved period over the corner's at a band and code: between the measured codes of a measured
    band, and the ratio of the two straight lines elsewhere."""

    def __init__(self, corner_table, moved_table):
        if sorted(corner_table) != sorted(moved_table):
            raise DriftError("the corner and its move must measure the same bands")
        self.corner, self.moved = corner_table, moved_table
        self.corner_line, self.moved_line = _line(corner_table), _line(moved_table)

    def __call__(self, band, code):
        if band in self.corner:
            codes = sorted(self.corner[band])
            ratios = [self.moved[band][c] / self.corner[band][c] for c in codes]
            return float(np.interp(code, codes, ratios))
        point = np.array([1.0, band, code])
        return float(point @ self.moved_line / (point @ self.corner_line))

    def extremes(self):
        values = [self.moved[band][code] / self.corner[band][code] for band in self.corner for code in self.corner[band]]
        return min(values), max(values)


def read_points(path=POINTS):
    """{corner: {condition: Ratio}} and the record's run from drift_points.json."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DriftError(f"{path}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("conditions"), dict):
        raise DriftError(f"{path}: drift points need a table of conditions")
    if not isinstance(record.get("run"), str) or not record["run"]:
        raise DriftError(f"{path}: run must name the run that made the periods")
    conditions = record["conditions"]
    ratios = {}
    for corner in CORNERS:
        if corner not in conditions:
            raise DriftError(f"{path}: no periods at the corner {corner}")
        base = _period_table(corner, conditions[corner].get("periods_ps"))
        ratios[corner] = {}
        for name, entry in conditions.items():
            if name == corner or not isinstance(entry, dict) or entry.get("corner") != corner:
                continue
            for key in ("temp", "vdd"):
                if isinstance(entry.get(key), bool) or not isinstance(entry.get(key), (int, float)):
                    raise DriftError(f"{path}: {name} needs a number for {key}")
            ratios[corner][name] = Ratio(base, _period_table(name, entry.get("periods_ps")))
        if not ratios[corner]:
            raise DriftError(f"{path}: no move from the corner {corner}")
    return ratios, record["run"], conditions


class MovingDco:
    """A plant's DCO whose period moves by share of the way from 1 to ratio(band, code)."""

    def __init__(self, dco, ratio):
        self.dco = dco
        self.ratio = ratio
        self.share = 0.0

    def period(self, band, code):
        period = self.dco.period(band, code)
        if self.share:
            period *= 1.0 + (self.ratio(band, code) - 1.0) * self.share
        return period


class Watch:
    """The disturbance hook of startup.run: moves the ring once locked, and counts what follows."""

    def __init__(self, moving, ramp=RAMP_CYCLES):
        self.moving = moving
        self.ramp = ramp
        self.locked_at = None
        self.losses = []
        self.stops = []
        self.was_locked = self.was_en = False
        self.bands = set()
        self.integrators = []

    def __call__(self, k, logic, pfd):
        if self.locked_at is None and logic.locked:
            self.locked_at = k
            self.lock_band = logic.band
            self.lock_code = logic.integrator / (1 << model.INTEGRATOR_BITS)
        if self.locked_at is not None:
            self.moving.share = min(max((k - self.locked_at) / self.ramp, 0.0), 1.0)
            if self.was_locked and not logic.locked:
                self.losses.append((k, self.moving.share))
            if self.was_en and not logic.en:
                self.stops.append((k, self.moving.share))
            self.bands.add(logic.band)
            self.integrators.append(logic.integrator)
        self.was_locked, self.was_en = logic.locked, logic.en


def start_phase(dco, tdc, N, band):
    """The first start phase (s) at which the loop locks from reset in band, or None (band None: any)."""
    for k in range(START_PHASES):
        phase = (k + 0.5) / START_PHASES * model.T_REF
        result = startup.run(dco, tdc, N, samples=LOCK_LIMIT, dco_phase=phase, after_lock=0)
        if result.locked and (band is None or result.band == band):
            return phase
    return None


def placement(case, N, place):
    """(dco, start phase) of a case: the plant as recorded, or its line moved so that the lock code
    sits at the calibration window's end, or as near it as the band search can take it (steps of
    PLACE_STEP codes inward). Raises DriftError where nothing locks."""
    dco = case.dco
    band, code = dco.lock_point(N)
    tdc = case.tdc()
    if PLACES[place] is None:
        phase = start_phase(dco, tdc, N, None)
        if phase is None:
            raise DriftError(f"N={N}: no start phase of {START_PHASES} locks the recorded plant")
        return dco, phase
    inward = 1.0 if PLACES[place] < model.CODE_MAX / 2 else -1.0
    for k in range(PLACE_TRIES):
        code = PLACES[place] + inward * k * PLACE_STEP
        moved = dco._replace(t0=model.T_REF / N - band * dco.coarse_step - code * dco.fine_step)
        phase = start_phase(moved, tdc, N, band)
        if phase is not None:
            return moved, phase
    raise DriftError(f"N={N}: no start phase locks in band {band} within {PLACE_TRIES * PLACE_STEP:g} codes "
                     f"of {PLACES[place]}")


def run_case(corner, condition, N, place, ratio, case, ramp=RAMP_CYCLES, hold=HOLD_CYCLES, placed=None):
    """One start and move from placement(case, N, place) (or placed, the same pair); a dict of what it saw."""
    dco, phase = placed if placed is not None else placement(case, N, place)
    tdc = case.tdc()
    moving = MovingDco(dco, ratio)
    watch = Watch(moving, ramp)
    result = startup.run(moving, tdc, N, samples=LOCK_LIMIT + ramp + hold, dco_phase=phase, disturb=watch,
                         after_lock=ramp + hold, step_delay=STEP_DELAY.get(corner, 0.0))
    locked = watch.locked_at is not None
    lock_band = watch.lock_band if locked else -1
    lock_code = watch.lock_code if locked else float("nan")
    move = ratio(lock_band, lock_code) - 1.0 if locked else float("nan")
    out = dict(corner=corner, condition=condition, N=N, place=place, band=lock_band, code=round(lock_code, 2),
               move_pct=round(100 * move, 2), locked=locked,
               losses=len(watch.losses), stops=len(watch.stops), bands=sorted(watch.bands),
               end_locked=bool(result.locked and watch.was_locked))
    if watch.losses:
        out["first_loss_pct"] = round(100 * watch.losses[0][1] * move, 2)
    if watch.integrators:
        words = np.array(watch.integrators) / (1 << model.INTEGRATOR_BITS)
        out["code_low"], out["code_high"] = round(float(words.min()), 2), round(float(words.max()), 2)
    if locked:
        # the phase error from the cycle after locked rose to the end, the worst a band step left
        errors = result.errors[watch.locked_at + 1:]
        out["worst_ps"] = round(float(np.max(np.abs(errors))) * 1e12, 1) if np.all(np.isfinite(errors)) else float("inf")
    return out


def _place(args):
    corner, N, place = args
    case = plant.read_case(ROOT / "tests/cases" / f"plant_{corner}.json")
    return placement(case, N, place)


def _job(args):
    corner, condition, N, place, points_path, placed = args
    ratios, _, _ = read_points(points_path)
    case = plant.read_case(ROOT / "tests/cases" / f"plant_{corner}.json")
    started = time.process_time()
    out = run_case(corner, condition, N, place, ratios[corner][condition], case, placed=placed)
    out["cpu_s"] = time.process_time() - started
    return out


def jobs(points_path=POINTS, every=False):
    """The cases: each corner's moves (with every, all the points' conditions), ratios and places."""
    ratios, _, _ = read_points(points_path)
    return [(corner, condition, N, place, str(points_path)) for corner in CORNERS for condition in ratios[corner]
            if every or condition.endswith(tuple(f"_{move}" for move in SIGNOFF_MOVES))
            for N in model.RATIOS for place in PLACES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock held while temperature and supply move")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cases at once, one process each")
    parser.add_argument("--points", type=Path, default=POINTS)
    parser.add_argument("--only", help="one corner's cases, or CORNER:CONDITION")
    parser.add_argument("--all", action="store_true", help="every condition of the points, not the two largest moves")
    args = parser.parse_args(argv)

    _, run, _ = read_points(args.points)
    todo = jobs(args.points, args.all)
    if args.only:
        todo = [job for job in todo if args.only in (job[0], f"{job[0]}:{job[1]}")]
        if not todo:
            raise SystemExit(f"no drift case matches {args.only!r}")
    print(f"drift: {len(todo)} cases from the periods of {run}, each a move over {RAMP_CYCLES} reference cycles "
          f"after lock", flush=True)
    started = time.time()
    results = []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        keys = sorted({(corner, N, place) for corner, _, N, place, _ in todo})
        placed = dict(zip(keys, pool.map(_place, keys)))
        print(f"drift: {len(keys)} lock placements found; {time.time() - started:.0f} s", flush=True)
        todo = [job + (placed[(job[0], job[2], job[3])],) for job in todo]
        for k, out in enumerate(pool.map(_job, todo), 1):
            results.append(out)
            seen = "" if not out["losses"] else f", first loss at {out['first_loss_pct']:+.2f} %"
            print(f"drift: {k} of {len(todo)}: {out['corner']} {out['condition']} N={out['N']} {out['place']} "
                  f"(band {out['band']} code {out['code']}, move {out['move_pct']:+.2f} %): "
                  f"{'locked' if out['locked'] else 'NOT LOCKED'}, {out['losses']} losses, {out['stops']} stops, "
                  f"bands {out['bands']}, worst phase error {out.get('worst_ps', float('nan')):.1f} ps{seen}; "
                  f"{time.time() - started:.0f} s", flush=True)

    unlocked = sum(1 for out in results if not out["locked"])
    losses = sum(out["losses"] for out in results)
    stops = sum(out["stops"] for out in results)
    failed = sum(1 for out in results if not out["locked"] or out["losses"] or out["stops"] or not out["end_locked"])
    for corner in CORNERS:
        mine = [out for out in results if out["corner"] == corner]
        if mine:
            print(f"losses_{corner} = {sum(out['losses'] for out in mine)}")
            print(f"stops_{corner} = {sum(out['stops'] for out in mine)}")
    held = [out["move_pct"] for out in results if out["locked"] and not out["losses"] and not out["stops"]]
    lost = [abs(out["first_loss_pct"]) for out in results if out["losses"]]
    if lost:
        print(f"first_loss_min_pct = {min(lost):.2f}")
    if held:
        print(f"held_move_max_pct = {max(np.abs(held)):.2f}")
    worst = [out["worst_ps"] for out in results if "worst_ps" in out]
    if worst:
        print(f"phase_error_max_ps = {max(worst):.1f}")
    print(f"cases = {len(results)}")
    print(f"unlocked = {unlocked}")
    print(f"failed_cases = {failed}")
    print(f"losses_and_stops = {losses + stops + unlocked}")
    print(f"cpu_s = {sum(out['cpu_s'] for out in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
