Model bench block measurements
==============================

``cauvet/model_blocks.py`` measures, at one corner, the block figures that the loop model takes:
the DCO's periods near the lock points of 400, 500 and 600 MHz, the PFD and TDC transfer with
the drivers the loop gives them, and the divider's highest counting clock. Every deck takes the
corner's models from ``spice.header_lines()`` and the cells from ``spice.netlist_lines()``, so
under signoff it runs on ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. A hand run at one corner
is

.. code-block:: sh

   SIGNOFF_CORNER=typ build/venv/bin/python -m cauvet.model_blocks

which prints ``name = value`` lines, the CPU time of each ngspice run among them
(``cpu_s_<run>``). The DCO runs and then the divider runs go one after the other beside the TDC
run, so no more than two ngspice runs are in flight. ``--only``, ``--dco-step``, ``--tdc-step``,
``--divider-step-scale`` and ``--table`` serve the step study and the inspection of a table.
Every figure below comes from the schematic.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``dco_points(step=None)``
     - a list of three dicts, for 400, 500 and 600 MHz: ``target_hz``, ``band``, ``periods``
       ({code: period s}), ``lock_code``, ``fine_step_s``, ``period_code0_s``,
       ``period_code63_s``
   * - ``band_line(points)``
     - (T0, S, dT) in s of T(c, f) = T0 + c S + f dT fitted through every period of the points
   * - ``tdc_transfer(max_step=None, delays=None)``
     - ``table`` (rows of delay s, count, sign), ``measured_rows``, ``filled_rows``, ``tau_s``,
       ``offset_s``, ``zero_low_s``, ``zero_high_s``, ``range_s``, ``range_fitted``,
       ``hold_errors``, ``cpu_s`` and the fit's checks
   * - ``bench_word(table, delay_s)``
     - the signed word that a table reads at a delay, by the rule of ``model.make_tdc`` with a
       sweep (the nearest row, refused beyond an unsaturated end)
   * - ``divider_fmax(max_search_hz=2.5e9, cycles=60, step_scale=1.0)``
     - ``fmax_hz``, ``ratio_limits`` ({4: Hz, 5: Hz, 6: Hz}), ``at_end``, ``resolution_hz``
       and ``cpu_s`` by ratio

A run that fails raises ``spice.SimulationError`` and a figure that cannot be read raises
``measure.MeasureError``. The tests are ``tests/test_model_blocks.py``.

DCO points
----------

The DCO runs are the dco bench's deck (``dco_bench.Control``), with the ring stopped for every
band change, at the dco bench's sweep step (``dco_bench.sweep_step()``, 10 ps at typ and slow).
A target is the period of a lock at N = 4, 5 and 6 from the 100 MHz reference (2.5, 2.0 and
1.6667 ns).

Run 1 measures codes 0, 32 and 63 in the first-guess band of each target, which
``dco_bench.first_band`` takes from the band model with the corner's gate delay. The ring starts
once from rest and holds its first code for half the dco bench's start hold (10 ns at typ,
15 ns at slow), so that vbn and vbp have settled. Each later band starts again with en low for
under a nanosecond, which needs no hold. A coarse step is fitted to the code 0 periods, and a
band that was not measured takes the ends of the nearest measured band moved by that step. The
band is then chosen as ``loop_bench.preset_codes`` chooses it: among the bands whose codes 0 and
63 bracket the target, the one with the target nearest code 31.5.

The fine curve sags below its chords, most inside each group of eight codes, so the lock code
is estimated on the parabola through codes 0, 32 and 63 of the nearest measured band, moved by
the coarse step. Run 2 measures five codes, from one below the estimate to three above it, and
code 63 in a band that run 1 did not measure. Code 0 is read at every start. A third run is made
only where no two neighbouring codes bracket the target yet (see
:doc:`failures/model-blocks-first-guess`). ``lock_code`` is the straight line between the two
neighbouring codes that bracket the target (``loop_bench.fractional_code``), and ``fine_step_s``
is the mean step over the measured codes within two codes of it.

``band_line`` fits T0, S and dT by least squares to every measured period of the three points.
It is a fit through three bands and the few codes measured in each, so it places the other
bands only as well as the coarse step is even, and its dT is a mean over codes whose step grows
with the code.

TDC transfer
------------

