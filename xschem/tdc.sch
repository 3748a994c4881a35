v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inputs, each feeds one half's start and the other half's stop} -100 -780 0 0 0.2 0.2 {}
T {w=1.2u: same load on up and dn} 100 -634 0 0 0.16 0.16 {}
T {w=1.2u: one inverter feeds the start of one
half and the stop of the other} 100 -434 0 0 0.16 0.16 {}
T {the up half counts while ref leads, the dn half while fb leads} -100 -60 0 0 0.2 0.2 {}
T {merge, q_k is high when either half has passed tap k} 1500 -780 0 0 0.2 0.2 {}
T {w=0.4u: q_k is high when either half has
passed tap k} 1800 -634 0 0 0.16 0.16 {}
T {sign is the up half's first tap, high when ref leads} 3300 -780 0 0 0.2 0.2 {}
T {w=0.3u/0.6u: sign is the up half's first tap,
high when ref leads} 3600 -634 0 0 0.16 0.16 {}
T {wire loads} 1500 -60 0 0 0.2 0.2 {}
T {20 um x 0.2 fF/um,
to both halves} 1620 116 0 0 0.16 0.16 {}
T {20 um x 0.2 fF/um,
to both halves} 1920 116 0 0 0.16 0.16 {}
T {4 um x 0.2 fF/um} 2220 116 0 0 0.16 0.16 {}
T {4 um x 0.2 fF/um} 2520 116 0 0 0.16 0.16 {}
T {0.5 um x 0.2 fF/um} 2820 116 0 0 0.16 0.16 {}
N 3580 -700 3800 -700 {}
N 3580 -200 3800 -200 {}
N 20 -620 80 -620 {}
N 20 -420 80 -420 {}
N 20 -520 20 -450 {}
N 20 -700 20 -650 {}
N 20 -390 20 -200 {}
N 80 -700 80 -620 {}
N 80 -420 80 -200 {}
N -20 -520 -20 -420 {}
N -200 -520 -20 -520 {}
N 20 -520 300 -520 {}
N 820 -620 880 -620 {}
N 820 -420 880 -420 {}
N 820 -520 820 -450 {}
N 820 -700 820 -650 {}
N 820 -390 820 -200 {}
N 880 -700 880 -620 {}
N 880 -420 880 -200 {}
N 780 -520 780 -420 {}
N 560 -520 780 -520 {}
N 820 -520 1100 -520 {}
N 40 80 100 80 {}
N 40 100 100 100 {}
N 300 80 400 80 {bus=true}
N 300 100 360 100 {bus=true}
N 40 380 100 380 {}
N 40 400 100 400 {}
N 300 380 400 380 {bus=true}
N 300 400 360 400 {bus=true}
N 1720 -620 1780 -620 {}
N 1720 -700 1720 -650 {}
N 1780 -700 1780 -620 {}
N 2120 -620 2180 -620 {}
N 2120 -700 2120 -650 {}
N 2180 -700 2180 -620 {}
N 1720 -420 1780 -420 {}
N 1720 -320 1780 -320 {}
N 1720 -390 1720 -350 {}
N 1720 -290 1720 -200 {}
N 1780 -320 1780 -200 {}
N 1720 -520 1720 -450 {bus=true}
N 2120 -590 2120 -520 {bus=true}
N 2120 -520 3100 -520 {bus=true}
N 3520 -620 3580 -620 {}
N 3520 -420 3580 -420 {}
N 3520 -520 3520 -450 {}
N 3520 -700 3520 -650 {}
N 3520 -390 3520 -200 {}
N 3580 -700 3580 -620 {}
N 3580 -420 3580 -200 {}
N 3480 -520 3480 -420 {}
N 3380 -520 3480 -520 {}
N 3520 -520 3900 -520 {}
N -200 -700 20 -700 {}
N -200 -200 20 -200 {}
N 20 -700 80 -700 {}
N 20 -200 80 -200 {}
N -20 -620 -20 -520 {}
N 20 -590 20 -520 {}
N 80 -700 820 -700 {}
N 80 -200 820 -200 {}
N 820 -700 880 -700 {}
N 820 -200 880 -200 {}
N 780 -620 780 -520 {}
N 820 -590 820 -520 {}
N 880 -700 1720 -700 {}
N 1720 -700 1780 -700 {}
N 1780 -700 2120 -700 {}
N 2120 -700 2180 -700 {}
N 1780 -420 1780 -320 {}
N 880 -200 1720 -200 {}
N 1720 -200 1780 -200 {}
N 1720 -520 2120 -520 {bus=true}
N 2180 -700 3520 -700 {}
N 1780 -200 3520 -200 {}
N 3520 -700 3580 -700 {}
N 3520 -200 3580 -200 {}
N 3480 -620 3480 -520 {}
N 3520 -590 3520 -520 {}
N 1720 -590 1720 -520 {bus=true}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -200 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=up}
C {ipin.sym} 560 -520 0 0 {name=p4 lab=dn}
C {opin.sym} 3100 -520 0 0 {name=p5 lab=q_[0..31]}
C {opin.sym} 3900 -520 0 0 {name=p6 lab=sign}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=MPUP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MNUP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -520 0 1 {name=l1 lab=up_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -620 0 0 {name=MPDN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=MNDN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -520 0 1 {name=l2 lab=dn_b}
C {xschem/tdc_half.sym} 200 100 0 0 {name=xup}
C {lab_pin.sym} 200 20 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 180 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 40 80 0 0 {name=l5 lab=up_b}
C {lab_pin.sym} 40 100 0 0 {name=l6 lab=dn_b}
C {lab_pin.sym} 400 80 0 1 {name=l7 lab=qu_[0..31]}
C {lab_pin.sym} 360 100 0 1 {name=l8 lab=qun_[0..31]}
C {xschem/tdc_half.sym} 200 400 0 0 {name=xdn}
C {lab_pin.sym} 200 320 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 200 480 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 40 380 0 0 {name=l11 lab=dn_b}
C {lab_pin.sym} 40 400 0 0 {name=l12 lab=up_b}
C {lab_pin.sym} 400 380 0 1 {name=l13 lab=qd_[0..31]}
C {lab_pin.sym} 360 400 0 1 {name=l14 lab=qdn_[0..31]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -620 0 0 {name=MPQ[0..31]0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -620 0 0 {name=MPQ[0..31]1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -420 0 0 {name=MNQ[0..31]0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -320 0 0 {name=MNQ[0..31]1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -520 0 1 {name=l15 lab=q_[0..31]}
C {lab_pin.sym} 1720 -370 0 1 {name=l16 lab=q_[0..31]_mid}
C {lab_pin.sym} 1680 -620 0 0 {name=l17 lab=qun_[0..31]}
C {lab_pin.sym} 1680 -420 0 0 {name=l18 lab=qun_[0..31]}
C {lab_pin.sym} 2080 -620 0 0 {name=l19 lab=qdn_[0..31]}
C {lab_pin.sym} 1680 -320 0 0 {name=l20 lab=qdn_[0..31]}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -620 0 0 {name=MPSIGN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -420 0 0 {name=MNSIGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -520 0 0 {name=l21 lab=qun_0}
C {capa.sym} 1600 60 0 0 {name=C1 m=1 value=4f}
C {lab_pin.sym} 1600 30 0 1 {name=l22 lab=up_b}
C {lab_pin.sym} 1600 90 0 1 {name=l23 lab=vss}
C {capa.sym} 1900 60 0 0 {name=C2 m=1 value=4f}
C {lab_pin.sym} 1900 30 0 1 {name=l24 lab=dn_b}
C {lab_pin.sym} 1900 90 0 1 {name=l25 lab=vss}
C {capa.sym} 2200 60 0 0 {name=C[3..96..3] m=1 value=0.8f}
C {lab_pin.sym} 2200 30 0 1 {name=l26 lab=qun_[0..31]}
C {lab_pin.sym} 2200 90 0 1 {name=l27 lab=vss}
C {capa.sym} 2500 60 0 0 {name=C[4..97..3] m=1 value=0.8f}
C {lab_pin.sym} 2500 30 0 1 {name=l28 lab=qdn_[0..31]}
C {lab_pin.sym} 2500 90 0 1 {name=l29 lab=vss}
C {capa.sym} 2800 60 0 0 {name=C[5..98..3] m=1 value=0.1f}
C {lab_pin.sym} 2800 30 0 1 {name=l30 lab=q_[0..31]_mid}
C {lab_pin.sym} 2800 90 0 1 {name=l31 lab=vss}
