v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=dn}
C {opin.sym} -400 -920 0 0 {name=p5 lab=q_0}
C {opin.sym} -400 -900 0 0 {name=p6 lab=q_1}
C {opin.sym} -400 -880 0 0 {name=p7 lab=q_2}
C {opin.sym} -400 -860 0 0 {name=p8 lab=q_3}
C {opin.sym} -400 -840 0 0 {name=p9 lab=q_4}
C {opin.sym} -400 -820 0 0 {name=p10 lab=q_5}
C {opin.sym} -400 -800 0 0 {name=p11 lab=q_6}
C {opin.sym} -400 -780 0 0 {name=p12 lab=q_7}
C {opin.sym} -400 -760 0 0 {name=p13 lab=q_8}
C {opin.sym} -400 -740 0 0 {name=p14 lab=q_9}
C {opin.sym} -400 -720 0 0 {name=p15 lab=q_10}
C {opin.sym} -400 -700 0 0 {name=p16 lab=q_11}
C {opin.sym} -400 -680 0 0 {name=p17 lab=q_12}
C {opin.sym} -400 -660 0 0 {name=p18 lab=q_13}
C {opin.sym} -400 -640 0 0 {name=p19 lab=q_14}
C {opin.sym} -400 -620 0 0 {name=p20 lab=q_15}
C {opin.sym} -400 -600 0 0 {name=p21 lab=q_16}
C {opin.sym} -400 -580 0 0 {name=p22 lab=q_17}
C {opin.sym} -400 -560 0 0 {name=p23 lab=q_18}
C {opin.sym} -400 -540 0 0 {name=p24 lab=q_19}
C {opin.sym} -400 -520 0 0 {name=p25 lab=q_20}
C {opin.sym} -400 -500 0 0 {name=p26 lab=q_21}
C {opin.sym} -400 -480 0 0 {name=p27 lab=q_22}
C {opin.sym} -400 -460 0 0 {name=p28 lab=q_23}
C {opin.sym} -400 -440 0 0 {name=p29 lab=q_24}
C {opin.sym} -400 -420 0 0 {name=p30 lab=q_25}
C {opin.sym} -400 -400 0 0 {name=p31 lab=q_26}
C {opin.sym} -400 -380 0 0 {name=p32 lab=q_27}
C {opin.sym} -400 -360 0 0 {name=p33 lab=q_28}
C {opin.sym} -400 -340 0 0 {name=p34 lab=q_29}
C {opin.sym} -400 -320 0 0 {name=p35 lab=q_30}
C {opin.sym} -400 -300 0 0 {name=p36 lab=q_31}
C {opin.sym} -400 -280 0 0 {name=p37 lab=sign}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPOR0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=up}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=start_b_mid}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {w=1.6u: two in series} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPOR1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 20 -490 0 0 {name=l6 lab=start_b_mid}
C {lab_pin.sym} 20 -430 0 0 {name=l7 lab=start_b}
C {lab_pin.sym} 20 -460 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MNOR0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l9 lab=up}
C {lab_pin.sym} 20 -350 0 0 {name=l10 lab=start_b}
C {lab_pin.sym} 20 -290 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -320 0 0 {name=l12 lab=vss}
T {w=0.8u: fast into a light load, so a near tie of up and dn moves start little} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MNOR1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 20 -210 0 0 {name=l14 lab=start_b}
C {lab_pin.sym} 20 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -180 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPSTART1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l17 lab=start_b}
C {lab_pin.sym} 20 -70 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l19 lab=start_1}
C {lab_pin.sym} 20 -40 0 0 {name=l20 lab=vdd}
T {w=0.45u: 1.5 times the nmos} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNSTART1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=start_b}
C {lab_pin.sym} 20 70 0 0 {name=l22 lab=start_1}
C {lab_pin.sym} 20 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l24 lab=vss}
T {w=0.3u: light load on the or gate} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPSTART2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l25 lab=start_1}
C {lab_pin.sym} 20 210 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=start_2}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
T {w=1.2u: 1.5 times the nmos} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MNSTART2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l29 lab=start_1}
C {lab_pin.sym} 20 350 0 0 {name=l30 lab=start_2}
C {lab_pin.sym} 20 410 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 380 0 0 {name=l32 lab=vss}
T {w=0.8u: three stages match start to the samplers' aperture} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPSTART3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l33 lab=start_2}
C {lab_pin.sym} 420 -630 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 -570 0 0 {name=l35 lab=start_3}
C {lab_pin.sym} 420 -600 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -460 0 0 {name=MNSTART3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -460 0 0 {name=l37 lab=start_2}
C {lab_pin.sym} 420 -490 0 0 {name=l38 lab=start_3}
C {lab_pin.sym} 420 -430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 -460 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=MPAND0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -320 0 0 {name=l41 lab=up}
C {lab_pin.sym} 420 -350 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 -290 0 0 {name=l43 lab=stop_b}
C {lab_pin.sym} 420 -320 0 0 {name=l44 lab=vdd}
T {w=0.8u: same gate load on up and dn as the nor} 440 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MPAND1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 420 -210 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 420 -150 0 0 {name=l47 lab=stop_b}
C {lab_pin.sym} 420 -180 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=MNAND0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=l49 lab=up}
C {lab_pin.sym} 420 -70 0 0 {name=l50 lab=stop_b}
C {lab_pin.sym} 420 -10 0 0 {name=l51 lab=stop_b_mid}
C {lab_pin.sym} 420 -40 0 0 {name=l52 lab=vss}
T {w=1u: two in series into a light load, so a near tie of up and dn moves stop little} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNAND1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 420 70 0 0 {name=l54 lab=stop_b_mid}
C {lab_pin.sym} 420 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MPSTOP1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l57 lab=stop_b}
C {lab_pin.sym} 420 210 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l59 lab=stop_1}
C {lab_pin.sym} 420 240 0 0 {name=l60 lab=vdd}
T {w=0.9u: 1.5 times the nmos} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MNSTOP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 380 0 0 {name=l61 lab=stop_b}
C {lab_pin.sym} 420 350 0 0 {name=l62 lab=stop_1}
C {lab_pin.sym} 420 410 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 380 0 0 {name=l64 lab=vss}
T {w=0.6u: light load on the nand} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPSTOP2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l65 lab=stop_1}
C {lab_pin.sym} 820 -630 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 820 -570 0 0 {name=l67 lab=stop_2}
C {lab_pin.sym} 820 -600 0 0 {name=l68 lab=vdd}
T {w=3u: 1.5 times the nmos} 840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -460 0 0 {name=MNSTOP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -460 0 0 {name=l69 lab=stop_1}
C {lab_pin.sym} 820 -490 0 0 {name=l70 lab=stop_2}
C {lab_pin.sym} 820 -430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 -460 0 0 {name=l72 lab=vss}
T {w=2u: drives clkb of 33 samplers and the clock inverter} 840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MPSTOP3 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -320 0 0 {name=l73 lab=stop_2}
C {lab_pin.sym} 820 -350 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 820 -290 0 0 {name=l75 lab=stop_3}
C {lab_pin.sym} 820 -320 0 0 {name=l76 lab=vdd}
T {w=4.5u ng=2: 1.5 times the nmos} 840 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MNSTOP3 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l77 lab=stop_2}
C {lab_pin.sym} 820 -210 0 0 {name=l78 lab=stop_3}
C {lab_pin.sym} 820 -150 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 -180 0 0 {name=l80 lab=vss}
T {w=3u ng=2: drives 33 sampler clocks} 840 -200 0 0 0.2 0.2 {}
C {xschem/tdc_stage.sym} 2000 -400 0 0 {name=xs0}
C {lab_pin.sym} 2000 -460 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2000 -340 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1920 -420 0 0 {name=l83 lab=start_3}
C {lab_pin.sym} 2080 -420 0 0 {name=l84 lab=t_1}
C {xschem/tdc_stage.sym} 2200 -400 0 0 {name=xs1}
C {lab_pin.sym} 2200 -460 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2200 -340 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2120 -420 0 0 {name=l87 lab=t_1}
C {lab_pin.sym} 2280 -420 0 0 {name=l88 lab=t_2}
C {xschem/tdc_stage.sym} 2400 -400 0 0 {name=xs2}
C {lab_pin.sym} 2400 -460 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2400 -340 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2320 -420 0 0 {name=l91 lab=t_2}
C {lab_pin.sym} 2480 -420 0 0 {name=l92 lab=t_3}
C {xschem/tdc_stage.sym} 2600 -400 0 0 {name=xs3}
C {lab_pin.sym} 2600 -460 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2600 -340 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2520 -420 0 0 {name=l95 lab=t_3}
C {lab_pin.sym} 2680 -420 0 0 {name=l96 lab=t_4}
C {xschem/tdc_stage.sym} 2800 -400 0 0 {name=xs4}
C {lab_pin.sym} 2800 -460 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2800 -340 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2720 -420 0 0 {name=l99 lab=t_4}
C {lab_pin.sym} 2880 -420 0 0 {name=l100 lab=t_5}
C {xschem/tdc_stage.sym} 3000 -400 0 0 {name=xs5}
C {lab_pin.sym} 3000 -460 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 3000 -340 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2920 -420 0 0 {name=l103 lab=t_5}
C {lab_pin.sym} 3080 -420 0 0 {name=l104 lab=t_6}
C {xschem/tdc_stage.sym} 3200 -400 0 0 {name=xs6}
C {lab_pin.sym} 3200 -460 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3200 -340 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3120 -420 0 0 {name=l107 lab=t_6}
C {lab_pin.sym} 3280 -420 0 0 {name=l108 lab=t_7}
C {xschem/tdc_stage.sym} 3400 -400 0 0 {name=xs7}
C {lab_pin.sym} 3400 -460 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 3400 -340 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 3320 -420 0 0 {name=l111 lab=t_7}
C {lab_pin.sym} 3480 -420 0 0 {name=l112 lab=t_8}
C {xschem/tdc_stage.sym} 3600 -400 0 0 {name=xs8}
C {lab_pin.sym} 3600 -460 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3600 -340 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 3520 -420 0 0 {name=l115 lab=t_8}
C {lab_pin.sym} 3680 -420 0 0 {name=l116 lab=t_9}
C {xschem/tdc_stage.sym} 3800 -400 0 0 {name=xs9}
C {lab_pin.sym} 3800 -460 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 3800 -340 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 3720 -420 0 0 {name=l119 lab=t_9}
C {lab_pin.sym} 3880 -420 0 0 {name=l120 lab=t_10}
C {xschem/tdc_stage.sym} 4000 -400 0 0 {name=xs10}
C {lab_pin.sym} 4000 -460 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 4000 -340 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 3920 -420 0 0 {name=l123 lab=t_10}
C {lab_pin.sym} 4080 -420 0 0 {name=l124 lab=t_11}
C {xschem/tdc_stage.sym} 4200 -400 0 0 {name=xs11}
C {lab_pin.sym} 4200 -460 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 4200 -340 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 4120 -420 0 0 {name=l127 lab=t_11}
C {lab_pin.sym} 4280 -420 0 0 {name=l128 lab=t_12}
C {xschem/tdc_stage.sym} 4400 -400 0 0 {name=xs12}
C {lab_pin.sym} 4400 -460 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 4400 -340 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 4320 -420 0 0 {name=l131 lab=t_12}
C {lab_pin.sym} 4480 -420 0 0 {name=l132 lab=t_13}
C {xschem/tdc_stage.sym} 4600 -400 0 0 {name=xs13}
C {lab_pin.sym} 4600 -460 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 4600 -340 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 4520 -420 0 0 {name=l135 lab=t_13}
C {lab_pin.sym} 4680 -420 0 0 {name=l136 lab=t_14}
C {xschem/tdc_stage.sym} 4800 -400 0 0 {name=xs14}
C {lab_pin.sym} 4800 -460 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 4800 -340 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 4720 -420 0 0 {name=l139 lab=t_14}
C {lab_pin.sym} 4880 -420 0 0 {name=l140 lab=t_15}
C {xschem/tdc_stage.sym} 5000 -400 0 0 {name=xs15}
C {lab_pin.sym} 5000 -460 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 5000 -340 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 4920 -420 0 0 {name=l143 lab=t_15}
C {lab_pin.sym} 5080 -420 0 0 {name=l144 lab=t_16}
C {xschem/tdc_stage.sym} 5200 -400 0 0 {name=xs16}
C {lab_pin.sym} 5200 -460 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 5200 -340 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 5120 -420 0 0 {name=l147 lab=t_16}
C {lab_pin.sym} 5280 -420 0 0 {name=l148 lab=t_17}
C {xschem/tdc_stage.sym} 5400 -400 0 0 {name=xs17}
C {lab_pin.sym} 5400 -460 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 5400 -340 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 5320 -420 0 0 {name=l151 lab=t_17}
C {lab_pin.sym} 5480 -420 0 0 {name=l152 lab=t_18}
C {xschem/tdc_stage.sym} 5600 -400 0 0 {name=xs18}
C {lab_pin.sym} 5600 -460 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 5600 -340 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 5520 -420 0 0 {name=l155 lab=t_18}
C {lab_pin.sym} 5680 -420 0 0 {name=l156 lab=t_19}
C {xschem/tdc_stage.sym} 5800 -400 0 0 {name=xs19}
C {lab_pin.sym} 5800 -460 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 5800 -340 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 5720 -420 0 0 {name=l159 lab=t_19}
C {lab_pin.sym} 5880 -420 0 0 {name=l160 lab=t_20}
C {xschem/tdc_stage.sym} 6000 -400 0 0 {name=xs20}
C {lab_pin.sym} 6000 -460 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 6000 -340 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 5920 -420 0 0 {name=l163 lab=t_20}
C {lab_pin.sym} 6080 -420 0 0 {name=l164 lab=t_21}
C {xschem/tdc_stage.sym} 6200 -400 0 0 {name=xs21}
C {lab_pin.sym} 6200 -460 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 6200 -340 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 6120 -420 0 0 {name=l167 lab=t_21}
C {lab_pin.sym} 6280 -420 0 0 {name=l168 lab=t_22}
C {xschem/tdc_stage.sym} 6400 -400 0 0 {name=xs22}
C {lab_pin.sym} 6400 -460 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 6400 -340 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 6320 -420 0 0 {name=l171 lab=t_22}
C {lab_pin.sym} 6480 -420 0 0 {name=l172 lab=t_23}
C {xschem/tdc_stage.sym} 6600 -400 0 0 {name=xs23}
C {lab_pin.sym} 6600 -460 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 6600 -340 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 6520 -420 0 0 {name=l175 lab=t_23}
C {lab_pin.sym} 6680 -420 0 0 {name=l176 lab=t_24}
C {xschem/tdc_stage.sym} 6800 -400 0 0 {name=xs24}
C {lab_pin.sym} 6800 -460 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 6800 -340 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 6720 -420 0 0 {name=l179 lab=t_24}
C {lab_pin.sym} 6880 -420 0 0 {name=l180 lab=t_25}
C {xschem/tdc_stage.sym} 7000 -400 0 0 {name=xs25}
C {lab_pin.sym} 7000 -460 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 7000 -340 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 6920 -420 0 0 {name=l183 lab=t_25}
C {lab_pin.sym} 7080 -420 0 0 {name=l184 lab=t_26}
C {xschem/tdc_stage.sym} 7200 -400 0 0 {name=xs26}
C {lab_pin.sym} 7200 -460 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 7200 -340 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 7120 -420 0 0 {name=l187 lab=t_26}
C {lab_pin.sym} 7280 -420 0 0 {name=l188 lab=t_27}
C {xschem/tdc_stage.sym} 7400 -400 0 0 {name=xs27}
C {lab_pin.sym} 7400 -460 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 7400 -340 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 7320 -420 0 0 {name=l191 lab=t_27}
C {lab_pin.sym} 7480 -420 0 0 {name=l192 lab=t_28}
C {xschem/tdc_stage.sym} 7600 -400 0 0 {name=xs28}
C {lab_pin.sym} 7600 -460 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 7600 -340 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 7520 -420 0 0 {name=l195 lab=t_28}
C {lab_pin.sym} 7680 -420 0 0 {name=l196 lab=t_29}
C {xschem/tdc_stage.sym} 7800 -400 0 0 {name=xs29}
C {lab_pin.sym} 7800 -460 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 7800 -340 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 7720 -420 0 0 {name=l199 lab=t_29}
C {lab_pin.sym} 7880 -420 0 0 {name=l200 lab=t_30}
C {xschem/tdc_stage.sym} 8000 -400 0 0 {name=xs30}
C {lab_pin.sym} 8000 -460 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 8000 -340 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 7920 -420 0 0 {name=l203 lab=t_30}
C {lab_pin.sym} 8080 -420 0 0 {name=l204 lab=t_31}
C {xschem/tdc_stage.sym} 8200 -400 0 0 {name=xs31}
C {lab_pin.sym} 8200 -460 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 8200 -340 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 8120 -420 0 0 {name=l207 lab=t_31}
C {lab_pin.sym} 8280 -420 0 0 {name=l208 lab=t_32}
C {xschem/tdc_stage.sym} 8400 -400 0 0 {name=xs32}
C {lab_pin.sym} 8400 -460 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 8400 -340 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 8320 -420 0 0 {name=l211 lab=t_32}
C {lab_pin.sym} 8480 -420 0 0 {name=l212 lab=t_33}
T {dummy stage: same load on t_32 as on every tap} 8400 -600 0 0 0.2 0.2 {}
C {xschem/tdc_sampler.sym} 2000 0 0 0 {name=xq0}
C {lab_pin.sym} 2000 -80 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2000 80 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1920 -40 0 0 {name=l215 lab=t_1}
C {lab_pin.sym} 1920 -20 0 0 {name=l216 lab=stop_3}
C {lab_pin.sym} 1920 0 0 0 {name=l217 lab=stop_2}
C {lab_pin.sym} 2080 -40 0 0 {name=l218 lab=qn_0}
C {lab_pin.sym} 2080 -20 0 0 {name=l219 lab=q_0}
C {xschem/tdc_sampler.sym} 2200 0 0 0 {name=xq1}
C {lab_pin.sym} 2200 -80 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 2200 80 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 2120 -40 0 0 {name=l222 lab=t_2}
C {lab_pin.sym} 2120 -20 0 0 {name=l223 lab=stop_3}
C {lab_pin.sym} 2120 0 0 0 {name=l224 lab=stop_2}
C {lab_pin.sym} 2280 -40 0 0 {name=l225 lab=q_1}
C {lab_pin.sym} 2280 -20 0 0 {name=l226 lab=qn_1}
C {xschem/tdc_sampler.sym} 2400 0 0 0 {name=xq2}
C {lab_pin.sym} 2400 -80 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2400 80 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 2320 -40 0 0 {name=l229 lab=t_3}
C {lab_pin.sym} 2320 -20 0 0 {name=l230 lab=stop_3}
C {lab_pin.sym} 2320 0 0 0 {name=l231 lab=stop_2}
C {lab_pin.sym} 2480 -40 0 0 {name=l232 lab=qn_2}
C {lab_pin.sym} 2480 -20 0 0 {name=l233 lab=q_2}
C {xschem/tdc_sampler.sym} 2600 0 0 0 {name=xq3}
C {lab_pin.sym} 2600 -80 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 2600 80 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2520 -40 0 0 {name=l236 lab=t_4}
C {lab_pin.sym} 2520 -20 0 0 {name=l237 lab=stop_3}
C {lab_pin.sym} 2520 0 0 0 {name=l238 lab=stop_2}
C {lab_pin.sym} 2680 -40 0 0 {name=l239 lab=q_3}
C {lab_pin.sym} 2680 -20 0 0 {name=l240 lab=qn_3}
C {xschem/tdc_sampler.sym} 2800 0 0 0 {name=xq4}
C {lab_pin.sym} 2800 -80 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 2800 80 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 2720 -40 0 0 {name=l243 lab=t_5}
C {lab_pin.sym} 2720 -20 0 0 {name=l244 lab=stop_3}
C {lab_pin.sym} 2720 0 0 0 {name=l245 lab=stop_2}
C {lab_pin.sym} 2880 -40 0 0 {name=l246 lab=qn_4}
C {lab_pin.sym} 2880 -20 0 0 {name=l247 lab=q_4}
C {xschem/tdc_sampler.sym} 3000 0 0 0 {name=xq5}
C {lab_pin.sym} 3000 -80 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 3000 80 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 2920 -40 0 0 {name=l250 lab=t_6}
C {lab_pin.sym} 2920 -20 0 0 {name=l251 lab=stop_3}
C {lab_pin.sym} 2920 0 0 0 {name=l252 lab=stop_2}
C {lab_pin.sym} 3080 -40 0 0 {name=l253 lab=q_5}
C {lab_pin.sym} 3080 -20 0 0 {name=l254 lab=qn_5}
C {xschem/tdc_sampler.sym} 3200 0 0 0 {name=xq6}
C {lab_pin.sym} 3200 -80 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 3200 80 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 3120 -40 0 0 {name=l257 lab=t_7}
C {lab_pin.sym} 3120 -20 0 0 {name=l258 lab=stop_3}
C {lab_pin.sym} 3120 0 0 0 {name=l259 lab=stop_2}
C {lab_pin.sym} 3280 -40 0 0 {name=l260 lab=qn_6}
C {lab_pin.sym} 3280 -20 0 0 {name=l261 lab=q_6}
C {xschem/tdc_sampler.sym} 3400 0 0 0 {name=xq7}
C {lab_pin.sym} 3400 -80 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 3400 80 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 3320 -40 0 0 {name=l264 lab=t_8}
C {lab_pin.sym} 3320 -20 0 0 {name=l265 lab=stop_3}
C {lab_pin.sym} 3320 0 0 0 {name=l266 lab=stop_2}
C {lab_pin.sym} 3480 -40 0 0 {name=l267 lab=q_7}
C {lab_pin.sym} 3480 -20 0 0 {name=l268 lab=qn_7}
C {xschem/tdc_sampler.sym} 3600 0 0 0 {name=xq8}
C {lab_pin.sym} 3600 -80 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 3600 80 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 3520 -40 0 0 {name=l271 lab=t_9}
C {lab_pin.sym} 3520 -20 0 0 {name=l272 lab=stop_3}
C {lab_pin.sym} 3520 0 0 0 {name=l273 lab=stop_2}
C {lab_pin.sym} 3680 -40 0 0 {name=l274 lab=qn_8}
C {lab_pin.sym} 3680 -20 0 0 {name=l275 lab=q_8}
C {xschem/tdc_sampler.sym} 3800 0 0 0 {name=xq9}
C {lab_pin.sym} 3800 -80 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 3800 80 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 3720 -40 0 0 {name=l278 lab=t_10}
C {lab_pin.sym} 3720 -20 0 0 {name=l279 lab=stop_3}
C {lab_pin.sym} 3720 0 0 0 {name=l280 lab=stop_2}
C {lab_pin.sym} 3880 -40 0 0 {name=l281 lab=q_9}
C {lab_pin.sym} 3880 -20 0 0 {name=l282 lab=qn_9}
C {xschem/tdc_sampler.sym} 4000 0 0 0 {name=xq10}
C {lab_pin.sym} 4000 -80 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 4000 80 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 3920 -40 0 0 {name=l285 lab=t_11}
C {lab_pin.sym} 3920 -20 0 0 {name=l286 lab=stop_3}
C {lab_pin.sym} 3920 0 0 0 {name=l287 lab=stop_2}
C {lab_pin.sym} 4080 -40 0 0 {name=l288 lab=qn_10}
C {lab_pin.sym} 4080 -20 0 0 {name=l289 lab=q_10}
C {xschem/tdc_sampler.sym} 4200 0 0 0 {name=xq11}
C {lab_pin.sym} 4200 -80 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 4200 80 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 4120 -40 0 0 {name=l292 lab=t_12}
C {lab_pin.sym} 4120 -20 0 0 {name=l293 lab=stop_3}
C {lab_pin.sym} 4120 0 0 0 {name=l294 lab=stop_2}
C {lab_pin.sym} 4280 -40 0 0 {name=l295 lab=q_11}
C {lab_pin.sym} 4280 -20 0 0 {name=l296 lab=qn_11}
C {xschem/tdc_sampler.sym} 4400 0 0 0 {name=xq12}
C {lab_pin.sym} 4400 -80 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 4400 80 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 4320 -40 0 0 {name=l299 lab=t_13}
C {lab_pin.sym} 4320 -20 0 0 {name=l300 lab=stop_3}
C {lab_pin.sym} 4320 0 0 0 {name=l301 lab=stop_2}
C {lab_pin.sym} 4480 -40 0 0 {name=l302 lab=qn_12}
C {lab_pin.sym} 4480 -20 0 0 {name=l303 lab=q_12}
C {xschem/tdc_sampler.sym} 4600 0 0 0 {name=xq13}
C {lab_pin.sym} 4600 -80 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 4600 80 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 4520 -40 0 0 {name=l306 lab=t_14}
C {lab_pin.sym} 4520 -20 0 0 {name=l307 lab=stop_3}
C {lab_pin.sym} 4520 0 0 0 {name=l308 lab=stop_2}
C {lab_pin.sym} 4680 -40 0 0 {name=l309 lab=q_13}
C {lab_pin.sym} 4680 -20 0 0 {name=l310 lab=qn_13}
C {xschem/tdc_sampler.sym} 4800 0 0 0 {name=xq14}
C {lab_pin.sym} 4800 -80 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 4800 80 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 4720 -40 0 0 {name=l313 lab=t_15}
C {lab_pin.sym} 4720 -20 0 0 {name=l314 lab=stop_3}
C {lab_pin.sym} 4720 0 0 0 {name=l315 lab=stop_2}
C {lab_pin.sym} 4880 -40 0 0 {name=l316 lab=qn_14}
C {lab_pin.sym} 4880 -20 0 0 {name=l317 lab=q_14}
C {xschem/tdc_sampler.sym} 5000 0 0 0 {name=xq15}
C {lab_pin.sym} 5000 -80 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 5000 80 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 4920 -40 0 0 {name=l320 lab=t_16}
C {lab_pin.sym} 4920 -20 0 0 {name=l321 lab=stop_3}
C {lab_pin.sym} 4920 0 0 0 {name=l322 lab=stop_2}
C {lab_pin.sym} 5080 -40 0 0 {name=l323 lab=q_15}
C {lab_pin.sym} 5080 -20 0 0 {name=l324 lab=qn_15}
C {xschem/tdc_sampler.sym} 5200 0 0 0 {name=xq16}
C {lab_pin.sym} 5200 -80 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 5200 80 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 5120 -40 0 0 {name=l327 lab=t_17}
C {lab_pin.sym} 5120 -20 0 0 {name=l328 lab=stop_3}
C {lab_pin.sym} 5120 0 0 0 {name=l329 lab=stop_2}
C {lab_pin.sym} 5280 -40 0 0 {name=l330 lab=qn_16}
C {lab_pin.sym} 5280 -20 0 0 {name=l331 lab=q_16}
C {xschem/tdc_sampler.sym} 5400 0 0 0 {name=xq17}
C {lab_pin.sym} 5400 -80 0 0 {name=l332 lab=vdd}
C {lab_pin.sym} 5400 80 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 5320 -40 0 0 {name=l334 lab=t_18}
C {lab_pin.sym} 5320 -20 0 0 {name=l335 lab=stop_3}
C {lab_pin.sym} 5320 0 0 0 {name=l336 lab=stop_2}
C {lab_pin.sym} 5480 -40 0 0 {name=l337 lab=q_17}
C {lab_pin.sym} 5480 -20 0 0 {name=l338 lab=qn_17}
C {xschem/tdc_sampler.sym} 5600 0 0 0 {name=xq18}
C {lab_pin.sym} 5600 -80 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 5600 80 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 5520 -40 0 0 {name=l341 lab=t_19}
C {lab_pin.sym} 5520 -20 0 0 {name=l342 lab=stop_3}
C {lab_pin.sym} 5520 0 0 0 {name=l343 lab=stop_2}
C {lab_pin.sym} 5680 -40 0 0 {name=l344 lab=qn_18}
C {lab_pin.sym} 5680 -20 0 0 {name=l345 lab=q_18}
C {xschem/tdc_sampler.sym} 5800 0 0 0 {name=xq19}
C {lab_pin.sym} 5800 -80 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 5800 80 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 5720 -40 0 0 {name=l348 lab=t_20}
C {lab_pin.sym} 5720 -20 0 0 {name=l349 lab=stop_3}
C {lab_pin.sym} 5720 0 0 0 {name=l350 lab=stop_2}
C {lab_pin.sym} 5880 -40 0 0 {name=l351 lab=q_19}
C {lab_pin.sym} 5880 -20 0 0 {name=l352 lab=qn_19}
C {xschem/tdc_sampler.sym} 6000 0 0 0 {name=xq20}
C {lab_pin.sym} 6000 -80 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 6000 80 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 5920 -40 0 0 {name=l355 lab=t_21}
C {lab_pin.sym} 5920 -20 0 0 {name=l356 lab=stop_3}
C {lab_pin.sym} 5920 0 0 0 {name=l357 lab=stop_2}
C {lab_pin.sym} 6080 -40 0 0 {name=l358 lab=qn_20}
C {lab_pin.sym} 6080 -20 0 0 {name=l359 lab=q_20}
C {xschem/tdc_sampler.sym} 6200 0 0 0 {name=xq21}
C {lab_pin.sym} 6200 -80 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 6200 80 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 6120 -40 0 0 {name=l362 lab=t_22}
C {lab_pin.sym} 6120 -20 0 0 {name=l363 lab=stop_3}
C {lab_pin.sym} 6120 0 0 0 {name=l364 lab=stop_2}
C {lab_pin.sym} 6280 -40 0 0 {name=l365 lab=q_21}
C {lab_pin.sym} 6280 -20 0 0 {name=l366 lab=qn_21}
C {xschem/tdc_sampler.sym} 6400 0 0 0 {name=xq22}
C {lab_pin.sym} 6400 -80 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 6400 80 0 0 {name=l368 lab=vss}
C {lab_pin.sym} 6320 -40 0 0 {name=l369 lab=t_23}
C {lab_pin.sym} 6320 -20 0 0 {name=l370 lab=stop_3}
C {lab_pin.sym} 6320 0 0 0 {name=l371 lab=stop_2}
C {lab_pin.sym} 6480 -40 0 0 {name=l372 lab=qn_22}
C {lab_pin.sym} 6480 -20 0 0 {name=l373 lab=q_22}
C {xschem/tdc_sampler.sym} 6600 0 0 0 {name=xq23}
C {lab_pin.sym} 6600 -80 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 6600 80 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 6520 -40 0 0 {name=l376 lab=t_24}
C {lab_pin.sym} 6520 -20 0 0 {name=l377 lab=stop_3}
C {lab_pin.sym} 6520 0 0 0 {name=l378 lab=stop_2}
C {lab_pin.sym} 6680 -40 0 0 {name=l379 lab=q_23}
C {lab_pin.sym} 6680 -20 0 0 {name=l380 lab=qn_23}
C {xschem/tdc_sampler.sym} 6800 0 0 0 {name=xq24}
C {lab_pin.sym} 6800 -80 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 6800 80 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 6720 -40 0 0 {name=l383 lab=t_25}
C {lab_pin.sym} 6720 -20 0 0 {name=l384 lab=stop_3}
C {lab_pin.sym} 6720 0 0 0 {name=l385 lab=stop_2}
C {lab_pin.sym} 6880 -40 0 0 {name=l386 lab=qn_24}
C {lab_pin.sym} 6880 -20 0 0 {name=l387 lab=q_24}
C {xschem/tdc_sampler.sym} 7000 0 0 0 {name=xq25}
C {lab_pin.sym} 7000 -80 0 0 {name=l388 lab=vdd}
C {lab_pin.sym} 7000 80 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 6920 -40 0 0 {name=l390 lab=t_26}
C {lab_pin.sym} 6920 -20 0 0 {name=l391 lab=stop_3}
C {lab_pin.sym} 6920 0 0 0 {name=l392 lab=stop_2}
C {lab_pin.sym} 7080 -40 0 0 {name=l393 lab=q_25}
C {lab_pin.sym} 7080 -20 0 0 {name=l394 lab=qn_25}
C {xschem/tdc_sampler.sym} 7200 0 0 0 {name=xq26}
C {lab_pin.sym} 7200 -80 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 7200 80 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 7120 -40 0 0 {name=l397 lab=t_27}
C {lab_pin.sym} 7120 -20 0 0 {name=l398 lab=stop_3}
C {lab_pin.sym} 7120 0 0 0 {name=l399 lab=stop_2}
C {lab_pin.sym} 7280 -40 0 0 {name=l400 lab=qn_26}
C {lab_pin.sym} 7280 -20 0 0 {name=l401 lab=q_26}
C {xschem/tdc_sampler.sym} 7400 0 0 0 {name=xq27}
C {lab_pin.sym} 7400 -80 0 0 {name=l402 lab=vdd}
C {lab_pin.sym} 7400 80 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 7320 -40 0 0 {name=l404 lab=t_28}
C {lab_pin.sym} 7320 -20 0 0 {name=l405 lab=stop_3}
C {lab_pin.sym} 7320 0 0 0 {name=l406 lab=stop_2}
C {lab_pin.sym} 7480 -40 0 0 {name=l407 lab=q_27}
C {lab_pin.sym} 7480 -20 0 0 {name=l408 lab=qn_27}
C {xschem/tdc_sampler.sym} 7600 0 0 0 {name=xq28}
C {lab_pin.sym} 7600 -80 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 7600 80 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 7520 -40 0 0 {name=l411 lab=t_29}
C {lab_pin.sym} 7520 -20 0 0 {name=l412 lab=stop_3}
C {lab_pin.sym} 7520 0 0 0 {name=l413 lab=stop_2}
C {lab_pin.sym} 7680 -40 0 0 {name=l414 lab=qn_28}
C {lab_pin.sym} 7680 -20 0 0 {name=l415 lab=q_28}
C {xschem/tdc_sampler.sym} 7800 0 0 0 {name=xq29}
C {lab_pin.sym} 7800 -80 0 0 {name=l416 lab=vdd}
C {lab_pin.sym} 7800 80 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 7720 -40 0 0 {name=l418 lab=t_30}
C {lab_pin.sym} 7720 -20 0 0 {name=l419 lab=stop_3}
C {lab_pin.sym} 7720 0 0 0 {name=l420 lab=stop_2}
C {lab_pin.sym} 7880 -40 0 0 {name=l421 lab=q_29}
C {lab_pin.sym} 7880 -20 0 0 {name=l422 lab=qn_29}
C {xschem/tdc_sampler.sym} 8000 0 0 0 {name=xq30}
C {lab_pin.sym} 8000 -80 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 8000 80 0 0 {name=l424 lab=vss}
C {lab_pin.sym} 7920 -40 0 0 {name=l425 lab=t_31}
C {lab_pin.sym} 7920 -20 0 0 {name=l426 lab=stop_3}
C {lab_pin.sym} 7920 0 0 0 {name=l427 lab=stop_2}
C {lab_pin.sym} 8080 -40 0 0 {name=l428 lab=qn_30}
C {lab_pin.sym} 8080 -20 0 0 {name=l429 lab=q_30}
C {xschem/tdc_sampler.sym} 8200 0 0 0 {name=xq31}
C {lab_pin.sym} 8200 -80 0 0 {name=l430 lab=vdd}
C {lab_pin.sym} 8200 80 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 8120 -40 0 0 {name=l432 lab=t_32}
C {lab_pin.sym} 8120 -20 0 0 {name=l433 lab=stop_3}
C {lab_pin.sym} 8120 0 0 0 {name=l434 lab=stop_2}
C {lab_pin.sym} 8280 -40 0 0 {name=l435 lab=q_31}
C {lab_pin.sym} 8280 -20 0 0 {name=l436 lab=qn_31}
T {odd taps idle high, so q_k is taken from qb where k is even} 2000 200 0 0 0.2 0.2 {}
C {xschem/tdc_arbiter.sym} 1600 0 0 0 {name=xa}
C {lab_pin.sym} 1600 -80 0 0 {name=l437 lab=vdd}
C {lab_pin.sym} 1600 80 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 1520 -40 0 0 {name=l439 lab=up}
C {lab_pin.sym} 1520 -20 0 0 {name=l440 lab=dn}
C {lab_pin.sym} 1520 0 0 0 {name=l441 lab=stop_3}
C {lab_pin.sym} 1520 20 0 0 {name=l442 lab=stop_2}
C {lab_pin.sym} 1680 -40 0 0 {name=l443 lab=sign}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=0.3f}
C {lab_pin.sym} 0 770 0 0 {name=l444 lab=start_b}
C {lab_pin.sym} 0 830 0 0 {name=l445 lab=vss}
T {3 um x 0.1 fF/um} 20 790 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=C2 m=1 value=0.05f}
C {lab_pin.sym} 0 870 0 0 {name=l446 lab=start_b_mid}
C {lab_pin.sym} 0 930 0 0 {name=l447 lab=vss}
T {0.5 um x 0.1 fF/um} 20 890 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=C3 m=1 value=0.3f}
C {lab_pin.sym} 0 970 0 0 {name=l448 lab=start_1}
C {lab_pin.sym} 0 1030 0 0 {name=l449 lab=vss}
T {3 um x 0.1 fF/um} 20 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=C4 m=1 value=0.3f}
C {lab_pin.sym} 0 1070 0 0 {name=l450 lab=start_2}
C {lab_pin.sym} 0 1130 0 0 {name=l451 lab=vss}
T {3 um x 0.1 fF/um} 20 1090 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=C5 m=1 value=0.3f}
C {lab_pin.sym} 0 1170 0 0 {name=l452 lab=stop_b}
C {lab_pin.sym} 0 1230 0 0 {name=l453 lab=vss}
T {3 um x 0.1 fF/um} 20 1190 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=C6 m=1 value=0.05f}
C {lab_pin.sym} 0 1270 0 0 {name=l454 lab=stop_b_mid}
C {lab_pin.sym} 0 1330 0 0 {name=l455 lab=vss}
T {0.5 um x 0.1 fF/um} 20 1290 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=C7 m=1 value=0.3f}
C {lab_pin.sym} 0 1370 0 0 {name=l456 lab=stop_1}
C {lab_pin.sym} 0 1430 0 0 {name=l457 lab=vss}
T {3 um x 0.1 fF/um} 20 1390 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=C8 m=1 value=14f}
C {lab_pin.sym} 0 1470 0 0 {name=l458 lab=stop_2}
C {lab_pin.sym} 0 1530 0 0 {name=l459 lab=vss}
T {140 um x 0.1 fF/um, along 33 samplers} 20 1490 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=C9 m=1 value=14f}
C {lab_pin.sym} 0 1570 0 0 {name=l460 lab=stop_3}
C {lab_pin.sym} 0 1630 0 0 {name=l461 lab=vss}
T {140 um x 0.1 fF/um, along 33 samplers} 20 1590 0 0 0.2 0.2 {}
C {capa.sym} 0 1700 0 0 {name=C10 m=1 value=0.6f}
C {lab_pin.sym} 0 1670 0 0 {name=l462 lab=start_3}
C {lab_pin.sym} 0 1730 0 0 {name=l463 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 20 1690 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=C11 m=1 value=0.6f}
C {lab_pin.sym} 300 770 0 0 {name=l464 lab=t_1}
C {lab_pin.sym} 300 830 0 0 {name=l465 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 790 0 0 0.2 0.2 {}
C {capa.sym} 300 900 0 0 {name=C12 m=1 value=0.6f}
C {lab_pin.sym} 300 870 0 0 {name=l466 lab=t_2}
C {lab_pin.sym} 300 930 0 0 {name=l467 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 890 0 0 0.2 0.2 {}
C {capa.sym} 300 1000 0 0 {name=C13 m=1 value=0.6f}
C {lab_pin.sym} 300 970 0 0 {name=l468 lab=t_3}
C {lab_pin.sym} 300 1030 0 0 {name=l469 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 990 0 0 0.2 0.2 {}
C {capa.sym} 300 1100 0 0 {name=C14 m=1 value=0.6f}
C {lab_pin.sym} 300 1070 0 0 {name=l470 lab=t_4}
C {lab_pin.sym} 300 1130 0 0 {name=l471 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 1090 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=C15 m=1 value=0.6f}
C {lab_pin.sym} 300 1170 0 0 {name=l472 lab=t_5}
C {lab_pin.sym} 300 1230 0 0 {name=l473 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 1190 0 0 0.2 0.2 {}
C {capa.sym} 300 1300 0 0 {name=C16 m=1 value=0.6f}
C {lab_pin.sym} 300 1270 0 0 {name=l474 lab=t_6}
C {lab_pin.sym} 300 1330 0 0 {name=l475 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 1290 0 0 0.2 0.2 {}
C {capa.sym} 300 1400 0 0 {name=C17 m=1 value=0.6f}
C {lab_pin.sym} 300 1370 0 0 {name=l476 lab=t_7}
C {lab_pin.sym} 300 1430 0 0 {name=l477 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 1390 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=C18 m=1 value=0.6f}
C {lab_pin.sym} 300 1470 0 0 {name=l478 lab=t_8}
C {lab_pin.sym} 300 1530 0 0 {name=l479 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 1490 0 0 0.2 0.2 {}
C {capa.sym} 300 1600 0 0 {name=C19 m=1 value=0.6f}
C {lab_pin.sym} 300 1570 0 0 {name=l480 lab=t_9}
C {lab_pin.sym} 300 1630 0 0 {name=l481 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 1590 0 0 0.2 0.2 {}
C {capa.sym} 300 1700 0 0 {name=C20 m=1 value=0.6f}
C {lab_pin.sym} 300 1670 0 0 {name=l482 lab=t_10}
C {lab_pin.sym} 300 1730 0 0 {name=l483 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 320 1690 0 0 0.2 0.2 {}
C {capa.sym} 600 800 0 0 {name=C21 m=1 value=0.6f}
C {lab_pin.sym} 600 770 0 0 {name=l484 lab=t_11}
C {lab_pin.sym} 600 830 0 0 {name=l485 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 790 0 0 0.2 0.2 {}
C {capa.sym} 600 900 0 0 {name=C22 m=1 value=0.6f}
C {lab_pin.sym} 600 870 0 0 {name=l486 lab=t_12}
C {lab_pin.sym} 600 930 0 0 {name=l487 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 890 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=C23 m=1 value=0.6f}
C {lab_pin.sym} 600 970 0 0 {name=l488 lab=t_13}
C {lab_pin.sym} 600 1030 0 0 {name=l489 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 990 0 0 0.2 0.2 {}
C {capa.sym} 600 1100 0 0 {name=C24 m=1 value=0.6f}
C {lab_pin.sym} 600 1070 0 0 {name=l490 lab=t_14}
C {lab_pin.sym} 600 1130 0 0 {name=l491 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 1090 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=C25 m=1 value=0.6f}
C {lab_pin.sym} 600 1170 0 0 {name=l492 lab=t_15}
C {lab_pin.sym} 600 1230 0 0 {name=l493 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 1190 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=C26 m=1 value=0.6f}
C {lab_pin.sym} 600 1270 0 0 {name=l494 lab=t_16}
C {lab_pin.sym} 600 1330 0 0 {name=l495 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 1290 0 0 0.2 0.2 {}
C {capa.sym} 600 1400 0 0 {name=C27 m=1 value=0.6f}
C {lab_pin.sym} 600 1370 0 0 {name=l496 lab=t_17}
C {lab_pin.sym} 600 1430 0 0 {name=l497 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 1390 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=C28 m=1 value=0.6f}
C {lab_pin.sym} 600 1470 0 0 {name=l498 lab=t_18}
C {lab_pin.sym} 600 1530 0 0 {name=l499 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 1490 0 0 0.2 0.2 {}
C {capa.sym} 600 1600 0 0 {name=C29 m=1 value=0.6f}
C {lab_pin.sym} 600 1570 0 0 {name=l500 lab=t_19}
C {lab_pin.sym} 600 1630 0 0 {name=l501 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 1590 0 0 0.2 0.2 {}
C {capa.sym} 600 1700 0 0 {name=C30 m=1 value=0.6f}
C {lab_pin.sym} 600 1670 0 0 {name=l502 lab=t_20}
C {lab_pin.sym} 600 1730 0 0 {name=l503 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 620 1690 0 0 0.2 0.2 {}
C {capa.sym} 900 800 0 0 {name=C31 m=1 value=0.6f}
C {lab_pin.sym} 900 770 0 0 {name=l504 lab=t_21}
C {lab_pin.sym} 900 830 0 0 {name=l505 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 790 0 0 0.2 0.2 {}
C {capa.sym} 900 900 0 0 {name=C32 m=1 value=0.6f}
C {lab_pin.sym} 900 870 0 0 {name=l506 lab=t_22}
C {lab_pin.sym} 900 930 0 0 {name=l507 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 890 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=C33 m=1 value=0.6f}
C {lab_pin.sym} 900 970 0 0 {name=l508 lab=t_23}
C {lab_pin.sym} 900 1030 0 0 {name=l509 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 990 0 0 0.2 0.2 {}
C {capa.sym} 900 1100 0 0 {name=C34 m=1 value=0.6f}
C {lab_pin.sym} 900 1070 0 0 {name=l510 lab=t_24}
C {lab_pin.sym} 900 1130 0 0 {name=l511 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 1090 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=C35 m=1 value=0.6f}
C {lab_pin.sym} 900 1170 0 0 {name=l512 lab=t_25}
C {lab_pin.sym} 900 1230 0 0 {name=l513 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 1190 0 0 0.2 0.2 {}
C {capa.sym} 900 1300 0 0 {name=C36 m=1 value=0.6f}
C {lab_pin.sym} 900 1270 0 0 {name=l514 lab=t_26}
C {lab_pin.sym} 900 1330 0 0 {name=l515 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 1290 0 0 0.2 0.2 {}
C {capa.sym} 900 1400 0 0 {name=C37 m=1 value=0.6f}
C {lab_pin.sym} 900 1370 0 0 {name=l516 lab=t_27}
C {lab_pin.sym} 900 1430 0 0 {name=l517 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 1390 0 0 0.2 0.2 {}
C {capa.sym} 900 1500 0 0 {name=C38 m=1 value=0.6f}
C {lab_pin.sym} 900 1470 0 0 {name=l518 lab=t_28}
C {lab_pin.sym} 900 1530 0 0 {name=l519 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 1490 0 0 0.2 0.2 {}
C {capa.sym} 900 1600 0 0 {name=C39 m=1 value=0.6f}
C {lab_pin.sym} 900 1570 0 0 {name=l520 lab=t_29}
C {lab_pin.sym} 900 1630 0 0 {name=l521 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 1590 0 0 0.2 0.2 {}
C {capa.sym} 900 1700 0 0 {name=C40 m=1 value=0.6f}
C {lab_pin.sym} 900 1670 0 0 {name=l522 lab=t_30}
C {lab_pin.sym} 900 1730 0 0 {name=l523 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 920 1690 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=C41 m=1 value=0.6f}
C {lab_pin.sym} 1200 770 0 0 {name=l524 lab=t_31}
C {lab_pin.sym} 1200 830 0 0 {name=l525 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 1220 790 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=C42 m=1 value=0.6f}
C {lab_pin.sym} 1200 870 0 0 {name=l526 lab=t_32}
C {lab_pin.sym} 1200 930 0 0 {name=l527 lab=vss}
T {6 um x 0.1 fF/um, stage to stage and sampler} 1220 890 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=C43 m=1 value=0.1f}
C {lab_pin.sym} 1200 970 0 0 {name=l528 lab=t_33}
C {lab_pin.sym} 1200 1030 0 0 {name=l529 lab=vss}
T {1 um x 0.1 fF/um} 1220 990 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=C44 m=1 value=0.05f}
C {lab_pin.sym} 1200 1070 0 0 {name=l530 lab=qn_0}
C {lab_pin.sym} 1200 1130 0 0 {name=l531 lab=vss}
T {0.5 um x 0.1 fF/um} 1220 1090 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=C45 m=1 value=0.05f}
C {lab_pin.sym} 1200 1170 0 0 {name=l532 lab=qn_1}
C {lab_pin.sym} 1200 1230 0 0 {name=l533 lab=vss}
T {0.5 um x 0.1 fF/um} 1220 1190 0 0 0.2 0.2 {}
C {capa.sym} 1200 1300 0 0 {name=C46 m=1 value=0.05f}
C {lab_pin.sym} 1200 1270 0 0 {name=l534 lab=qn_2}
C {lab_pin.sym} 1200 1330 0 0 {name=l535 lab=vss}
T {0.5 um x 0.1 fF/um} 1220 1290 0 0 0.2 0.2 {}
C {capa.sym} 1200 1400 0 0 {name=C47 m=1 value=0.05f}
C {lab_pin.sym} 1200 1370 0 0 {name=l536 lab=qn_3}
C {lab_pin.sym} 1200 1430 0 0 {name=l537 lab=vss}
T {0.5 um x 0.1 fF/um} 1220 1390 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=C48 m=1 value=0.05f}
C {lab_pin.sym} 1200 1470 0 0 {name=l538 lab=qn_4}
C {lab_pin.sym} 1200 1530 0 0 {name=l539 lab=vss}
T {0.5 um x 0.1 fF/um} 1220 1490 0 0 0.2 0.2 {}
C {capa.sym} 1200 1600 0 0 {name=C49 m=1 value=0.05f}
C {lab_pin.sym} 1200 1570 0 0 {name=l540 lab=qn_5}
C {lab_pin.sym} 1200 1630 0 0 {name=l541 lab=vss}
T {0.5 um x 0.1 fF/um} 1220 1590 0 0 0.2 0.2 {}
C {capa.sym} 1200 1700 0 0 {name=C50 m=1 value=0.05f}
C {lab_pin.sym} 1200 1670 0 0 {name=l542 lab=qn_6}
C {lab_pin.sym} 1200 1730 0 0 {name=l543 lab=vss}
T {0.5 um x 0.1 fF/um} 1220 1690 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=C51 m=1 value=0.05f}
C {lab_pin.sym} 1500 770 0 0 {name=l544 lab=qn_7}
C {lab_pin.sym} 1500 830 0 0 {name=l545 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 790 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=C52 m=1 value=0.05f}
C {lab_pin.sym} 1500 870 0 0 {name=l546 lab=qn_8}
C {lab_pin.sym} 1500 930 0 0 {name=l547 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 890 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=C53 m=1 value=0.05f}
C {lab_pin.sym} 1500 970 0 0 {name=l548 lab=qn_9}
C {lab_pin.sym} 1500 1030 0 0 {name=l549 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 990 0 0 0.2 0.2 {}
C {capa.sym} 1500 1100 0 0 {name=C54 m=1 value=0.05f}
C {lab_pin.sym} 1500 1070 0 0 {name=l550 lab=qn_10}
C {lab_pin.sym} 1500 1130 0 0 {name=l551 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 1090 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=C55 m=1 value=0.05f}
C {lab_pin.sym} 1500 1170 0 0 {name=l552 lab=qn_11}
C {lab_pin.sym} 1500 1230 0 0 {name=l553 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 1190 0 0 0.2 0.2 {}
C {capa.sym} 1500 1300 0 0 {name=C56 m=1 value=0.05f}
C {lab_pin.sym} 1500 1270 0 0 {name=l554 lab=qn_12}
C {lab_pin.sym} 1500 1330 0 0 {name=l555 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 1290 0 0 0.2 0.2 {}
C {capa.sym} 1500 1400 0 0 {name=C57 m=1 value=0.05f}
C {lab_pin.sym} 1500 1370 0 0 {name=l556 lab=qn_13}
C {lab_pin.sym} 1500 1430 0 0 {name=l557 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 1390 0 0 0.2 0.2 {}
C {capa.sym} 1500 1500 0 0 {name=C58 m=1 value=0.05f}
C {lab_pin.sym} 1500 1470 0 0 {name=l558 lab=qn_14}
C {lab_pin.sym} 1500 1530 0 0 {name=l559 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 1490 0 0 0.2 0.2 {}
C {capa.sym} 1500 1600 0 0 {name=C59 m=1 value=0.05f}
C {lab_pin.sym} 1500 1570 0 0 {name=l560 lab=qn_15}
C {lab_pin.sym} 1500 1630 0 0 {name=l561 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 1590 0 0 0.2 0.2 {}
C {capa.sym} 1500 1700 0 0 {name=C60 m=1 value=0.05f}
C {lab_pin.sym} 1500 1670 0 0 {name=l562 lab=qn_16}
C {lab_pin.sym} 1500 1730 0 0 {name=l563 lab=vss}
T {0.5 um x 0.1 fF/um} 1520 1690 0 0 0.2 0.2 {}
C {capa.sym} 1800 800 0 0 {name=C61 m=1 value=0.05f}
C {lab_pin.sym} 1800 770 0 0 {name=l564 lab=qn_17}
C {lab_pin.sym} 1800 830 0 0 {name=l565 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 790 0 0 0.2 0.2 {}
C {capa.sym} 1800 900 0 0 {name=C62 m=1 value=0.05f}
C {lab_pin.sym} 1800 870 0 0 {name=l566 lab=qn_18}
C {lab_pin.sym} 1800 930 0 0 {name=l567 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 890 0 0 0.2 0.2 {}
C {capa.sym} 1800 1000 0 0 {name=C63 m=1 value=0.05f}
C {lab_pin.sym} 1800 970 0 0 {name=l568 lab=qn_19}
C {lab_pin.sym} 1800 1030 0 0 {name=l569 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 990 0 0 0.2 0.2 {}
C {capa.sym} 1800 1100 0 0 {name=C64 m=1 value=0.05f}
C {lab_pin.sym} 1800 1070 0 0 {name=l570 lab=qn_20}
C {lab_pin.sym} 1800 1130 0 0 {name=l571 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 1090 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=C65 m=1 value=0.05f}
C {lab_pin.sym} 1800 1170 0 0 {name=l572 lab=qn_21}
C {lab_pin.sym} 1800 1230 0 0 {name=l573 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 1190 0 0 0.2 0.2 {}
C {capa.sym} 1800 1300 0 0 {name=C66 m=1 value=0.05f}
C {lab_pin.sym} 1800 1270 0 0 {name=l574 lab=qn_22}
C {lab_pin.sym} 1800 1330 0 0 {name=l575 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 1290 0 0 0.2 0.2 {}
C {capa.sym} 1800 1400 0 0 {name=C67 m=1 value=0.05f}
C {lab_pin.sym} 1800 1370 0 0 {name=l576 lab=qn_23}
C {lab_pin.sym} 1800 1430 0 0 {name=l577 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 1390 0 0 0.2 0.2 {}
C {capa.sym} 1800 1500 0 0 {name=C68 m=1 value=0.05f}
C {lab_pin.sym} 1800 1470 0 0 {name=l578 lab=qn_24}
C {lab_pin.sym} 1800 1530 0 0 {name=l579 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 1490 0 0 0.2 0.2 {}
C {capa.sym} 1800 1600 0 0 {name=C69 m=1 value=0.05f}
C {lab_pin.sym} 1800 1570 0 0 {name=l580 lab=qn_25}
C {lab_pin.sym} 1800 1630 0 0 {name=l581 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 1590 0 0 0.2 0.2 {}
C {capa.sym} 1800 1700 0 0 {name=C70 m=1 value=0.05f}
C {lab_pin.sym} 1800 1670 0 0 {name=l582 lab=qn_26}
C {lab_pin.sym} 1800 1730 0 0 {name=l583 lab=vss}
T {0.5 um x 0.1 fF/um} 1820 1690 0 0 0.2 0.2 {}
C {capa.sym} 2100 800 0 0 {name=C71 m=1 value=0.05f}
C {lab_pin.sym} 2100 770 0 0 {name=l584 lab=qn_27}
C {lab_pin.sym} 2100 830 0 0 {name=l585 lab=vss}
T {0.5 um x 0.1 fF/um} 2120 790 0 0 0.2 0.2 {}
C {capa.sym} 2100 900 0 0 {name=C72 m=1 value=0.05f}
C {lab_pin.sym} 2100 870 0 0 {name=l586 lab=qn_28}
C {lab_pin.sym} 2100 930 0 0 {name=l587 lab=vss}
T {0.5 um x 0.1 fF/um} 2120 890 0 0 0.2 0.2 {}
C {capa.sym} 2100 1000 0 0 {name=C73 m=1 value=0.05f}
C {lab_pin.sym} 2100 970 0 0 {name=l588 lab=qn_29}
C {lab_pin.sym} 2100 1030 0 0 {name=l589 lab=vss}
T {0.5 um x 0.1 fF/um} 2120 990 0 0 0.2 0.2 {}
C {capa.sym} 2100 1100 0 0 {name=C74 m=1 value=0.05f}
C {lab_pin.sym} 2100 1070 0 0 {name=l590 lab=qn_30}
C {lab_pin.sym} 2100 1130 0 0 {name=l591 lab=vss}
T {0.5 um x 0.1 fF/um} 2120 1090 0 0 0.2 0.2 {}
C {capa.sym} 2100 1200 0 0 {name=C75 m=1 value=0.05f}
C {lab_pin.sym} 2100 1170 0 0 {name=l592 lab=qn_31}
C {lab_pin.sym} 2100 1230 0 0 {name=l593 lab=vss}
T {0.5 um x 0.1 fF/um} 2120 1190 0 0 0.2 0.2 {}
