fine2 output waited for the input to reach a rail
==================================================

The first fine2 buffer had its enable devices next to the output and current
sources biased near threshold (vbn about 0.55 V). Both halves then carried the
same limited current over most of the input swing, so mix only moved once
p1a passed about 0.45 V or 0.77 V, and the restoring inverter saw a 160 ps
edge. The input devices now sit next to the output, the bias diodes were made
narrower and longer (vbn 0.67 V, vbp 0.25 V) and the fine2 sources were
widened, so the input devices rather than the sources set the fine2 current.
