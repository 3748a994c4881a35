* behavioural pfd and tdc for the loop bench

.subckt pfd_tdc_behav one zero ref fb clr up dn
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15 q_16 q_17 q_18 q_19 q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 sign params: tau=35p zero_bin=35p one_bin=35p reset=150p

* tri-state pfd
aup one ref zero pfd_reset up up_n flop
adn one fb zero pfd_reset dn dn_n flop
aboth [up dn] both_delayed reset_gate
aclear [both_delayed clr] pfd_reset gate

* The stop path is 10 ps slower than the start path, and the first two taps are
* set so that the count is 0 within zero_bin/2 of zero delay, 1 for the next
* one_bin, and one more for every tau after that. zero_bin = one_bin = tau rounds
* to the nearest step.
astart [up dn] start start_gate
astop [up dn] stop stop_gate
asign up dn zero zero sign sign_n flop

* delay line and samplers
atap0 start tap_0 first_tap
atap1 tap_0 tap_1 second_tap
atap2 tap_1 tap_2 tap
atap3 tap_2 tap_3 tap
atap4 tap_3 tap_4 tap
atap5 tap_4 tap_5 tap
atap6 tap_5 tap_6 tap
atap7 tap_6 tap_7 tap
atap8 tap_7 tap_8 tap
atap9 tap_8 tap_9 tap
atap10 tap_9 tap_10 tap
atap11 tap_10 tap_11 tap
atap12 tap_11 tap_12 tap
atap13 tap_12 tap_13 tap
atap14 tap_13 tap_14 tap
atap15 tap_14 tap_15 tap
atap16 tap_15 tap_16 tap
atap17 tap_16 tap_17 tap
atap18 tap_17 tap_18 tap
atap19 tap_18 tap_19 tap
atap20 tap_19 tap_20 tap
atap21 tap_20 tap_21 tap
atap22 tap_21 tap_22 tap
atap23 tap_22 tap_23 tap
atap24 tap_23 tap_24 tap
atap25 tap_24 tap_25 tap
atap26 tap_25 tap_26 tap
atap27 tap_26 tap_27 tap
atap28 tap_27 tap_28 tap
atap29 tap_28 tap_29 tap
atap30 tap_29 tap_30 tap
atap31 tap_30 tap_31 tap
asample0 tap_0 stop zero zero q_0 q_0_n flop
asample1 tap_1 stop zero zero q_1 q_1_n flop
asample2 tap_2 stop zero zero q_2 q_2_n flop
asample3 tap_3 stop zero zero q_3 q_3_n flop
asample4 tap_4 stop zero zero q_4 q_4_n flop
asample5 tap_5 stop zero zero q_5 q_5_n flop
asample6 tap_6 stop zero zero q_6 q_6_n flop
asample7 tap_7 stop zero zero q_7 q_7_n flop
asample8 tap_8 stop zero zero q_8 q_8_n flop
asample9 tap_9 stop zero zero q_9 q_9_n flop
asample10 tap_10 stop zero zero q_10 q_10_n flop
asample11 tap_11 stop zero zero q_11 q_11_n flop
asample12 tap_12 stop zero zero q_12 q_12_n flop
asample13 tap_13 stop zero zero q_13 q_13_n flop
asample14 tap_14 stop zero zero q_14 q_14_n flop
asample15 tap_15 stop zero zero q_15 q_15_n flop
asample16 tap_16 stop zero zero q_16 q_16_n flop
asample17 tap_17 stop zero zero q_17 q_17_n flop
asample18 tap_18 stop zero zero q_18 q_18_n flop
asample19 tap_19 stop zero zero q_19 q_19_n flop
asample20 tap_20 stop zero zero q_20 q_20_n flop
asample21 tap_21 stop zero zero q_21 q_21_n flop
asample22 tap_22 stop zero zero q_22 q_22_n flop
asample23 tap_23 stop zero zero q_23 q_23_n flop
asample24 tap_24 stop zero zero q_24 q_24_n flop
asample25 tap_25 stop zero zero q_25 q_25_n flop
asample26 tap_26 stop zero zero q_26 q_26_n flop
asample27 tap_27 stop zero zero q_27 q_27_n flop
asample28 tap_28 stop zero zero q_28 q_28_n flop
asample29 tap_29 stop zero zero q_29 q_29_n flop
asample30 tap_30 stop zero zero q_30 q_30_n flop
asample31 tap_31 stop zero zero q_31 q_31_n flop

.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model reset_gate d_and(rise_delay={reset} fall_delay=10p)
.model gate d_or(rise_delay=10p fall_delay=10p)
.model start_gate d_or(rise_delay=10p fall_delay=10p)
.model stop_gate d_and(rise_delay=20p fall_delay=10p)
.model first_tap d_buffer(rise_delay={zero_bin/2 + 10p} fall_delay={zero_bin/2 + 10p})
.model second_tap d_buffer(rise_delay={one_bin} fall_delay={one_bin})
.model tap d_buffer(rise_delay={tau} fall_delay={tau})
.ends
