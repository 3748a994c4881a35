v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=rst}
C {opin.sym} -400 -920 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {w=0.6u: two in series, rearms x in the low clk phase} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 110 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 20 250 0 0 {name=l10 lab=x}
C {lab_pin.sym} 20 310 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l12 lab=vss}
T {w=0.3u: clears x on reset} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l13 lab=x}
C {lab_pin.sym} 20 390 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l15 lab=y}
C {lab_pin.sym} 20 420 0 0 {name=l16 lab=vdd}
T {w=0.5u: pulls y high on reset} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 20 530 0 0 {name=l18 lab=y}
C {lab_pin.sym} 20 590 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 20 560 0 0 {name=l20 lab=vss}
T {w=0.6u: two in series, sets the clk to output edge} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l21 lab=x}
C {lab_pin.sym} 20 670 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 20 730 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l25 lab=y}
C {lab_pin.sym} 20 810 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=q}
C {lab_pin.sym} 20 840 0 0 {name=l28 lab=vdd}
T {w=1.2u: drives four gates in pfd and tdc} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l29 lab=y}
C {lab_pin.sym} 20 950 0 0 {name=l30 lab=q}
C {lab_pin.sym} 20 1010 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l32 lab=vss}
T {w=0.6u: half the pmos} 40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=q}
C {lab_pin.sym} 420 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vdd}
T {w=0.15u l=0.5u: weak keeper, holds y high between edges} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=MN5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l37 lab=q}
C {lab_pin.sym} 420 110 0 0 {name=l38 lab=y}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l40 lab=vss}
T {w=0.15u l=0.5u: weak keeper, holds y low while up is held} 440 120 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value=0.05f}
C {lab_pin.sym} 1400 -30 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 1400 30 0 0 {name=l42 lab=vss}
T {0.5 um x 0.1 fF/um} 1420 -10 0 0 0.2 0.2 {}
C {capa.sym} 1400 100 0 0 {name=C2 m=1 value=0.3f}
C {lab_pin.sym} 1400 70 0 0 {name=l43 lab=x}
C {lab_pin.sym} 1400 130 0 0 {name=l44 lab=vss}
T {3 um x 0.1 fF/um} 1420 90 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=C3 m=1 value=0.3f}
C {lab_pin.sym} 1400 170 0 0 {name=l45 lab=y}
C {lab_pin.sym} 1400 230 0 0 {name=l46 lab=vss}
T {3 um x 0.1 fF/um} 1420 190 0 0 0.2 0.2 {}
C {capa.sym} 1400 300 0 0 {name=C4 m=1 value=0.05f}
C {lab_pin.sym} 1400 270 0 0 {name=l47 lab=s2}
C {lab_pin.sym} 1400 330 0 0 {name=l48 lab=vss}
T {0.5 um x 0.1 fF/um} 1420 290 0 0 0.2 0.2 {}
