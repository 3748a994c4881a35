The dco bench ran over its CPU budget
=====================================

One whole run of the dco bench at typ cost 1017 s of CPU against 480 s, and it runs 15 times in a
sign-off. Band 0 was swept as well as the band nearest 500 MHz, every code held two periods, and the
code lines were driven by 40 kit buffers. Only the band nearest 500 MHz is now swept, because the fine
stages see the same drive from cell 0's mux in every band. A code change just after an edge of dco_out
leaves the next period of the other edge type clean, so the bench alternates the measured edge type and
holds each code 1.5 periods. The static code lines are driven through 1 kOhm and 2 fF of wire. Run (a)
and the sweep then cost about 410 s of CPU together at typ.

The first run with this schedule reported a running ring at a band change. ngspice prints the marks
with six digits, so the mark at which en dropped was rounded to before the edge that it followed. The
check now ignores edges within 20 ps after that mark. The next run failed on the duty of the last code,
because the transient ended at dco_out's last edge, before clk_out had followed it. The run now goes on
for 0.3 ns after the last edge.
