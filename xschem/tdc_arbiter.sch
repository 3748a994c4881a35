v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=clkb}
C {opin.sym} -400 -880 0 0 {name=p7 lab=sign}
T {cross-coupled nand mutex, upwin falls when up rises first} -200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=up}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=upwin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {w=0.4u: same gate load on up and dn} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MPA1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=dnwin}
C {lab_pin.sym} 20 110 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=upwin}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNA0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l9 lab=up}
C {lab_pin.sym} 20 250 0 0 {name=l10 lab=upwin}
C {lab_pin.sym} 20 310 0 0 {name=l11 lab=upwin_mid}
C {lab_pin.sym} 20 280 0 0 {name=l12 lab=vss}
T {w=0.4u: resolves in a few ps} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNA1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l13 lab=dnwin}
C {lab_pin.sym} 20 390 0 0 {name=l14 lab=upwin_mid}
C {lab_pin.sym} 20 450 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPB0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 20 530 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 590 0 0 {name=l19 lab=dnwin}
C {lab_pin.sym} 20 560 0 0 {name=l20 lab=vdd}
T {w=0.4u: same gate load on up and dn} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPB1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l21 lab=upwin}
C {lab_pin.sym} 20 670 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l23 lab=dnwin}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNB0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 20 810 0 0 {name=l26 lab=dnwin}
C {lab_pin.sym} 20 870 0 0 {name=l27 lab=dnwin_mid}
C {lab_pin.sym} 20 840 0 0 {name=l28 lab=vss}
T {w=0.4u: resolves in a few ps} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MNB1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l29 lab=upwin}
C {lab_pin.sym} 20 950 0 0 {name=l30 lab=dnwin_mid}
C {lab_pin.sym} 20 1010 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l32 lab=vss}
C {xschem/tdc_sampler.sym} 1200 400 0 0 {name=x1}
C {lab_pin.sym} 1200 320 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1200 480 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1120 360 0 0 {name=l35 lab=upwin}
C {lab_pin.sym} 1120 380 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 1120 400 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 1280 360 0 0 {name=l38 lab=upwin_q}
C {lab_pin.sym} 1280 380 0 0 {name=l39 lab=sign}
C {capa.sym} 1600 0 0 0 {name=C1 m=1 value=0.4f}
C {lab_pin.sym} 1600 -30 0 0 {name=l40 lab=upwin}
C {lab_pin.sym} 1600 30 0 0 {name=l41 lab=vss}
T {4 um x 0.1 fF/um} 1620 -10 0 0 0.2 0.2 {}
C {capa.sym} 1600 100 0 0 {name=C2 m=1 value=0.4f}
C {lab_pin.sym} 1600 70 0 0 {name=l42 lab=dnwin}
C {lab_pin.sym} 1600 130 0 0 {name=l43 lab=vss}
T {4 um x 0.1 fF/um} 1620 90 0 0 0.2 0.2 {}
C {capa.sym} 1600 200 0 0 {name=C3 m=1 value=0.05f}
C {lab_pin.sym} 1600 170 0 0 {name=l44 lab=upwin_mid}
C {lab_pin.sym} 1600 230 0 0 {name=l45 lab=vss}
T {0.5 um x 0.1 fF/um} 1620 190 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=C4 m=1 value=0.05f}
C {lab_pin.sym} 1600 270 0 0 {name=l46 lab=dnwin_mid}
C {lab_pin.sym} 1600 330 0 0 {name=l47 lab=vss}
T {0.5 um x 0.1 fF/um} 1620 290 0 0 0.2 0.2 {}
C {capa.sym} 1600 400 0 0 {name=C5 m=1 value=0.1f}
C {lab_pin.sym} 1600 370 0 0 {name=l48 lab=upwin_q}
C {lab_pin.sym} 1600 430 0 0 {name=l49 lab=vss}
T {1 um x 0.1 fF/um} 1620 390 0 0 0.2 0.2 {}
