v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {span cell} -240 -1240 0 0 0.2 0.2 {}
T {replica cell loaded as in the ladder,
cb lags ca by about 1.32 t_c} -240 -1200 0 0 0.2 0.2 {}
T {loads of the next cell's nand input:
[0] as the next cell, [1] and [2] extra,
they trim the span} 520 -1240 0 0 0.2 0.2 {}
T {gate load, as the
next cell's nand input} 510 -1090 0 0 0.2 0.2 {}
T {gate load, as the
next cell's nand input} 510 -950 0 0 0.2 0.2 {}
T {code complements, one inverter per bit (vector instances, 8 wide)} 860 -1240 0 0 0.2 0.2 {}
T {static, minimum size} 1110 -1090 0 0 0.2 0.2 {}
T {static, minimum size} 1110 -950 0 0 0.2 0.2 {}
T {static, minimum size} 1710 -1090 0 0 0.2 0.2 {}
T {static, minimum size} 1710 -950 0 0 0.2 0.2 {}
T {ramp drivers: ca and cb see one identical driver each, so both ramps have the same shape} 2060 -1280 0 0 0.2 0.2 {}
T {starved from vbp and vbn,
sets a ramp of about twice
the ca to cb spacing} 2700 -1150 0 0 0.2 0.2 {}
T {input pair, wider than
the source so the source
sets the current} 2700 -1020 0 0 0.2 0.2 {}
T {input pair, wider than
the source so the source
sets the current} 2700 -880 0 0 0.2 0.2 {}
T {starved from vbp and vbn,
sets a ramp of about twice
the ca to cb spacing} 2700 -770 0 0 0.2 0.2 {}
T {starved from vbp and vbn,
sets a ramp of about twice
the ca to cb spacing} 3500 -1150 0 0 0.2 0.2 {}
T {input pair, wider than
the source so the source
sets the current} 3500 -1020 0 0 0.2 0.2 {}
T {input pair, wider than
the source so the source
sets the current} 3500 -880 0 0 0.2 0.2 {}
T {starved from vbp and vbn,
sets a ramp of about twice
the ca to cb spacing} 3500 -770 0 0 0.2 0.2 {}
T {interpolator a, f1a_k moves buffer k from ca to cb (vector instances, 8 wide)} 160 -600 0 0 0.2 0.2 {}
T {interpolator b, f1b_k moves buffer k from ca to cb (vector instances, 8 wide)} 1460 -600 0 0 0.2 0.2 {}
T {sharpens p1a for fine2,
edge about twice fine2 spacing} 1000 -450 0 0 0.2 0.2 {}
T {half the pmos for equal edges} 1000 -110 0 0 0.2 0.2 {}
T {sharpens p1b for fine2,
edge about twice fine2 spacing} 2300 -450 0 0 0.2 0.2 {}
T {half the pmos for equal edges} 2300 -110 0 0 0.2 0.2 {}
T {10 um x 0.1 fF/um, to the span cell
and the ca ramp driver} 2090 -830 0 0 0.2 0.2 {}
T {10 um x 0.1 fF/um, span cell
to the cb ramp driver} 2890 -830 0 0 0.2 0.2 {}
T {10 um x 0.1 fF/um,
span cell to its loads} 140 -930 0 0 0.2 0.2 {}
T {40 um x 0.1 fF/um,
to 16 buffer inputs} 2560 -900 0 0 0.2 0.2 {}
T {40 um x 0.1 fF/um,
to 16 buffer inputs} 3360 -900 0 0 0.2 0.2 {}
T {30 um x 0.1 fF/um,
across 16 buffer outputs} 710 -170 0 0 0.2 0.2 {}
T {30 um x 0.1 fF/um,
across 16 buffer outputs} 2010 -170 0 0 0.2 0.2 {}
T {ramp_p, ramp_n: 2 um x 0.1 fF/um, shared diffusion} 2240 -640 0 0 0.2 0.2 {}
T {ramp_p, ramp_n: 2 um x 0.1 fF/um, shared diffusion} 3040 -640 0 0 0.2 0.2 {}
T {10 um x 0.1 fF/um,
inside the block} 980 -160 0 0 0.2 0.2 {}
T {10 um x 0.1 fF/um,
inside the block} 2280 -160 0 0 0.2 0.2 {}
T {8 um x 0.1 fF/um,
to both buffers} 1260 -980 0 0 0.2 0.2 {}
T {8 um x 0.1 fF/um,
to both buffers} 1860 -980 0 0 0.2 0.2 {}
N 0 -1110 0 -1080 {lab=vdd}
N 0 -920 0 -890 {lab=vss}
N -160 -1040 -80 -1040 {lab=ca}
N -160 -1000 -80 -1000 {lab=vdd}
N -160 -960 -80 -960 {lab=cb}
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
N 180 -460 300 -460 {lab=ca_ramp}
N 180 -440 300 -440 {lab=f1a_[0..7]_n bus=true}
N 180 -420 300 -420 {lab=f1a_[0..7] bus=true}
N 400 -230 400 -200 {lab=vdd}
N 400 -40 400 -10 {lab=vss}
N 180 -160 300 -160 {lab=cb_ramp}
N 180 -140 300 -140 {lab=f1a_[0..7] bus=true}
N 180 -120 300 -120 {lab=f1a_[0..7]_n bus=true}
N 1700 -530 1700 -500 {lab=vdd}
N 1700 -340 1700 -310 {lab=vss}
N 1480 -460 1600 -460 {lab=ca_ramp}
N 1480 -440 1600 -440 {lab=f1b_[0..7]_n bus=true}
N 1480 -420 1600 -420 {lab=f1b_[0..7] bus=true}
N 1700 -230 1700 -200 {lab=vdd}
N 1700 -40 1700 -10 {lab=vss}
N 1480 -160 1600 -160 {lab=cb_ramp}
N 1480 -140 1600 -140 {lab=f1b_[0..7] bus=true}
N 1480 -120 1600 -120 {lab=f1b_[0..7]_n bus=true}
N 2420 -1180 2420 -1150 {lab=vdd}
N 2420 -710 2420 -680 {lab=vss}
N 2320 -1120 2380 -1120 {lab=vbp}
N 2320 -740 2380 -740 {lab=vbn}
N 2340 -1000 2380 -1000 {lab=ca}
N 2340 -1000 2340 -930 {lab=ca}
N 2340 -930 2340 -860 {lab=ca}
N 2340 -860 2380 -860 {lab=ca}
N 2140 -930 2340 -930 {lab=ca}
N 2420 -1090 2420 -1060 {lab=ramp_a_p}
N 2420 -1060 2420 -1030 {lab=ramp_a_p}
N 2420 -1060 2520 -1060 {lab=ramp_a_p}
N 2420 -970 2420 -930 {lab=ca_ramp}
N 2420 -930 2420 -890 {lab=ca_ramp}
N 2420 -930 2660 -930 {lab=ca_ramp}
N 2420 -830 2420 -800 {lab=ramp_a_n}
N 2420 -800 2420 -770 {lab=ramp_a_n}
N 2420 -800 2520 -800 {lab=ramp_a_n}
N 3220 -1180 3220 -1150 {lab=vdd}
N 3220 -710 3220 -680 {lab=vss}
N 3120 -1120 3180 -1120 {lab=vbp}
N 3120 -740 3180 -740 {lab=vbn}
N 3140 -1000 3180 -1000 {lab=cb}
N 3140 -1000 3140 -930 {lab=cb}
N 3140 -930 3140 -860 {lab=cb}
N 3140 -860 3180 -860 {lab=cb}
N 2940 -930 3140 -930 {lab=cb}
N 3220 -1090 3220 -1060 {lab=ramp_b_p}
N 3220 -1060 3220 -1030 {lab=ramp_b_p}
N 3220 -1060 3320 -1060 {lab=ramp_b_p}
N 3220 -970 3220 -930 {lab=cb_ramp}
N 3220 -930 3220 -890 {lab=cb_ramp}
N 3220 -930 3460 -930 {lab=cb_ramp}
N 3220 -830 3220 -800 {lab=ramp_b_n}
N 3220 -800 3220 -770 {lab=ramp_b_n}
N 3220 -800 3320 -800 {lab=ramp_b_n}
N 920 -400 920 -370 {lab=vdd}
N 920 -170 920 -140 {lab=vss}
N 500 -460 700 -460 {lab=mix_a}
N 500 -160 700 -160 {lab=mix_a}
N 700 -460 700 -270 {lab=mix_a}
N 700 -270 700 -160 {lab=mix_a}
N 700 -270 840 -270 {lab=mix_a}
N 840 -340 880 -340 {lab=mix_a}
N 840 -340 840 -270 {lab=mix_a}
N 840 -270 840 -200 {lab=mix_a}
N 840 -200 880 -200 {lab=mix_a}
N 920 -310 920 -270 {lab=p1a}
N 920 -270 920 -230 {lab=p1a}
N 920 -270 1100 -270 {lab=p1a}
N 2220 -400 2220 -370 {lab=vdd}
N 2220 -170 2220 -140 {lab=vss}
N 1800 -460 2000 -460 {lab=mix_b}
N 1800 -160 2000 -160 {lab=mix_b}
N 2000 -460 2000 -270 {lab=mix_b}
N 2000 -270 2000 -160 {lab=mix_b}
N 2000 -270 2140 -270 {lab=mix_b}
N 2140 -340 2180 -340 {lab=mix_b}
N 2140 -340 2140 -270 {lab=mix_b}
N 2140 -270 2140 -200 {lab=mix_b}
N 2140 -200 2180 -200 {lab=mix_b}
N 2220 -310 2220 -270 {lab=p1b}
N 2220 -270 2220 -230 {lab=p1b}
N 2220 -270 2400 -270 {lab=p1b}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=ca}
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
C {xschem/coarse_cell.sym} 0 -1000 0 0 {name=xspan}
C {lab_pin.sym} 0 -1110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -890 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -160 -1040 0 0 {name=l3 lab=ca}
C {lab_pin.sym} -160 -1000 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -160 -960 0 0 {name=l5 lab=cb}
C {lab_pin.sym} -40 -890 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 140 -960 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 260 -1040 0 0 {name=l8 lab=span_forward}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1080 0 0 {name=Mlp[0..2] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -940 0 0 {name=Mln[0..2] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -910 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 -1050 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -970 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 -1080 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -940 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1080 0 0 {name=Mpa[0..7] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -940 0 0 {name=Mna[0..7] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1080 0 0 {name=Mpb[0..7] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -940 0 0 {name=Mnb[0..7] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1120 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1000 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -860 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -740 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1120 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1000 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -860 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -740 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {xschem/tbuf.sym} 400 -420 0 0 {name=xmix_a_ca_[0..7]}
C {lab_pin.sym} 400 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 400 -310 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 180 -460 0 0 {name=l29 lab=ca_ramp}
C {lab_pin.sym} 180 -440 0 0 {name=l30 lab=f1a_[0..7]_n}
C {lab_pin.sym} 180 -420 0 0 {name=l31 lab=f1a_[0..7]}
C {xschem/tbuf.sym} 400 -120 0 0 {name=xmix_a_cb_[0..7]}
C {lab_pin.sym} 400 -230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 400 -10 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 180 -160 0 0 {name=l34 lab=cb_ramp}
C {lab_pin.sym} 180 -140 0 0 {name=l35 lab=f1a_[0..7]}
C {lab_pin.sym} 180 -120 0 0 {name=l36 lab=f1a_[0..7]_n}
C {xschem/tbuf.sym} 1700 -420 0 0 {name=xmix_b_ca_[0..7]}
C {lab_pin.sym} 1700 -530 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1700 -310 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1480 -460 0 0 {name=l39 lab=ca_ramp}
C {lab_pin.sym} 1480 -440 0 0 {name=l40 lab=f1b_[0..7]_n}
C {lab_pin.sym} 1480 -420 0 0 {name=l41 lab=f1b_[0..7]}
C {xschem/tbuf.sym} 1700 -120 0 0 {name=xmix_b_cb_[0..7]}
C {lab_pin.sym} 1700 -230 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1700 -10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1480 -160 0 0 {name=l44 lab=cb_ramp}
C {lab_pin.sym} 1480 -140 0 0 {name=l45 lab=f1b_[0..7]}
C {lab_pin.sym} 1480 -120 0 0 {name=l46 lab=f1b_[0..7]_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -340 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1120 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2420 -1000 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2420 -860 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2420 -740 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2420 -1180 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2420 -680 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2320 -1120 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 2320 -740 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 2140 -930 0 0 {name=l55 lab=ca}
C {lab_wire.sym} 2480 -1060 0 0 {name=l56 lab=ramp_a_p}
C {lab_pin.sym} 2660 -930 0 1 {name=l57 lab=ca_ramp}
C {lab_wire.sym} 2480 -800 0 0 {name=l58 lab=ramp_a_n}
C {lab_pin.sym} 3220 -1120 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3220 -1000 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 3220 -860 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 3220 -740 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3220 -1180 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3220 -680 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 3120 -1120 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 3120 -740 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 2940 -930 0 0 {name=l67 lab=cb}
C {lab_wire.sym} 3280 -1060 0 0 {name=l68 lab=ramp_b_p}
C {lab_pin.sym} 3460 -930 0 1 {name=l69 lab=cb_ramp}
C {lab_wire.sym} 3280 -800 0 0 {name=l70 lab=ramp_b_n}
C {lab_pin.sym} 920 -340 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 920 -140 0 1 {name=l74 lab=vss}
C {lab_wire.sym} 770 -270 0 0 {name=l75 lab=mix_a}
C {lab_pin.sym} 1100 -270 0 1 {name=l76 lab=p1a}
C {lab_pin.sym} 2220 -340 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2220 -200 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2220 -400 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2220 -140 0 1 {name=l80 lab=vss}
C {lab_wire.sym} 2070 -270 0 0 {name=l81 lab=mix_b}
C {lab_pin.sym} 2400 -270 0 1 {name=l82 lab=p1b}
C {capa.sym} 2240 -900 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 2240 -870 0 1 {name=l83 lab=vss}
C {capa.sym} 3040 -900 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 3040 -870 0 1 {name=l84 lab=vss}
C {capa.sym} 200 -1010 0 0 {name=C3 m=1 value=1f}
C {lab_pin.sym} 200 -980 0 1 {name=l85 lab=vss}
C {capa.sym} 2520 -900 0 0 {name=C4 m=1 value=4f}
C {lab_pin.sym} 2520 -870 0 1 {name=l86 lab=vss}
C {capa.sym} 3320 -900 0 0 {name=C5 m=1 value=4f}
C {lab_pin.sym} 3320 -870 0 1 {name=l87 lab=vss}
C {capa.sym} 770 -240 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 770 -210 0 1 {name=l88 lab=vss}
C {capa.sym} 2070 -240 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 2070 -210 0 1 {name=l89 lab=vss}
C {capa.sym} 2520 -1030 0 0 {name=C8 m=1 value=0.2f}
C {lab_pin.sym} 2520 -1000 0 1 {name=l90 lab=vss}
C {capa.sym} 2520 -770 0 0 {name=C9 m=1 value=0.2f}
C {lab_pin.sym} 2520 -740 0 1 {name=l91 lab=vss}
C {capa.sym} 3320 -1030 0 0 {name=C10 m=1 value=0.2f}
C {lab_pin.sym} 3320 -1000 0 1 {name=l92 lab=vss}
C {capa.sym} 3320 -770 0 0 {name=C11 m=1 value=0.2f}
C {lab_pin.sym} 3320 -740 0 1 {name=l93 lab=vss}
C {capa.sym} 1020 -240 0 0 {name=C12 m=1 value=1f}
C {lab_pin.sym} 1020 -210 0 1 {name=l94 lab=vss}
C {capa.sym} 2320 -240 0 0 {name=C13 m=1 value=1f}
C {lab_pin.sym} 2320 -210 0 1 {name=l95 lab=vss}
C {capa.sym} 1240 -980 0 0 {name=C[14..21] m=1 value=0.8f}
C {lab_pin.sym} 1240 -950 0 1 {name=l96 lab=vss}
C {capa.sym} 1840 -980 0 0 {name=C[22..29] m=1 value=0.8f}
C {lab_pin.sym} 1840 -950 0 1 {name=l97 lab=vss}
