v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=fin}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=en}
C {opin.sym} -400 -120 0 0 {name=p5 lab=fout}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=rin}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=sel}
C {opin.sym} -400 -60 0 0 {name=p8 lab=rout}
T {forward nand} -40 -420 0 0 0.2 0.2 {}
T {ring devices at minimum length, twice minimum gave t_c = 145 ps} -40 -460 0 0 0.2 0.2 {}
T {ng=2 on wide devices halves the drain load on fout and rout} -40 -490 0 0 0.2 0.2 {}
T {w=2u: matches the stacked pull-down} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=fin}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=fout}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {minimum: en is static, keeps fout light} 340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l5 lab=en}
C {lab_pin.sym} 320 -330 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=fout}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
T {w=1.5u: ring input at the output end of the stack} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=fin}
C {lab_pin.sym} 20 -180 0 0 {name=l10 lab=fout}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=nand_stack}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=vss}
T {w=3u: static, twice M3 so the stack costs little} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l13 lab=en}
C {lab_pin.sym} 20 -80 0 0 {name=l14 lab=nand_stack}
C {lab_pin.sym} 20 -20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=l16 lab=vss}
T {select complement} 700 -420 0 0 0.2 0.2 {}
T {minimum: static select} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l17 lab=sel}
C {lab_pin.sym} 720 -330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 720 -270 0 0 {name=l19 lab=sel_n}
C {lab_pin.sym} 720 -300 0 0 {name=l20 lab=vdd}
T {minimum: static select} 740 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=l21 lab=sel}
C {lab_pin.sym} 720 -180 0 0 {name=l22 lab=sel_n}
C {lab_pin.sym} 720 -120 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l24 lab=vss}
T {return path, rin when sel is high} -40 80 0 0 0.2 0.2 {}
T {w=5u: static, wide so the stack costs little} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=sel_n}
C {lab_pin.sym} 20 170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=return_p}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {w=3u: ring device, twice the nmos for equal edges} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=rin}
C {lab_pin.sym} 20 270 0 0 {name=l30 lab=return_p}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=rout}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vdd}
T {w=1.5u: ring device} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l33 lab=rin}
C {lab_pin.sym} 20 420 0 0 {name=l34 lab=rout}
C {lab_pin.sym} 20 480 0 0 {name=l35 lab=return_n}
C {lab_pin.sym} 20 450 0 0 {name=l36 lab=vss}
T {w=3u: static, twice M9} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 550 0 0 {name=l37 lab=sel}
C {lab_pin.sym} 20 520 0 0 {name=l38 lab=return_n}
C {lab_pin.sym} 20 580 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l40 lab=vss}
T {turn path, fout when sel is low} 660 80 0 0 0.2 0.2 {}
T {w=5u: same as M7} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M11 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l41 lab=sel}
C {lab_pin.sym} 720 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 720 230 0 0 {name=l43 lab=turn_p}
C {lab_pin.sym} 720 200 0 0 {name=l44 lab=vdd}
T {w=3u: same as M8} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l45 lab=fout}
C {lab_pin.sym} 720 270 0 0 {name=l46 lab=turn_p}
C {lab_pin.sym} 720 330 0 0 {name=l47 lab=rout}
C {lab_pin.sym} 720 300 0 0 {name=l48 lab=vdd}
T {w=1.5u: same as M9} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l49 lab=fout}
C {lab_pin.sym} 720 420 0 0 {name=l50 lab=rout}
C {lab_pin.sym} 720 480 0 0 {name=l51 lab=turn_n}
C {lab_pin.sym} 720 450 0 0 {name=l52 lab=vss}
T {w=3u: same as M10} 740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 550 0 0 {name=M14 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 550 0 0 {name=l53 lab=sel_n}
C {lab_pin.sym} 720 520 0 0 {name=l54 lab=turn_n}
C {lab_pin.sym} 720 580 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 550 0 0 {name=l56 lab=vss}
T {wire loads} 1100 -420 0 0 0.2 0.2 {}
T {8 um x 0.1 fF/um, nand to both loads} 1130 -310 0 0 0.2 0.2 {}
C {capa.sym} 1100 -300 0 0 {name=C1 m=1 value=0.8f}
C {lab_pin.sym} 1100 -330 0 0 {name=l57 lab=fout}
C {lab_pin.sym} 1100 -270 0 0 {name=l58 lab=vss}
T {6 um x 0.1 fF/um, mux output strap} 1130 -160 0 0 0.2 0.2 {}
C {capa.sym} 1100 -150 0 0 {name=C2 m=1 value=0.6f}
C {lab_pin.sym} 1100 -180 0 0 {name=l59 lab=rout}
C {lab_pin.sym} 1100 -120 0 0 {name=l60 lab=vss}
T {5 um x 0.1 fF/um, to both mux halves} 1130 -10 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=C3 m=1 value=0.5f}
C {lab_pin.sym} 1100 -30 0 0 {name=l61 lab=sel_n}
C {lab_pin.sym} 1100 30 0 0 {name=l62 lab=vss}
T {1 um x 0.1 fF/um, shared diffusion} 1130 140 0 0 0.2 0.2 {}
C {capa.sym} 1100 150 0 0 {name=C4 m=1 value=0.1f}
C {lab_pin.sym} 1100 120 0 0 {name=l63 lab=nand_stack}
C {lab_pin.sym} 1100 180 0 0 {name=l64 lab=vss}
T {1 um x 0.1 fF/um, shared diffusion} 1130 290 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=C5 m=1 value=0.1f}
C {lab_pin.sym} 1100 270 0 0 {name=l65 lab=return_p}
C {lab_pin.sym} 1100 330 0 0 {name=l66 lab=vss}
T {1 um x 0.1 fF/um, shared diffusion} 1130 440 0 0 0.2 0.2 {}
C {capa.sym} 1100 450 0 0 {name=C6 m=1 value=0.1f}
C {lab_pin.sym} 1100 420 0 0 {name=l67 lab=return_n}
C {lab_pin.sym} 1100 480 0 0 {name=l68 lab=vss}
T {1 um x 0.1 fF/um, shared diffusion} 1130 590 0 0 0.2 0.2 {}
C {capa.sym} 1100 600 0 0 {name=C7 m=1 value=0.1f}
C {lab_pin.sym} 1100 570 0 0 {name=l69 lab=turn_p}
C {lab_pin.sym} 1100 630 0 0 {name=l70 lab=vss}
T {1 um x 0.1 fF/um, shared diffusion} 1130 740 0 0 0.2 0.2 {}
C {capa.sym} 1100 750 0 0 {name=C8 m=1 value=0.1f}
C {lab_pin.sym} 1100 720 0 0 {name=l71 lab=turn_n}
C {lab_pin.sym} 1100 780 0 0 {name=l72 lab=vss}
