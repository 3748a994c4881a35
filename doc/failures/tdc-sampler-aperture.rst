TDC sampler aperture depended on the tap polarity
=================================================

The first sampler was a plain nine-transistor TSPC flip-flop. Its first stage
pulls node a low through an unclocked nmos, so a tap that rose up to 70 ps after
the clock still pulled a down and spoiled the evaluation of node b, while a
falling tap had to arrive 75 ps before the clock to charge a through the two
series pmos. Rising and falling taps were therefore sampled about 150 ps apart,
and alternate taps were read at different instants.

An nmos gated by clkb was added in series with the input nmos, so node a can
only change while the clock is low. With clkb taken from the NAND output the
apertures were still a stage apart, because that node is slow under the load
of 33 samplers, and the count moved in steps of two. clkb now has its own
inverter one stage ahead of the clock driver, and the input devices were
resized (pmos 0.2 um, nmos 0.5 um) until every tap word read as a clean
thermometer. The change costs one transistor in each sampler.
