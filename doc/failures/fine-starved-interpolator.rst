Starved fine1 buffers added 180 ps of delay
===========================================

Once the ramp drivers set the edge, the fine1 buffers kept their own
starved sources. With 16 drains on each shared output and only 8 buffers
driving it, the output lagged its ramp by about 180 ps and the code-0
delay from ca to dco_out reached 520 ps. The fine1 buffer is now a plain
tri-state inverter with no sources, because the ramp drivers already
carry the bias that tracks the coarse cell. This also removed 64 devices.
