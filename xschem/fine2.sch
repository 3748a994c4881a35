v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {code complements, one inverter per bit (vector instances, 8 wide)} -160 -500 0 0 0.2 0.2 {}
T {w=1.2u: the retimed line's complement follows it within about 40 ps at slow} 110 -390 0 0 0.2 0.2 {}
T {w=0.6u: half the pmos} 110 -250 0 0 0.2 0.2 {}
T {8 um x 0.2 fF/um,
to both buffers} 440 -280 0 0 0.2 0.2 {}
T {interpolator, f2_k moves buffer k from p1a to p1b (vector instances, 8 wide); its buffers are starved, so each enabled one
adds a fixed current to the mixing node, and a restoring inverter drives the ring node, which is possible
because fine1's ramps come straight from the coarse cells' starved muxes} -160 -60 0 0 0.2 0.2 {}
T {f2_7 is always low, xb_7 only balances the load on p1b} 140 520 0 0 0.2 0.2 {}
T {clock driver: outbuf and the divider hang here, so the ring node carries only coarse cell 0} 760 30 0 0 0.2 0.2 {}
T {w=1.2u: small, it loads the ring} 910 110 0 0 0.2 0.2 {}
T {half the pmos
for equal edges} 910 250 0 0 0.2 0.2 {}
T {w=4u ng=2: drives the wires
to outbuf and the divider} 1210 110 0 0 0.2 0.2 {}
T {half the pmos
for equal edges} 1210 250 0 0 0.2 0.2 {}
T {5 um x 0.2 fF/um,
to the port} 1160 220 0 0 0.2 0.2 {}
N 20 -440 20 -410 {lab=vdd}
N 20 -210 20 -180 {lab=vss}
N -80 -380 -20 -380 {lab=f2_[0..7] bus=true}
N -80 -380 -80 -310 {lab=f2_[0..7] bus=true}
N -80 -310 -80 -240 {lab=f2_[0..7] bus=true}
N -80 -240 -20 -240 {lab=f2_[0..7] bus=true}
N -200 -310 -80 -310 {lab=f2_[0..7] bus=true}
N 20 -350 20 -310 {lab=f2_[0..7]_n bus=true}
N 20 -310 20 -270 {lab=f2_[0..7]_n bus=true}
N 20 -310 420 -310 {lab=f2_[0..7]_n bus=true}
N 0 -30 0 0 {lab=vdd}
N 0 200 0 230 {lab=vss}
N -220 40 -100 40 {lab=p1a}
N -220 60 -100 60 {lab=f2_[0..7]_n bus=true}
N -220 80 -100 80 {lab=f2_[0..7] bus=true}
N 0 270 0 300 {lab=vdd}
N 0 500 0 530 {lab=vss}
N -220 340 -100 340 {lab=p1b}
N -220 360 -100 360 {lab=f2_[0..7] bus=true}
N -220 380 -100 380 {lab=f2_[0..7]_n bus=true}
N 100 40 400 40 {lab=mix}
N 100 340 400 340 {lab=mix}
N 400 40 400 190 {lab=mix}
N 400 190 400 340 {lab=mix}
N 400 190 480 190 {lab=mix}
N 820 60 820 90 {lab=vdd}
N 820 290 820 320 {lab=vss}
N 760 120 780 120 {lab=ring}
N 760 120 760 190 {lab=ring}
N 760 190 760 260 {lab=ring}
N 760 260 780 260 {lab=ring}
N 820 150 820 190 {lab=tap}
N 820 190 820 230 {lab=tap}
N 820 190 1060 190 {lab=tap}
N 1060 120 1080 120 {lab=tap}
N 1060 120 1060 190 {lab=tap}
N 1060 190 1060 260 {lab=tap}
N 1060 260 1080 260 {lab=tap}
N 1120 60 1120 90 {lab=vdd}
N 1120 290 1120 320 {lab=vss}
N 1120 150 1120 190 {lab=dco_out}
N 1120 190 1120 230 {lab=dco_out}
N 1120 190 1300 190 {lab=dco_out}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=p1a}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=p1b}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=f2_0}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=f2_1}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=f2_2}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=f2_3}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=f2_4}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=f2_5}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=f2_6}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=f2_7}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=vbn}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=vbp}
C {opin.sym} -600 -160 0 0 {name=p13 lab=ring}
C {opin.sym} -600 -140 0 0 {name=p14 lab=dco_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=Mp[0..7] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=Mn[0..7] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -440 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -200 -310 0 0 {name=l5 lab=f2_[0..7]}
C {lab_wire.sym} 340 -310 0 0 {name=l6 lab=f2_[0..7]_n}
C {lab_pin.sym} 420 -250 0 1 {name=l7 lab=vss}
C {xschem/tbuf_fast.sym} 0 100 0 0 {name=xa_[0..7]}
C {lab_pin.sym} 0 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -220 40 0 0 {name=l10 lab=p1a}
C {lab_pin.sym} -220 60 0 0 {name=l11 lab=f2_[0..7]_n}
C {lab_pin.sym} -220 80 0 0 {name=l12 lab=f2_[0..7]}
C {xschem/tbuf_fast.sym} 0 400 0 0 {name=xb_[0..7]}
C {lab_pin.sym} 0 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 0 530 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -220 340 0 0 {name=l17 lab=p1b}
C {lab_pin.sym} -220 360 0 0 {name=l18 lab=f2_[0..7]}
C {lab_pin.sym} -220 380 0 0 {name=l19 lab=f2_[0..7]_n}
C {lab_wire.sym} 420 190 0 0 {name=l22 lab=mix}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 320 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 1000 190 0 0 {name=l27 lab=tap}
C {lab_pin.sym} 1300 190 0 1 {name=l28 lab=dco_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1120 260 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1120 60 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 320 0 1 {name=l34 lab=vss}
C {capa.sym} 940 220 0 0 {name=C11 m=1 value=0.4f}
C {lab_pin.sym} 940 250 0 1 {name=l35 lab=vss}
C {capa.sym} 440 220 0 0 {name=C1 m=1 value=9f}
C {lab_pin.sym} 440 250 0 1 {name=l29 lab=vss}
C {capa.sym} 1140 220 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 1140 250 0 1 {name=l30 lab=vss}
C {capa.sym} 420 -280 0 0 {name=C[3..10] m=1 value=1.6f}
T {restoring inverter} 500 30 0 0 0.2 0.2 {}
T {w=4u ng=2: drives cell 0's nand
over 30 um and the clock driver} 580 80 0 0 0.2 0.2 {}
T {w=2u ng=2: half the pmos} 580 300 0 0 0.2 0.2 {}
T {30 um x 0.3 fF/um,
across 16 buffer outputs} 330 260 0 0 0.2 0.2 {}
T {5 um x 0.2 fF/um,
inside the block} 720 260 0 0 0.2 0.2 {}
N -220 100 -100 100 {lab=vbn}
N -220 120 -100 120 {lab=vbp}
N -220 400 -100 400 {lab=vbn}
N -220 420 -100 420 {lab=vbp}
N 480 120 520 120 {lab=mix}
N 480 120 480 190 {lab=mix}
N 480 190 480 260 {lab=mix}
N 480 260 520 260 {lab=mix}
N 560 150 560 190 {lab=ring}
N 560 190 560 230 {lab=ring}
N 560 190 760 190 {lab=ring}
C {lab_pin.sym} -220 100 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -220 120 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} -220 400 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} -220 420 0 0 {name=l21 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 120 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 260 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 90 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 560 120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 560 260 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 560 290 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 660 190 0 0 {name=l40 lab=ring}
C {capa.sym} 700 220 0 0 {name=C12 m=1 value=1f}
C {lab_pin.sym} 700 250 0 1 {name=l41 lab=vss}
