v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset path} 500 -160 0 0 0.2 0.2 {}
T {w=0.4u: same gate load on up and dn} 700 -14 0 0 0.16 0.16 {}
T {w=0.4u: light load on up and dn} 700 186 0 0 0.16 0.16 {}
T {w=0.6u: sets the reset delay} 1300 -14 0 0 0.16 0.16 {}
T {w=0.3u: sets the reset delay} 1300 186 0 0 0.16 0.16 {}
T {w=0.6u: clr is static} 3100 -14 0 0 0.16 0.16 {}
T {w=0.3u: clr is static} 3100 286 0 0 0.16 0.16 {}
T {w=0.6u: drives rst into both flip-flops} 2500 -14 0 0 0.16 0.16 {}
T {w=0.6u: drives rst into both flip-flops} 2500 186 0 0 0.16 0.16 {}
T {wire loads} 500 480 0 0 0.2 0.2 {}
T {12 um x 0.2 fF/um,
to both flip-flops} 620 636 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um,
nand to the delay} 820 636 0 0 0.16 0.16 {}
T {0.5 um x 0.2 fF/um,
shared diffusion} 1020 636 0 0 0.16 0.16 {}
T {2 um x 0.2 fF/um,
delay stage to stage} 1220 636 0 0 0.16 0.16 {}
T {2 um x 0.2 fF/um,
delay to the rst gate} 1420 636 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um,
clr inverter to the
rst gate} 1620 636 0 0 0.16 0.16 {}
T {0.5 um x 0.2 fF/um,
shared diffusion} 1820 636 0 0 0.16 0.16 {}
N 3080 -80 3300 -80 {}
N 3080 400 3300 400 {}
N -200 -20 -100 -20 {}
N -200 280 -100 280 {}
N 100 -20 250 -20 {}
N 100 280 250 280 {}
N 620 0 680 0 {}
N 620 -80 620 -30 {}
N 680 -80 680 0 {}
N 820 0 880 0 {}
N 820 -80 820 -30 {}
N 880 -80 880 0 {}
N 620 200 680 200 {}
N 620 300 680 300 {}
N 620 230 620 270 {}
N 620 330 620 400 {}
N 680 300 680 400 {}
N 620 100 620 170 {}
N 820 30 820 100 {}
N 820 100 1180 100 {}
N 1220 0 1280 0 {}
N 1220 200 1280 200 {}
N 1220 100 1220 170 {}
N 1220 -80 1220 -30 {}
N 1220 230 1220 400 {}
N 1280 -80 1280 0 {}
N 1280 200 1280 400 {}
N 1180 100 1180 200 {}
N 1620 0 1680 0 {}
N 1620 200 1680 200 {}
N 1620 100 1620 170 {}
N 1620 -80 1620 -30 {}
N 1620 230 1620 400 {}
N 1680 -80 1680 0 {}
N 1680 200 1680 400 {}
N 1580 100 1580 200 {}
N 1220 100 1580 100 {}
N 3020 0 3080 0 {}
N 3020 300 3080 300 {}
N 3020 150 3020 270 {}
N 3020 -80 3020 -30 {}
N 3020 330 3020 400 {}
N 3080 -80 3080 0 {}
N 3080 300 3080 400 {}
N 2980 150 2980 300 {}
N 2900 150 2980 150 {}
N 3020 150 3100 150 {}
N 2420 0 2480 0 {}
N 2420 -80 2420 -30 {}
N 2480 -80 2480 0 {}
N 2620 0 2680 0 {}
N 2620 -80 2620 -30 {}
N 2680 -80 2680 0 {}
N 2420 200 2480 200 {}
N 2420 300 2480 300 {}
N 2420 230 2420 270 {}
N 2420 330 2420 400 {}
N 2480 300 2480 400 {}
N 2420 100 2420 170 {}
N 2620 30 2620 100 {}
N 2620 100 2860 100 {}
N 1620 100 2340 100 {}
N 2340 0 2380 0 {}
N 2340 100 2340 200 {}
N 2340 200 2380 200 {}
N 400 -80 620 -80 {}
N 620 -80 680 -80 {}
N 680 -80 820 -80 {}
N 820 -80 880 -80 {}
N 680 200 680 300 {}
N 400 400 620 400 {}
N 620 400 680 400 {}
N 620 100 820 100 {}
N 1180 0 1180 100 {}
N 880 -80 1220 -80 {}
N 680 400 1220 400 {}
N 1220 -80 1280 -80 {}
N 1220 400 1280 400 {}
N 1280 -80 1620 -80 {}
N 1280 400 1620 400 {}
N 1620 -80 1680 -80 {}
N 1620 400 1680 400 {}
N 1220 30 1220 100 {}
N 1580 0 1580 100 {}
N 2680 -80 3020 -80 {}
N 2480 400 3020 400 {}
N 3020 -80 3080 -80 {}
N 3020 400 3080 400 {}
N 2980 0 2980 150 {}
N 3020 30 3020 150 {}
N 1680 -80 2420 -80 {}
N 2420 -80 2480 -80 {}
N 2480 -80 2620 -80 {}
N 2620 -80 2680 -80 {}
N 2480 200 2480 300 {}
N 1680 400 2420 400 {}
N 2420 400 2480 400 {}
N 2420 100 2620 100 {}
N 1620 30 1620 100 {}
N 2340 0 2340 100 {}
N 620 30 620 100 {}
N 2420 30 2420 100 {}
C {iopin.sym} 400 -80 0 1 {name=p1 lab=vdd}
C {iopin.sym} 400 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 280 0 0 {name=p4 lab=fb}
C {ipin.sym} 2900 150 0 0 {name=p5 lab=clr}
C {opin.sym} 250 -20 0 0 {name=p6 lab=up}
C {opin.sym} 250 280 0 0 {name=p7 lab=dn}
C {xschem/pfd_ff.sym} 0 0 0 0 {name=x1}
C {xschem/pfd_ff.sym} 0 300 0 0 {name=x2}
C {lab_pin.sym} 0 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 0 240 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 0 360 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -100 300 0 0 {name=l6 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=up}
C {lab_pin.sym} 580 200 0 0 {name=l8 lab=up}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 580 300 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 1000 100 0 1 {name=l11 lab=both_b}
C {lab_pin.sym} 620 250 0 1 {name=l12 lab=both_b_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 100 0 1 {name=l13 lab=delay_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 150 0 1 {name=l14 lab=clr_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MP21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 100 0 1 {name=l15 lab=delay_2}
C {lab_pin.sym} 2580 0 0 0 {name=l16 lab=clr_b}
C {lab_pin.sym} 2380 300 0 0 {name=l17 lab=clr_b}
C {lab_pin.sym} 2860 100 0 1 {name=l18 lab=rst}
C {lab_pin.sym} 2420 250 0 1 {name=l19 lab=rst_mid}
C {capa.sym} 600 580 0 0 {name=C1 m=1 value=2.4f}
C {lab_pin.sym} 600 550 0 1 {name=l20 lab=rst}
C {lab_pin.sym} 600 610 0 1 {name=l21 lab=vss}
C {capa.sym} 800 580 0 0 {name=C2 m=1 value=0.6f}
C {lab_pin.sym} 800 550 0 1 {name=l22 lab=both_b}
C {lab_pin.sym} 800 610 0 1 {name=l23 lab=vss}
C {capa.sym} 1000 580 0 0 {name=C3 m=1 value=0.1f}
C {lab_pin.sym} 1000 550 0 1 {name=l24 lab=both_b_mid}
C {lab_pin.sym} 1000 610 0 1 {name=l25 lab=vss}
C {capa.sym} 1200 580 0 0 {name=C4 m=1 value=0.4f}
C {lab_pin.sym} 1200 550 0 1 {name=l26 lab=delay_1}
C {lab_pin.sym} 1200 610 0 1 {name=l27 lab=vss}
C {capa.sym} 1400 580 0 0 {name=C5 m=1 value=0.4f}
C {lab_pin.sym} 1400 550 0 1 {name=l28 lab=delay_2}
C {lab_pin.sym} 1400 610 0 1 {name=l29 lab=vss}
C {capa.sym} 1600 580 0 0 {name=C6 m=1 value=0.6f}
C {lab_pin.sym} 1600 550 0 1 {name=l30 lab=clr_b}
C {lab_pin.sym} 1600 610 0 1 {name=l31 lab=vss}
C {capa.sym} 1800 580 0 0 {name=C7 m=1 value=0.1f}
C {lab_pin.sym} 1800 550 0 1 {name=l32 lab=rst_mid}
C {lab_pin.sym} 1800 610 0 1 {name=l33 lab=vss}
