Model bench TDC walk ended inside the zero bin at slow
======================================================

The first sweep of ``cauvet.model_blocks.tdc_transfer`` at slow walked from -111.5 to
-17.1 ps at the PFD's pins and read zero from -59.1 ps to its last point, so the zero bin's
upper edge was given as 90.3 ps, halfway to the next point at +197.7 ps. Two things put the
walk too early: its aimed range (the typ range of -56 to +7 ps scaled by 1.5) did not reach
far enough above the bin, and the clock's lead, scaled from typ by the gate delay, was
27.5 ps too long at slow, so every fb edge came 27.5 ps before its aim.

The walk now runs from -56 to +24 ps at typ in 8 ps steps (-84 to +36 ps at slow), and the
clock's lead is given for typ and slow (334 and 484 ps) and scaled from typ elsewhere.
