The first loop run started with too small a phase error
=======================================================

The first transistor loop run at typ placed the reference's source 380 ps ahead of the
feedback edge that the quiet run predicted, and its first comparison read only 280 ps,
8 steps of the 35 ps TDC against the 10 steps that the bench must start from. The
reference reaches the PFD through a kit buffer, which added 102 ps. The bench now
measures that buffer's delay into the PFD in a short run of its own at the corner and
places the source 400 ps plus that delay ahead of the feedback edge.
