v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock output buffer: four inverters, taper of 3, pmos twice the nmos:
duty moved by under 0.3 % at every corner} -40 -330 0 0 0.2 0.2 {}
T {small: this gate loads dco_out} -60 -250 0 0 0.2 0.2 {}
T {half of M1, equal edges} -60 260 0 0 0.2 0.2 {}
T {three times stage 1} 320 -250 0 0 0.2 0.2 {}
T {half of M3, equal edges} 320 260 0 0 0.2 0.2 {}
T {three times stage 2} 700 -250 0 0 0.2 0.2 {}
T {half of M5, equal edges} 700 260 0 0 0.2 0.2 {}
T {drives the 200 fF clock root} 1080 -250 0 0 0.2 0.2 {}
T {half of M7, equal edges} 1080 260 0 0 0.2 0.2 {}
T {stage_1: 5 um x 0.2 fF/um} 180 20 0 0 0.15 0.15 {}
T {stage_2: 10 um x 0.2 fF/um} 560 20 0 0 0.15 0.15 {}
T {stage_3: 20 um x 0.2 fF/um} 940 20 0 0 0.15 0.15 {}
N 20 -180 20 -130 {lab=vdd}
N 20 130 20 180 {lab=vss}
N -60 -100 -20 -100 {lab=in}
N -60 -100 -60 0 {lab=in}
N -60 0 -60 100 {lab=in}
N -60 100 -20 100 {lab=in}
N 20 -70 20 0 {lab=stage_1}
N 20 0 20 70 {lab=stage_1}
N 400 -180 400 -130 {lab=vdd}
N 400 130 400 180 {lab=vss}
N 320 -100 360 -100 {lab=stage_1}
N 320 -100 320 0 {lab=stage_1}
N 320 0 320 100 {lab=stage_1}
N 320 100 360 100 {lab=stage_1}
N 400 -70 400 0 {lab=stage_2}
N 400 0 400 70 {lab=stage_2}
N 780 -180 780 -130 {lab=vdd}
N 780 130 780 180 {lab=vss}
N 700 -100 740 -100 {lab=stage_2}
N 700 -100 700 0 {lab=stage_2}
N 700 0 700 100 {lab=stage_2}
N 700 100 740 100 {lab=stage_2}
N 780 -70 780 0 {lab=stage_3}
N 780 0 780 70 {lab=stage_3}
N 1160 -180 1160 -130 {lab=vdd}
N 1160 130 1160 180 {lab=vss}
N 1080 -100 1120 -100 {lab=stage_3}
N 1080 -100 1080 0 {lab=stage_3}
N 1080 0 1080 100 {lab=stage_3}
N 1080 100 1120 100 {lab=stage_3}
N 1160 -70 1160 0 {lab=out}
N 1160 0 1160 70 {lab=out}
N 20 0 160 0 {lab=stage_1}
N 160 0 320 0 {lab=stage_1}
N 160 0 160 30 {lab=stage_1}
N 160 90 160 180 {lab=vss}
N 400 0 540 0 {lab=stage_2}
N 540 0 700 0 {lab=stage_2}
N 540 0 540 30 {lab=stage_2}
N 540 90 540 180 {lab=vss}
N 780 0 920 0 {lab=stage_3}
N 920 0 1080 0 {lab=stage_3}
N 920 0 920 30 {lab=stage_3}
N 920 90 920 180 {lab=vss}
N -140 0 -60 0 {lab=in}
N 1160 0 1240 0 {lab=out}
N 20 -180 400 -180 {lab=vdd}
N 400 -180 780 -180 {lab=vdd}
N 780 -180 1160 -180 {lab=vdd}
N -60 -180 20 -180 {lab=vdd}
N 20 180 160 180 {lab=vss}
N 160 180 400 180 {lab=vss}
N 400 180 540 180 {lab=vss}
N 540 180 780 180 {lab=vss}
N 780 180 920 180 {lab=vss}
N 920 180 1160 180 {lab=vss}
N -60 180 20 180 {lab=vss}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=in}
C {opin.sym} -600 -340 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 0 {name=M3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 400 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=M5 l=0.13u w=7.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=M6 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 780 100 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -100 0 0 {name=M7 l=0.13u w=21.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=M8 l=0.13u w=10.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1160 100 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 90 0 0 0 {name=l9 lab=stage_1}
C {capa.sym} 160 60 0 0 {name=C1 m=1 value=1f}
C {lab_wire.sym} 470 0 0 0 {name=l10 lab=stage_2}
C {capa.sym} 540 60 0 0 {name=C2 m=1 value=2f}
C {lab_wire.sym} 850 0 0 0 {name=l11 lab=stage_3}
C {capa.sym} 920 60 0 0 {name=C3 m=1 value=4f}
C {lab_pin.sym} -140 0 0 0 {name=l12 lab=in}
C {lab_pin.sym} 1240 0 0 1 {name=l13 lab=out}
C {lab_pin.sym} -60 -180 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -60 180 0 0 {name=l15 lab=vss}
