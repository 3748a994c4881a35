v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start taper, the start input falls on its edge} -100 -780 0 0 0.2 0.2 {}
T {w=2.4u pmos, 0.3u nmos: light load on the
input inverter, fast rising edge} 100 -634 0 0 0.16 0.16 {}
T {w=1.6u nmos, 0.4u pmos: skewed for the falling
edge} 600 -634 0 0 0.16 0.16 {}
T {w=3.2u ng=2 pmos, 0.6u nmos: drives the first
chain stage} 1100 -634 0 0 0.16 0.16 {}
T {stop taper into the sampler clocks} -100 -180 0 0 0.2 0.2 {}
T {w=0.95u pmos: delays the stop so that the zero
bin is about one step wide} 100 -34 0 0 0.16 0.16 {}
T {w=3u ng=2 nmos: drives clkb of 32 samplers and
the clock inverter} 600 -34 0 0 0.16 0.16 {}
T {w=6u ng=4 pmos: drives clk of 32 samplers} 1100 -34 0 0 0.16 0.16 {}
T {delay chain, even stages pass the falling edge and odd stages the rising one} 2000 -780 0 0 0.2 0.2 {}
T {xs32 is a dummy stage: same load on t_32 as on every tap} 2000 -420 0 0 0.2 0.2 {}
T {samplers, odd taps fall on the start edge, so q_k is taken from qb where k is even} 2000 -180 0 0 0.2 0.2 {}
T {wire loads} -100 420 0 0 0.2 0.2 {}
T {3 um x 0.2 fF/um} 20 576 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um} 260 576 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um} 500 576 0 0 0.16 0.16 {}
T {140 um x 0.2 fF/um,
along 32 samplers} 740 576 0 0 0.16 0.16 {}
T {140 um x 0.2 fF/um,
along 32 samplers} 980 576 0 0 0.16 0.16 {}
T {6 um x 0.3 fF/um,
stage to stage and
sampler, dense bank} 1220 576 0 0 0.16 0.16 {}
T {1 um x 0.3 fF/um} 1460 576 0 0 0.16 0.16 {}
N 1080 -700 1500 -700 {}
N 1080 -320 1500 -320 {}
N 20 -620 80 -620 {}
N 20 -420 80 -420 {}
N 20 -520 20 -450 {}
N 20 -700 20 -650 {}
N 20 -390 20 -320 {}
N 80 -700 80 -620 {}
N 80 -420 80 -320 {}
N -20 -520 -20 -420 {}
N -200 -520 -20 -520 {}
N 520 -620 580 -620 {}
N 520 -420 580 -420 {}
N 520 -520 520 -450 {}
N 520 -700 520 -650 {}
N 520 -390 520 -320 {}
N 580 -700 580 -620 {}
N 580 -420 580 -320 {}
N 480 -520 480 -420 {}
N 20 -520 480 -520 {}
N 1020 -620 1080 -620 {}
N 1020 -420 1080 -420 {}
N 1020 -520 1020 -450 {}
N 1020 -700 1020 -650 {}
N 1020 -390 1020 -320 {}
N 1080 -700 1080 -620 {}
N 1080 -420 1080 -320 {}
N 980 -520 980 -420 {}
N 520 -520 980 -520 {}
N 1020 -520 1500 -520 {}
N 1080 -100 1500 -100 {}
N 1080 280 1500 280 {}
N 20 -20 80 -20 {}
N 20 180 80 180 {}
N 20 80 20 150 {}
N 20 -100 20 -50 {}
N 20 210 20 280 {}
N 80 -100 80 -20 {}
N 80 180 80 280 {}
N -20 80 -20 180 {}
N -200 80 -20 80 {}
N 520 -20 580 -20 {}
N 520 180 580 180 {}
N 520 80 520 150 {}
N 520 -100 520 -50 {}
N 520 210 520 280 {}
N 580 -100 580 -20 {}
N 580 180 580 280 {}
N 480 80 480 180 {}
N 20 80 480 80 {}
N 1020 -20 1080 -20 {}
N 1020 180 1080 180 {}
N 1020 80 1020 150 {}
N 1020 -100 1020 -50 {}
N 1020 210 1020 280 {}
N 1080 -100 1080 -20 {}
N 1080 180 1080 280 {}
N 980 80 980 180 {}
N 520 80 980 80 {}
N 1020 80 1500 80 {}
N 2100 -580 2200 -580 {bus=true}
N 2400 -580 2500 -580 {bus=true}
N 2900 -580 3000 -580 {bus=true}
N 3200 -580 3300 -580 {bus=true}
N 2100 -40 2200 -40 {bus=true}
N 2140 -20 2200 -20 {}
N 2140 0 2200 0 {}
N 2400 -40 2500 -40 {bus=true}
N 2400 -20 2460 -20 {bus=true}
N 2900 -40 3000 -40 {bus=true}
N 2940 -20 3000 -20 {}
N 2940 0 3000 0 {}
N 3200 -40 3300 -40 {bus=true}
N 3200 -20 3260 -20 {bus=true}
N 3600 120 3700 120 {bus=true}
N 3600 160 3700 160 {bus=true}
N -200 -700 20 -700 {}
N -200 -320 20 -320 {}
N 20 -700 80 -700 {}
N 20 -320 80 -320 {}
N -20 -620 -20 -520 {}
N 80 -700 520 -700 {}
N 80 -320 520 -320 {}
N 520 -700 580 -700 {}
N 520 -320 580 -320 {}
N 20 -590 20 -520 {}
N 480 -620 480 -520 {}
N 580 -700 1020 -700 {}
N 580 -320 1020 -320 {}
N 1020 -700 1080 -700 {}
N 1020 -320 1080 -320 {}
N 520 -590 520 -520 {}
N 980 -620 980 -520 {}
N 1020 -590 1020 -520 {}
N -200 -100 20 -100 {}
N -200 280 20 280 {}
N 20 -100 80 -100 {}
N 20 280 80 280 {}
N -20 -20 -20 80 {}
N 80 -100 520 -100 {}
N 80 280 520 280 {}
N 520 -100 580 -100 {}
N 520 280 580 280 {}
N 20 10 20 80 {}
N 480 -20 480 80 {}
N 580 -100 1020 -100 {}
N 580 280 1020 280 {}
N 1020 -100 1080 -100 {}
N 1020 280 1080 280 {}
N 520 10 520 80 {}
N 980 -20 980 80 {}
N 1020 10 1020 80 {}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -320 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=start}
C {ipin.sym} -200 80 0 0 {name=p4 lab=stop}
C {opin.sym} 3700 120 0 0 {name=p5 lab=q_[0..31]}
C {opin.sym} 3700 160 0 0 {name=p6 lab=qn_[0..31]}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=MPSTART1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MNSTART1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -520 0 1 {name=l1 lab=s_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -620 0 0 {name=MPSTART2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -420 0 0 {name=MNSTART2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -520 0 1 {name=l2 lab=s_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -620 0 0 {name=MPSTART3 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=MNSTART3 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -520 0 1 {name=l3 lab=t_0}
C {lab_pin.sym} 1500 -520 0 1 {name=l4 lab=t_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MPSTOP1 l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNSTOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 80 0 1 {name=l5 lab=b_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=MPSTOP2 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=MNSTOP2 l=0.13u w=3.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 80 0 1 {name=l6 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -20 0 0 {name=MPSTOP3 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MNSTOP3 l=0.13u w=1.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 80 0 1 {name=l7 lab=clk}
C {lab_pin.sym} 1500 80 0 1 {name=l8 lab=clk}
C {lab_pin.sym} -200 280 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -200 -100 0 0 {name=l10 lab=vdd}
C {xschem/tdc_stage_fall.sym} 2300 -560 0 0 {name=xs[0..32..2]}
C {xschem/tdc_stage_rise.sym} 3100 -560 0 0 {name=xs[1..31..2]}
C {lab_pin.sym} 2300 -620 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 2300 -500 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 3100 -620 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 3100 -500 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2100 -580 0 0 {name=l15 lab=t_[0..32..2]}
C {lab_pin.sym} 2500 -580 0 1 {name=l16 lab=t_[1..33..2]}
C {lab_pin.sym} 2900 -580 0 0 {name=l17 lab=t_[1..31..2]}
C {lab_pin.sym} 3300 -580 0 1 {name=l18 lab=t_[2..32..2]}
C {xschem/tdc_sampler.sym} 2300 0 0 0 {name=xq[0..30..2]}
C {xschem/tdc_sampler.sym} 3100 0 0 0 {name=xq[1..31..2]}
C {lab_pin.sym} 2300 -80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2300 80 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2100 -40 0 0 {name=l21 lab=t_[1..31..2]}
C {lab_pin.sym} 2140 -20 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 2140 0 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 2500 -40 0 1 {name=l24 lab=qn_[0..30..2]}
C {lab_pin.sym} 2460 -20 0 1 {name=l25 lab=q_[0..30..2]}
C {lab_pin.sym} 3100 -80 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 3100 80 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2900 -40 0 0 {name=l28 lab=t_[2..32..2]}
C {lab_pin.sym} 2940 -20 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 2940 0 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 3300 -40 0 1 {name=l31 lab=q_[1..31..2]}
C {lab_pin.sym} 3260 -20 0 1 {name=l32 lab=qn_[1..31..2]}
C {lab_pin.sym} 3600 120 0 0 {name=l33 lab=q_[0..31]}
C {lab_pin.sym} 3600 160 0 0 {name=l34 lab=qn_[0..31]}
C {capa.sym} 0 520 0 0 {name=C1 m=1 value=0.6f}
C {lab_pin.sym} 0 490 0 1 {name=l35 lab=s_1}
C {lab_pin.sym} 0 550 0 1 {name=l36 lab=vss}
C {capa.sym} 240 520 0 0 {name=C2 m=1 value=0.6f}
C {lab_pin.sym} 240 490 0 1 {name=l37 lab=s_2}
C {lab_pin.sym} 240 550 0 1 {name=l38 lab=vss}
C {capa.sym} 480 520 0 0 {name=C3 m=1 value=0.6f}
C {lab_pin.sym} 480 490 0 1 {name=l39 lab=b_1}
C {lab_pin.sym} 480 550 0 1 {name=l40 lab=vss}
C {capa.sym} 720 520 0 0 {name=C4 m=1 value=28f}
C {lab_pin.sym} 720 490 0 1 {name=l41 lab=clkb}
C {lab_pin.sym} 720 550 0 1 {name=l42 lab=vss}
C {capa.sym} 960 520 0 0 {name=C5 m=1 value=28f}
C {lab_pin.sym} 960 490 0 1 {name=l43 lab=clk}
C {lab_pin.sym} 960 550 0 1 {name=l44 lab=vss}
C {capa.sym} 1200 520 0 0 {name=C[6..38] m=1 value=1.8f}
C {lab_pin.sym} 1200 490 0 1 {name=l45 lab=t_[0..32]}
C {lab_pin.sym} 1200 550 0 1 {name=l46 lab=vss}
C {capa.sym} 1440 520 0 0 {name=C39 m=1 value=0.3f}
C {lab_pin.sym} 1440 490 0 1 {name=l47 lab=t_33}
C {lab_pin.sym} 1440 550 0 1 {name=l48 lab=vss}
