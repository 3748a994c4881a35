v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n_2 is not decoded, every legal ratio has it set} -600 -200 0 0 0.2 0.2 {}
T {local clock} 0 -560 0 0 0.2 0.2 {}
T {small: the only load on dco_out} 40 -460 0 0 0.2 0.2 {}
T {half of M1 for equal edges} 40 -340 0 0 0.2 0.2 {}
T {drives 13 clock gates with sharp edges} 40 -160 0 0 0.2 0.2 {}
T {half of M3, edges must stay sharp} 40 -40 0 0 0.2 0.2 {}
T {reset} 400 -560 0 0 0.2 0.2 {}
T {drives four reset pull-downs, not timed} 440 -460 0 0 0.2 0.2 {}
T {as M5} 440 -340 0 0 0.2 0.2 {}
T {ratio decode} 800 -560 0 0 0.2 0.2 {}
T {static decode, minimum} 840 -460 0 0 0.2 0.2 {}
T {as M7} 840 -310 0 0 0.2 0.2 {}
T {static decode, minimum} 840 -160 0 0 0.2 0.2 {}
T {as M9} 1140 -160 0 0 0.2 0.2 {}
T {static decode, minimum} 1440 -460 0 0 0.2 0.2 {}
T {as M11} 1440 -340 0 0 0.2 0.2 {}
T {bit 2 master} 1800 -560 0 0 0.2 0.2 {}
T {pull-up stacks are three deep} 1840 -460 0 0 0.2 0.2 {}
T {1u: x2 must rise within a low phase at slow} 2140 -460 0 0 0.2 0.2 {}
T {as M14} 2140 -310 0 0 0.2 0.2 {}
T {clock next to x2 keeps stack charge off it} 1840 -310 0 0 0.2 0.2 {}
T {x may fall only after y has evaluated} 1840 -160 0 0 0.2 0.2 {}
T {as M17} 1840 -10 0 0 0.2 0.2 {}
T {as M17} 2140 -10 0 0 0.2 0.2 {}
T {state flops of bits 2, 1 and 0} 2500 760 0 0 0.2 0.2 {}
T {bit 1 master} 2600 -560 0 0 0.2 0.2 {}
T {as M13} 2640 -460 0 0 0.2 0.2 {}
T {as M13} 2640 -310 0 0 0.2 0.2 {}
T {as M13} 2940 -310 0 0 0.2 0.2 {}
T {as M13} 3240 -310 0 0 0.2 0.2 {}
T {as M16} 2640 -160 0 0 0.2 0.2 {}
T {as M17} 2940 -10 0 0 0.2 0.2 {}
T {terminal count, three in series} 2640 -10 0 0 0.2 0.2 {}
T {as M26} 2640 140 0 0 0.2 0.2 {}
T {as M26} 2640 290 0 0 0.2 0.2 {}
T {bit 0 master} 3600 -560 0 0 0.2 0.2 {}
T {as M13} 3640 -460 0 0 0.2 0.2 {}
T {as M13} 3640 -310 0 0 0.2 0.2 {}
T {as M13} 3940 -310 0 0 0.2 0.2 {}
T {as M16} 3640 -160 0 0 0.2 0.2 {}
T {as M17} 3940 -10 0 0 0.2 0.2 {}
T {as M17} 3640 -10 0 0 0.2 0.2 {}
T {as M17} 3640 140 0 0 0.2 0.2 {}
T {toggle master for dith_clk} 4400 -560 0 0 0.2 0.2 {}
T {as M13} 4440 -460 0 0 0.2 0.2 {}
T {as M16} 4440 -310 0 0 0.2 0.2 {}
T {as M17} 4440 -160 0 0 0.2 0.2 {}
T {static state and outputs} 5000 -560 0 0 0.2 0.2 {}
T {feeds bits 2 and 0} 5040 -460 0 0 0.2 0.2 {}
T {small, local fanout of four} 5040 -340 0 0 0.2 0.2 {}
T {feeds bit 1} 5440 -460 0 0 0.2 0.2 {}
T {small, local fanout of two} 5440 -340 0 0 0.2 0.2 {}
T {own driver keeps the pfd load off s2_n} 5040 -60 0 0 0.2 0.2 {}
T {half the pmos} 5040 60 0 0 0.2 0.2 {}
T {drives the logic input buffer} 5440 -60 0 0 0.2 0.2 {}
T {half the pmos} 5440 60 0 0 0.2 0.2 {}
T {wire loads} 5800 -570 0 0 0.2 0.2 {}
T {clk_b: 5 um x 0.2 fF/um,
input inverter to M3 and M4} 5830 -460 0 0 0.2 0.2 {}
T {ck: 60 um x 0.2 fF/um,
13 clock gates across the divider} 6230 -460 0 0 0.2 0.2 {}
T {rst: 60 um x 0.2 fF/um,
four reset pull-downs} 6630 -460 0 0 0.2 0.2 {}
T {div4: 30 um x 0.2 fF/um,
decode to bit 1 master} 7030 -460 0 0 0.2 0.2 {}
T {div45: 30 um x 0.2 fF/um,
decode to bit 0 master} 5830 -310 0 0 0.2 0.2 {}
T {div4_stack: 1 um x 0.2 fF/um,
shared diffusion} 6230 -310 0 0 0.2 0.2 {}
T {x2: 3 um x 0.2 fF/um,
master to its flop} 6630 -310 0 0 0.2 0.2 {}
T {x2_pull: 1 um x 0.2 fF/um,
shared diffusion} 7030 -310 0 0 0.2 0.2 {}
T {x2_series: 1 um x 0.2 fF/um,
shared diffusion} 5830 -160 0 0 0.2 0.2 {}
T {x2_stack: 1 um x 0.2 fF/um,
shared diffusion} 6230 -160 0 0 0.2 0.2 {}
T {x1: 3 um x 0.2 fF/um,
master to its flop} 6630 -160 0 0 0.2 0.2 {}
T {x1_pull: 1 um x 0.2 fF/um,
shared diffusion} 7030 -160 0 0 0.2 0.2 {}
T {x1_series: 1 um x 0.2 fF/um,
shared diffusion} 5830 -10 0 0 0.2 0.2 {}
T {x1_stack_a: 1 um x 0.2 fF/um,
shared diffusion} 6230 -10 0 0 0.2 0.2 {}
T {x1_stack_b: 1 um x 0.2 fF/um,
shared diffusion} 6630 -10 0 0 0.2 0.2 {}
T {x0: 3 um x 0.2 fF/um,
master to its flop} 7030 -10 0 0 0.2 0.2 {}
T {x0_pull: 1 um x 0.2 fF/um,
shared diffusion} 5830 140 0 0 0.2 0.2 {}
T {x0_series: 1 um x 0.2 fF/um,
shared diffusion} 6230 140 0 0 0.2 0.2 {}
T {x0_stack: 1 um x 0.2 fF/um,
shared diffusion} 6630 140 0 0 0.2 0.2 {}
T {xt: 3 um x 0.2 fF/um,
master to its flop} 7030 140 0 0 0.2 0.2 {}
T {xt_pull: 1 um x 0.2 fF/um,
shared diffusion} 5830 290 0 0 0.2 0.2 {}
T {s2: 20 um x 0.2 fF/um, bit 1
master, s2_n and fb drivers} 6230 290 0 0 0.2 0.2 {}
T {s1_n: 25 um x 0.2 fF/um,
all three masters} 6630 290 0 0 0.2 0.2 {}
T {s0_n: 15 um x 0.2 fF/um,
bit 2 master and s0 driver} 7030 290 0 0 0.2 0.2 {}
T {toggle: 8 um x 0.2 fF/um, its
master and the dith_clk driver} 5830 440 0 0 0.2 0.2 {}
T {s2_n: 20 um x 0.2 fF/um,
bit 2 and bit 0 masters} 6230 440 0 0 0.2 0.2 {}
T {s0: 10 um x 0.2 fF/um,
bit 1 master} 6630 440 0 0 0.2 0.2 {}
N 2540 860 2600 860 {}
N 2540 880 2600 880 {}
N 2500 900 2600 900 {bus=true}
N 2800 860 2900 860 {bus=true}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=n_0}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=n_1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=n_2}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=rst_n}
C {opin.sym} -600 -260 0 0 {name=p8 lab=fb}
C {opin.sym} -600 -240 0 0 {name=p9 lab=dith_clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -450 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -480 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -420 0 0 {name=l4 lab=clk_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -330 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -360 0 0 {name=l7 lab=clk_b}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 20 -150 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -180 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l12 lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -450 0 0 {name=l17 lab=rst_n}
C {lab_pin.sym} 420 -450 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -480 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -420 0 0 {name=l20 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -330 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l21 lab=rst_n}
C {lab_pin.sym} 420 -330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 420 -360 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 420 -300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l25 lab=n_1}
C {lab_pin.sym} 820 -450 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 -480 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -420 0 0 {name=l28 lab=div4_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l29 lab=n_0}
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 820 -330 0 0 {name=l31 lab=div4_stack}
C {lab_pin.sym} 820 -270 0 0 {name=l32 lab=div4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l33 lab=n_1}
C {lab_pin.sym} 820 -150 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 -180 0 0 {name=l35 lab=div4}
C {lab_pin.sym} 820 -120 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -150 0 0 {name=l37 lab=n_0}
C {lab_pin.sym} 1120 -150 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1120 -180 0 0 {name=l39 lab=div4}
C {lab_pin.sym} 1120 -120 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -450 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -450 0 0 {name=l41 lab=n_1}
C {lab_pin.sym} 1420 -450 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1420 -480 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 -420 0 0 {name=l44 lab=div45}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -330 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l45 lab=n_1}
C {lab_pin.sym} 1420 -330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1420 -360 0 0 {name=l47 lab=div45}
C {lab_pin.sym} 1420 -300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -450 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -450 0 0 {name=l49 lab=s1_n}
C {lab_pin.sym} 1820 -450 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -480 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 -420 0 0 {name=l52 lab=x2_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -450 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -450 0 0 {name=l53 lab=s2_n}
C {lab_pin.sym} 2120 -450 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2120 -480 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 -420 0 0 {name=l56 lab=x2_series}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l57 lab=s0_n}
C {lab_pin.sym} 2120 -300 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2120 -330 0 0 {name=l59 lab=x2_series}
C {lab_pin.sym} 2120 -270 0 0 {name=l60 lab=x2_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 1820 -300 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1820 -330 0 0 {name=l63 lab=x2_pull}
C {lab_pin.sym} 1820 -270 0 0 {name=l64 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l65 lab=s1_n}
C {lab_pin.sym} 1820 -150 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1820 -180 0 0 {name=l67 lab=x2}
C {lab_pin.sym} 1820 -120 0 0 {name=l68 lab=x2_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l69 lab=s2_n}
C {lab_pin.sym} 1820 0 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l71 lab=x2_stack}
C {lab_pin.sym} 1820 30 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l73 lab=s0_n}
C {lab_pin.sym} 2120 0 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l75 lab=x2_stack}
C {lab_pin.sym} 2120 30 0 0 {name=l76 lab=vss}
C {xschem/div_tspc_slave.sym} 2700 900 0 0 {name=xbit[2..0]}
C {lab_pin.sym} 2700 820 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2700 980 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2540 860 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 2540 880 0 0 {name=l80 lab=rst}
C {lab_pin.sym} 2500 900 0 0 {name=l81 lab=x[2..0]}
C {lab_pin.sym} 2900 860 0 1 {name=l82 lab=s2,s1_n,s0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -450 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -450 0 0 {name=l83 lab=s0}
C {lab_pin.sym} 2620 -450 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 2620 -480 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2620 -420 0 0 {name=l86 lab=x1_series}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -300 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 2620 -300 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2620 -330 0 0 {name=l89 lab=x1_series}
C {lab_pin.sym} 2620 -270 0 0 {name=l90 lab=x1_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -300 0 0 {name=l91 lab=s1_n}
C {lab_pin.sym} 2920 -300 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2920 -330 0 0 {name=l93 lab=x1_series}
C {lab_pin.sym} 2920 -270 0 0 {name=l94 lab=x1_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -300 0 0 {name=l95 lab=div4}
C {lab_pin.sym} 3220 -300 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 3220 -330 0 0 {name=l97 lab=x1_series}
C {lab_pin.sym} 3220 -270 0 0 {name=l98 lab=x1_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -150 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -150 0 0 {name=l99 lab=ck}
C {lab_pin.sym} 2620 -150 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2620 -180 0 0 {name=l101 lab=x1_pull}
C {lab_pin.sym} 2620 -120 0 0 {name=l102 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l103 lab=s0}
C {lab_pin.sym} 2920 0 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2920 -30 0 0 {name=l105 lab=x1}
C {lab_pin.sym} 2920 30 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l107 lab=s2}
C {lab_pin.sym} 2620 0 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2620 -30 0 0 {name=l109 lab=x1}
C {lab_pin.sym} 2620 30 0 0 {name=l110 lab=x1_stack_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 150 0 0 {name=l111 lab=s1_n}
C {lab_pin.sym} 2620 150 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2620 120 0 0 {name=l113 lab=x1_stack_a}
C {lab_pin.sym} 2620 180 0 0 {name=l114 lab=x1_stack_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 300 0 0 {name=l115 lab=div4}
C {lab_pin.sym} 2620 300 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2620 270 0 0 {name=l117 lab=x1_stack_b}
C {lab_pin.sym} 2620 330 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -450 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -450 0 0 {name=l125 lab=s2_n}
C {lab_pin.sym} 3620 -450 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 3620 -480 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3620 -420 0 0 {name=l128 lab=x0_series}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -300 0 0 {name=l129 lab=s1_n}
C {lab_pin.sym} 3620 -300 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 3620 -330 0 0 {name=l131 lab=x0_series}
C {lab_pin.sym} 3620 -270 0 0 {name=l132 lab=x0_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -300 0 0 {name=l133 lab=div45}
C {lab_pin.sym} 3920 -300 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 3920 -330 0 0 {name=l135 lab=x0_series}
C {lab_pin.sym} 3920 -270 0 0 {name=l136 lab=x0_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -150 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -150 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 3620 -150 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 3620 -180 0 0 {name=l139 lab=x0_pull}
C {lab_pin.sym} 3620 -120 0 0 {name=l140 lab=x0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l141 lab=s2_n}
C {lab_pin.sym} 3920 0 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 3920 -30 0 0 {name=l143 lab=x0}
C {lab_pin.sym} 3920 30 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l145 lab=s1_n}
C {lab_pin.sym} 3620 0 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 3620 -30 0 0 {name=l147 lab=x0}
C {lab_pin.sym} 3620 30 0 0 {name=l148 lab=x0_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 150 0 0 {name=l149 lab=div45}
C {lab_pin.sym} 3620 150 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 3620 120 0 0 {name=l151 lab=x0_stack}
C {lab_pin.sym} 3620 180 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -450 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 -450 0 0 {name=l159 lab=toggle}
C {lab_pin.sym} 4420 -450 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 4420 -480 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 4420 -420 0 0 {name=l162 lab=xt_pull}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -300 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 -300 0 0 {name=l163 lab=ck}
C {lab_pin.sym} 4420 -300 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 4420 -330 0 0 {name=l165 lab=xt_pull}
C {lab_pin.sym} 4420 -270 0 0 {name=l166 lab=xt}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -150 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -150 0 0 {name=l167 lab=toggle}
C {lab_pin.sym} 4420 -150 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 4420 -180 0 0 {name=l169 lab=xt}
C {lab_pin.sym} 4420 -120 0 0 {name=l170 lab=vss}
C {xschem/div_tspc_slave.sym} 4600 150 0 0 {name=xtoggle}
C {lab_pin.sym} 4600 70 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 4600 230 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 4500 110 0 0 {name=l173 lab=ck}
C {lab_pin.sym} 4500 130 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 4500 150 0 0 {name=l175 lab=xt}
C {lab_pin.sym} 4700 110 0 0 {name=l176 lab=toggle}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -450 0 0 {name=M39 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -450 0 0 {name=l177 lab=s2}
C {lab_pin.sym} 5020 -450 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 5020 -480 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 5020 -420 0 0 {name=l180 lab=s2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -330 0 0 {name=M40 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 -330 0 0 {name=l181 lab=s2}
C {lab_pin.sym} 5020 -330 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 5020 -360 0 0 {name=l183 lab=s2_n}
C {lab_pin.sym} 5020 -300 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -450 0 0 {name=M41 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -450 0 0 {name=l185 lab=s0_n}
C {lab_pin.sym} 5420 -450 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 5420 -480 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 5420 -420 0 0 {name=l188 lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -330 0 0 {name=M42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 -330 0 0 {name=l189 lab=s0_n}
C {lab_pin.sym} 5420 -330 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 5420 -360 0 0 {name=l191 lab=s0}
C {lab_pin.sym} 5420 -300 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -50 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -50 0 0 {name=l193 lab=s2}
C {lab_pin.sym} 5020 -50 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 5020 -80 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 5020 -20 0 0 {name=l196 lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 70 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 70 0 0 {name=l197 lab=s2}
C {lab_pin.sym} 5020 70 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 5020 40 0 0 {name=l199 lab=fb}
C {lab_pin.sym} 5020 100 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -50 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -50 0 0 {name=l201 lab=toggle}
C {lab_pin.sym} 5420 -50 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 5420 -80 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 5420 -20 0 0 {name=l204 lab=dith_clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 70 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 70 0 0 {name=l205 lab=toggle}
C {lab_pin.sym} 5420 70 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 5420 40 0 0 {name=l207 lab=dith_clk}
C {lab_pin.sym} 5420 100 0 0 {name=l208 lab=vss}
C {capa.sym} 5800 -450 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 5800 -480 0 0 {name=l209 lab=clk_b}
C {lab_pin.sym} 5800 -420 0 0 {name=l210 lab=vss}
C {capa.sym} 6200 -450 0 0 {name=C2 m=1 value=12f}
C {lab_pin.sym} 6200 -480 0 0 {name=l211 lab=ck}
C {lab_pin.sym} 6200 -420 0 0 {name=l212 lab=vss}
C {capa.sym} 6600 -450 0 0 {name=C3 m=1 value=12f}
C {lab_pin.sym} 6600 -480 0 0 {name=l213 lab=rst}
C {lab_pin.sym} 6600 -420 0 0 {name=l214 lab=vss}
C {capa.sym} 7000 -450 0 0 {name=C4 m=1 value=6f}
C {lab_pin.sym} 7000 -480 0 0 {name=l215 lab=div4}
C {lab_pin.sym} 7000 -420 0 0 {name=l216 lab=vss}
C {capa.sym} 5800 -300 0 0 {name=C5 m=1 value=6f}
C {lab_pin.sym} 5800 -330 0 0 {name=l217 lab=div45}
C {lab_pin.sym} 5800 -270 0 0 {name=l218 lab=vss}
C {capa.sym} 6200 -300 0 0 {name=C6 m=1 value=0.2f}
C {lab_pin.sym} 6200 -330 0 0 {name=l219 lab=div4_stack}
C {lab_pin.sym} 6200 -270 0 0 {name=l220 lab=vss}
C {capa.sym} 6600 -300 0 0 {name=C7 m=1 value=0.6f}
C {lab_pin.sym} 6600 -330 0 0 {name=l221 lab=x2}
C {lab_pin.sym} 6600 -270 0 0 {name=l222 lab=vss}
C {capa.sym} 7000 -300 0 0 {name=C8 m=1 value=0.2f}
C {lab_pin.sym} 7000 -330 0 0 {name=l223 lab=x2_pull}
C {lab_pin.sym} 7000 -270 0 0 {name=l224 lab=vss}
C {capa.sym} 5800 -150 0 0 {name=C9 m=1 value=0.2f}
C {lab_pin.sym} 5800 -180 0 0 {name=l225 lab=x2_series}
C {lab_pin.sym} 5800 -120 0 0 {name=l226 lab=vss}
C {capa.sym} 6200 -150 0 0 {name=C10 m=1 value=0.2f}
C {lab_pin.sym} 6200 -180 0 0 {name=l227 lab=x2_stack}
C {lab_pin.sym} 6200 -120 0 0 {name=l228 lab=vss}
C {capa.sym} 6600 -150 0 0 {name=C11 m=1 value=0.6f}
C {lab_pin.sym} 6600 -180 0 0 {name=l229 lab=x1}
C {lab_pin.sym} 6600 -120 0 0 {name=l230 lab=vss}
C {capa.sym} 7000 -150 0 0 {name=C12 m=1 value=0.2f}
C {lab_pin.sym} 7000 -180 0 0 {name=l231 lab=x1_pull}
C {lab_pin.sym} 7000 -120 0 0 {name=l232 lab=vss}
C {capa.sym} 5800 0 0 0 {name=C13 m=1 value=0.2f}
C {lab_pin.sym} 5800 -30 0 0 {name=l233 lab=x1_series}
C {lab_pin.sym} 5800 30 0 0 {name=l234 lab=vss}
C {capa.sym} 6200 0 0 0 {name=C14 m=1 value=0.2f}
C {lab_pin.sym} 6200 -30 0 0 {name=l235 lab=x1_stack_a}
C {lab_pin.sym} 6200 30 0 0 {name=l236 lab=vss}
C {capa.sym} 6600 0 0 0 {name=C15 m=1 value=0.2f}
C {lab_pin.sym} 6600 -30 0 0 {name=l237 lab=x1_stack_b}
C {lab_pin.sym} 6600 30 0 0 {name=l238 lab=vss}
C {capa.sym} 7000 0 0 0 {name=C16 m=1 value=0.6f}
C {lab_pin.sym} 7000 -30 0 0 {name=l239 lab=x0}
C {lab_pin.sym} 7000 30 0 0 {name=l240 lab=vss}
C {capa.sym} 5800 150 0 0 {name=C17 m=1 value=0.2f}
C {lab_pin.sym} 5800 120 0 0 {name=l241 lab=x0_pull}
C {lab_pin.sym} 5800 180 0 0 {name=l242 lab=vss}
C {capa.sym} 6200 150 0 0 {name=C18 m=1 value=0.2f}
C {lab_pin.sym} 6200 120 0 0 {name=l243 lab=x0_series}
C {lab_pin.sym} 6200 180 0 0 {name=l244 lab=vss}
C {capa.sym} 6600 150 0 0 {name=C19 m=1 value=0.2f}
C {lab_pin.sym} 6600 120 0 0 {name=l245 lab=x0_stack}
C {lab_pin.sym} 6600 180 0 0 {name=l246 lab=vss}
C {capa.sym} 7000 150 0 0 {name=C20 m=1 value=0.6f}
C {lab_pin.sym} 7000 120 0 0 {name=l247 lab=xt}
C {lab_pin.sym} 7000 180 0 0 {name=l248 lab=vss}
C {capa.sym} 5800 300 0 0 {name=C21 m=1 value=0.2f}
C {lab_pin.sym} 5800 270 0 0 {name=l249 lab=xt_pull}
C {lab_pin.sym} 5800 330 0 0 {name=l250 lab=vss}
C {capa.sym} 6200 300 0 0 {name=C22 m=1 value=4f}
C {lab_pin.sym} 6200 270 0 0 {name=l251 lab=s2}
C {lab_pin.sym} 6200 330 0 0 {name=l252 lab=vss}
C {capa.sym} 6600 300 0 0 {name=C23 m=1 value=5f}
C {lab_pin.sym} 6600 270 0 0 {name=l253 lab=s1_n}
C {lab_pin.sym} 6600 330 0 0 {name=l254 lab=vss}
C {capa.sym} 7000 300 0 0 {name=C24 m=1 value=3f}
C {lab_pin.sym} 7000 270 0 0 {name=l255 lab=s0_n}
C {lab_pin.sym} 7000 330 0 0 {name=l256 lab=vss}
C {capa.sym} 5800 450 0 0 {name=C25 m=1 value=1.6f}
C {lab_pin.sym} 5800 420 0 0 {name=l257 lab=toggle}
C {lab_pin.sym} 5800 480 0 0 {name=l258 lab=vss}
C {capa.sym} 6200 450 0 0 {name=C26 m=1 value=4f}
C {lab_pin.sym} 6200 420 0 0 {name=l259 lab=s2_n}
C {lab_pin.sym} 6200 480 0 0 {name=l260 lab=vss}
C {capa.sym} 6600 450 0 0 {name=C27 m=1 value=2f}
C {lab_pin.sym} 6600 420 0 0 {name=l261 lab=s0}
C {lab_pin.sym} 6600 480 0 0 {name=l262 lab=vss}
