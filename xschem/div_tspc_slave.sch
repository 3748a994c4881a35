v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharged stage} -100 -160 0 0 0.2 0.2 {}
T {small: M4 must overpower it in reset} 100 -14 0 0 0.16 0.16 {}
T {wide: y must fall before q sags} 100 86 0 0 0.16 0.16 {}
T {as M2} 100 186 0 0 0.16 0.16 {}
T {0.5u beats M1 about three to one} 500 106 0 0 0.16 0.16 {}
T {clocked output stage} 700 -160 0 0 0.2 0.2 {}
T {1u: q drives up to six gates} 1000 -14 0 0 0.16 0.16 {}
T {small: limits the dip of a high q at the clock
edge} 1000 86 0 0 0.16 0.16 {}
T {as M6, clock at the bottom keeps q_stack
charged} 1000 186 0 0 0.16 0.16 {}
T {wire loads} -100 520 0 0 0.2 0.2 {}
T {y: 3 um x 0.2 fF/um,
to the output stage} 120 660 0 0 0.16 0.16 {}
T {y_stack: 1 um x 0.2
fF/um, shared diffusion} 320 660 0 0 0.16 0.16 {}
T {q_stack: 1 um x 0.2
fF/um, shared diffusion} 520 660 0 0 0.16 0.16 {}
N 980 -80 1200 -80 {}
N 980 300 1200 300 {}
N 20 0 80 0 {}
N 20 100 80 100 {}
N 20 200 80 200 {}
N 20 50 20 70 {}
N 20 130 20 170 {}
N 20 -80 20 -30 {}
N 20 230 20 300 {}
N 80 -80 80 0 {}
N 80 200 80 300 {}
N 420 50 420 90 {}
N 420 150 420 300 {}
N -200 100 -20 100 {}
N 920 0 980 0 {}
N 920 100 980 100 {}
N 920 200 980 200 {}
N 920 50 920 70 {}
N 920 130 920 170 {}
N 920 -80 920 -30 {}
N 920 230 920 300 {}
N 980 -80 980 0 {}
N 980 200 980 300 {}
N 420 50 820 50 {}
N 820 0 820 50 {}
N 820 0 880 0 {}
N 820 50 820 100 {}
N 820 100 880 100 {}
N 920 50 1240 50 {}
N 1240 50 1240 100 {}
N 1240 100 1300 100 {}
N 80 100 80 200 {}
N -200 -80 20 -80 {}
N -200 300 20 300 {}
N 20 -80 80 -80 {}
N 20 300 80 300 {}
N 20 50 420 50 {}
N 80 300 420 300 {}
N 980 100 980 200 {}
N 80 -80 920 -80 {}
N 420 300 920 300 {}
N 920 -80 980 -80 {}
N 920 300 980 300 {}
N 920 30 920 50 {}
N 20 30 20 50 {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 400 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 440 0 0 {name=p4 lab=rst}
C {ipin.sym} -200 100 0 0 {name=p5 lab=x}
C {opin.sym} 1300 100 0 0 {name=p6 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 380 120 0 0 {name=l2 lab=rst}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ck}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=ck}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=y_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 50 0 1 {name=l6 lab=y}
C {lab_pin.sym} 880 200 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 920 150 0 1 {name=l8 lab=q_stack}
C {capa.sym} 100 620 0 0 {name=C1 m=1 value=0.6f}
C {lab_pin.sym} 100 590 0 1 {name=l9 lab=y}
C {lab_pin.sym} 100 650 0 1 {name=l10 lab=vss}
C {capa.sym} 300 620 0 0 {name=C2 m=1 value=0.2f}
C {lab_pin.sym} 300 590 0 1 {name=l11 lab=y_stack}
C {lab_pin.sym} 300 650 0 1 {name=l12 lab=vss}
C {capa.sym} 500 620 0 0 {name=C3 m=1 value=0.2f}
C {lab_pin.sym} 500 590 0 1 {name=l13 lab=q_stack}
C {lab_pin.sym} 500 650 0 1 {name=l14 lab=vss}
