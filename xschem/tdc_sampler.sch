v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1, transparent while clk is low} -100 -160 0 0 0.2 0.2 {}
T {w=0.2u: two in series, sized with MN1 to align
rising and falling tap apertures} 100 -14 0 0 0.16 0.16 {}
T {w=0.5u: sized with MP1 to align rising and
falling tap apertures} 100 186 0 0 0.16 0.16 {}
T {w=0.5u: clkb stops a late rising tap from
spoiling the evaluation} 100 286 0 0 0.16 0.16 {}
T {stage 2, precharges b while clk is low} 400 -160 0 0 0.2 0.2 {}
T {w=0.3u: precharges b within the low clk phase} 600 -14 0 0 0.16 0.16 {}
T {w=0.4u: discharges b well inside the stop
pulse} 600 86 0 0 0.16 0.16 {}
T {stage 3, evaluates on the rising clk} 900 -160 0 0 0.2 0.2 {}
T {w=0.4u: drives qb, the keeper and one output
gate} 1100 -14 0 0 0.16 0.16 {}
T {w=0.3u: two in series against the keeper} 1100 86 0 0 0.16 0.16 {}
T {output and keeper} 1400 -160 0 0 0.2 0.2 {}
T {w=0.6u: drives the merge gate and its wire} 2000 -14 0 0 0.16 0.16 {}
T {w=0.3u: half the pmos} 2000 186 0 0 0.16 0.16 {}
T {w=0.15u l=0.5u: weak keeper, holds qb while
clk is low} 1500 -14 0 0 0.16 0.16 {}
T {w=0.15u l=0.5u: weak keeper, loses to stage 3} 1500 186 0 0 0.16 0.16 {}
T {wire loads} -100 480 0 0 0.2 0.2 {}
T {0.5 um x 0.2 fF/um} 120 620 0 0 0.16 0.16 {}
T {0.5 um x 0.2 fF/um} 280 620 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um} 440 620 0 0 0.16 0.16 {}
T {3 um x 0.2 fF/um} 600 620 0 0 0.16 0.16 {}
T {0.5 um x 0.2 fF/um} 760 620 0 0 0.16 0.16 {}
T {0.5 um x 0.2 fF/um} 920 620 0 0 0.16 0.16 {}
N 1980 -80 2000 -80 {}
N 1980 400 2000 400 {}
N 20 0 80 0 {}
N 20 100 80 100 {}
N 20 200 80 200 {}
N 20 300 80 300 {}
N 20 30 20 70 {}
N 20 150 20 170 {}
N 20 230 20 270 {}
N 20 -80 20 -30 {}
N 20 330 20 400 {}
N 80 0 80 100 {}
N 80 300 80 400 {}
N -100 0 -20 0 {}
N -100 50 -100 200 {}
N -100 200 -20 200 {}
N -200 50 -100 50 {}
N 520 0 580 0 {}
N 520 100 580 100 {}
N 520 200 580 200 {}
N 520 50 520 70 {}
N 520 130 520 170 {}
N 520 -80 520 -30 {}
N 520 230 520 400 {}
N 580 -80 580 0 {}
N 580 200 580 400 {}
N 20 150 440 150 {}
N 440 100 440 150 {}
N 440 100 480 100 {}
N 1020 0 1080 0 {}
N 1020 100 1080 100 {}
N 1020 200 1080 200 {}
N 1020 50 1020 70 {}
N 1020 130 1020 170 {}
N 1020 -80 1020 -30 {}
N 1020 230 1020 400 {}
N 1080 -80 1080 0 {}
N 1080 200 1080 400 {}
N 520 50 920 50 {}
N 920 0 980 0 {}
N 920 50 920 200 {}
N 920 200 980 200 {}
N 1920 0 1980 0 {}
N 1920 200 1980 200 {}
N 1920 100 1920 170 {}
N 1920 -80 1920 -30 {}
N 1920 230 1920 400 {}
N 1980 -80 1980 0 {}
N 1980 200 1980 400 {}
N 1420 0 1480 0 {}
N 1420 200 1480 200 {}
N 1420 100 1420 170 {}
N 1420 -80 1420 -30 {}
N 1420 230 1420 400 {}
N 1480 -80 1480 0 {}
N 1480 200 1480 400 {}
N 1200 50 1420 50 {}
N 1420 100 1880 100 {}
N 1880 100 1880 200 {}
N 1920 100 2100 100 {}
N 1380 0 1380 200 {}
N 1200 50 1200 260 {}
N 1200 260 1300 260 {}
N 80 -80 80 0 {}
N 80 200 80 300 {}
N -200 -80 20 -80 {}
N -200 400 20 400 {}
N 20 400 80 400 {}
N -100 0 -100 50 {}
N 580 100 580 200 {}
N 80 -80 520 -80 {}
N 80 400 520 400 {}
N 520 -80 580 -80 {}
N 520 400 580 400 {}
N 20 130 20 150 {}
N 1080 100 1080 200 {}
N 580 -80 1020 -80 {}
N 580 400 1020 400 {}
N 1020 -80 1080 -80 {}
N 1020 400 1080 400 {}
N 520 30 520 50 {}
N 920 0 920 50 {}
N 1480 -80 1920 -80 {}
N 1480 400 1920 400 {}
N 1920 -80 1980 -80 {}
N 1920 400 1980 400 {}
N 1080 -80 1420 -80 {}
N 1080 400 1420 400 {}
N 1420 -80 1480 -80 {}
N 1420 400 1480 400 {}
N 1020 30 1020 50 {}
N 1420 30 1420 50 {}
N 1420 50 1420 100 {}
N 1880 0 1880 100 {}
N 1920 30 1920 100 {}
N 1020 50 1200 50 {}
N 20 -80 80 -80 {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 50 0 0 {name=p3 lab=d}
C {ipin.sym} -200 500 0 0 {name=p4 lab=clk}
C {ipin.sym} -200 540 0 0 {name=p5 lab=clkb}
C {opin.sym} 2100 100 0 0 {name=p6 lab=q}
C {opin.sym} 1300 260 0 0 {name=p7 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=s1}
C {lab_pin.sym} 20 250 0 1 {name=l3 lab=s0}
C {lab_pin.sym} 240 150 0 1 {name=l4 lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 150 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 740 50 0 1 {name=l8 lab=b}
C {lab_pin.sym} 480 200 0 0 {name=l9 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1020 150 0 1 {name=l11 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l12 lab=q}
C {capa.sym} 100 580 0 0 {name=C1 m=1 value=0.1f}
C {lab_pin.sym} 100 550 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 100 610 0 1 {name=l14 lab=vss}
C {capa.sym} 260 580 0 0 {name=C2 m=1 value=0.1f}
C {lab_pin.sym} 260 550 0 1 {name=l15 lab=s0}
C {lab_pin.sym} 260 610 0 1 {name=l16 lab=vss}
C {capa.sym} 420 580 0 0 {name=C3 m=1 value=0.6f}
C {lab_pin.sym} 420 550 0 1 {name=l17 lab=a}
C {lab_pin.sym} 420 610 0 1 {name=l18 lab=vss}
C {capa.sym} 580 580 0 0 {name=C4 m=1 value=0.6f}
C {lab_pin.sym} 580 550 0 1 {name=l19 lab=b}
C {lab_pin.sym} 580 610 0 1 {name=l20 lab=vss}
C {capa.sym} 740 580 0 0 {name=C5 m=1 value=0.1f}
C {lab_pin.sym} 740 550 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 740 610 0 1 {name=l22 lab=vss}
C {capa.sym} 900 580 0 0 {name=C6 m=1 value=0.1f}
C {lab_pin.sym} 900 550 0 1 {name=l23 lab=s3}
C {lab_pin.sym} 900 610 0 1 {name=l24 lab=vss}
