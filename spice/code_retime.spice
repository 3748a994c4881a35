* cauvet code retiming: each fine stage's lines change from the ring edge that has just left that stage

.subckt code_retime vdd vss rst_n tap_fine1 tap_fine2
+ f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7
+ f1a_q_0 f1a_q_1 f1a_q_2 f1a_q_3 f1a_q_4 f1a_q_5 f1a_q_6 f1a_q_7
+ f1b_q_0 f1b_q_1 f1b_q_2 f1b_q_3 f1b_q_4 f1b_q_5 f1b_q_6 f1b_q_7
+ f2_q_0 f2_q_1 f2_q_2 f2_q_3 f2_q_4 f2_q_5 f2_q_6 f2_q_7

* fine1 lines, clocked as fine1's edge leaves it on p1b
xflop_f1a_0 f1a_q_0 tap_fine1 f1a_0 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1a_1 f1a_q_1 tap_fine1 f1a_1 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1a_2 f1a_q_2 tap_fine1 f1a_2 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1a_3 f1a_q_3 tap_fine1 f1a_3 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1a_4 f1a_q_4 tap_fine1 f1a_4 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1a_5 f1a_q_5 tap_fine1 f1a_5 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1a_6 f1a_q_6 tap_fine1 f1a_6 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1a_7 f1a_q_7 tap_fine1 f1a_7 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_0 f1b_q_0 tap_fine1 f1b_0 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_1 f1b_q_1 tap_fine1 f1b_1 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_2 f1b_q_2 tap_fine1 f1b_2 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_3 f1b_q_3 tap_fine1 f1b_3 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_4 f1b_q_4 tap_fine1 f1b_4 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_5 f1b_q_5 tap_fine1 f1b_5 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_6 f1b_q_6 tap_fine1 f1b_6 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f1b_7 f1b_q_7 tap_fine1 f1b_7 rst_n vdd vss sg13g2_dfrbpq_1

* fine2 lines, clocked as fine2's edge leaves it on dco_out
xflop_f2_0 f2_q_0 tap_fine2 f2_0 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f2_1 f2_q_1 tap_fine2 f2_1 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f2_2 f2_q_2 tap_fine2 f2_2 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f2_3 f2_q_3 tap_fine2 f2_3 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f2_4 f2_q_4 tap_fine2 f2_4 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f2_5 f2_q_5 tap_fine2 f2_5 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f2_6 f2_q_6 tap_fine2 f2_6 rst_n vdd vss sg13g2_dfrbpq_1
xflop_f2_7 f2_q_7 tap_fine2 f2_7 rst_n vdd vss sg13g2_dfrbpq_1

* wire loads at 0.2 fF/um
cw_tap_fine1 tap_fine1 vss 4f $ 20 um, dco to the clock driver
cw_tap_fine2 tap_fine2 vss 4f $ 20 um, dco to the clock driver
cw_clock_fine1 tap_fine1 vss 16f $ 80 um along the fine1 flops
cw_clock_fine2 tap_fine2 vss 8f $ 40 um along the fine2 flops
cw_f1a_q_0 f1a_q_0 vss 4f $ 20 um, flop to its stage
cw_f1a_q_1 f1a_q_1 vss 4f $ 20 um, flop to its stage
cw_f1a_q_2 f1a_q_2 vss 4f $ 20 um, flop to its stage
cw_f1a_q_3 f1a_q_3 vss 4f $ 20 um, flop to its stage
cw_f1a_q_4 f1a_q_4 vss 4f $ 20 um, flop to its stage
cw_f1a_q_5 f1a_q_5 vss 4f $ 20 um, flop to its stage
cw_f1a_q_6 f1a_q_6 vss 4f $ 20 um, flop to its stage
cw_f1a_q_7 f1a_q_7 vss 4f $ 20 um, flop to its stage
cw_f1b_q_0 f1b_q_0 vss 4f $ 20 um, flop to its stage
cw_f1b_q_1 f1b_q_1 vss 4f $ 20 um, flop to its stage
cw_f1b_q_2 f1b_q_2 vss 4f $ 20 um, flop to its stage
cw_f1b_q_3 f1b_q_3 vss 4f $ 20 um, flop to its stage
cw_f1b_q_4 f1b_q_4 vss 4f $ 20 um, flop to its stage
cw_f1b_q_5 f1b_q_5 vss 4f $ 20 um, flop to its stage
cw_f1b_q_6 f1b_q_6 vss 4f $ 20 um, flop to its stage
cw_f1b_q_7 f1b_q_7 vss 4f $ 20 um, flop to its stage
cw_f2_q_0 f2_q_0 vss 4f $ 20 um, flop to its stage
cw_f2_q_1 f2_q_1 vss 4f $ 20 um, flop to its stage
cw_f2_q_2 f2_q_2 vss 4f $ 20 um, flop to its stage
cw_f2_q_3 f2_q_3 vss 4f $ 20 um, flop to its stage
cw_f2_q_4 f2_q_4 vss 4f $ 20 um, flop to its stage
cw_f2_q_5 f2_q_5 vss 4f $ 20 um, flop to its stage
cw_f2_q_6 f2_q_6 vss 4f $ 20 um, flop to its stage
cw_f2_q_7 f2_q_7 vss 4f $ 20 um, flop to its stage
.ends
