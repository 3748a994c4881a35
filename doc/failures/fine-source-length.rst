Minimum-length current sources gave too little current
======================================================

The fine2 sources were first drawn at 0.13 um to save gate area on vbn and
vbp. At the bias voltage of that time a 2 um wide nmos at 0.13 um carried
only about 20 uA, less than a 1 um device at 0.5 um, because the short device
has a higher threshold. The sources now use 0.26 um (fine2) and 1 um (fine1,
the same length as the bias diodes), so the mirror ratios hold.
