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
The sign-off figures come from `.ci/run` in a clean clone of commit {COMMIT} with an empty
HOME (`signoff run signoff/cauvet.toml`, {WALL} minutes of wall time on 8 cores, SIGNOFF
OPEN with {PASSED} of 25 items passed and every other one pending). The dco figures span
its 15 runs, five mismatch samples at each of typ (tt, 1.2 V, 25 C), slow (ss, 1.14 V,
125 C) and fast (ff, 1.26 V, -40 C). The loop figures come from that run's loop bench at
the three corners, which makes the specification's two runs: a settling run of 46
reference cycles on a behavioural DCO and dividers, with the transistor PFD and TDC and the
logic, and ten reference cycles with every block on transistors (`doc/loop_bench.rst`).

| figure | value | limit | run |
|---|---|---|---|
{TABLE}

The rows that miss stand in `signoff/pending`, which every CI run prints, each with its
best figure, its cause and its recorded attempts. With mismatch the swept band shows up to
{REVERSALS} reversals and a fine step ratio up to {RATIO} (`doc/failures/dco-t0-attempt-3.rst`).
The DCO misses the plan's T0 and the interpolators' slew window
(`doc/failures/dco-t0-attempt-1.rst` to `-3`), and the TDC's zero bin does not track over
corners (`doc/failures/tdc-zero-bin-tracking.rst`). `make loop-whole`, with every block on
transistors for 46 cycles, locks at typ, and at slow and fast holds the preset's error with
a TDC word of +1 (`doc/failures/loop-whole-held-word.rst`). A dco deck with the whole scope of the fine rows
takes 2.4 times the sign-off's CPU budget a run, and `make dco-sweep` runs it outside CI
(`doc/failures/dco-scope-attempt-3.rst`, `doc/dco_sweep.rst`). The model bench, the logic's
bench and flow, the layout and the faults are not built yet. The lock transient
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

`.ci/run` calls `make test`. The block benches run one corner at a time outside the
sign-off run, for example `make bench-bias CORNER=slow`, and `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges
(`doc/blocks_corners.rst`). `make loop-whole` (about 75 CPU minutes at typ) runs the 46
reference cycles with every block on transistors, outside the sign-off run, and draws
`doc/img/lock_transient_whole.png`.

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
