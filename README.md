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

Every figure below comes from the schematic (transistor netlists with estimated wire
loads), at the typical corner (tt, 1.2 V, 25 C), from the run named beside it. No block
is drawn yet, so no figure comes from an extracted layout.

| figure | value | run |
|---|---|---|
| loop.locked | 1 | loop bench at typ, hand run of commit 76e536a |
| loop.phase_error_ps | -18.1 | loop bench at typ, hand run of commit 76e536a |
| loop.power_mw | 0.91 | loop bench at typ, hand run of commit 76e536a |

The specification's limits that are not met yet, and the parts not built yet, are listed in
`signoff/pending`, which every CI run prints.

## Commands

Two commands do all the set-up on a fresh machine (a Python environment under `build/`
from `requirements.txt`, the xschem netlists and the logic's Icarus build):

```
make loop     # the transistor loop at typ, with its lock transient in doc/img/lock_transient.png
make test     # the pytest cases, then signoff run on signoff/cauvet.toml
```

`.ci/run` calls `make test`.

## Tools

The project needs ngspice 45 with XSPICE and `d_cosim` (Icarus through `ivlng`), Icarus
Verilog 13, xschem, GNU make, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`
(`/opt/pdk` by default), and the machine's `signoff` command, which is the project's
sign-off. Only a last line of `SIGNOFF PASS` from `signoff run signoff/cauvet.toml` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics and symbols; `xschem/gen/` holds the scripts that write them |
| `spice/` | the hand-written levels `dco` and `cauvet_analog` |
| `rtl/` | the loop logic in SystemVerilog |
| `bench/` | hand decks of the blocks, the d_cosim wrapper and the behavioural bench models |
| `cauvet/` | the command benches, the measurement scripts and the loop model |
| `tests/` | pytest cases and the logic's Icarus test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design documents, failure notes and plots |
