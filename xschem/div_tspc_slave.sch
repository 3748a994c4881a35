v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=ck}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=rst}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=x}
C {opin.sym} -600 -300 0 0 {name=p6 lab=q}
T {precharged stage} -100 -560 0 0 0.2 0.2 {}
T {small: M4 must overpower it in reset} 40 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 -480 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -420 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 -450 0 0 {name=l4 lab=vdd}
T {wide: y must fall before q sags} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=x}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=y}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=y_stack}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
T {as M2} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 20 -180 0 0 {name=l10 lab=y_stack}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=vss}
T {0.5u beats M1 about three to one} 340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l13 lab=rst}
C {lab_pin.sym} 320 -330 0 0 {name=l14 lab=y}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=vss}
T {clocked output stage} 600 -560 0 0 0.2 0.2 {}
T {1u: q drives up to six gates} 740 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -450 0 0 {name=l17 lab=y}
C {lab_pin.sym} 720 -480 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 720 -420 0 0 {name=l19 lab=q}
C {lab_pin.sym} 720 -450 0 0 {name=l20 lab=vdd}
T {small: limits the dip of a high q at the clock edge} 740 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l21 lab=y}
C {lab_pin.sym} 720 -330 0 0 {name=l22 lab=q}
C {lab_pin.sym} 720 -270 0 0 {name=l23 lab=q_stack}
C {lab_pin.sym} 720 -300 0 0 {name=l24 lab=vss}
T {as M6, clock at the bottom keeps q_stack charged} 740 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 720 -180 0 0 {name=l26 lab=q_stack}
C {lab_pin.sym} 720 -120 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l28 lab=vss}
T {y: 3 um x 0.1 fF/um} 330 -110 0 0 0.2 0.2 {}
C {capa.sym} 300 -100 0 0 {name=C1 m=1 value=0.3f}
C {lab_pin.sym} 300 -130 0 0 {name=l29 lab=y}
C {lab_pin.sym} 300 -70 0 0 {name=l30 lab=vss}
T {y_stack: 1 um x 0.1 fF/um} 1030 -310 0 0 0.2 0.2 {}
C {capa.sym} 1000 -300 0 0 {name=C2 m=1 value=0.1f}
C {lab_pin.sym} 1000 -330 0 0 {name=l31 lab=y_stack}
C {lab_pin.sym} 1000 -270 0 0 {name=l32 lab=vss}
T {q_stack: 1 um x 0.1 fF/um} 1030 -110 0 0 0.2 0.2 {}
C {capa.sym} 1000 -100 0 0 {name=C3 m=1 value=0.1f}
C {lab_pin.sym} 1000 -130 0 0 {name=l33 lab=q_stack}
C {lab_pin.sym} 1000 -70 0 0 {name=l34 lab=vss}
