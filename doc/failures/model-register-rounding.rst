Gain registers chosen on bandwidth alone
========================================

The first register rounding tried every Kp and Ki register near the design and kept the one whose
bandwidth lay nearest 5 MHz with at least 55 degrees of margin. Because Ki has only 11 to 25
counts at these gains, that search moved Ki by up to 3 counts (15 %) to gain a few kHz of
bandwidth. Ki now starts at its nearest register and steps down only until the margin holds, and
Kp alone is chosen for the bandwidth.
