* cauvet retime bit: takes a code line on capture's rise, passes it to the stage while release is high

.subckt retime_bit vdd vss d q capture capture_n release release_n

* input latch, open while capture is low
* The three latch nodes have no keepers. Each holds for at most half a ring period (0.14 nA of
* leakage through an off pass gate at slow moves it by 0.13 V in band 15), and at the stopped
* ring's operating point the off gates' leakage ties each node to its input, so there is one solution.
xin_p1 in_p d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ clocked inverter, twice the nmos
xin_p2 held_n capture in_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xin_n2 held_n capture_n in_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ minimum, d is static at capture
xin_n1 in_n d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xheld_p held held_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ drives one pass gate
xheld_n held held_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* middle latch, open while capture is high
xmid_n middle capture held vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ minimum pass gate, not timed
xmid_p middle capture_n held vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmiddle_p middle_n middle vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 $ drives the output stage through the release gate
xmiddle_n middle_n middle vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* output latch, open while release is high; its opening times the line
xout_gate_n gate release middle_n vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 $ opens first, one inverter after p1b; wider loads the tap
xout_gate_p gate release_n middle_n vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ passes the high level of a falling line
xout_p q gate vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1 $ a fine1 line carries about 25 fF; wider was no faster
xout_n q gate vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

.ends
