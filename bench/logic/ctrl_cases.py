RATIOS = (4, 5, 6)
CORNERS = ("typ", "slow", "fast")
# dith_clk delays of the sweep, in eighths of the DCO period at lock
SWEEP_STEPS = 8

CASES = {}

for corner in CORNERS:
    for N in RATIOS:
        CASES[f"cold_{corner}_n{N}"] = dict(kind="cold", plant=dict(corner=corner), N=N)

# N = 5 alone, the ratio at reset: the other ratios are written during power-up, so the bench's
# divider counts by 5 for the first cycles and the model's does not
for corner in CORNERS:
    CASES[f"model_{corner}_n5"] = dict(kind="agreement", plant=dict(corner=corner), N=5)

# The search must take the band named first and the loop must end in the second. Each plant
# places the lock code of that first band at N, and its neighbour then counts at most 14.9
# edges at code 32, so that the search's count of one edge either way cannot take it.
CASES["band_one_off"] = dict(kind="bands", N=6, bands=(1, 2),
                             plant=dict(corner="slow", coarse_codes=51.5, place=(1, 64.5)))
CASES["band0_short"] = dict(kind="bands", N=6, bands=(0, 0),
                            plant=dict(corner="slow", place=(0, 12.0)))
CASES["code_near_end"] = dict(kind="bands", N=6, bands=(1, 2),
                              plant=dict(corner="slow", coarse_codes=48.5, place=(1, 60.0)))

# Lock codes at which a cold start once failed, each with the DCO's first edge after en (in 32nds
# of a reference period). Near a band's end the widened kick held y at 0 or 63 and the band
# hopped (hop), and near the calibration window's edges the step clipped on a healthy part
# (window). The first two hops were found in the start-up model; in this bench, whose divider
# counts by 5 until n_div is written, the old sequencer passed them and failed the last two.
LOCK_CODES = {
    "hop_n4_12p5": (4, "fast", 12, 12.5, 14),
    "hop_n4_4p75": (4, "fast", 12, 4.75, 22),
    "hop_n4_14p0": (4, "fast", 12, 14.0, 14),
    "hop_n4_12p75": (4, "fast", 12, 12.75, 12),
    "window_4p9": (5, "fast", 9, 4.9, 22),
    "window_5p0": (5, "fast", 9, 5.0, 22),
    "window_5p1": (5, "fast", 9, 5.1, 6),
    "window_5p2": (5, "fast", 9, 5.2, 22),
    "window_57p9": (6, "typ", 3, 57.9, 6),
}
for name, (N, corner, band, code, edge) in LOCK_CODES.items():
    CASES[name] = dict(kind="lock_code", N=N, plant=dict(corner=corner, place=(band, code)), first_edge=edge / 32)

for corner in CORNERS:
    for N in RATIOS:
        CASES[f"calibration_{corner}_n{N}"] = dict(kind="calibration", plant=dict(corner=corner), N=N)

CASES["cal_fail"] = dict(kind="cal_fail", N=5, plant=dict(corner="typ", tau_scale=4.0))
CASES["relock"] = dict(kind="relock", N=5, plant=dict(corner="typ"), stall_cycles=3.37)

for N in RATIOS:
    for step in range(SWEEP_STEPS):
        CASES[f"sweep_n{N}_d{step}"] = dict(kind="sweep", plant=dict(corner="typ"), N=N, step=step)

CASES["registers"] = dict(kind="registers", N=5, plant=dict(corner="typ"))
# the loop bench's start, 10 TDC steps late
CASES["bench_preset"] = dict(kind="bench_preset", N=5, plant=dict(corner="typ"), steps=10)
CASES["band_override"] = dict(kind="band_override", N=5, plant=dict(corner="typ"), band=15)
CASES["modes"] = dict(kind="modes", N=5, plant=dict(corner="typ"))
# overrides written in track: FINE 10 codes off the lock word, and BAND one band slower
CASES["fine_override_track"] = dict(kind="fine_override", N=5, plant=dict(corner="typ"), codes=10, cycles=200)
CASES["band_write_track"] = dict(kind="band_write", N=5, plant=dict(corner="typ"), cycles=200)
# 0.19 code over the lock code holds the TDC near 1.5 steps with ki at 0
CASES["held_offset"] = dict(kind="held_offset", N=5, plant=dict(corner="typ"), offset=0.19)
# From lock at code 61 of band 15, where no slower band is left, the lock code climbs past the
# band's end. At 0.001 codes a cycle the integrator reaches its top word with the TDC unsaturated,
# and at 0.004 codes a cycle y is held at 63 while the phase runs away, so that loss comes from
# saturation first.
CASES["end_loss"] = dict(kind="end_loss", N=5, plant=dict(corner="typ", place=(15, 61.0)), codes_per_cycle=0.001,
                         limit=4000, cause="end")
CASES["drift_loss"] = dict(kind="end_loss", N=5, plant=dict(corner="typ", place=(15, 61.0)), codes_per_cycle=0.004,
                           limit=1000, cause="saturation")
# In track the lock code drifts past a band's end at 0.001 codes a cycle, up from code 61 of band
# 5 and down from code 3: the band steps with en high, locked stays high, the TDC does not
# saturate, and the last 32 cycles meet the lock definition again
CASES["track_step_up"] = dict(kind="track_step", N=5, plant=dict(corner="typ", place=(5, 61.0)), codes_per_cycle=0.001,
                              direction=+1, limit=1500)
CASES["track_step_down"] = dict(kind="track_step", N=5, plant=dict(corner="typ", place=(5, 3.0)),
                                codes_per_cycle=0.001, direction=-1, limit=1500)
# band 0 at code 0 still runs under 500 MHz
CASES["search_fail"] = dict(kind="search_fail", N=5, plant=dict(corner="typ", t0_ps=2150.0))

for quantity in ("fine", "tau"):
    for scale in (0.7, 1.4):
        CASES[f"gain_{quantity}_{str(scale).replace('.', 'p')}"] = dict(
            kind="gain", N=5, plant=dict(corner="typ", **{f"{quantity}_scale": scale}))
