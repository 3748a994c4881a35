# Cauvet

Cauvet is an all-digital PLL on IHP SG13G2 (sg13_lv devices, 1.2 V) that multiplies a
100 MHz reference by 4, 5 or 6 to clock a network-on-chip fabric at 400, 500 or 600 MHz.
Its oscillator is a single-ended ring DCO built as a cascade: a 16-cell ladder coarse stage
(NAND forward, inverting MUX back, thermometer code) sets the band, and two interpolating
stages of tri-state inverters divide 1.3 coarse steps into 64 fine codes. A tri-state PFD
and a 32-stage flash TDC measure the phase error, and SystemVerilog logic closes the loop
with a PI filter clocked by the reference and a first-order sigma-delta modulator clocked
at half the DCO frequency. The analog blocks are transistor-level xschem schematics,
wired by hand-written SPICE levels.

```
 ref ──kit buffer──┬──────────────► pfd ──up/dn──► tdc ──q_0..q_31, sign──┐
                   │                 ▲                                    ▼
                   │                 │ fb                     ┌───────────────────────┐
                   │      divider ◄──┤                        │ loop logic (rtl/)     │
                   │   n, rst_n ─►│  │ dco_out                │ TDC decode, PI filter │
                   │              └─ dith_clk (dco/2) ───────►│ sigma-delta, code map │
                   │              ┌──┴──────────────────┐     └───────────────────────┘
                   │              │ dco                 │◄── en, c_0..c_14, f1a, f1b, f2
                   │     bias ───►│ coarse ► fine1 ► fine2   (through kit buffers)
                   │   (vbn, vbp) └──┬──────────────────┘
                   └─(bypass, later) └──► outbuf ──► clk_out
```

## Results

Every figure comes from the schematic: transistor netlists with junction areas and
estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout.
The sign-off figures come from `.ci/run` in a clean clone of commit 610fad0 with an empty
HOME (`signoff run signoff/cauvet.toml`, 42.6 minutes of wall time and 320.0 CPU minutes
on 8 cores, SIGNOFF OPEN with 17 of 25 items passed and every other one pending;
`doc/cpu_time.rst`). The dco figures span its 15 runs, five mismatch samples at each of typ
(tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). The loop figures
come from that run's loop bench at the three corners, which makes the specification's two
runs: a settling run of 46 reference cycles on a behavioural DCO and dividers, with the
transistor PFD and TDC and the logic, and ten reference cycles with every block on
transistors (`doc/loop_bench.rst`). The model figures come from that run's model bench, the
loop model on the block figures that the bench measures at each corner (`doc/model_bench.rst`);
its jitter is an estimate. The logic figures come from that run's logic bench, the RTL of
`cauvet_ctrl` in Icarus with the model's plant (`doc/logic_bench.rst`). The loop rows come
from a hand run of the loop bench at the three corners on commit 819f1ff, which takes the quiet
runs' period from clk_out and the model's DCO gain from the step at the preset, and the model
and logic rows from the `.ci/run` of commit 720c197, as each row says; the dco rows, whose bench
and circuits have not changed since, are those of the sign-off run of 610fad0. The newest
complete sign-off, the `.ci/run` of commit 665ed7d (54.6 minutes of wall time, 403.5 CPU minutes
for the whole run, SIGNOFF OPEN with 19 of 26 spec items passed and every other one pending),
gave the same loop and model figures as those rows (`doc/cpu_time.rst`).

