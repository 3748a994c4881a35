v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=osc_in}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=c_0}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=c_1}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=c_2}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=c_3}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=c_4}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=c_5}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=c_6}
C {ipin.sym} -400 -80 0 0 {name=p12 lab=c_7}
C {ipin.sym} -400 -60 0 0 {name=p13 lab=c_8}
C {ipin.sym} -400 -40 0 0 {name=p14 lab=c_9}
C {ipin.sym} -400 -20 0 0 {name=p15 lab=c_10}
C {ipin.sym} -400 0 0 0 {name=p16 lab=c_11}
C {ipin.sym} -400 20 0 0 {name=p17 lab=c_12}
C {ipin.sym} -400 40 0 0 {name=p18 lab=c_13}
C {ipin.sym} -400 60 0 0 {name=p19 lab=c_14}
C {opin.sym} -400 80 0 0 {name=p20 lab=ca}
T {ladder, cell 0 always in the ring} 0 -200 0 0 0.2 0.2 {}
C {xschem/coarse_cell.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=osc_in}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=en}
C {lab_pin.sym} 80 -40 0 0 {name=l5 lab=forward_1}
C {lab_pin.sym} 80 40 0 0 {name=l6 lab=return_1}
C {lab_pin.sym} -40 80 0 0 {name=l7 lab=c_0}
C {lab_pin.sym} -80 40 0 0 {name=l8 lab=ca}
C {xschem/coarse_cell.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} 300 -80 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 80 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 220 -40 0 0 {name=l11 lab=forward_1}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=c_0}
C {lab_pin.sym} 380 -40 0 0 {name=l13 lab=forward_2}
C {lab_pin.sym} 380 40 0 0 {name=l14 lab=return_2}
C {lab_pin.sym} 260 80 0 0 {name=l15 lab=c_1}
C {lab_pin.sym} 220 40 0 0 {name=l16 lab=return_1}
C {xschem/coarse_cell.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 600 -80 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 600 80 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 520 -40 0 0 {name=l19 lab=forward_2}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=c_1}
C {lab_pin.sym} 680 -40 0 0 {name=l21 lab=forward_3}
C {lab_pin.sym} 680 40 0 0 {name=l22 lab=return_3}
C {lab_pin.sym} 560 80 0 0 {name=l23 lab=c_2}
C {lab_pin.sym} 520 40 0 0 {name=l24 lab=return_2}
C {xschem/coarse_cell.sym} 900 0 0 0 {name=x3}
C {lab_pin.sym} 900 -80 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 900 80 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=l27 lab=forward_3}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=c_2}
C {lab_pin.sym} 980 -40 0 0 {name=l29 lab=forward_4}
C {lab_pin.sym} 980 40 0 0 {name=l30 lab=return_4}
C {lab_pin.sym} 860 80 0 0 {name=l31 lab=c_3}
C {lab_pin.sym} 820 40 0 0 {name=l32 lab=return_3}
C {xschem/coarse_cell.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1200 -80 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1200 80 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1120 -40 0 0 {name=l35 lab=forward_4}
C {lab_pin.sym} 1120 0 0 0 {name=l36 lab=c_3}
C {lab_pin.sym} 1280 -40 0 0 {name=l37 lab=forward_5}
C {lab_pin.sym} 1280 40 0 0 {name=l38 lab=return_5}
C {lab_pin.sym} 1160 80 0 0 {name=l39 lab=c_4}
C {lab_pin.sym} 1120 40 0 0 {name=l40 lab=return_4}
C {xschem/coarse_cell.sym} 1500 0 0 0 {name=x5}
C {lab_pin.sym} 1500 -80 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1500 80 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1420 -40 0 0 {name=l43 lab=forward_5}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=c_4}
C {lab_pin.sym} 1580 -40 0 0 {name=l45 lab=forward_6}
C {lab_pin.sym} 1580 40 0 0 {name=l46 lab=return_6}
C {lab_pin.sym} 1460 80 0 0 {name=l47 lab=c_5}
C {lab_pin.sym} 1420 40 0 0 {name=l48 lab=return_5}
C {xschem/coarse_cell.sym} 1800 0 0 0 {name=x6}
C {lab_pin.sym} 1800 -80 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1800 80 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1720 -40 0 0 {name=l51 lab=forward_6}
C {lab_pin.sym} 1720 0 0 0 {name=l52 lab=c_5}
C {lab_pin.sym} 1880 -40 0 0 {name=l53 lab=forward_7}
C {lab_pin.sym} 1880 40 0 0 {name=l54 lab=return_7}
C {lab_pin.sym} 1760 80 0 0 {name=l55 lab=c_6}
C {lab_pin.sym} 1720 40 0 0 {name=l56 lab=return_6}
C {xschem/coarse_cell.sym} 2100 0 0 0 {name=x7}
C {lab_pin.sym} 2100 -80 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2100 80 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2020 -40 0 0 {name=l59 lab=forward_7}
C {lab_pin.sym} 2020 0 0 0 {name=l60 lab=c_6}
C {lab_pin.sym} 2180 -40 0 0 {name=l61 lab=forward_8}
C {lab_pin.sym} 2180 40 0 0 {name=l62 lab=return_8}
C {lab_pin.sym} 2060 80 0 0 {name=l63 lab=c_7}
C {lab_pin.sym} 2020 40 0 0 {name=l64 lab=return_7}
C {xschem/coarse_cell.sym} 2400 0 0 0 {name=x8}
C {lab_pin.sym} 2400 -80 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2400 80 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2320 -40 0 0 {name=l67 lab=forward_8}
C {lab_pin.sym} 2320 0 0 0 {name=l68 lab=c_7}
C {lab_pin.sym} 2480 -40 0 0 {name=l69 lab=forward_9}
C {lab_pin.sym} 2480 40 0 0 {name=l70 lab=return_9}
C {lab_pin.sym} 2360 80 0 0 {name=l71 lab=c_8}
C {lab_pin.sym} 2320 40 0 0 {name=l72 lab=return_8}
C {xschem/coarse_cell.sym} 2700 0 0 0 {name=x9}
C {lab_pin.sym} 2700 -80 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2700 80 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2620 -40 0 0 {name=l75 lab=forward_9}
C {lab_pin.sym} 2620 0 0 0 {name=l76 lab=c_8}
C {lab_pin.sym} 2780 -40 0 0 {name=l77 lab=forward_10}
C {lab_pin.sym} 2780 40 0 0 {name=l78 lab=return_10}
C {lab_pin.sym} 2660 80 0 0 {name=l79 lab=c_9}
C {lab_pin.sym} 2620 40 0 0 {name=l80 lab=return_9}
C {xschem/coarse_cell.sym} 3000 0 0 0 {name=x10}
C {lab_pin.sym} 3000 -80 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3000 80 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2920 -40 0 0 {name=l83 lab=forward_10}
C {lab_pin.sym} 2920 0 0 0 {name=l84 lab=c_9}
C {lab_pin.sym} 3080 -40 0 0 {name=l85 lab=forward_11}
C {lab_pin.sym} 3080 40 0 0 {name=l86 lab=return_11}
C {lab_pin.sym} 2960 80 0 0 {name=l87 lab=c_10}
C {lab_pin.sym} 2920 40 0 0 {name=l88 lab=return_10}
C {xschem/coarse_cell.sym} 3300 0 0 0 {name=x11}
C {lab_pin.sym} 3300 -80 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3300 80 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 3220 -40 0 0 {name=l91 lab=forward_11}
C {lab_pin.sym} 3220 0 0 0 {name=l92 lab=c_10}
C {lab_pin.sym} 3380 -40 0 0 {name=l93 lab=forward_12}
C {lab_pin.sym} 3380 40 0 0 {name=l94 lab=return_12}
C {lab_pin.sym} 3260 80 0 0 {name=l95 lab=c_11}
C {lab_pin.sym} 3220 40 0 0 {name=l96 lab=return_11}
C {xschem/coarse_cell.sym} 3600 0 0 0 {name=x12}
C {lab_pin.sym} 3600 -80 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3600 80 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 3520 -40 0 0 {name=l99 lab=forward_12}
C {lab_pin.sym} 3520 0 0 0 {name=l100 lab=c_11}
C {lab_pin.sym} 3680 -40 0 0 {name=l101 lab=forward_13}
C {lab_pin.sym} 3680 40 0 0 {name=l102 lab=return_13}
C {lab_pin.sym} 3560 80 0 0 {name=l103 lab=c_12}
C {lab_pin.sym} 3520 40 0 0 {name=l104 lab=return_12}
C {xschem/coarse_cell.sym} 3900 0 0 0 {name=x13}
C {lab_pin.sym} 3900 -80 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3900 80 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3820 -40 0 0 {name=l107 lab=forward_13}
C {lab_pin.sym} 3820 0 0 0 {name=l108 lab=c_12}
C {lab_pin.sym} 3980 -40 0 0 {name=l109 lab=forward_14}
C {lab_pin.sym} 3980 40 0 0 {name=l110 lab=return_14}
C {lab_pin.sym} 3860 80 0 0 {name=l111 lab=c_13}
C {lab_pin.sym} 3820 40 0 0 {name=l112 lab=return_13}
C {xschem/coarse_cell.sym} 4200 0 0 0 {name=x14}
C {lab_pin.sym} 4200 -80 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 4200 80 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 4120 -40 0 0 {name=l115 lab=forward_14}
C {lab_pin.sym} 4120 0 0 0 {name=l116 lab=c_13}
C {lab_pin.sym} 4280 -40 0 0 {name=l117 lab=forward_15}
C {lab_pin.sym} 4280 40 0 0 {name=l118 lab=return_15}
C {lab_pin.sym} 4160 80 0 0 {name=l119 lab=c_14}
C {lab_pin.sym} 4120 40 0 0 {name=l120 lab=return_14}
C {xschem/coarse_cell.sym} 4500 0 0 0 {name=x15}
C {lab_pin.sym} 4500 -80 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 4500 80 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 4420 -40 0 0 {name=l123 lab=forward_15}
C {lab_pin.sym} 4420 0 0 0 {name=l124 lab=c_14}
C {lab_pin.sym} 4580 -40 0 0 {name=l125 lab=forward_16}
C {lab_pin.sym} 4580 40 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 4460 80 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 4420 40 0 0 {name=l128 lab=return_15}
T {cell 15 turns the ring back in band 15} 4500 150 0 0 0.2 0.2 {}
T {dummy next nand, held off like an unused cell (fout high, en low)} 4900 -200 0 0 0.2 0.2 {}
T {w=2u ng=2: copies a cell's M1} 4940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -100 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4880 -100 0 0 {name=l129 lab=forward_16}
C {lab_pin.sym} 4920 -130 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 4920 -70 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 4920 -100 0 0 {name=l132 lab=vdd}
T {w=1.5u: copies a cell's M3} 4940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 50 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 50 0 0 {name=l133 lab=forward_16}
C {lab_pin.sym} 4920 20 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 4920 80 0 0 {name=l135 lab=dummy_stack}
C {lab_pin.sym} 4920 50 0 0 {name=l136 lab=vss}
T {w=3u ng=2: copies a cell's M4, off} 4940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 150 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 150 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 4920 120 0 0 {name=l138 lab=dummy_stack}
C {lab_pin.sym} 4920 180 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 4920 150 0 0 {name=l140 lab=vss}
T {1 um x 0.1 fF/um, shared diffusion} 5130 240 0 0 0.2 0.2 {}
C {capa.sym} 5100 250 0 0 {name=C99 m=1 value=0.1f}
C {lab_pin.sym} 5100 220 0 0 {name=l141 lab=dummy_stack}
C {lab_pin.sym} 5100 280 0 0 {name=l142 lab=vss}
T {wire loads between cells, 10 um pitch} 0 300 0 0 0.2 0.2 {}
T {10 um x 0.1 fF/um} 140 420 0 0 0.2 0.2 {}
C {capa.sym} 120 450 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 120 420 0 0 {name=l143 lab=forward_1}
C {lab_pin.sym} 120 480 0 0 {name=l144 lab=vss}
T {10 um x 0.1 fF/um} 260 420 0 0 0.2 0.2 {}
C {capa.sym} 240 450 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 240 420 0 0 {name=l145 lab=return_1}
C {lab_pin.sym} 240 480 0 0 {name=l146 lab=vss}
T {10 um x 0.1 fF/um} 380 420 0 0 0.2 0.2 {}
C {capa.sym} 360 450 0 0 {name=C3 m=1 value=1f}
C {lab_pin.sym} 360 420 0 0 {name=l147 lab=forward_2}
C {lab_pin.sym} 360 480 0 0 {name=l148 lab=vss}
T {10 um x 0.1 fF/um} 500 420 0 0 0.2 0.2 {}
C {capa.sym} 480 450 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 480 420 0 0 {name=l149 lab=return_2}
C {lab_pin.sym} 480 480 0 0 {name=l150 lab=vss}
T {10 um x 0.1 fF/um} 620 420 0 0 0.2 0.2 {}
C {capa.sym} 600 450 0 0 {name=C5 m=1 value=1f}
C {lab_pin.sym} 600 420 0 0 {name=l151 lab=forward_3}
C {lab_pin.sym} 600 480 0 0 {name=l152 lab=vss}
T {10 um x 0.1 fF/um} 740 420 0 0 0.2 0.2 {}
C {capa.sym} 720 450 0 0 {name=C6 m=1 value=1f}
C {lab_pin.sym} 720 420 0 0 {name=l153 lab=return_3}
C {lab_pin.sym} 720 480 0 0 {name=l154 lab=vss}
T {10 um x 0.1 fF/um} 860 420 0 0 0.2 0.2 {}
C {capa.sym} 840 450 0 0 {name=C7 m=1 value=1f}
C {lab_pin.sym} 840 420 0 0 {name=l155 lab=forward_4}
C {lab_pin.sym} 840 480 0 0 {name=l156 lab=vss}
T {10 um x 0.1 fF/um} 980 420 0 0 0.2 0.2 {}
C {capa.sym} 960 450 0 0 {name=C8 m=1 value=1f}
C {lab_pin.sym} 960 420 0 0 {name=l157 lab=return_4}
C {lab_pin.sym} 960 480 0 0 {name=l158 lab=vss}
T {10 um x 0.1 fF/um} 1100 420 0 0 0.2 0.2 {}
C {capa.sym} 1080 450 0 0 {name=C9 m=1 value=1f}
C {lab_pin.sym} 1080 420 0 0 {name=l159 lab=forward_5}
C {lab_pin.sym} 1080 480 0 0 {name=l160 lab=vss}
T {10 um x 0.1 fF/um} 1220 420 0 0 0.2 0.2 {}
C {capa.sym} 1200 450 0 0 {name=C10 m=1 value=1f}
C {lab_pin.sym} 1200 420 0 0 {name=l161 lab=return_5}
C {lab_pin.sym} 1200 480 0 0 {name=l162 lab=vss}
T {10 um x 0.1 fF/um} 1340 420 0 0 0.2 0.2 {}
C {capa.sym} 1320 450 0 0 {name=C11 m=1 value=1f}
C {lab_pin.sym} 1320 420 0 0 {name=l163 lab=forward_6}
C {lab_pin.sym} 1320 480 0 0 {name=l164 lab=vss}
T {10 um x 0.1 fF/um} 1460 420 0 0 0.2 0.2 {}
C {capa.sym} 1440 450 0 0 {name=C12 m=1 value=1f}
C {lab_pin.sym} 1440 420 0 0 {name=l165 lab=return_6}
C {lab_pin.sym} 1440 480 0 0 {name=l166 lab=vss}
T {10 um x 0.1 fF/um} 1580 420 0 0 0.2 0.2 {}
C {capa.sym} 1560 450 0 0 {name=C13 m=1 value=1f}
C {lab_pin.sym} 1560 420 0 0 {name=l167 lab=forward_7}
C {lab_pin.sym} 1560 480 0 0 {name=l168 lab=vss}
T {10 um x 0.1 fF/um} 1700 420 0 0 0.2 0.2 {}
C {capa.sym} 1680 450 0 0 {name=C14 m=1 value=1f}
C {lab_pin.sym} 1680 420 0 0 {name=l169 lab=return_7}
C {lab_pin.sym} 1680 480 0 0 {name=l170 lab=vss}
T {10 um x 0.1 fF/um} 1820 420 0 0 0.2 0.2 {}
C {capa.sym} 1800 450 0 0 {name=C15 m=1 value=1f}
C {lab_pin.sym} 1800 420 0 0 {name=l171 lab=forward_8}
C {lab_pin.sym} 1800 480 0 0 {name=l172 lab=vss}
T {10 um x 0.1 fF/um} 1940 420 0 0 0.2 0.2 {}
C {capa.sym} 1920 450 0 0 {name=C16 m=1 value=1f}
C {lab_pin.sym} 1920 420 0 0 {name=l173 lab=return_8}
C {lab_pin.sym} 1920 480 0 0 {name=l174 lab=vss}
T {10 um x 0.1 fF/um} 2060 420 0 0 0.2 0.2 {}
C {capa.sym} 2040 450 0 0 {name=C17 m=1 value=1f}
C {lab_pin.sym} 2040 420 0 0 {name=l175 lab=forward_9}
C {lab_pin.sym} 2040 480 0 0 {name=l176 lab=vss}
T {10 um x 0.1 fF/um} 2180 420 0 0 0.2 0.2 {}
C {capa.sym} 2160 450 0 0 {name=C18 m=1 value=1f}
C {lab_pin.sym} 2160 420 0 0 {name=l177 lab=return_9}
C {lab_pin.sym} 2160 480 0 0 {name=l178 lab=vss}
T {10 um x 0.1 fF/um} 2300 420 0 0 0.2 0.2 {}
C {capa.sym} 2280 450 0 0 {name=C19 m=1 value=1f}
C {lab_pin.sym} 2280 420 0 0 {name=l179 lab=forward_10}
C {lab_pin.sym} 2280 480 0 0 {name=l180 lab=vss}
T {10 um x 0.1 fF/um} 2420 420 0 0 0.2 0.2 {}
C {capa.sym} 2400 450 0 0 {name=C20 m=1 value=1f}
C {lab_pin.sym} 2400 420 0 0 {name=l181 lab=return_10}
C {lab_pin.sym} 2400 480 0 0 {name=l182 lab=vss}
T {10 um x 0.1 fF/um} 2540 420 0 0 0.2 0.2 {}
C {capa.sym} 2520 450 0 0 {name=C21 m=1 value=1f}
C {lab_pin.sym} 2520 420 0 0 {name=l183 lab=forward_11}
C {lab_pin.sym} 2520 480 0 0 {name=l184 lab=vss}
T {10 um x 0.1 fF/um} 2660 420 0 0 0.2 0.2 {}
C {capa.sym} 2640 450 0 0 {name=C22 m=1 value=1f}
C {lab_pin.sym} 2640 420 0 0 {name=l185 lab=return_11}
C {lab_pin.sym} 2640 480 0 0 {name=l186 lab=vss}
T {10 um x 0.1 fF/um} 2780 420 0 0 0.2 0.2 {}
C {capa.sym} 2760 450 0 0 {name=C23 m=1 value=1f}
C {lab_pin.sym} 2760 420 0 0 {name=l187 lab=forward_12}
C {lab_pin.sym} 2760 480 0 0 {name=l188 lab=vss}
T {10 um x 0.1 fF/um} 2900 420 0 0 0.2 0.2 {}
C {capa.sym} 2880 450 0 0 {name=C24 m=1 value=1f}
C {lab_pin.sym} 2880 420 0 0 {name=l189 lab=return_12}
C {lab_pin.sym} 2880 480 0 0 {name=l190 lab=vss}
T {10 um x 0.1 fF/um} 3020 420 0 0 0.2 0.2 {}
C {capa.sym} 3000 450 0 0 {name=C25 m=1 value=1f}
C {lab_pin.sym} 3000 420 0 0 {name=l191 lab=forward_13}
C {lab_pin.sym} 3000 480 0 0 {name=l192 lab=vss}
T {10 um x 0.1 fF/um} 3140 420 0 0 0.2 0.2 {}
C {capa.sym} 3120 450 0 0 {name=C26 m=1 value=1f}
C {lab_pin.sym} 3120 420 0 0 {name=l193 lab=return_13}
C {lab_pin.sym} 3120 480 0 0 {name=l194 lab=vss}
T {10 um x 0.1 fF/um} 3260 420 0 0 0.2 0.2 {}
C {capa.sym} 3240 450 0 0 {name=C27 m=1 value=1f}
C {lab_pin.sym} 3240 420 0 0 {name=l195 lab=forward_14}
C {lab_pin.sym} 3240 480 0 0 {name=l196 lab=vss}
T {10 um x 0.1 fF/um} 3380 420 0 0 0.2 0.2 {}
C {capa.sym} 3360 450 0 0 {name=C28 m=1 value=1f}
C {lab_pin.sym} 3360 420 0 0 {name=l197 lab=return_14}
C {lab_pin.sym} 3360 480 0 0 {name=l198 lab=vss}
T {10 um x 0.1 fF/um} 3500 420 0 0 0.2 0.2 {}
C {capa.sym} 3480 450 0 0 {name=C29 m=1 value=1f}
C {lab_pin.sym} 3480 420 0 0 {name=l199 lab=forward_15}
C {lab_pin.sym} 3480 480 0 0 {name=l200 lab=vss}
T {10 um x 0.1 fF/um} 3620 420 0 0 0.2 0.2 {}
C {capa.sym} 3600 450 0 0 {name=C30 m=1 value=1f}
C {lab_pin.sym} 3600 420 0 0 {name=l201 lab=return_15}
C {lab_pin.sym} 3600 480 0 0 {name=l202 lab=vss}
T {10 um x 0.1 fF/um} 3740 420 0 0 0.2 0.2 {}
C {capa.sym} 3720 450 0 0 {name=C31 m=1 value=1f}
C {lab_pin.sym} 3720 420 0 0 {name=l203 lab=forward_16}
C {lab_pin.sym} 3720 480 0 0 {name=l204 lab=vss}
