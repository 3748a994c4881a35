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

Every figure below comes from the schematic (transistor netlists with junction areas and
estimated wire loads). No block is drawn yet, so no figure comes from an extracted layout.
The sign-off figures come from `.ci/run` in a clean clone of commit 5496d0c with an empty
HOME (`signoff run signoff/cauvet.toml`, 28.8 minutes of wall time on 8 cores). The dco
figures span its 15 runs of 5 mismatch samples at typ (tt, 1.2 V, 25 C), slow (ss, 1.14 V,
125 C) and fast (ff, 1.26 V, -40 C); slow sample 4 stopped there on a record that ended
before outbuf's last edge, and its figures come from `signoff sim signoff/cauvet.toml dco
--corner slow` on the commit that lengthens the record. The loop figures are that run's
loop bench at the same three corners. The `.ci/run` of the commit after it (020db74), in
the same setting, ended SIGNOFF OPEN in 30.9 minutes with the same loop figures and every
dco run whole. The product has since gained the code retiming (`doc/code_retime.rst`) and
0.2 fF/um wire loads on the PFD, the divider and their nets. In the `.ci/run` of commit
ec2eb71 with both, the loop bench locked at typ and slow with settling phase errors of
+1.0 and +13.5 ps, ten-cycle slopes of -0.126 and -0.130 codes a TDC step (each equal to its
replay), fine2 line margins of 119.6 and 162.5 ps and a power of 1.72 mW at typ, where the
retiming adds about 0.12 mW (`signoff/cauvet.toml`'s loop bench, schematic). The table below
is not yet redrawn from that run.

| figure | value | limit | run |
|---|---|---|---|
| loop.locked at typ, slow, fast | 1, 1, 1 | 1 | sign-off run, settling run and ten-cycle transistor run |
| loop.phase_error_ps at typ, slow, fast | +3.7, +10.6, -1.2 | +-150 | sign-off run, settling runs (behavioural DCO and dividers, transistor PFD and TDC) |
| ten-cycle run at typ, slow, fast: count, slope measured and replayed | 5 edges in each interval; -0.122, -0.129, -0.090 codes a TDC step, each equal to the model's replay | N = 5, a negative slope, replay within a quarter | sign-off run, every block on transistors |
| loop.power_mw, typ | 1.60 | 8 | sign-off run, ten-cycle run, last 8 cycles |
| whole transistor loop at typ, slow, fast: locked, drift, phase error | 1, 0, 1; 0.75, 13.87, 1.91 ps; -11.9, -20.0, -14.0 ps | 1, 10 ps, +-150 ps | `cauvet.loop_bench --whole` (`make loop-whole`) with SIGNOFF_CORNER on commit 5ce09ab, schematic, every block on transistors, 46 cycles; slow misses the drift limit (pending `whole-run-slow`) |
| dco.t0_ps (band 0, code 0) | 938 to 950 (typ), 1334 to 1350 (slow), 678 to 686 (fast) | 850 at typ in the plan (pending) | sign-off run, dco bench |
| dco.f_min_mhz | 175 to 336 | at most 400 | sign-off run, dco bench |
| dco.f_max_mhz | 741 to 1475 | at least 600 | sign-off run, dco bench |
| dco.band_overlap_min_codes | 16 to 18 | at least 1 | sign-off run, dco bench |
| dco.fine_span_min_steps | 1.316 to 1.416 | at least 1.2 | sign-off run, dco bench |
| dco.fine_reversals | 0 to 1 | 0 (missed in sample 2 at each corner, pending) | sign-off run, dco bench, one swept band |
| dco.fine_step_mean_max_ps | 3.30 to 6.45 | at most 8 | sign-off run, dco bench |
| dco.fine_step_ratio_max | 1.45 to 2.17 | under 2 (missed in 4 of 15 runs, pending) | sign-off run, dco bench, one swept band |
| dco.duty_min_pct, dco.duty_max_pct | 47.0 to 50.1 | 45 to 55 | sign-off run, dco bench |
| TDC step (tau) and zero bin, typ | 18.8 ps, 19 ps wide (-17.5 to +1.5 ps of delay at the sources) | tau at most 25 ps | `cauvet.tdc_bench` sweep of `bench/tdc_tb.sp` on the schematic; tau from -900 to +900 ps (before the PFD's 0.2 fF/um loads), the zero bin from 1 ps sweeps on b873645 (`doc/blocks.rst`) |
| divider, counts right at 900 MHz, N = 4, 5, 6, rst_n released at 8 phases | typ, slow, fast | 900 MHz | `make bench-divider CORNER=...` on commit f58f563, schematic, clocked by the product's fine2 from sources with fine1's edges, with the macro's loads on dco_out, fb and dith_clk |
| divider, highest counting clock | at least 2500 (typ, the top of the search), 1800 (slow), 2400 (fast) MHz; dco_out follows with full swing at every clock tried | 900 MHz (model.divider_fmax_mhz, pending) | same runs, bisection in 50 MHz steps |
| band change 6 to 15 and 15 to 14 with bias_en high, typ and slow | first whole period within 1 % of the settled one; vbn and vbp at most 2.6 mV beyond their ripple with the ring running | none (DR-14) | `make bench-band-change` on the schematic, deck of commit a0ee01a, on the DCO before the present one |

The whole loop on transistors takes over 30 minutes a corner with the two-half TDC, so
the loop bench makes the specification's two runs in its place (`doc/loop_bench.rst`): a
settling run of 46 reference cycles on a behavioural DCO and dividers fitted to the DCO's
bench runs at the corner, with the transistor PFD and TDC and the logic, and ten
reference cycles with every block on transistors, started 8 TDC steps late. The preset
comes from two quiet runs of the transistor loop with the modulator running, the second
near zero error, and the ten-cycle runs of the sign-off run put it 0.16 and 0.11 code
below and 0.14 code above the code at which the closed ring stands still at typ, slow and
fast. Lock also asks the mean TDC
word of the judged cycles to lie within one step of zero, the gear ends when the error
stops falling, the gains are designed at N = 4, and the model replays each ten-cycle run
(DR-23, DR-24, DR-27, DR-28, DR-30, DR-31). After the first quiet run the settling chain
and the ten-cycle chain run at once, so in the sign-off run the bench took 1,974, 1,555
and 2,347 CPU s at typ, slow and fast and the whole run 28.8 minutes of wall time. The
preset takes the neighbouring band when the target lies in a band's outer quarter
(bands 5, 2 and 9, codes 22.1, 19.7 and 16.9). `make loop-whole` runs the 46
cycles with every block on transistors. On commit 5ce09ab it settles at -11.9, -20.0 and
-14.0 ps at typ, slow and fast and locks at typ and fast, but at slow the phase walks
13.87 ps inside the 50 ps zero bin, over the 10 ps drift limit
(`doc/failures/loop-whole-slow-drift.rst`). The first two attempts
at the loop repairs were taken back (`doc/failures/loop-fast-held-offset.rst`,
`doc/failures/loop-repairs-attempt-2.rst`).

Several repairs were built and run and are not in the product, each written down with its
figures. A ring resized for wire loads of 0.2 fF/um
met every met dco row at three corners but slowed the bias start so that the loop bench
stopped (`doc/failures/dco-t0-attempt-1.rst`). A second attempt took fine1's output
inverters and fine2's restoring inverter out of the ring and reached 0.96 ns at typ and
730 MHz at slow without mismatch (dco bench on commit 5386812, schematic), but fine2's unstarved buffers lost the fine curve's
linearity and its mismatch runs did not finish (`doc/failures/dco-t0-attempt-2.rst`). The
third attempt, in the product, drives fine1's banks from starved muxes in coarse cell 0 and
the span cell and starves fine2 again. It gives 0.945 ns at typ and 744 MHz at slow and
holds every met dco row at three corners (dco bench on commit 72dc90d, schematic), and
`make loop` locks at typ, but T0 and both slew windows are still missed
(`doc/failures/dco-t0-attempt-3.rst`). The fine
lines reach the DCO through a retiming that takes the logic's word as p1b rises and releases
it as p1b falls: every margin from a line change to the stage's next edge is positive in the
lock bands of N = 4, 5 and 6 at typ, slow and fast (fine1 at least 19.7 ps, in band 0 at
slow, and fine2 at least 88.1 ps in the dco bench's margin runs on commits 7e2500c and
2f02b73, schematic, no mismatch), band 0 at code 0 runs at 0.953 ns at typ and 739.2 MHz at
slow with its load, and `make loop` locks at typ (`doc/code_retime.rst`, `doc/failures/code-line-attempt-3.rst`); two retimings with kit
flops missed band 0 at slow (`doc/failures/code-line-attempt-2.rst`). Two
dco decks that sweep the whole scope of the fine rows (`cauvet/dco_scope.py`, the second with
the lines through kit buffers at dith_clk edges) took 27 to 38 CPU minutes a run without
mismatch, which the sign-off cannot afford fifteen times
(`doc/failures/dco-scope-cpu-time.rst`, `doc/failures/dco-scope-attempt-2.rst`). That deck
found a fine step ratio of 2.89 in band 15 with slow mismatch sample 2, a band the
sign-off's bench does not sweep, and showed that a band's first period after the ring
starts reads short while vbn and vbp settle (`doc/failures/dco-start-settling.rst`);
`make dco-sweep` runs it over every band outside CI (`doc/dco_sweep.rst`). The TDC's zero
bin is 50 ps wide at slow and absent at fast and at two of the range crossings
(`doc/blocks_corners.rst`), and three changes to its start and stop paths did not make it
track (`doc/failures/tdc-zero-bin-tracking.rst`). The step study at typ
(`doc/step_study.rst`) holds the dco bench's figures, tau and the zero bin at their steps,
and every figure of the loop bench's verdict at its 20 ps step (commit 5ce09ab, schematic).
The model's rows, the logic's bench and flow, the layout and the faults are not done yet.
They are listed, with the rows above that miss, in `signoff/pending`, which every CI run
prints. The lock transient at typ (settling run of the sign-off run of 5496d0c, with the model's
prediction) is `doc/img/lock_transient.png`, and the tuning curves (dco bench at typ
without mismatch on commit 72dc90d, the DCO of the product) are `doc/img/tuning.png`.

## Commands

Two commands do all the set-up on a fresh machine (a Python environment under `build/`
from `requirements.txt`, the xschem netlists and the logic's Icarus build):

```
make loop     # the loop bench at typ (settling and transistor runs), lock transient in doc/img/lock_transient.png
make test     # the pytest cases, then signoff run on signoff/cauvet.toml
```

`.ci/run` calls `make test`. The block benches run one corner at a time outside the
sign-off run, for example `make bench-bias CORNER=slow`, and `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges
(`doc/blocks_corners.rst`). `make loop-whole` (about 45 to 60 CPU minutes) runs the 46
reference cycles at typ with every block on transistors, outside the sign-off run, and
draws `doc/img/lock_transient_whole.png`.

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
