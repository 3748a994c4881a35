Start phase of the behavioural loop
===================================

The first comparison of the behavioural loop was set by the dco model's start phase. Moving the phase from 88 to 70 degrees put one dco edge on the other side of the divider's release at 13 ns, so the feedback moved a whole dco period and the first error became 875 ps instead of about 300 ps. The phase stays at 88 degrees, where the first error was 257 ps, and the reference is 50 ps earlier, which gives 307 ps (15 TDC steps).

With the first-cut plant at typ (tau = 35 ps, a fine step of 4.3 ps) and the preset at
35721/1024 codes, the same phase gave a first error of 246 ps, only 7 steps of the
first-cut TDC against the 10 that the loop must settle from. The reference now starts
150 ps earlier (tdelay = 1.80 ns), which gives 396 ps (11 steps) in
``make -f mk/logic.mk loop-behav``.
