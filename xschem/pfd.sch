v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=clr}
C {opin.sym} -400 -900 0 0 {name=p6 lab=up}
C {opin.sym} -400 -880 0 0 {name=p7 lab=dn}
C {xschem/pfd_ff.sym} -100 0 0 0 {name=x1}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 60 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -180 -20 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=rst}
C {lab_pin.sym} -20 -20 0 0 {name=l5 lab=up}
C {xschem/pfd_ff.sym} -100 300 0 0 {name=x2}
C {lab_pin.sym} -100 240 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -100 360 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 280 0 0 {name=l8 lab=fb}
C {lab_pin.sym} -180 300 0 0 {name=l9 lab=rst}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=up}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=both_b}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vdd}
T {w=0.4u: same gate load on up and dn} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=MP11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 140 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 320 110 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=both_b}
C {lab_pin.sym} 320 140 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=MN10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 280 0 0 {name=l19 lab=up}
C {lab_pin.sym} 320 250 0 0 {name=l20 lab=both_b}
C {lab_pin.sym} 320 310 0 0 {name=l21 lab=both_b_mid}
C {lab_pin.sym} 320 280 0 0 {name=l22 lab=vss}
T {w=0.4u: light load on up and dn} 340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 420 0 0 {name=l23 lab=dn}
C {lab_pin.sym} 320 390 0 0 {name=l24 lab=both_b_mid}
C {lab_pin.sym} 320 450 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 320 420 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 560 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 560 0 0 {name=l27 lab=both_b}
C {lab_pin.sym} 320 530 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 320 590 0 0 {name=l29 lab=delay_1}
C {lab_pin.sym} 320 560 0 0 {name=l30 lab=vdd}
T {w=0.6u: sets the reset delay} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l31 lab=both_b}
C {lab_pin.sym} 320 670 0 0 {name=l32 lab=delay_1}
C {lab_pin.sym} 320 730 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l34 lab=vss}
T {w=0.3u: sets the reset delay} 340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 840 0 0 {name=l35 lab=delay_1}
C {lab_pin.sym} 320 810 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 320 870 0 0 {name=l37 lab=delay_2}
C {lab_pin.sym} 320 840 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 980 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 980 0 0 {name=l39 lab=delay_1}
C {lab_pin.sym} 320 950 0 0 {name=l40 lab=delay_2}
C {lab_pin.sym} 320 1010 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 980 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l43 lab=clr}
C {lab_pin.sym} 720 -30 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l45 lab=clr_b}
C {lab_pin.sym} 720 0 0 0 {name=l46 lab=vdd}
T {w=0.6u: clr is static} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 140 0 0 {name=l47 lab=clr}
C {lab_pin.sym} 720 110 0 0 {name=l48 lab=clr_b}
C {lab_pin.sym} 720 170 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 720 140 0 0 {name=l50 lab=vss}
T {w=0.3u: clr is static} 740 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 280 0 0 {name=MP20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 280 0 0 {name=l51 lab=delay_2}
C {lab_pin.sym} 720 250 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 720 310 0 0 {name=l53 lab=rst}
C {lab_pin.sym} 720 280 0 0 {name=l54 lab=vdd}
T {w=0.6u: drives rst into both flip-flops} 740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 420 0 0 {name=MP21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 420 0 0 {name=l55 lab=clr_b}
C {lab_pin.sym} 720 390 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 720 450 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 720 420 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=MN20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 560 0 0 {name=l59 lab=delay_2}
C {lab_pin.sym} 720 530 0 0 {name=l60 lab=rst}
C {lab_pin.sym} 720 590 0 0 {name=l61 lab=rst_mid}
C {lab_pin.sym} 720 560 0 0 {name=l62 lab=vss}
T {w=0.6u: drives rst into both flip-flops} 740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MN21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 700 0 0 {name=l63 lab=clr_b}
C {lab_pin.sym} 720 670 0 0 {name=l64 lab=rst_mid}
C {lab_pin.sym} 720 730 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l66 lab=vss}
C {capa.sym} 2800 0 0 0 {name=C1 m=1 value=1.2f}
C {lab_pin.sym} 2800 -30 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 2800 30 0 0 {name=l68 lab=vss}
T {12 um x 0.1 fF/um, to both flip-flops} 2820 -10 0 0 0.2 0.2 {}
C {capa.sym} 2800 100 0 0 {name=C2 m=1 value=0.3f}
C {lab_pin.sym} 2800 70 0 0 {name=l69 lab=both_b}
C {lab_pin.sym} 2800 130 0 0 {name=l70 lab=vss}
T {3 um x 0.1 fF/um} 2820 90 0 0 0.2 0.2 {}
C {capa.sym} 2800 200 0 0 {name=C3 m=1 value=0.05f}
C {lab_pin.sym} 2800 170 0 0 {name=l71 lab=both_b_mid}
C {lab_pin.sym} 2800 230 0 0 {name=l72 lab=vss}
T {0.5 um x 0.1 fF/um} 2820 190 0 0 0.2 0.2 {}
C {capa.sym} 2800 300 0 0 {name=C4 m=1 value=0.2f}
C {lab_pin.sym} 2800 270 0 0 {name=l73 lab=delay_1}
C {lab_pin.sym} 2800 330 0 0 {name=l74 lab=vss}
T {2 um x 0.1 fF/um} 2820 290 0 0 0.2 0.2 {}
C {capa.sym} 2800 400 0 0 {name=C5 m=1 value=0.2f}
C {lab_pin.sym} 2800 370 0 0 {name=l75 lab=delay_2}
C {lab_pin.sym} 2800 430 0 0 {name=l76 lab=vss}
T {2 um x 0.1 fF/um} 2820 390 0 0 0.2 0.2 {}
C {capa.sym} 2800 500 0 0 {name=C6 m=1 value=0.3f}
C {lab_pin.sym} 2800 470 0 0 {name=l77 lab=clr_b}
C {lab_pin.sym} 2800 530 0 0 {name=l78 lab=vss}
T {3 um x 0.1 fF/um} 2820 490 0 0 0.2 0.2 {}
C {capa.sym} 2800 600 0 0 {name=C7 m=1 value=0.05f}
C {lab_pin.sym} 2800 570 0 0 {name=l79 lab=rst_mid}
C {lab_pin.sym} 2800 630 0 0 {name=l80 lab=vss}
T {0.5 um x 0.1 fF/um} 2820 590 0 0 0.2 0.2 {}
