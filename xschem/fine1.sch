v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {span cell} -240 -1240 0 0 0.2 0.2 {}
T {replica of cell 0 fed from its fast mux (ca_fast), loaded as in the ladder;
its starved mux gives cb, which lags ca by about 1.32 t_c} -240 -1200 0 0 0.2 0.2 {}
T {one nand-input load on the span cell's
forward node, sized for a span of
about 1.32 t_c} 520 -1240 0 0 0.2 0.2 {}
T {w=2u: trims the span} 510 -1090 0 0 0.2 0.2 {}
T {w=1.5u: trims the span} 510 -950 0 0 0.2 0.2 {}
T {code complements, one inverter per bit (vector instances, 8 wide)} 860 -1240 0 0 0.2 0.2 {}
T {w=1.2u: the retimed line's complement follows it within about 40 ps at slow} 1110 -1090 0 0 0.2 0.2 {}
T {w=0.6u: half the pmos} 1110 -950 0 0 0.2 0.2 {}
T {w=1.2u: the retimed line's complement follows it within about 40 ps at slow} 1710 -1090 0 0 0.2 0.2 {}
T {w=0.6u: half the pmos} 1710 -950 0 0 0.2 0.2 {}
T {interpolator a, f1a_k moves buffer k from ca to cb (vector instances, 8 wide)} 160 -600 0 0 0.2 0.2 {}
T {interpolator b, f1b_k moves buffer k from ca to cb (vector instances, 8 wide)} 1460 -600 0 0 0.2 0.2 {}
T {10 um x 0.2 fF/um, ca_fast from
coarse cell 0 to the span cell} 2090 -830 0 0 0.2 0.2 {}
T {10 um x 0.2 fF/um, span cell
to the cb bank} 2890 -830 0 0 0.2 0.2 {}
T {10 um x 0.2 fF/um,
span cell to its loads} 140 -930 0 0 0.2 0.2 {}
T {40 um x 0.2 fF/um,
to 16 buffer inputs} 2560 -900 0 0 0.2 0.2 {}
T {40 um x 0.2 fF/um,
to 16 buffer inputs} 3360 -900 0 0 0.2 0.2 {}
T {30 um x 0.3 fF/um, across 16
buffer outputs, to the port} 710 -170 0 0 0.2 0.2 {}
T {30 um x 0.3 fF/um, across 16
buffer outputs, to the port} 2010 -170 0 0 0.2 0.2 {}
T {8 um x 0.2 fF/um,
to both buffers} 1260 -980 0 0 0.2 0.2 {}
T {8 um x 0.2 fF/um,
to both buffers} 1860 -980 0 0 0.2 0.2 {}
N 0 -1110 0 -1080 {lab=vdd}
N 0 -920 0 -890 {lab=vss}
N -160 -1040 -80 -1040 {lab=ca_fast}
N -160 -1000 -80 -1000 {lab=vdd}
N -160 -960 -80 -960 {lab=span_return}
N -40 -920 -40 -890 {lab=vss}
N 80 -960 140 -960 {lab=vss}
N 80 -1040 340 -1040 {lab=span_forward}
N 340 -1080 380 -1080 {lab=span_forward}
N 340 -1080 340 -1040 {lab=span_forward}
N 340 -1040 340 -940 {lab=span_forward}
N 340 -940 380 -940 {lab=span_forward}
N 1020 -1130 1020 -1110 {lab=vdd}
N 1020 -910 1020 -890 {lab=vss}
N 920 -1080 980 -1080 {lab=f1a_[0..7] bus=true}
N 920 -1080 920 -1010 {lab=f1a_[0..7] bus=true}
N 920 -1010 920 -940 {lab=f1a_[0..7] bus=true}
N 920 -940 980 -940 {lab=f1a_[0..7] bus=true}
N 800 -1010 920 -1010 {lab=f1a_[0..7] bus=true}
N 1020 -1050 1020 -1010 {lab=f1a_[0..7]_n bus=true}
N 1020 -1010 1020 -970 {lab=f1a_[0..7]_n bus=true}
N 1020 -1010 1240 -1010 {lab=f1a_[0..7]_n bus=true}
N 1620 -1130 1620 -1110 {lab=vdd}
N 1620 -910 1620 -890 {lab=vss}
N 1520 -1080 1580 -1080 {lab=f1b_[0..7] bus=true}
N 1520 -1080 1520 -1010 {lab=f1b_[0..7] bus=true}
N 1520 -1010 1520 -940 {lab=f1b_[0..7] bus=true}
N 1520 -940 1580 -940 {lab=f1b_[0..7] bus=true}
N 1400 -1010 1520 -1010 {lab=f1b_[0..7] bus=true}
N 1620 -1050 1620 -1010 {lab=f1b_[0..7]_n bus=true}
N 1620 -1010 1620 -970 {lab=f1b_[0..7]_n bus=true}
N 1620 -1010 1840 -1010 {lab=f1b_[0..7]_n bus=true}
N 400 -530 400 -500 {lab=vdd}
N 400 -340 400 -310 {lab=vss}
N 180 -460 300 -460 {lab=ca}
N 180 -440 300 -440 {lab=f1a_[0..7]_n bus=true}
N 180 -420 300 -420 {lab=f1a_[0..7] bus=true}
N 400 -230 400 -200 {lab=vdd}
N 400 -40 400 -10 {lab=vss}
N 180 -160 300 -160 {lab=cb}
N 180 -140 300 -140 {lab=f1a_[0..7] bus=true}
N 180 -120 300 -120 {lab=f1a_[0..7]_n bus=true}
N 1700 -530 1700 -500 {lab=vdd}
N 1700 -340 1700 -310 {lab=vss}
N 1480 -460 1600 -460 {lab=ca}
N 1480 -440 1600 -440 {lab=f1b_[0..7]_n bus=true}
N 1480 -420 1600 -420 {lab=f1b_[0..7] bus=true}
N 1700 -230 1700 -200 {lab=vdd}
N 1700 -40 1700 -10 {lab=vss}
N 1480 -160 1600 -160 {lab=cb}
N 1480 -140 1600 -140 {lab=f1b_[0..7] bus=true}
N 1480 -120 1600 -120 {lab=f1b_[0..7]_n bus=true}
N 2140 -930 2340 -930 {lab=ca_fast}
N 2420 -930 2660 -930 {lab=ca}
N 2940 -930 3140 -930 {lab=cb}
N 3220 -930 3460 -930 {lab=cb}
N 500 -460 700 -460 {lab=p1a}
N 500 -160 700 -160 {lab=p1a}
N 700 -460 700 -270 {lab=p1a}
N 700 -270 700 -160 {lab=p1a}
N 700 -270 1100 -270 {lab=p1a}
N 1800 -460 2000 -460 {lab=p1b}
N 1800 -160 2000 -160 {lab=p1b}
N 2000 -460 2000 -270 {lab=p1b}
N 2000 -270 2000 -160 {lab=p1b}
N 2000 -270 2400 -270 {lab=p1b}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=ca}
C {ipin.sym} -600 60 0 0 {name=p24 lab=ca_fast}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=f1a_0}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=f1a_1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=f1a_2}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=f1a_3}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=f1a_4}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=f1a_5}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=f1a_6}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=f1a_7}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=f1b_0}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=f1b_1}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=f1b_2}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=f1b_3}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=f1b_4}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=f1b_5}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=f1b_6}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=f1b_7}
C {ipin.sym} -600 -20 0 0 {name=p20 lab=vbn}
C {ipin.sym} -600 0 0 0 {name=p21 lab=vbp}
C {opin.sym} -600 20 0 0 {name=p22 lab=p1a}
C {opin.sym} -600 40 0 0 {name=p23 lab=p1b}
C {xschem/ramp_cell.sym} 0 -1000 0 0 {name=xspan}
C {lab_pin.sym} 0 -1110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -890 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -160 -1040 0 0 {name=l3 lab=ca_fast}
C {lab_pin.sym} -160 -1000 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -160 -960 0 0 {name=l5 lab=span_return}
C {lab_pin.sym} -40 -890 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 140 -960 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 260 -1040 0 0 {name=l8 lab=span_forward}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1080 0 0 {name=Mlp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -940 0 0 {name=Mln l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -910 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 -1050 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -970 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 -1080 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -940 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1080 0 0 {name=Mpa[0..7] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -940 0 0 {name=Mna[0..7] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1080 0 0 {name=Mpb[0..7] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -940 0 0 {name=Mnb[0..7] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1080 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 -940 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1020 -1130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 -890 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 800 -1010 0 0 {name=l19 lab=f1a_[0..7]}
C {lab_wire.sym} 1160 -1010 0 0 {name=l20 lab=f1a_[0..7]_n}
C {lab_pin.sym} 1620 -1080 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 -940 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1620 -1130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 -890 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1400 -1010 0 0 {name=l25 lab=f1b_[0..7]}
C {lab_wire.sym} 1760 -1010 0 0 {name=l26 lab=f1b_[0..7]_n}
C {xschem/tbuf.sym} 400 -420 0 0 {name=xmix_a_ca_[0..7]}
C {lab_pin.sym} 400 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 400 -310 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 180 -460 0 0 {name=l29 lab=ca}
C {lab_pin.sym} 180 -440 0 0 {name=l30 lab=f1a_[0..7]_n}
C {lab_pin.sym} 180 -420 0 0 {name=l31 lab=f1a_[0..7]}
C {xschem/tbuf.sym} 400 -120 0 0 {name=xmix_a_cb_[0..7]}
C {lab_pin.sym} 400 -230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 400 -10 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 180 -160 0 0 {name=l34 lab=cb}
C {lab_pin.sym} 180 -140 0 0 {name=l35 lab=f1a_[0..7]}
C {lab_pin.sym} 180 -120 0 0 {name=l36 lab=f1a_[0..7]_n}
C {xschem/tbuf.sym} 1700 -420 0 0 {name=xmix_b_ca_[0..7]}
C {lab_pin.sym} 1700 -530 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1700 -310 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1480 -460 0 0 {name=l39 lab=ca}
C {lab_pin.sym} 1480 -440 0 0 {name=l40 lab=f1b_[0..7]_n}
C {lab_pin.sym} 1480 -420 0 0 {name=l41 lab=f1b_[0..7]}
C {xschem/tbuf.sym} 1700 -120 0 0 {name=xmix_b_cb_[0..7]}
C {lab_pin.sym} 1700 -230 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1700 -10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1480 -160 0 0 {name=l44 lab=cb}
C {lab_pin.sym} 1480 -140 0 0 {name=l45 lab=f1b_[0..7]}
C {lab_pin.sym} 1480 -120 0 0 {name=l46 lab=f1b_[0..7]_n}
C {lab_pin.sym} 2140 -930 0 0 {name=l55 lab=ca_fast}
C {lab_pin.sym} 2660 -930 0 1 {name=l57 lab=ca}
C {lab_pin.sym} 2940 -930 0 0 {name=l67 lab=cb}
C {lab_pin.sym} 3460 -930 0 1 {name=l69 lab=cb}
C {lab_pin.sym} 1100 -270 0 1 {name=l76 lab=p1a}
C {lab_pin.sym} 2400 -270 0 1 {name=l82 lab=p1b}
C {capa.sym} 2240 -900 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 2240 -870 0 1 {name=l83 lab=vss}
C {capa.sym} 3040 -900 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 3040 -870 0 1 {name=l84 lab=vss}
C {capa.sym} 200 -1010 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 200 -980 0 1 {name=l85 lab=vss}
C {capa.sym} 2520 -900 0 0 {name=C4 m=1 value=8f}
C {lab_pin.sym} 2520 -870 0 1 {name=l86 lab=vss}
C {capa.sym} 3320 -900 0 0 {name=C5 m=1 value=8f}
C {lab_pin.sym} 3320 -870 0 1 {name=l87 lab=vss}
C {capa.sym} 770 -240 0 0 {name=C6 m=1 value=9f}
C {lab_pin.sym} 770 -210 0 1 {name=l88 lab=vss}
C {capa.sym} 2070 -240 0 0 {name=C7 m=1 value=9f}
C {lab_pin.sym} 2070 -210 0 1 {name=l89 lab=vss}
C {capa.sym} 1240 -980 0 0 {name=C[14..21] m=1 value=1.6f}
C {lab_pin.sym} 1240 -950 0 1 {name=l96 lab=vss}
C {capa.sym} 1840 -980 0 0 {name=C[22..29] m=1 value=1.6f}
C {lab_pin.sym} 1840 -950 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 80 -1000 0 1 {name=l98 lab=cb}
C {lab_pin.sym} 40 -920 0 1 {name=l99 lab=vbn}
C {lab_pin.sym} 40 -1080 0 1 {name=l100 lab=vbp}
