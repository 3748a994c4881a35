Model bench TDC transfer over its CPU budget
============================================

The PFD and TDC with the loop's drivers (ref through a kit buffer, fb from the divider's own
output stage, 33 kit buffers on the TDC's outputs) take 23 to 35 ms of CPU time a time point
at typ, and 85 % of the time points of a 6 ns comparison lie at the maximum step. One
comparison costs about 17 CPU s at a 10 ps maximum step and 10 to 11 CPU s at 20 ps, so a
table with 2.5 ps steps across the zero bin and 10 ps steps out to +-350 ps (about 100
comparisons) would take 17 to 28 CPU minutes a corner against the model bench's 6.

Two ways to cut the time point count failed at typ. A 40 ps maximum step took only 15 % less
CPU than 20 ps, because the truncation error control then sets most steps, and it moved the
delay at the PFD's pins by up to 3 ps and the zero bin's edges by about 5 to 10 ps. A 4 ns
reference period in place of 6 ns took 21 % less CPU at 20 ps but read one count at -37.6 ps,
where the 6 ns deck read zero at -37.5 ps, so the chains' slow reset is not over by then.

The sweep now makes one comparison at each of 15 delays (at typ -350, -150, -56 to +24 in
8 ps, +150 and +350 ps, scaled by the corner's gate delay), and the rows between and beyond
them come from the fitted tau. At a 20 ps maximum step it took 166 CPU s at typ, but halving
the step moved tau from 19.95 to 18.86 ps, more than a tenth of its 5 ps margin under the
25 ps limit, because the far points read one count more. The sweep therefore runs at 10 ps and
takes 230 to 275 CPU s a corner, about the whole share of the three block measurements.
