v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static, minimum size} 1810 -150 0 0 0.2 0.2 {}
T {static, minimum size} 1810 -10 0 0 0.2 0.2 {}
T {stacked pull-down replica,
0.26 um long to hold about 50 uA} 110 -10 0 0 0.2 0.2 {}
T {same as M3, gate on en
stops the current} 110 80 0 0 0.2 0.2 {}
T {diode, vbp near 0.25 V} 110 -150 0 0 0.2 0.2 {}
T {same as M5, copies
the current to vbn} 610 -150 0 0 0.2 0.2 {}
T {diode, vbn near 0.67 V} 610 -10 0 0 0.2 0.2 {}
T {holds vbp at vdd
while en is low} -390 -150 0 0 0.2 0.2 {}
T {holds vbn at vss
while en is low} 1310 -10 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um,
shared diffusion} 400 75 0 0 0.2 0.2 {}
T {5 um x 0.2 fF/um,
to the off switch} 1900 -40 0 0 0.2 0.2 {}
T {20 um x 0.2 fF/um,
inside the block} 970 -30 0 0 0.2 0.2 {}
T {20 um x 0.2 fF/um,
inside the block} -230 -50 0 0 0.2 0.2 {}
T {off state} -540 -330 0 0 0.2 0.2 {}
T {pmos reference and replica of the coarse cell's stacked pull-down} -40 -330 0 0 0.2 0.2 {}
T {pmos mirror and nmos reference} 460 -330 0 0 0.2 0.2 {}
T {off state} 1160 -330 0 0 0.2 0.2 {}
T {enable complement} 1660 -330 0 0 0.2 0.2 {}
N -480 -200 -480 -170 {lab=vdd}
N 20 -200 20 -170 {lab=vdd}
N 520 -200 520 -170 {lab=vdd}
N 1720 -200 1720 -170 {lab=vdd}
N -560 -200 -480 -200 {lab=vdd}
N -480 -200 20 -200 {lab=vdd}
N 20 -200 520 -200 {lab=vdd}
N 520 -200 1720 -200 {lab=vdd}
N 20 120 20 180 {lab=vss}
N 520 30 520 180 {lab=vss}
N 1220 30 1220 180 {lab=vss}
N 1720 30 1720 180 {lab=vss}
N -140 180 20 180 {lab=vss}
N 20 180 520 180 {lab=vss}
N 520 180 1220 180 {lab=vss}
N 1220 180 1720 180 {lab=vss}
N -40 -140 -20 -140 {lab=vbp}
N -40 -140 -40 -80 {lab=vbp}
N 20 -110 20 -80 {lab=vbp}
N 20 -80 20 -30 {lab=vbp}
N -480 -110 -480 -80 {lab=vbp}
N -560 -80 -480 -80 {lab=vbp}
N -480 -80 -40 -80 {lab=vbp}
N -40 -80 20 -80 {lab=vbp}
N 20 -80 440 -80 {lab=vbp}
N 440 -140 440 -80 {lab=vbp}
N 440 -140 480 -140 {lab=vbp}
N 20 30 20 45 {lab=replica}
N 20 45 20 60 {lab=replica}
N 20 45 380 45 {lab=replica}
N 520 -110 520 -60 {lab=vbn}
N 520 -60 520 -30 {lab=vbn}
N 460 0 480 0 {lab=vbn}
N 460 -60 460 0 {lab=vbn}
N 460 -60 520 -60 {lab=vbn}
N 520 -60 1220 -60 {lab=vbn}
N 1220 -60 1220 -30 {lab=vbn}
N 1220 -100 1220 -60 {lab=vbn}
N -60 0 -20 0 {lab=en}
N -60 0 -60 45 {lab=en}
N -60 45 -60 90 {lab=en}
N -60 90 -20 90 {lab=en}
N -140 45 -60 45 {lab=en}
N -560 -140 -520 -140 {lab=en}
N 1140 0 1180 0 {lab=en_n}
N 1640 -140 1680 -140 {lab=en}
N 1640 -140 1640 -70 {lab=en}
N 1640 -70 1640 0 {lab=en}
N 1640 0 1680 0 {lab=en}
N 1580 -70 1640 -70 {lab=en}
N 1720 -110 1720 -70 {lab=en_n}
N 1720 -70 1720 -30 {lab=en_n}
N 1720 -70 1880 -70 {lab=en_n}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=en}
C {opin.sym} -600 -340 0 0 {name=p4 lab=vbn}
C {opin.sym} -600 -320 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -140 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M4 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -140 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 380 75 0 0 {name=C1 m=1 value=0.2f}
C {capa.sym} 1880 -40 0 0 {name=C2 m=1 value=1f}
C {capa.sym} 950 -30 0 0 {name=C3 m=1 value=4f}
C {capa.sym} -250 -50 0 0 {name=C4 m=1 value=4f}
C {lab_pin.sym} 1720 -140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 520 -140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -140 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 380 105 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1880 -10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 950 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -250 -20 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -560 -200 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -140 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -560 -80 0 0 {name=l16 lab=vbp}
C {lab_wire.sym} -40 -80 0 0 {name=l17 lab=vbp}
C {lab_wire.sym} 300 45 0 0 {name=l18 lab=replica}
C {lab_wire.sym} 950 -60 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1220 -100 0 1 {name=l20 lab=vbn}
C {lab_pin.sym} -140 45 0 0 {name=l21 lab=en}
C {lab_pin.sym} -560 -140 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1140 0 0 0 {name=l23 lab=en_n}
C {lab_pin.sym} 1580 -70 0 0 {name=l24 lab=en}
C {lab_wire.sym} 1800 -70 0 0 {name=l25 lab=en_n}
