* cauvet code retiming: the logic's fine lines are taken as p1b rises and reach each stage after the
* ring's next edge has left it

.subckt code_retime vdd vss p1a p1b
+ f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6
+ f1a_q_0 f1a_q_1 f1a_q_2 f1a_q_3 f1a_q_4 f1a_q_5 f1a_q_6 f2_q_0 f2_q_1 f2_q_2 f2_q_3 f2_q_4 f2_q_5 f2_q_6

* tap on p1b
* It trips high, so tap_n rises early in p1b's slow fall. Only the tap loads p1b: output gates
* driven from p1b itself landed falling lines about 45 ps sooner at slow, but their channels
* loaded p1b by the code and moved it against p1a at every fine1 step (a step ratio of 2.57 at typ).
xtap_p tap_n p1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1 $ twenty times the nmos, so it trips well above mid-supply
xtap_n tap_n p1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ minimum, tap_n's fall only takes the next word

* the same load on p1a, so that fine2's inputs stay equally loaded
xbalance_p tap_balance p1a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1 $ as the tap
xbalance_n tap_balance p1a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ as the tap

* release of fine1's pmos and capture phases, one to three inverters after tap_n
* capture rises as p1b rises and takes the next word; capture_n rises as p1b falls and releases
* fine2's lines, whose quiet time begins later than fine1's. capture follows tap_n's slow fall
* through three inverters, so a middle latch opens only after its output gate has closed.
xtap tap tap_n vdd vss sg13g2_inv_2
xcapture_n capture_n tap vdd vss sg13g2_inv_2
xcapture capture capture_n vdd vss sg13g2_inv_2

* fine1: f1a_7 is always low, f1b_0 always high and f1b_k equals f1a_(k-1), so seven bits drive both banks
xbit_f1a_0 vdd vss f1a_0 f1a_q_0 capture capture_n tap_n tap retime_bit
xbit_f1a_1 vdd vss f1a_1 f1a_q_1 capture capture_n tap_n tap retime_bit
xbit_f1a_2 vdd vss f1a_2 f1a_q_2 capture capture_n tap_n tap retime_bit
xbit_f1a_3 vdd vss f1a_3 f1a_q_3 capture capture_n tap_n tap retime_bit
xbit_f1a_4 vdd vss f1a_4 f1a_q_4 capture capture_n tap_n tap retime_bit
xbit_f1a_5 vdd vss f1a_5 f1a_q_5 capture capture_n tap_n tap retime_bit
xbit_f1a_6 vdd vss f1a_6 f1a_q_6 capture capture_n tap_n tap retime_bit

* fine2: f2_7 is always low
xbit_f2_0 vdd vss f2_0 f2_q_0 capture capture_n capture_n capture retime_bit
xbit_f2_1 vdd vss f2_1 f2_q_1 capture capture_n capture_n capture retime_bit
xbit_f2_2 vdd vss f2_2 f2_q_2 capture capture_n capture_n capture retime_bit
xbit_f2_3 vdd vss f2_3 f2_q_3 capture capture_n capture_n capture retime_bit
xbit_f2_4 vdd vss f2_4 f2_q_4 capture capture_n capture_n capture retime_bit
xbit_f2_5 vdd vss f2_5 f2_q_5 capture capture_n capture_n capture retime_bit
xbit_f2_6 vdd vss f2_6 f2_q_6 capture capture_n capture_n capture retime_bit

* wire loads at 0.2 fF/um
cw_p1a p1a vss 2f $ 10 um, fine1 to the balance load
cw_p1b p1b vss 2f $ 10 um, fine1 to the tap and the output gates
cw_tap_n tap_n vss 3f $ 15 um along the fine1 bits
cw_tap tap vss 3f $ 15 um along the fine1 bits
cw_capture_n capture_n vss 6f $ 30 um along all bits
cw_capture capture vss 6f $ 30 um along all bits
cw_f1a_q_0 f1a_q_0 vss 8f $ 40 um, bit to both fine1 banks
cw_f1a_q_1 f1a_q_1 vss 8f $ 40 um, bit to both fine1 banks
cw_f1a_q_2 f1a_q_2 vss 8f $ 40 um, bit to both fine1 banks
cw_f1a_q_3 f1a_q_3 vss 8f $ 40 um, bit to both fine1 banks
cw_f1a_q_4 f1a_q_4 vss 8f $ 40 um, bit to both fine1 banks
cw_f1a_q_5 f1a_q_5 vss 8f $ 40 um, bit to both fine1 banks
cw_f1a_q_6 f1a_q_6 vss 8f $ 40 um, bit to both fine1 banks
cw_f2_q_0 f2_q_0 vss 4f $ 20 um, bit to fine2
cw_f2_q_1 f2_q_1 vss 4f $ 20 um, bit to fine2
cw_f2_q_2 f2_q_2 vss 4f $ 20 um, bit to fine2
cw_f2_q_3 f2_q_3 vss 4f $ 20 um, bit to fine2
cw_f2_q_4 f2_q_4 vss 4f $ 20 um, bit to fine2
cw_f2_q_5 f2_q_5 vss 4f $ 20 um, bit to fine2
cw_f2_q_6 f2_q_6 vss 4f $ 20 um, bit to fine2
.ends