The PFD and TDC are driven as in the loop. ref comes from a source with 80 ps edges through
50 ohm and a kit buffer (sg13g2_buf_2), as in the loop deck. fb is the output of the product's
divider at N = 4, whose clock comes from a PWL source through 50 ohm and an sg13g2_buf_4 onto
dco_out. dco_out carries the macro's 8 fF wire and outbuf into the 200 fF clock root, fb its
6 fF wire into the PFD, and dith_clk its 10 fF wire into a kit buffer. rst_n comes from a kit
buffer behind 500 ohm, and clr is released at 0.45 ns. up and dn carry 4 fF each into the TDC,
and each of the TDC's 33 outputs drives a kit buffer.

One comparison is made each 6 ns reference period, the tdc bench's period, which leaves the
chains time to reset. The divider's clock rises are placed so that the clock rise that makes
each fb edge lands that edge at its delay, and the rises between are spaced evenly. The delay
is then measured at the PFD's pins, as the fb rise minus the ref rise at half the supply. The
word is read from the buffered outputs half a period after the ref rise, where the logic reads
it on the falling reference edge, and again at 0.95 of the period. A comparison whose two
readings differ is counted as a hold error. The delays are aimed, at typ, at -350 and -150 ps,
at -56 to +24 ps in 8 ps steps across the zero bin, and at +150 and +350 ps, and elsewhere at
these times the corner's gate delay (1.5 at slow). The maximum step is 10 ps by default. The
loop bench calls ``tdc_transfer(max_step=20e-12)`` for a transfer at its own step, which at
typ gives a tau about 1 ps longer (see the step study). Fifteen comparisons already take more
than the CPU budget (:doc:`failures/model-blocks-tdc-cost`), so the table is measured finely
only across the zero bin.

The model bench walks the same way. Two shorter walks were tried and taken back: one missed the
sign change at fast, and the other moved the calibration's readings at typ
(:doc:`failures/model-blocks-short-walk`). The walk is not checked for a count of one on each
side of zero: the loop bench's walk at fast, at its 20 ps step, reads counts of 4 at -78.5 ps and 0
at -17.2 ps and nothing between, so its zero bin's low edge lies halfway between them.

tau and the offset are the straight-line fit of ``measure.tdc_transfer`` to the measured rows
with 2 to 30 counts. The zero bin is the run of zero counts nearest zero delay, each edge
halfway between the last zero and the next point. ``range_s`` is the delay at which the fit
reaches 32 counts on the nearer side, because no measured point saturates.

The table holds the measured rows and, on a 1 ps grid, filled rows from the fit, with a count
of round((x - offset) / tau), at least one and at most 32, and the sign of x - offset. Filled
rows lie outside the measured walk across the zero bin, at least 2 ps from a measured row, and
out to 33 tau either side of the offset, so the table ends saturated on both sides. They are
returned apart from the measured rows as ``filled_rows``.

Divider
-------

The divider deck has the parts of ``bench/divider_tb.sp``: the product's fine2 at code 4, driven from
two sources with fine1's edges at the corner (``divider_bench.FINE1_EDGES``, ramps cut to a
quarter period), the product's bias with bias_en high, coarse cell 0 on the ring node, the
macro's loads on dco_out, fb and dith_clk, the PFD on fb with ref low, and rst_n from a kit
buffer. In place of the bench's eight release phases at each bisected clock, one transient a
ratio runs a clock whose frequency rises by cycle from 800 MHz to the top of the search in 60
cycles and then stays at the top for seven. rst_n is released two cycles after the start. The
maximum step is the divider bench's at the top of the search (8 ps at 2.5 GHz, times
``step_scale``).

The record counts right up to an fb rise when ``divider_bench.divider_count`` (with at least two
fb rises) and ``divider_bench.clock_follows`` both pass on the record that ends a quarter clock
period after that rise. The last such fb rise is found by bisection over the fb rises, and the
ratio's limit is the frequency of the clock cycle that ends on it. A ratio that counts right to
the end of the record gives the top of the search and sets ``at_end``. The clock rises by
28.8 MHz a cycle, so one fb interval, the search's resolution, spans 115, 144 and 173 MHz at
N = 4, 5 and 6. ``fmax_hz`` is the lowest of the three limits.

The divider bench on the present deck (commit f58f563, :doc:`blocks_corners`) gave at least
2500 MHz at typ, the top of its search, and 1800 MHz at slow, where N = 6 miscounts at
1850 MHz. The chirp gives 2500 MHz at every ratio at typ, the same figure, and 1722 MHz at
slow with N = 6 setting the limit, within one N = 6 interval (173 MHz) of the bench's 1800 to
1850 MHz bracket. At slow the first miscounted intervals hold 7 and then 8 clock rises at
N = 6, 6 at N = 5 and 5 at N = 4, while dco_out follows fine1's edges with full swing to the
end, so the divider sets every limit. The deck before f58f563 (commit b873645), which drove a copy of fine2's old
inverter, gave 2450 MHz at typ and 1700 MHz at slow, and those figures do not apply to the
present deck.