| figure | value | limit | run |
|---|---|---|---|
| loop.locked at typ, slow, fast | 1, 1, 1 | 1 | loop bench on 819f1ff, settling run and ten-cycle transistor run |
| loop.phase_error_ps at typ, slow, fast | -2.17, 14.75, -2.08 | +-150 | loop bench on 819f1ff, settling runs (behavioural DCO and dividers, transistor PFD and TDC) |
| ten-cycle run at typ, slow, fast: slope measured and replayed | -0.1896 and -0.1896; -0.1289 and -0.1289; -0.1470 and -0.1470 codes a TDC step; every code replayed: 1, 1, 1 | N = 5 edges, a negative slope, replay within a quarter, every code replayed | loop bench on 819f1ff, every block on transistors |
| loop.model_error_pct at typ, slow, fast | 12.36, 9.40, 10.52 | at most 20 | loop bench on 819f1ff, ten-cycle transistor run against the model from the same start, with the DCO's step at the preset and the bench's own PFD and TDC transfer |
| loop.power_mw, typ | 1.7222 | 8 | loop bench on 819f1ff, ten-cycle run |
| model.bw_min_mhz to model.bw_max_mhz at typ; slow; fast | 4.502 to 5.415; 4.648 to 5.724; 4.345 to 5.242 MHz | 3.75 to 6.25 | `.ci/run` of 720c197, model bench: the model's calibration on each corner's block figures, N = 4, 5 and 6, both synchroniser outcomes, eight dith_clk phases |
| model.jitter_rms_ps at typ, slow, fast (estimate) | 6.214, 9.857, 4.688 ps | at most 15 (stretch 12) | `.ci/run` of 720c197, model bench: locked runs of 420 us with the ring's device noise (impulse sensitivity and .noise), the TDC's and the fine code's quantization, worst N and outcome |
| model.lock_time_us at typ, slow, fast | 7.81, 8.22, 5.04 us; all 192 starts of each corner locked | at most 10 | `.ci/run` of 720c197, model bench: the start-up model of `cauvet_ctrl` from reset on each corner's block figures, N = 4, 5 and 6, 8 DCO start phases, 4 dith_clk delays, both synchroniser outcomes |
| logic.failures, logic.cases | 3 of 76 (pending) | 0, at least 8 | `make logic-bench` on c5b69d2, logic bench: `cauvet_ctrl` in Icarus under cocotb with the model's plant, and the reset test |
| drift.losses_and_stops; worst phase error after lock | 0 in 36 cases; 266.0 ps | 0 | drift bench on de737fe (`signoff sim`): the start-up model locked from reset on each corner's recorded plant, N = 4, 5, 6, then the ring's period moved over 1 ms by the DCO's transistor periods to the ends of the temperature and supply ranges, -27.1 to +29.2 %, held by band steps in track, each lengthening a period by the transistor DCO's worst band step with en high (`doc/drift_bench.rst`) |
| model.divider_fmax_mhz at typ, slow, fast | 2500 (the top of the search), 1722, 2500 (the top of the search) MHz | at least 900 | `.ci/run` of 720c197, model bench: the divider clocked by a chirp from fine2's own output stage, every ratio |
| code line margins, dco bench (fine1, fine2) | 20.3 to 73.2 ps, 82.8 to 162.4 ps | positive (plan) | sign-off run, dco bench, every change of the 64 codes and the N = 5 codes in the swept band through the retiming, 15 runs |
| code line margins, loop bench (fine2; capture setup, hold) | 119.3, 1606.5, 353.3; 162.6, 1533.5, 408.9; 87.8, 1655.6, 314.6 ps at typ; slow; fast | positive (plan) | sign-off run, ten-cycle runs |
| dco.t0_ps (band 0, code 0) | 951.5 to 964.9; 1351.6 to 1369.4; 688.9 to 698.6 at typ; slow; fast | 850 at typ (plan, pending) | sign-off run, dco bench |
| dco.f_min_mhz | 174.3 to 334.2 | at most 400 | sign-off run, dco bench |
| dco.f_max_mhz | 730.2 to 1451.5 | at least 600 | sign-off run, dco bench |
| dco.band_overlap_min_codes | 16 to 19 | at least 1 | sign-off run, dco bench |
| dco.fine_span_min_steps | 1.341 to 1.451 | at least 1.2 | sign-off run, dco bench |
| dco.fine_reversals | 0 to 1 | 0 (pending) | sign-off run, dco bench, the band nearest 500 MHz |
| dco.fine_step_mean_max_ps | 3.32 to 6.49 | at most 8 | sign-off run, dco bench |
| dco.fine_step_ratio_max | 1.37 to 2.04 | at most 2 (pending) | sign-off run, dco bench, the band nearest 500 MHz |
| dco.duty_min_pct to dco.duty_max_pct | 46.6 to 49.9 | 45 to 55 | sign-off run, dco bench |
| whole transistor loop at typ, slow, fast: locked, drift, mean word, phase error | 1, 0, 0; 2.34, 14.29, 0.42 ps; -0.438, 1.219, 1.156; -32.1, +1.7, -2.6 ps | 1, 10 ps, +-1, +-150 ps | `make loop-whole` on commit 65e4b4e, every block on transistors, 46 cycles (pending `whole-run-corners`) |
| TDC step (tau) and zero bin, typ | 18.8 ps; 19 ps wide, -17.5 to +1.5 ps of delay at the sources | tau at most 25 ps (plan) | `cauvet.tdc_bench` on the sheet, 1 ps sweeps on commit b873645 (`doc/blocks.rst`) |
| divider: counts right at 900 MHz (N = 4, 5, 6, 8 release phases); highest counting clock | typ, slow, fast and slow_cold; at least 2500, 1800 and 2400 MHz at typ, slow, fast | 900 MHz | `make bench-divider` on commit f58f563, clocked by the product's fine2 (`doc/blocks_corners.rst`) |
| band change 6 to 15 and 15 to 14 with bias_en high, typ and slow | first period within 0.01 % of the settled one; vbn and vbp at most 2.4 mV beyond their ripple | none (DR-14) | `make bench-band-change` on commit 8e14f91 |

