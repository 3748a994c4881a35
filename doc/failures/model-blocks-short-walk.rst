Model bench TDC walk: the shorter walks
=======================================

Two shorter walks across the zero bin were tried for the model bench, to save a quarter of its
TDC transfer, and both were taken back.

The first ran from -48 to 0 ps at typ, eleven comparisons with the four far ones. At typ it read
the same zero bin and single counts as the longer walk (model bench at typ on commit 0926f62,
schematic), and so it did at slow (``model_blocks.tdc_transfer`` alone on the same code,
schematic): -53.39 to -17.39 ps and tau 27.17 ps. At fast the clock's lead, scaled from typ by
the gate delay, puts every fb edge about 18 ps after its aim, so the walk's lowest point lay at
-13.4 ps and read +1, like every point above it. The longer walk reads -1 at its lowest point,
-18.6 ps, and +1 from -13.4 ps. Without that row the table took the sign change from the fit,
at -19.3 ps, 3.3 ps below the middle of the two measured rows.

The second kept that point and ran from -56 to 0 ps, twelve comparisons. At fast it read the
longer walk's rows from -18.6 to +17.7 ps, with tau 13.536 ps against 13.542 ps. At typ (model
bench on the working tree on top of commit 2d10a4f, schematic) tau moved from 18.861 to
18.873 ps, but the calibration's readings of g moved at N = 4 and 5 (the largest from 1.3125
and 1.325 to 1.300), and bw_min_mhz moved from 4.502 to 4.662 MHz, more than a tenth of its 0.75 MHz margin above
3.75 MHz, and lock_time_n5_us from 6.21 to 6.51 us. The calibration's steps of five codes read
words of several counts, so it sees the rows of two and three counts that the shorter walk
leaves to the fit, and there the fit and the measured rows differ by a few ps. That the first
walk left the calibration alone at typ was chance.

The model bench keeps the longer walk. A check in ``tdc_figures`` that refused a table whose walk
does not read one count of each sign, or ends inside the zero bin, was taken out again before it
reached the sign-off, because the loop bench's table at fast (20 ps step) fails both: its walk reads
4 counts at -78.5 ps, then 0 at -17.2 ps, so the zero bin's low edge is placed at -47.9 ps.
