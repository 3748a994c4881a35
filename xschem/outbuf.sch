v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=in}
C {opin.sym} -600 -340 0 0 {name=p4 lab=out}
T {taper of 3, pmos twice the nmos: duty moved by under 0.3 % at every corner} -100 -600 0 0 0.2 0.2 {}
T {small: this gate loads the ring} 40 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -480 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -420 0 0 {name=l3 lab=stage_1}
C {lab_pin.sym} 20 -450 0 0 {name=l4 lab=vdd}
T {half of M1, equal edges} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -280 0 0 {name=l6 lab=stage_1}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=vss}
T {three times stage 1} 440 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=M3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -450 0 0 {name=l9 lab=stage_1}
C {lab_pin.sym} 420 -480 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -420 0 0 {name=l11 lab=stage_2}
C {lab_pin.sym} 420 -450 0 0 {name=l12 lab=vdd}
T {half of M3, equal edges} 440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l13 lab=stage_1}
C {lab_pin.sym} 420 -280 0 0 {name=l14 lab=stage_2}
C {lab_pin.sym} 420 -220 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -250 0 0 {name=l16 lab=vss}
T {three times stage 2} 840 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=M5 l=0.13u w=7.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l17 lab=stage_2}
C {lab_pin.sym} 820 -480 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -420 0 0 {name=l19 lab=stage_3}
C {lab_pin.sym} 820 -450 0 0 {name=l20 lab=vdd}
T {half of M5, equal edges} 840 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M6 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=l21 lab=stage_2}
C {lab_pin.sym} 820 -280 0 0 {name=l22 lab=stage_3}
C {lab_pin.sym} 820 -220 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -250 0 0 {name=l24 lab=vss}
T {drives the 200 fF clock root} 1240 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=M7 l=0.13u w=21.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l25 lab=stage_3}
C {lab_pin.sym} 1220 -480 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -420 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1220 -450 0 0 {name=l28 lab=vdd}
T {half of M7, equal edges} 1240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=M8 l=0.13u w=10.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -250 0 0 {name=l29 lab=stage_3}
C {lab_pin.sym} 1220 -280 0 0 {name=l30 lab=out}
C {lab_pin.sym} 1220 -220 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -250 0 0 {name=l32 lab=vss}
T {stage_1: 5 um x 0.1 fF/um} 30 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 0 0 0 {name=C1 m=1 value=0.5f}
C {lab_pin.sym} 0 -30 0 0 {name=l33 lab=stage_1}
C {lab_pin.sym} 0 30 0 0 {name=l34 lab=vss}
T {stage_2: 10 um x 0.1 fF/um} 430 -10 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C2 m=1 value=1.0f}
C {lab_pin.sym} 400 -30 0 0 {name=l35 lab=stage_2}
C {lab_pin.sym} 400 30 0 0 {name=l36 lab=vss}
T {stage_3: 20 um x 0.1 fF/um} 830 -10 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C3 m=1 value=2.0f}
C {lab_pin.sym} 800 -30 0 0 {name=l37 lab=stage_3}
C {lab_pin.sym} 800 30 0 0 {name=l38 lab=vss}
