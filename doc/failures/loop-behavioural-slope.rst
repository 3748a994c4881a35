Behavioural DCO off the target at the moved preset
==================================================

With the quiet run on the running modulator (commit f19e11d), the deck at slow ran
6.82 ps a period faster than the bare DCO at the bare preset (1,993.18 against
2,000 ps), and the preset moved from 26.40 to 27.49 codes. The move used the mean fine
step over the measured codes (6.275 ps), while the behavioural DCO of the settling run
followed the straight line fitted through the same codes (6.146 ps a code), placed on the
deck's period at the bare preset. At the moved preset it then ran 0.14 ps a period short
of 2 ns, 0.7 ps a reference cycle at N = 5. In the settling run (``signoff sim
signoff/cauvet.toml loop --corner slow``, kp 34, ki 4) the TDC read 0 from cycle 12 on
while the phase ramped from +24.6 to -13.7 ps inside the 50 ps zero bin: drift 14.2 ps,
no lock. typ and fast locked in the same version (drift 4.3 and 0.2 ps), where the
preset moved by 0.28 and 0.37 code.

In commit f227ab7 the preset comes from the bare DCO's measured codes with every period moved by the
deck's offset, between the two codes that bracket the target, and the behavioural DCO is
placed on 2 ns at that preset. The settling run's DCO then has no frequency error by
construction, and the preset's own error shows in the ten-cycle transistor
run (``transistor_preset_error_codes``).
