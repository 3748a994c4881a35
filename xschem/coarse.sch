v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder of 16 coarse cells: cell 0 is x0, cells 1 to 15 are one vector instance; cell k is x<k>,
its fout is forward_<k+1> and its rout is return_<k>} -320 -300 0 0 0.2 0.2 {}
T {cell 0 always in the ring: fin on osc_in, en on en, its starved mux drives ca and its fast mux ca_fast} -320 -220 0 0 0.2 0.2 {}
T {cell 15 turns the ring back in band 15: rin and sel on vss} -320 -190 0 0 0.2 0.2 {}
T {dummy next nand, held off like an unused cell (fout high, en low):
forward_16 needs the gate load of a next nand,
or band 15's step comes out 25 ps short} 620 -300 0 0 0.2 0.2 {}
T {w=4u ng=2: copies a cell's M1} 1060 -110 0 0 0.2 0.2 {}
T {w=3u ng=2: copies a cell's M3} 1060 40 0 0 0.2 0.2 {}
T {w=6u ng=2: copies a cell's M4, off} 1060 160 0 0 0.2 0.2 {}
T {1 um x 0.2 fF/um,
shared diffusion} 980 140 0 0 0.2 0.2 {}
T {wire loads between cells, 10 um pitch: 10 um x 0.2 fF/um on every forward and return link
(vector instances, 16 and 15 wide)} -320 330 0 0 0.2 0.2 {}
N 0 -120 0 -80 {lab=vdd}
N 0 80 0 140 {lab=vss}
N -240 -40 -80 -40 {lab=forward_[1..15] bus=true}
N -240 0 -80 0 {lab=c_[0..14] bus=true}
N -240 40 -80 40 {lab=return_[1..15] bus=true}
N -40 80 -40 110 {lab=c_[1..14],vss bus=true}
N -240 110 -40 110 {lab=c_[1..14],vss bus=true}
N 80 -40 240 -40 {lab=forward_[2..16] bus=true}
N 80 40 240 40 {lab=return_[2..15],vss bus=true}
N 820 -160 820 -130 {lab=vdd}
N 820 -70 820 -20 {lab=vdd}
N 820 -20 820 20 {lab=vdd}
N 820 -20 900 -20 {lab=vdd}
N 740 -100 780 -100 {lab=forward_16}
N 740 -100 740 -20 {lab=forward_16}
N 740 -20 740 50 {lab=forward_16}
N 740 50 780 50 {lab=forward_16}
N 660 -20 740 -20 {lab=forward_16}
N 820 80 820 110 {lab=dummy_stack}
N 820 110 820 140 {lab=dummy_stack}
N 820 110 960 110 {lab=dummy_stack}
N 740 170 780 170 {lab=vss}
N 820 200 820 230 {lab=vss}
N 0 400 0 430 {lab=forward_[1..16] bus=true}
N 0 400 80 400 {lab=forward_[1..16] bus=true}
N 400 400 400 430 {lab=return_[1..15] bus=true}
N 400 400 480 400 {lab=return_[1..15] bus=true}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=osc_in}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=c_0}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=c_1}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=c_2}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=c_3}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=c_4}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=c_5}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=c_6}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=c_7}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=c_8}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=c_9}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=c_10}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=c_11}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=c_12}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=c_13}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=c_14}
C {opin.sym} -600 -20 0 0 {name=p20 lab=ca}
C {opin.sym} -600 0 0 0 {name=p21 lab=ca_fast}
C {ipin.sym} -600 20 0 0 {name=p22 lab=vbn}
C {ipin.sym} -600 40 0 0 {name=p23 lab=vbp}
C {xschem/coarse_cell.sym} 0 0 0 0 {name=x[1..15]}
C {lab_pin.sym} 0 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -240 -40 0 0 {name=l3 lab=forward_[1..15]}
C {lab_pin.sym} -240 0 0 0 {name=l4 lab=c_[0..14]}
C {lab_pin.sym} -240 40 0 0 {name=l5 lab=return_[1..15]}
C {lab_pin.sym} -240 110 0 0 {name=l6 lab=c_[1..14],vss}
C {lab_pin.sym} 240 -40 0 1 {name=l7 lab=forward_[2..16]}
C {lab_pin.sym} 240 40 0 1 {name=l8 lab=return_[2..15],vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=M2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 170 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 960 140 0 0 {name=C99 m=1 value=0.2f}
C {lab_pin.sym} 960 170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 170 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 820 -160 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 900 -20 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 660 -20 0 0 {name=l15 lab=forward_16}
C {lab_wire.sym} 900 110 0 0 {name=l16 lab=dummy_stack}
C {lab_pin.sym} 740 170 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l18 lab=vss}
C {capa.sym} 0 460 0 0 {name=Cf[1..16] m=1 value=2f}
C {capa.sym} 400 460 0 0 {name=Cr[1..15] m=1 value=2f}
C {lab_pin.sym} 80 400 0 1 {name=l19 lab=forward_[1..16]}
C {lab_pin.sym} 0 490 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=l21 lab=return_[1..15]}
C {lab_pin.sym} 400 490 0 1 {name=l22 lab=vss}
T {cell 0} -320 -820 0 0 0.2 0.2 {}
C {xschem/ramp_cell.sym} 0 -700 0 0 {name=x0}
C {lab_pin.sym} 0 -780 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 0 -620 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -80 -740 0 0 {name=l32 lab=osc_in}
C {lab_pin.sym} -80 -700 0 0 {name=l33 lab=en}
C {lab_pin.sym} -80 -660 0 0 {name=l34 lab=ca_fast}
C {lab_pin.sym} -40 -620 0 0 {name=l35 lab=c_0}
C {lab_pin.sym} 80 -740 0 1 {name=l36 lab=forward_1}
C {lab_pin.sym} 80 -700 0 1 {name=l37 lab=ca}
C {lab_pin.sym} 80 -660 0 1 {name=l38 lab=return_1}
C {lab_pin.sym} 40 -620 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} 40 -780 0 1 {name=l40 lab=vbp}