The chirp releases rst_n once, at 800 MHz, so it judges the running count only. A failure
that appears only when the reset is released at a high clock, such as the runt the divider
bench found with N = 6 at one release phase at 2450 MHz at fast, is not seen by it. The loop's
DCO reaches about 780 MHz at most, during band search.

Figures
-------

The figures come from ``SIGNOFF_CORNER=typ build/venv/bin/python -m cauvet.model_blocks`` and
the same at slow, on the working tree on top of commit 5d70e9e (schematic, no mismatch), with
other runs sharing the machine. Periods and steps are in ps and clocks in MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - 400 MHz: band, lock code, fine step
     - 7, 46.174, 6.196
     - 3, 53.067, 7.417
   * - 400 MHz: code 0 and code 63 periods
     - 2297.09, 2579.08
     - 2167.66, 2566.60
   * - 500 MHz: band, lock code, fine step
     - 5, 20.986, 4.853
     - 2, 18.452, 5.471
   * - 500 MHz: code 0 and code 63 periods
     - 1918.82, 2201.83
     - 1900.46, 2304.29
   * - 600 MHz: band, lock code, fine step
     - 3, 30.352, 5.994
     - 0, 51.366, 6.136
   * - 600 MHz: code 0 and code 63 periods
     - 1539.29, 1824.51
     - 1356.38, 1741.90
   * - ``band_line``: T0, S, dT
     - 959.35, 190.16, 4.562
     - 1343.74, 273.70, 6.329
   * - tau, offset (``tdc_tau_ps``, ``tdc_offset_ps``)
     - 18.86, -26.68
     - 27.17, -28.58
   * - zero bin (``tdc_zero_low_ps`` to ``tdc_zero_high_ps``)
     - -36.71 to -12.70
     - -53.39 to -17.39
   * - ``tdc_range_ps`` (fitted)
     - 567.5
     - 827.4
   * - hold errors, reversals, sign errors
     - 0, 0, 0
     - 0, 0, 0
   * - divider limit at N = 4, 5, 6
     - 2500, 2500, 2500 (the top)
     - 2039, 1866, 1722
   * - ``divider_fmax_mhz``
     - 2500 (``divider_at_end = 1``)
     - 1722

The first guesses lay one band low for every target at typ and for 400 and 500 MHz at slow, and
two DCO runs were enough at both corners. The measured rows of the TDC at typ read 17, 6, 2,
1, 1, 0, 0, 0, 1, 1, 2, 2, 3, 9 and 20 counts at -342.9, -150.7, -56.7, -48.7, -40.7,
-32.7, -24.7, -16.7, -8.7, -0.7, 7.3, 15.3, 23.3, 149.2 and 349.2 ps, with the sign high from
-8.7 ps on. At slow they read 18, 7, 2, 2, 1, 0, 0, 0, 1, 1, 2, 2, 2, 10 and 20 counts at
-513.2, -224.1, -83.4, -71.4, -59.4, -47.4, -35.4, -23.4, -11.4, 0.6, 12.6, 24.6, 36.6,
225.6 and 525.7 ps. The first fb edge after the release comes up to 12 ps off its aim, and the
others within 1 ps.

With the loop's drivers the zero bin's edges lie 11 to 16 ps below those of the tdc bench at
typ, whose bin reads zero from -17.5 to +1.5 ps of delay at the sources, about 3 ps lower at
the PFD's pins (:doc:`blocks`). At a given delay at the pins the word therefore often reads one
count more than on the tdc bench, as the ten-cycle loop runs showed. The 8 ps walk places each edge of the bin to within 4 ps.

CPU time
--------

The CPU time of each ngspice run (user and system, ``spice.cpu_figures()``) in the runs of the
figures above:

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - typ
     - slow
   * - ``model_ends``
     - DCO run 1, three bands at codes 0, 32 and 63 (43 and 47 ns)
     - 77.2 s
     - 60.0 s
   * - ``model_codes``
     - DCO run 2, three bands at six or seven codes (82 and 78 ns)
     - 118.8 s
     - 101.9 s
   * - ``tdc_10ps``
     - 15 comparisons of the PFD and TDC (96 ns)
     - 255.7 s
     - 232.3 s
   * - ``divider_4``, ``divider_5``, ``divider_6``
     - one chirp a ratio (43 ns)
     - 23.6, 23.7, 23.5 s
     - 21.6, 22.1, 22.5 s
   * - all
     -
     - 522.5 s
     - 460.3 s