The rows that miss stand in `signoff/pending`, which every CI run prints, each with its
best figure, its cause and its recorded attempts. With mismatch the swept band shows up to
one reversal and a fine step ratio up to 2.04, over 2 in 3 of the 15 runs
(`doc/failures/dco-t0-attempt-3.rst`, `doc/failures/fine-change-transient.rst`).
The DCO misses the plan's T0 and the interpolators' slew window
(`doc/failures/dco-t0-attempt-1.rst` to `-3`), and the TDC's zero bin does not track over
corners (`doc/failures/tdc-zero-bin-tracking.rst`). `make loop-whole`, with every block on
transistors for 46 cycles, locks at typ, and at slow and fast holds the preset's error with
a TDC word of +1 (`doc/failures/loop-whole-held-word.rst`). A dco deck with the whole scope of the fine rows
takes 2.4 times the sign-off's CPU budget a run, and `make dco-sweep` runs it outside CI
(`doc/failures/dco-scope-attempt-3.rst`, `doc/dco_sweep.rst`). The ten-cycle run's replayed slope
feeds the run's own TDC words through the filter, so it equals the measured slope by
construction and checks the logic's arithmetic, not the plant; the model agreement
compares edge errors (DR-37) and is met at every corner since the quiet runs' period and the
model's DCO gain are measured at the preset (`doc/failures/model-agreement-slow.rst`). The model bench at the crossings
misses the lock time at slow_cold and slow_bcs, where the TDC has no zero bin
(`doc/model_bench.rst`). The logic's flow, the layout and
the circuit faults are not built yet, the loop is open inside the TDC's zero bin at some slow
lock codes (DR-40, not built yet), and the logic bench fails three of its cases on the
calibration's rounding and the coarse TDC of its cal_fail case (`doc/logic_bench.rst`). Once
locked, the loop follows temperature and supply over their whole ranges, which move the ring's
period by -27.1 to +29.2 % at a fixed band and code, with band steps in track that keep en high
and lock held, at a phase error of up to 295 ps after lock in the start-up model, whose plant is
straight between codes 0, 32 and 63 of a band (with the transistor DCO's band steps,
`doc/drift_bench.rst`). Where the fine steps vary along the span, the 42.5-code shift misses
the band step by more, and the error after a step is larger. The
phase noise by source (`doc/img/phase_noise.png`) is the model bench's at slow in the sign-off
run of 610fad0, before the ring's runs were cut. The lock transient
(`doc/img/lock_transient.png`) is the settling run at typ of the sign-off run of commit
5496d0c with the model's prediction, `doc/img/lock_transient_whole.png` the whole
transistor loop at typ on commit 65e4b4e, and `doc/img/tuning.png` the tuning curves at typ
without mismatch on commit 72dc90d.

## Commands

Two commands do all the set-up on a fresh machine (a Python environment under `build/`
from `requirements.txt`, the xschem netlists and the logic's Icarus build):

```
make loop     # the loop bench at typ (settling and transistor runs), lock transient in doc/img/lock_transient.png
make test     # the pytest cases, then signoff run on signoff/cauvet.toml
```

`.ci/run` calls `make test`. `make model CORNER=slow` runs the model bench at one corner
(about 27 CPU minutes), and `make logic-bench` the logic bench (`CASES=a,b` for some cases,
about 10 CPU seconds in all), which fails on a failed case. `requirements.txt` pins the Python packages of the sign-off
runs above; numpy 2.4.6 and scipy 1.17.1 are the newest that this machine's package
registry serves. The block benches run one corner at a time outside the
sign-off run, for example `make bench-bias CORNER=slow`, and `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges
(`doc/blocks_corners.rst`). `make loop-whole` (about 75 CPU minutes at typ) runs the 46
reference cycles with every block on transistors, outside the sign-off run, and draws
`doc/img/lock_transient_whole.png`. `make drift-points` (about 40 CPU minutes) records the bare
DCO's periods at each corner and where temperature and supply move from it, and `make drift` runs
the drift bench over every one of those moves (about 8 CPU minutes). `make bench-band-step
CORNER=typ` steps the bare DCO's band with en high at eight points of the ring's cycle, as the
logic's track steps do.

## Tools

The project needs ngspice 45 with XSPICE and `d_cosim` (Icarus through `ivlng`), Icarus
Verilog 13, xschem, GNU make, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`
(`/opt/pdk` by default), and the machine's `signoff` command, which is the project's
sign-off. Only a last line of `SIGNOFF PASS` from `signoff run signoff/cauvet.toml` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols, drawn and edited in xschem |
| `spice/` | the hand-written levels `dco` and `cauvet_analog` |
| `rtl/` | the loop logic in SystemVerilog |
| `bench/` | hand decks of the blocks, the d_cosim wrapper and the behavioural bench models |
| `cauvet/` | the command benches, the measurement scripts and the loop model |
| `tests/` | pytest cases and the logic's Icarus test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design documents, failure notes and plots |
