* cauvet dco: coarse ladder, fine1 and fine2 in one ring

.subckt dco vdd vss en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14
+ f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 vbn vbp dco_out p1a p1b

* fine2's restoring inverter closes the ring at osc_in; dco_out is fine2's clock driver
xcoarse vdd vss ring en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14 ca ca_fast vbn vbp coarse
xfine1 vdd vss ca ca_fast f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7 vbn vbp p1a p1b fine1
xfine2 vdd vss p1a p1b f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 vbn vbp ring dco_out fine2

* wire loads between the blocks
cca ca vss 4f $ 20 um x 0.2 fF/um, coarse cell 0 to fine1's banks
cca_fast ca_fast vss 4f $ 20 um x 0.2 fF/um, coarse cell 0 to the span cell
cp1a p1a vss 3f $ 15 um x 0.2 fF/um, fine1 to fine2
cp1b p1b vss 3f $ 15 um x 0.2 fF/um, routed beside p1a
cring ring vss 6f $ 30 um x 0.2 fF/um, fine2 back to coarse cell 0
cvbn vbn vss 8f $ 40 um x 0.2 fF/um, rail along cell 0, fine1 and fine2
cvbp vbp vss 8f $ 40 um x 0.2 fF/um, rail along cell 0, fine1 and fine2

.ends
