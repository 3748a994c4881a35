TDC walk beside the zero bin at fast_wcs
========================================

The model bench at the crossing fast_wcs (ff, 1.26 V, -40 C, res and cap wcs), on commit
0e053ae, stopped with a reduction over an empty array in ``model_blocks.filled_rows``: no
measured row of the PFD and TDC walk read three counts or fewer. The walk places its delays from
a first guess of the time from the divider's clock to fb at the PFD, 334 ps at typ and 484 ps at
slow. At a crossing the guess took typ's figure scaled by the dco bench's delay factor for that
corner, which has none for the crossings, so fast_wcs, whose gates run near the fast corner's,
used typ's 334 ps, and the whole walk fell above the zero bin.

The guess at fast_wcs is now typ's scaled by that crossing's tau over typ's (13.1 and 18.8 ps,
``make crossings``, schematic), 233 ps. The other crossings' walks crossed the zero bin with typ's guess and
keep it.
