v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring devices at minimum length, twice minimum gave t_c = 145 ps;
widths twice the first cut hold t_c near 100 ps against 0.2 fF/um links} -160 -560 0 0 0.2 0.2 {}
T {ng=2 on wide devices halves the drain load on fout and rout} -160 -530 0 0 0.2 0.2 {}
T {forward nand} -160 -470 0 0 0.2 0.2 {}
T {turn path, fout when sel is low} 1000 -470 0 0 0.2 0.2 {}
T {return path, rin when sel is high} 1700 -470 0 0 0.2 0.2 {}
T {select complement} 2600 -470 0 0 0.2 0.2 {}
T {w=4u: matches the
stacked pull-down} 200 -330 0 0 0.2 0.2 {}
T {minimum: en is static, keeps fout light} 600 -330 0 0 0.2 0.2 {}
T {w=3u: ring input at the
output end of the stack} 200 -170 0 0 0.2 0.2 {}
T {w=6u: static, twice M3
so the stack costs little} 200 -10 0 0 0.2 0.2 {}
T {minimum: static select} 2900 -330 0 0 0.2 0.2 {}
T {minimum: static select} 2900 -170 0 0 0.2 0.2 {}
T {w=10u: static, wide so
the stack costs little} 2060 -330 0 0 0.2 0.2 {}
T {w=6u: ring device, twice
the nmos for equal edges} 2060 -170 0 0 0.2 0.2 {}
T {w=3u: ring device} 2060 -10 0 0 0.2 0.2 {}
T {w=6u: static, twice M9} 2060 150 0 0 0.2 0.2 {}
T {w=10u: same as M7} 1300 -330 0 0 0.2 0.2 {}
T {w=6u: same as M8} 1300 -170 0 0 0.2 0.2 {}
T {w=3u: same as M9} 1300 -10 0 0 0.2 0.2 {}
T {w=6u: same as M10} 1300 150 0 0 0.2 0.2 {}
T {8 um x 0.2 fF/um,
nand to both loads} 580 -210 0 0 0.2 0.2 {}
T {6 um x 0.2 fF/um,
mux output strap} 1520 -50 0 0 0.2 0.2 {}
T {5 um x 0.2 fF/um,
to both mux halves} 2820 -210 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um,
shared diffusion} 160 -50 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um,
shared diffusion} 1590 -210 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um,
shared diffusion} 1590 110 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um,
shared diffusion} 1260 -210 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um,
shared diffusion} 1260 110 0 0 0.2 0.2 {}
N 20 -400 20 -350 {lab=vdd}
N 420 -400 420 -350 {lab=vdd}
N 1120 -400 1120 -350 {lab=vdd}
N 1880 -400 1880 -350 {lab=vdd}
N 2720 -400 2720 -350 {lab=vdd}
N -160 -400 20 -400 {lab=vdd}
N 20 -400 420 -400 {lab=vdd}
N 420 -400 1120 -400 {lab=vdd}
N 1120 -400 1880 -400 {lab=vdd}
N 1880 -400 2720 -400 {lab=vdd}
N 20 30 20 260 {lab=vss}
N 1120 190 1120 260 {lab=vss}
N 1880 190 1880 260 {lab=vss}
N 2720 -130 2720 260 {lab=vss}
N -160 260 20 260 {lab=vss}
N 20 260 1120 260 {lab=vss}
N 1120 260 1880 260 {lab=vss}
N 1880 260 2720 260 {lab=vss}
N 20 -290 20 -240 {lab=fout}
N 20 -240 20 -190 {lab=fout}
N 420 -290 420 -240 {lab=fout}
N 20 -240 420 -240 {lab=fout}
N 420 -240 800 -240 {lab=fout}
N 800 -240 800 -80 {lab=fout}
N 800 -80 1040 -80 {lab=fout}
N 20 -130 20 -80 {lab=nand_stack}
N 20 -80 20 -30 {lab=nand_stack}
N 20 -80 140 -80 {lab=nand_stack}
N -80 -320 -20 -320 {lab=fin}
N -80 -320 -80 -240 {lab=fin}
N -80 -240 -80 -160 {lab=fin}
N -80 -160 -20 -160 {lab=fin}
N -160 -240 -80 -240 {lab=fin}
N 340 -320 380 -320 {lab=en}
N -60 0 -20 0 {lab=en}
N 1120 -290 1120 -240 {lab=turn_p}
N 1120 -240 1120 -190 {lab=turn_p}
N 1120 -240 1240 -240 {lab=turn_p}
N 1120 -130 1120 -80 {lab=rout}
N 1120 -80 1120 -30 {lab=rout}
N 1120 30 1120 80 {lab=turn_n}
N 1120 80 1120 130 {lab=turn_n}
N 1120 80 1240 80 {lab=turn_n}
N 1040 -160 1080 -160 {lab=fout}
N 1040 -160 1040 -80 {lab=fout}
N 1040 -80 1040 0 {lab=fout}
N 1040 0 1080 0 {lab=fout}
N 1020 -320 1080 -320 {lab=sel}
N 1020 160 1080 160 {lab=sel_n}
N 1880 -290 1880 -240 {lab=return_p}
N 1880 -240 1880 -190 {lab=return_p}
N 1760 -240 1880 -240 {lab=return_p}
N 1880 -130 1880 -80 {lab=rout}
N 1880 -80 1880 -30 {lab=rout}
N 1880 30 1880 80 {lab=return_n}
N 1880 80 1880 130 {lab=return_n}
N 1760 80 1880 80 {lab=return_n}
N 1120 -80 1880 -80 {lab=rout}
N 1920 -160 1980 -160 {lab=rin}
N 1980 -160 1980 -80 {lab=rin}
N 1980 -80 1980 0 {lab=rin}
N 1920 0 1980 0 {lab=rin}
N 1980 -80 2040 -80 {lab=rin}
N 1920 -320 1960 -320 {lab=sel_n}
N 1920 160 1960 160 {lab=sel}
N 2720 -290 2720 -240 {lab=sel_n}
N 2720 -240 2720 -190 {lab=sel_n}
N 2720 -240 2800 -240 {lab=sel_n}
N 2640 -320 2680 -320 {lab=sel}
N 2640 -320 2640 -240 {lab=sel}
N 2640 -240 2640 -160 {lab=sel}
N 2640 -160 2680 -160 {lab=sel}
N 2600 -240 2640 -240 {lab=sel}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=fin}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=en}
C {opin.sym} -600 -320 0 0 {name=p5 lab=fout}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=rin}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=sel}
C {opin.sym} -600 -260 0 0 {name=p8 lab=rout}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -320 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -160 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -320 0 1 {name=M7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -160 0 1 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 1 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 1 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -320 0 0 {name=M11 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M13 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 560 -210 0 0 {name=C1 m=1 value=1.6f}
C {capa.sym} 1500 -50 0 0 {name=C2 m=1 value=1.2f}
C {capa.sym} 2800 -210 0 0 {name=C3 m=1 value=1f}
C {capa.sym} 140 -50 0 0 {name=C4 m=1 value=0.2f}
C {capa.sym} 1760 -210 0 0 {name=C5 m=1 value=0.2f}
C {capa.sym} 1760 110 0 0 {name=C6 m=1 value=0.2f}
C {capa.sym} 1240 -210 0 0 {name=C7 m=1 value=0.2f}
C {capa.sym} 1240 110 0 0 {name=C8 m=1 value=0.2f}
C {lab_pin.sym} 20 -320 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -320 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 2720 -320 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 1120 -320 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1120 -160 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1880 -320 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 1880 -160 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 2720 -160 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1120 160 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1880 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1880 160 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 560 -180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1500 -20 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 2800 -180 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 140 -20 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1760 -180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1760 140 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1240 -180 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1240 140 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -160 -400 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -160 260 0 0 {name=l24 lab=vss}
C {lab_wire.sym} 560 -240 0 0 {name=l25 lab=fout}
C {lab_wire.sym} 140 -80 0 0 {name=l26 lab=nand_stack}
C {lab_pin.sym} -160 -240 0 0 {name=l27 lab=fin}
C {lab_pin.sym} 340 -320 0 0 {name=l28 lab=en}
C {lab_pin.sym} -60 0 0 0 {name=l29 lab=en}
C {lab_wire.sym} 1240 -240 0 0 {name=l30 lab=turn_p}
C {lab_wire.sym} 1240 80 0 0 {name=l31 lab=turn_n}
C {lab_pin.sym} 1020 -320 0 0 {name=l32 lab=sel}
C {lab_pin.sym} 1020 160 0 0 {name=l33 lab=sel_n}
C {lab_wire.sym} 1760 -240 0 0 {name=l34 lab=return_p}
C {lab_wire.sym} 1760 80 0 0 {name=l35 lab=return_n}
C {lab_wire.sym} 1300 -80 0 0 {name=l36 lab=rout}
C {lab_pin.sym} 2040 -80 0 1 {name=l37 lab=rin}
C {lab_pin.sym} 1960 -320 0 1 {name=l38 lab=sel_n}
C {lab_pin.sym} 1960 160 0 1 {name=l39 lab=sel}
C {lab_wire.sym} 2760 -240 0 0 {name=l40 lab=sel_n}
C {lab_pin.sym} 2600 -240 0 0 {name=l41 lab=sel}
