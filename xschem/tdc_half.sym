v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -682.5 2.5 -677.5 {name=vdd dir=inout}
B 5 -2.5 677.5 2.5 682.5 {name=vss dir=inout}
B 5 -102.5 -642.5 -97.5 -637.5 {name=start dir=in}
B 5 -102.5 -622.5 -97.5 -617.5 {name=stop dir=in}
B 5 97.5 -642.5 102.5 -637.5 {name=q_0 dir=out}
B 5 97.5 -622.5 102.5 -617.5 {name=q_1 dir=out}
B 5 97.5 -602.5 102.5 -597.5 {name=q_2 dir=out}
B 5 97.5 -582.5 102.5 -577.5 {name=q_3 dir=out}
B 5 97.5 -562.5 102.5 -557.5 {name=q_4 dir=out}
B 5 97.5 -542.5 102.5 -537.5 {name=q_5 dir=out}
B 5 97.5 -522.5 102.5 -517.5 {name=q_6 dir=out}
B 5 97.5 -502.5 102.5 -497.5 {name=q_7 dir=out}
B 5 97.5 -482.5 102.5 -477.5 {name=q_8 dir=out}
B 5 97.5 -462.5 102.5 -457.5 {name=q_9 dir=out}
B 5 97.5 -442.5 102.5 -437.5 {name=q_10 dir=out}
B 5 97.5 -422.5 102.5 -417.5 {name=q_11 dir=out}
B 5 97.5 -402.5 102.5 -397.5 {name=q_12 dir=out}
B 5 97.5 -382.5 102.5 -377.5 {name=q_13 dir=out}
B 5 97.5 -362.5 102.5 -357.5 {name=q_14 dir=out}
B 5 97.5 -342.5 102.5 -337.5 {name=q_15 dir=out}
B 5 97.5 -322.5 102.5 -317.5 {name=q_16 dir=out}
B 5 97.5 -302.5 102.5 -297.5 {name=q_17 dir=out}
B 5 97.5 -282.5 102.5 -277.5 {name=q_18 dir=out}
B 5 97.5 -262.5 102.5 -257.5 {name=q_19 dir=out}
B 5 97.5 -242.5 102.5 -237.5 {name=q_20 dir=out}
B 5 97.5 -222.5 102.5 -217.5 {name=q_21 dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=q_22 dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=q_23 dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=q_24 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=q_25 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=q_26 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=q_27 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=q_28 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=q_29 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=q_30 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=q_31 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=qn_0 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=qn_1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=qn_2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=qn_3 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=qn_4 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=qn_5 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=qn_6 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=qn_7 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=qn_8 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=qn_9 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=qn_10 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=qn_11 dir=out}
B 5 97.5 237.5 102.5 242.5 {name=qn_12 dir=out}
B 5 97.5 257.5 102.5 262.5 {name=qn_13 dir=out}
B 5 97.5 277.5 102.5 282.5 {name=qn_14 dir=out}
B 5 97.5 297.5 102.5 302.5 {name=qn_15 dir=out}
B 5 97.5 317.5 102.5 322.5 {name=qn_16 dir=out}
B 5 97.5 337.5 102.5 342.5 {name=qn_17 dir=out}
B 5 97.5 357.5 102.5 362.5 {name=qn_18 dir=out}
B 5 97.5 377.5 102.5 382.5 {name=qn_19 dir=out}
B 5 97.5 397.5 102.5 402.5 {name=qn_20 dir=out}
B 5 97.5 417.5 102.5 422.5 {name=qn_21 dir=out}
B 5 97.5 437.5 102.5 442.5 {name=qn_22 dir=out}
B 5 97.5 457.5 102.5 462.5 {name=qn_23 dir=out}
B 5 97.5 477.5 102.5 482.5 {name=qn_24 dir=out}
B 5 97.5 497.5 102.5 502.5 {name=qn_25 dir=out}
B 5 97.5 517.5 102.5 522.5 {name=qn_26 dir=out}
B 5 97.5 537.5 102.5 542.5 {name=qn_27 dir=out}
B 5 97.5 557.5 102.5 562.5 {name=qn_28 dir=out}
B 5 97.5 577.5 102.5 582.5 {name=qn_29 dir=out}
B 5 97.5 597.5 102.5 602.5 {name=qn_30 dir=out}
B 5 97.5 617.5 102.5 622.5 {name=qn_31 dir=out}
L 4 -80 -660 80 -660 {}
L 4 80 -660 80 660 {}
L 4 80 660 -80 660 {}
L 4 -80 660 -80 -660 {}
L 4 0 -680 0 -660 {}
L 4 0 660 0 680 {}
L 4 -100 -640 -80 -640 {}
T {start} -75 -646 0 0 0.15 0.15 {}
L 4 -100 -620 -80 -620 {}
T {stop} -75 -626 0 0 0.15 0.15 {}
L 4 80 -640 100 -640 {}
T {q_0} 75 -646 0 1 0.15 0.15 {}
L 4 80 -620 100 -620 {}
T {q_1} 75 -626 0 1 0.15 0.15 {}
L 4 80 -600 100 -600 {}
T {q_2} 75 -606 0 1 0.15 0.15 {}
L 4 80 -580 100 -580 {}
T {q_3} 75 -586 0 1 0.15 0.15 {}
L 4 80 -560 100 -560 {}
T {q_4} 75 -566 0 1 0.15 0.15 {}
L 4 80 -540 100 -540 {}
T {q_5} 75 -546 0 1 0.15 0.15 {}
L 4 80 -520 100 -520 {}
T {q_6} 75 -526 0 1 0.15 0.15 {}
L 4 80 -500 100 -500 {}
T {q_7} 75 -506 0 1 0.15 0.15 {}
L 4 80 -480 100 -480 {}
T {q_8} 75 -486 0 1 0.15 0.15 {}
L 4 80 -460 100 -460 {}
T {q_9} 75 -466 0 1 0.15 0.15 {}
L 4 80 -440 100 -440 {}
T {q_10} 75 -446 0 1 0.15 0.15 {}
L 4 80 -420 100 -420 {}
T {q_11} 75 -426 0 1 0.15 0.15 {}
L 4 80 -400 100 -400 {}
T {q_12} 75 -406 0 1 0.15 0.15 {}
L 4 80 -380 100 -380 {}
T {q_13} 75 -386 0 1 0.15 0.15 {}
L 4 80 -360 100 -360 {}
T {q_14} 75 -366 0 1 0.15 0.15 {}
L 4 80 -340 100 -340 {}
T {q_15} 75 -346 0 1 0.15 0.15 {}
L 4 80 -320 100 -320 {}
T {q_16} 75 -326 0 1 0.15 0.15 {}
L 4 80 -300 100 -300 {}
T {q_17} 75 -306 0 1 0.15 0.15 {}
L 4 80 -280 100 -280 {}
T {q_18} 75 -286 0 1 0.15 0.15 {}
L 4 80 -260 100 -260 {}
T {q_19} 75 -266 0 1 0.15 0.15 {}
L 4 80 -240 100 -240 {}
T {q_20} 75 -246 0 1 0.15 0.15 {}
L 4 80 -220 100 -220 {}
T {q_21} 75 -226 0 1 0.15 0.15 {}
L 4 80 -200 100 -200 {}
T {q_22} 75 -206 0 1 0.15 0.15 {}
L 4 80 -180 100 -180 {}
T {q_23} 75 -186 0 1 0.15 0.15 {}
L 4 80 -160 100 -160 {}
T {q_24} 75 -166 0 1 0.15 0.15 {}
L 4 80 -140 100 -140 {}
T {q_25} 75 -146 0 1 0.15 0.15 {}
L 4 80 -120 100 -120 {}
T {q_26} 75 -126 0 1 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {q_27} 75 -106 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {q_28} 75 -86 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
T {q_29} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {q_30} 75 -46 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {q_31} 75 -26 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {qn_0} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {qn_1} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {qn_2} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {qn_3} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {qn_4} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {qn_5} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {qn_6} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
T {qn_7} 75 134 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
T {qn_8} 75 154 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
T {qn_9} 75 174 0 1 0.15 0.15 {}
L 4 80 200 100 200 {}
T {qn_10} 75 194 0 1 0.15 0.15 {}
L 4 80 220 100 220 {}
T {qn_11} 75 214 0 1 0.15 0.15 {}
L 4 80 240 100 240 {}
T {qn_12} 75 234 0 1 0.15 0.15 {}
L 4 80 260 100 260 {}
T {qn_13} 75 254 0 1 0.15 0.15 {}
L 4 80 280 100 280 {}
T {qn_14} 75 274 0 1 0.15 0.15 {}
L 4 80 300 100 300 {}
T {qn_15} 75 294 0 1 0.15 0.15 {}
L 4 80 320 100 320 {}
T {qn_16} 75 314 0 1 0.15 0.15 {}
L 4 80 340 100 340 {}
T {qn_17} 75 334 0 1 0.15 0.15 {}
L 4 80 360 100 360 {}
T {qn_18} 75 354 0 1 0.15 0.15 {}
L 4 80 380 100 380 {}
T {qn_19} 75 374 0 1 0.15 0.15 {}
L 4 80 400 100 400 {}
T {qn_20} 75 394 0 1 0.15 0.15 {}
L 4 80 420 100 420 {}
T {qn_21} 75 414 0 1 0.15 0.15 {}
L 4 80 440 100 440 {}
T {qn_22} 75 434 0 1 0.15 0.15 {}
L 4 80 460 100 460 {}
T {qn_23} 75 454 0 1 0.15 0.15 {}
L 4 80 480 100 480 {}
T {qn_24} 75 474 0 1 0.15 0.15 {}
L 4 80 500 100 500 {}
T {qn_25} 75 494 0 1 0.15 0.15 {}
L 4 80 520 100 520 {}
T {qn_26} 75 514 0 1 0.15 0.15 {}
L 4 80 540 100 540 {}
T {qn_27} 75 534 0 1 0.15 0.15 {}
L 4 80 560 100 560 {}
T {qn_28} 75 554 0 1 0.15 0.15 {}
L 4 80 580 100 580 {}
T {qn_29} 75 574 0 1 0.15 0.15 {}
L 4 80 600 100 600 {}
T {qn_30} 75 594 0 1 0.15 0.15 {}
L 4 80 620 100 620 {}
T {qn_31} 75 614 0 1 0.15 0.15 {}
T {@name} -75 -658 0 0 0.2 0.2 {}
T {@symname} -40 636 0 0 0.2 0.2 {}
