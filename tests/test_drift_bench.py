import json
from types import SimpleNamespace

import pytest

from cauvet import drift_bench, plant
from cauvet.drift_bench import DriftError, Ratio

ROOT = drift_bench.ROOT


def table(scale=1.0, bands=(3, 5, 7)):
    """Periods (ps) of a line t0 = 1000, S = 200, dT = 4 at codes 0, 32, 63, times scale."""
    return {str(band): {str(code): (1000 + 200 * band + 4 * code) * scale for code in (0, 32, 63)} for band in bands}


def points(scales=None, order=1):
    scales = scales or {"typ": 1.04, "slow": 0.8, "fast": 1.2}
    conditions = {}
    for corner, scale in scales.items():
        conditions[corner] = dict(corner=corner, temp=25, vdd=1.2, periods_ps=table())
        conditions[f"drift_{corner}_hot_low"] = dict(corner=corner, temp=125, vdd=1.14, periods_ps=table(scale))
    items = list(conditions.items())[::order]
    return dict(run="synthetic periods", conditions=dict(items))


def write(tmp_path, record, name="points.json"):
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


def test_uniform_scale_is_the_ratio_everywhere(tmp_path):
    ratios, run, _ = drift_bench.read_points(write(tmp_path, points()))
    assert run == "synthetic periods"
    ratio = ratios["typ"]["drift_typ_hot_low"]
    # a measured band between its codes, and a band outside the measured ones from the lines
    assert ratio(5, 16.0) == pytest.approx(1.04)
    assert ratio(12, 40.0) == pytest.approx(1.04)
    assert ratios["slow"]["drift_slow_hot_low"](3, 63) == pytest.approx(0.8)


def test_ratio_between_measured_codes():
    corner = drift_bench._period_table("c", {"5": {"0": 2000, "32": 2100, "63": 2200},
                                             "6": {"0": 2200, "32": 2300, "63": 2400}})
    moved = drift_bench._period_table("m", {"5": {"0": 2100, "32": 2310, "63": 2420},
                                            "6": {"0": 2310, "32": 2415, "63": 2520}})
    ratio = Ratio(corner, moved)
    assert ratio(5, 0) == pytest.approx(1.05)
    assert ratio(5, 16) == pytest.approx(1.075)
    assert ratio(5, 63) == pytest.approx(1.1)
    assert ratio.extremes() == pytest.approx((1.05, 1.1))


def test_both_orders_read_alike(tmp_path):
    forward, _, _ = drift_bench.read_points(write(tmp_path, points(), "a.json"))
    record = points(order=-1)
    for entry in record["conditions"].values():
        entry["periods_ps"] = {band: dict(reversed(list(codes.items())))
                               for band, codes in reversed(list(entry["periods_ps"].items()))}
    backward, _, _ = drift_bench.read_points(write(tmp_path, record, "b.json"))
    for corner in drift_bench.CORNERS:
        assert sorted(forward[corner]) == sorted(backward[corner])
        for name in forward[corner]:
            for band, code in ((3, 10.0), (5, 50.0), (9, 20.0)):
                assert forward[corner][name](band, code) == pytest.approx(backward[corner][name](band, code))


def garble(change):
    record = points()
    change(record)
    return record


