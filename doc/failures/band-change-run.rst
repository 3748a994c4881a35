Band move not run on transistors
================================

The logic's band move holds en low for one reference cycle, changes the band, raises en
again and shifts the integrator by 43.5 codes. It is built and run in the logic bench on the
model's plant, and it has not been run on transistors in a running loop.

The macro's own band change (6 to 15, then 15 to 14, with bias_en high) settles in its
first period at typ and slow (``make bench-band-change``, :doc:`../blocks_corners`).
