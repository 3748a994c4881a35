Model bench DCO points needed a third run
=========================================

The first cut of ``cauvet.model_blocks.dco_points`` measured codes 0, 32 and 63 in the
first-guess band of each target (``dco_bench.first_band``), chose the band, and then measured
the codes around the lock code from the straight lines between those codes. At typ every first
guess was one band low (bands 2, 4 and 6 against 3, 5 and 7), so no chosen band had been
measured, and the chord from code 0 to code 32 put the 500 MHz lock code at 18.7 where the
ring locks at 21.0. The codes measured around the estimate missed the lock code in all three
bands, and a third run of 74 CPU s was needed (237 CPU s for the DCO points in all). At slow
the band-0 estimate, taken from band 1's chords, missed by three codes. The fine curve sags
below its chords, most within the groups of eight codes.

The estimate now comes from a parabola through codes 0, 32 and 63 of the nearest measured
band, moved by the fitted coarse step, and the five codes from one below the estimate to three
above it are measured. Run 1 holds the first band half the dco bench's start hold, so every
band of run 1 counts as measured and the first band is not run again. On the periods of the
first cut's run 1 at typ the parabola puts the three lock codes at 46.3, 19.1 and 30.0 against
46.2, 21.0 and 30.4. The DCO points now take two runs, 196 CPU s at typ and 162 CPU s at slow.