GARBLED = {
    "no code 32": lambda r: r["conditions"]["typ"]["periods_ps"]["5"].pop("32"),
    "negative period": lambda r: r["conditions"]["drift_typ_hot_low"]["periods_ps"]["5"].update({"32": -5.0}),
    "text period": lambda r: r["conditions"]["drift_typ_hot_low"]["periods_ps"]["5"].update({"32": "2100"}),
    "nan period": lambda r: r["conditions"]["drift_typ_hot_low"]["periods_ps"]["5"].update({"32": float("nan")}),
    "band 16": lambda r: r["conditions"]["typ"]["periods_ps"].update({"16": {"0": 1, "32": 2, "63": 3}}),
    "band word": lambda r: r["conditions"]["typ"]["periods_ps"].update({"x": {"0": 1, "32": 2, "63": 3}}),
    "other bands": lambda r: r["conditions"]["drift_typ_hot_low"]["periods_ps"].pop("7"),
    "no corner": lambda r: r["conditions"].pop("slow"),
    "no move": lambda r: r["conditions"].pop("drift_fast_hot_low"),
    "no run": lambda r: r.pop("run"),
    "no temperature": lambda r: r["conditions"]["drift_typ_hot_low"].pop("temp"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_points_fail(tmp_path, name):
    with pytest.raises(DriftError):
        drift_bench.read_points(write(tmp_path, garble(GARBLED[name])))


def test_text_that_is_not_json_fails(tmp_path):
    path = tmp_path / "points.json"
    path.write_text("{conditions: typ")
    with pytest.raises(DriftError):
        drift_bench.read_points(path)


def test_moving_dco_scales_by_share():
    dco = plant.Dco(1e-9, 200e-12, 4e-12)
    moving = drift_bench.MovingDco(dco, lambda band, code: 1.1)
    assert moving.period(5, 10) == pytest.approx(dco.period(5, 10))
    moving.share = 0.5
    assert moving.period(5, 10) == pytest.approx(dco.period(5, 10) * 1.05)


def logic(locked, en, band=5, integrator=0):
    return SimpleNamespace(locked=locked, en=en, band=band, integrator=integrator)


@pytest.mark.parametrize("reverse", [False, True])
def test_watch_counts_losses_and_stops_after_the_first_lock(reverse):
    # before lock en drops twice (band moves), which is not counted; after it, one loss with a stop
    states = [(0, 1), (0, 0), (0, 1), (0, 0), (0, 1), (1, 1), (1, 1), (0, 0), (0, 1), (1, 1), (1, 1)]
    moving = drift_bench.MovingDco(plant.Dco(1e-9, 200e-12, 4e-12), lambda band, code: 1.0)
    watch = drift_bench.Watch(moving, ramp=4)
    for k, (locked, en) in enumerate(states):
        watch(k, logic(locked, en), None)
    assert watch.locked_at == 5
    assert [k for k, _ in watch.losses] == [7]
    assert [k for k, _ in watch.stops] == [7]
    assert watch.losses[0][1] == pytest.approx(0.5)
    assert moving.share == 1.0
    if reverse:
        # the same record played from its end never sees a first lock followed by a fall
        watch = drift_bench.Watch(moving, ramp=4)
        for k, (locked, en) in enumerate(reversed(states[5:])):
            watch(k, logic(locked, en), None)
        assert watch.locked_at == 0 and len(watch.losses) == 1 and len(watch.stops) == 1


def typ_case():
    return plant.read_case(ROOT / "tests/cases/plant_typ.json")


def test_no_move_holds_lock():
    case = typ_case()
    out = drift_bench.run_case("typ", "none", 5, "plant", lambda band, code: 1.0, case, ramp=1500, hold=200)
    assert out["locked"] and out["end_locked"]
    assert out["losses"] == 0 and out["stops"] == 0 and out["move_pct"] == 0.0


def test_a_move_past_the_whole_range_loses_lock():
    # at 2.5 times its period, band 0 at code 0 runs under 500 MHz, so no band and code can hold it
    case = typ_case()
    out = drift_bench.run_case("typ", "out", 5, "plant", lambda band, code: 2.5, case, ramp=1500, hold=500)
    assert out["locked"]
    assert out["losses"] >= 1
    assert out["move_pct"] == pytest.approx(150.0)


def test_placement_reaches_the_window_end():
    case = typ_case()
    band = case.dco.lock_point(5)[0]
    dco, phase = drift_bench.placement(case, 5, "high")
    assert dco.period(band, drift_bench.PLACES["high"]) == pytest.approx(drift_bench.model.T_REF / 5)
    assert 0 < phase < drift_bench.model.T_REF
    out = drift_bench.run_case("typ", "none", 5, "high", lambda band, code: 1.0, case, ramp=200, hold=100,
                               placed=(dco, phase))
    assert out["band"] == band and out["code"] == pytest.approx(drift_bench.PLACES["high"], abs=0.5)


def test_each_corner_moves_to_the_range_ends():
    from cauvet import drift_points, spice
    assert sorted(drift_points.moves("typ")) == sorted(f"drift_typ_{end}" for end in
                                                       ("cold", "hot", "low", "high", "hot_low", "cold_high"))
    assert sorted(drift_points.moves("slow")) == ["drift_slow_cold", "drift_slow_cold_high", "drift_slow_high"]
    assert sorted(drift_points.moves("fast")) == ["drift_fast_hot", "drift_fast_hot_low", "drift_fast_low"]
    for corner in ("typ", "slow", "fast"):
        process, _, _, passives = spice.CORNERS[corner]
        for name in drift_points.moves(corner):
            moved = spice.CORNERS[name]
            assert (moved[0], moved[3]) == (process, passives)
            assert moved[1] in (1.14, 1.2, 1.26) and moved[2] in (-40, 25, 125)
            assert moved[1:3] != spice.CORNERS[corner][1:3]
