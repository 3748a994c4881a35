The transistor loop ran twice as long as planned
================================================

The plan counted 24 minutes for 1.2 us of the whole loop. On this machine the kit's
PSP103 models cost about 4.4 us of CPU per transistor and Newton iteration, and the loop
deck (1,567 transistors with the kit buffers at the bridges) ran at about 4 s of CPU per
simulated ns with a 10 ps step, so the planned run would have taken over an hour. The
loop deck now runs with a 20 ps maximum step (100 points in a 2 ns DCO period), which
cut the cost to about 3 s a ns, and the run ends 32 reference cycles after a settling time
of 14 cycles taken from the model and the behavioural loop.
