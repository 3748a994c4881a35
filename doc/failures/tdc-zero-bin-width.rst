TDC zero bin two steps wide
===========================

The first sheet of the two-half TDC, with its wire loads at 0.2 and 0.3 fF/um, read
zero from -22.5 to +22.5 ps at typ, 45 ps against a step of 19.8 ps. With that
transfer the model's DR-9 cases at typ missed lock in 94 of 288 cases at N = 5,
with drifts of 12 to 17 ps. Inside a dead zone that wide nothing corrects the
residual frequency error, and the phase ramps across the bin within the lock
window (compare :doc:`model-zero-bin-ramp`). The stop path's first inverter was
narrowed from 1.3 to 0.95 um, which delays the sampler clocks by about 10 ps and
narrows the zero bin to about one step. The width moves about 12 ps for 0.1 um of
that device, so it is the trim to revisit when the chain or the samplers change.
