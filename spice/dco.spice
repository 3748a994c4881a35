* cauvet dco: coarse ladder, fine1 and fine2 in one ring

.subckt dco vdd vss en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14
+ f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 vbn vbp dco_out tap_fine1 tap_fine2

* dco_out closes the ring at osc_in
xcoarse vdd vss dco_out en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14 ca coarse
xfine1 vdd vss ca f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7 vbn vbp p1a p1b fine1
xfine2 vdd vss p1a p1b f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 vbn vbp dco_out fine2

* wire loads between the blocks
cca ca vss 2f $ 20 um x 0.1 fF/um, coarse cell 0 to fine1
cp1a p1a vss 1.5f $ 15 um x 0.1 fF/um, fine1 to fine2
cp1b p1b vss 1.5f $ 15 um x 0.1 fF/um, routed beside p1a
cring dco_out vss 3f $ 30 um x 0.1 fF/um, fine2 back to coarse cell 0
cvbn vbn vss 4f $ 40 um x 0.1 fF/um, rail along fine1 and fine2
cvbp vbp vss 4f $ 40 um x 0.1 fF/um, rail along fine1 and fine2

* clock taps for the code retiming
* The p1a buffer is a dummy that keeps fine2's two inputs equally loaded.
* One buf_4 a stage drives its flops' clocks: a buf_1 and a clock driver took 270 ps
* at slow, more than band 0 leaves (doc/failures/code-line-attempt-1).
xtap_fine1 tap_fine1 p1b vdd vss sg13g2_buf_4
xtap_balance tap_balance p1a vdd vss sg13g2_buf_4
xtap_fine2 tap_fine2 dco_out vdd vss sg13g2_buf_4

.ends