The DCO points took 196 and 162 CPU s, the TDC transfer 256 and 232 CPU s and the divider 71
and 66 CPU s, so the three together take about twice the 240 CPU s a corner that the model
bench's 6 CPU minutes leave them, and the TDC transfer alone takes about all of that share. The
DCO deck costs about 1.3 to 1.6 CPU s a simulated nanosecond, which is about 6 CPU s a code and 12 CPU s
a band change near 500 MHz. The TDC deck costs about 15 to 18 CPU s a comparison at 10 ps and
11 CPU s at 20 ps (:doc:`failures/model-blocks-tdc-cost`). The divider bench's bisection at
eight release phases took 870, 449 and 303 CPU s at typ, slow and fast on commit b873645, and
987 and 1,954 CPU s at typ and slow on commit f58f563.

Step study
----------

Each measurement was run at its maximum step and at half of it, at typ and at slow:
``--dco-step 5 --tdc-step 10 --divider-step-scale 0.5`` against the default runs, and
``--only tdc --tdc-step 5`` for the TDC's half step. The DCO runs at the dco bench's 10 ps and
the divider at 8 ps (the divider bench's step at 2.5 GHz).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 10 ps
     - typ, 5 ps
     - slow, 10 ps
     - slow, 5 ps
   * - lock code at 400, 500, 600 MHz
     - 46.174, 20.986, 30.352
     - 46.828, 21.532, 30.710
     - 53.067, 18.452, 51.366
     - 53.274, 18.665, 51.469
   * - fine step at 400, 500, 600 MHz (ps)
     - 6.196, 4.853, 5.994
     - 6.557, 5.034, 6.011
     - 7.417, 5.471, 6.136
     - 7.423, 5.787, 6.145
   * - code 0 period at 500 MHz (ps)
     - 1918.82
     - 1916.07
     - 1900.46
     - 1899.38
   * - ``band_line`` T0, S, dT (ps)
     - 959.35, 190.16, 4.562
     - 959.08, 189.71, 4.561
     - 1343.74, 273.70, 6.329
     - 1342.86, 273.36, 6.332

The ring runs 0.14 % faster at typ and 0.06 % faster at slow at 5 ps, the ring's second-order
dependence on the maximum step, and the lock codes move up
by 0.36 to 0.65 codes at typ and 0.10 to 0.21 codes at slow. The fine step near the lock code
moves by up to 0.36 ps at typ and 0.32 ps at slow, partly because the five codes within two
codes of the lock code are not the same set at both steps. The bands are the same at both
steps, and ``band_line``'s T0, S and dT move by at most 0.9, 0.45 and 0.003 ps. These figures
have no limit of their own. They enter the model's gain and lock code, and the dco bench's
step is kept, as every bench that takes the DCO's periods keeps it.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 20 ps
     - typ, 10 ps
     - typ, 5 ps
     - slow, 20 ps
     - slow, 10 ps
     - slow, 5 ps
   * - tau (ps)
     - 19.95
     - 18.86
     - 18.64
     - 27.47
     - 27.17
     - 26.02
   * - offset (ps)
     - -23.08
     - -26.68
     - -27.80
     - -34.21
     - -28.58
     - -33.33
   * - zero bin (ps)
     - -36.48 to -12.50
     - -36.71 to -12.70
     - -36.60 to -12.61
     - -54.03 to -6.03
     - -53.39 to -17.39
     - -53.21 to -17.21

The TDC runs at 10 ps. Halving the step from 10 to 5 ps moves tau by -0.23 ps at typ, under a
tenth of its 6.1 ps margin below the 25 ps limit at typ, and the zero bin's edges by 0.1 to
0.2 ps, with the same rows reading zero at both steps (the bin's margin is its width, 24 and
36 ps). At slow tau moves by -1.15 ps (4 %), all of it from the point at +525.8 ps, which
reads 22 counts at 5 ps and 20 at 10 and 20 ps, while the other rows and the zero bin are
unchanged. At typ the 5 ps run also reads one count more at -48.6, -0.6 and +149.4 ps, so the
edges between one and two counts lie within a few ps of those points. At 20 ps, the loop
bench's step, tau is 1.09 ps longer than at 10 ps at typ, and at slow the zero bin's upper edge
lies one walk step (11 ps) higher, so 20 ps does not hold. The 5 ps runs took 414 and 421 CPU s.

The divider's limits did not move with the step: 2500 MHz at every ratio at typ, and 2039,
1866 and 1722 MHz at N = 4, 5 and 6 at slow, at 8 and at 4 ps.

