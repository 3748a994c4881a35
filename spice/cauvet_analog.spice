.subckt cauvet_analog vdd vss ref bias_en en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14
+ f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7
+ n_0 n_1 n_2 rst_n clr q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19 q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31
+ sign fb dith_clk clk_out

* bias_en stays high while en drops for band changes, so the bias does not restart
xbias vdd vss bias_en vbn vbp bias
xdco vdd vss en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14
+ f1a_q_0 f1a_q_1 f1a_q_2 f1a_q_3 f1a_q_4 f1a_q_5 f1a_q_6 vss
+ vdd f1a_q_0 f1a_q_1 f1a_q_2 f1a_q_3 f1a_q_4 f1a_q_5 f1a_q_6
+ f2_q_0 f2_q_1 f2_q_2 f2_q_3 f2_q_4 f2_q_5 f2_q_6 vss
+ vbn vbp dco_out p1a p1b dco
* the logic's fine lines reach the dco through the retiming; f1a_7, f1b_0 to f1b_7 and f2_7
* end here, because f1a_7 and f2_7 are always low, f1b_0 always high and f1b_k equals f1a_(k-1)
xretime vdd vss p1a p1b f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6
+ f1a_q_0 f1a_q_1 f1a_q_2 f1a_q_3 f1a_q_4 f1a_q_5 f1a_q_6 f2_q_0 f2_q_1 f2_q_2 f2_q_3 f2_q_4 f2_q_5 f2_q_6 code_retime
xdivider vdd vss dco_out n_0 n_1 n_2 rst_n fb dith_clk divider
xoutbuf vdd vss dco_out clk_out outbuf
xpfd vdd vss ref fb clr up dn pfd
xtdc vdd vss up dn q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19 q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 sign tdc

* wire loads between blocks, 0.2 fF/um
* bias to the dco's edge, 40 um; the rail along fine1 is in dco.spice
cw_vbn vbn vss 8f
* bias to the dco's edge, 40 um
cw_vbp vbp vss 8f
* dco clock driver to divider and outbuf, 40 um
cw_dco_out dco_out vss 8f
* divider to pfd, 30 um
cw_fb fb vss 6f
* pfd to tdc, 20 um
cw_up up vss 4f
* pfd to tdc, 20 um
cw_dn dn vss 4f
* divider to the logic's port, 50 um
cw_dith dith_clk vss 10f
.ends cauvet_analog
