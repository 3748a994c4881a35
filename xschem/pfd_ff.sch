v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x is armed while clk is low and rst is released} -100 -160 0 0 0.2 0.2 {}
T {w=0.6u: two in series, rearms x in the low clk
phase} 100 -14 0 0 0.16 0.16 {}
T {w=0.3u: clears x on reset} 100 186 0 0 0.16 0.16 {}
T {y falls on the rising clk when armed} 400 -160 0 0 0.2 0.2 {}
T {w=0.5u: pulls y high on reset} 600 -14 0 0 0.16 0.16 {}
T {w=0.6u: two in series, sets the clk to output
edge} 600 86 0 0 0.16 0.16 {}
T {output and keeper} 900 -160 0 0 0.2 0.2 {}
T {w=1.2u: drives four gates in pfd and tdc} 1500 -14 0 0 0.16 0.16 {}
T {w=0.6u: half the pmos} 1500 186 0 0 0.16 0.16 {}
T {w=0.15u l=0.5u: weak keeper, holds y high
between edges} 1100 -14 0 0 0.16 0.16 {}
T {w=0.15u l=0.5u: weak keeper, holds y low while
up is held} 1100 186 0 0 0.16 0.16 {}
T {wire loads} -100 380 0 0 0.2 0.2 {}
T {0.5 um x 0.2 fF/um,
shared diffusion} 120 520 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um,
to y's two gates} 280 520 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um,
to q's inverter} 440 520 0 0 0.16 0.16 {}
T {0.5 um x 0.2 fF/um,
shared diffusion} 600 520 0 0 0.16 0.16 {}
N 1480 -80 1600 -80 {}
N 1480 300 1600 300 {}
N 20 0 80 0 {}
N 20 100 80 100 {}
N 20 200 80 200 {}
N 20 30 20 70 {}
N 20 150 20 170 {}
N 20 -80 20 -30 {}
N 20 230 20 300 {}
N 80 0 80 100 {}
N 80 200 80 300 {}
N -100 0 -20 0 {}
N -100 50 -100 200 {}
N -100 200 -20 200 {}
N -200 50 -100 50 {}
N 20 150 420 150 {}
N 520 0 580 0 {}
N 520 100 580 100 {}
N 520 200 580 200 {}
N 520 50 520 70 {}
N 520 130 520 170 {}
N 520 -80 520 -30 {}
N 520 230 520 300 {}
N 580 -80 580 0 {}
N 580 200 580 300 {}
N 420 0 480 0 {}
N 420 150 420 200 {}
N 420 200 480 200 {}
N 520 50 1020 50 {}
N 1420 0 1480 0 {}
N 1420 200 1480 200 {}
N 1420 100 1420 170 {}
N 1420 -80 1420 -30 {}
N 1420 230 1420 300 {}
N 1480 -80 1480 0 {}
N 1480 200 1480 300 {}
N 1380 100 1380 200 {}
N 1020 100 1380 100 {}
N 1420 100 1700 100 {}
N 1020 0 1080 0 {}
N 1020 200 1080 200 {}
N 1020 100 1020 170 {}
N 1020 -80 1020 -30 {}
N 1020 230 1020 300 {}
N 1080 -80 1080 0 {}
N 1080 200 1080 300 {}
N 80 -80 80 0 {}
N -200 -80 20 -80 {}
N -200 300 20 300 {}
N 20 300 80 300 {}
N -100 0 -100 50 {}
N 20 130 20 150 {}
N 420 0 420 150 {}
N 580 100 580 200 {}
N 80 -80 520 -80 {}
N 80 300 520 300 {}
N 520 -80 580 -80 {}
N 520 300 580 300 {}
N 520 30 520 50 {}
N 1020 30 1020 50 {}
N 1080 -80 1420 -80 {}
N 1080 300 1420 300 {}
N 1420 -80 1480 -80 {}
N 1420 300 1480 300 {}
N 1020 50 1020 100 {}
N 1380 0 1380 100 {}
N 1420 30 1420 100 {}
N 580 -80 1020 -80 {}
N 580 300 1020 300 {}
N 1020 -80 1080 -80 {}
N 1020 300 1080 300 {}
N 20 -80 80 -80 {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 400 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 50 0 0 {name=p4 lab=rst}
C {opin.sym} 1700 100 0 0 {name=p5 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=s1}
C {lab_pin.sym} 240 150 0 1 {name=l3 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l4 lab=clk}
C {lab_pin.sym} 520 150 0 1 {name=l5 lab=s2}
C {lab_pin.sym} 760 50 0 1 {name=l6 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l7 lab=q}
C {lab_pin.sym} 980 200 0 0 {name=l8 lab=q}
C {capa.sym} 100 480 0 0 {name=C1 m=1 value=0.1f}
C {lab_pin.sym} 100 450 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 100 510 0 1 {name=l10 lab=vss}
C {capa.sym} 260 480 0 0 {name=C2 m=1 value=0.6f}
C {lab_pin.sym} 260 450 0 1 {name=l11 lab=x}
C {lab_pin.sym} 260 510 0 1 {name=l12 lab=vss}
C {capa.sym} 420 480 0 0 {name=C3 m=1 value=0.6f}
C {lab_pin.sym} 420 450 0 1 {name=l13 lab=y}
C {lab_pin.sym} 420 510 0 1 {name=l14 lab=vss}
C {capa.sym} 580 480 0 0 {name=C4 m=1 value=0.1f}
C {lab_pin.sym} 580 450 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 580 510 0 1 {name=l16 lab=vss}
