* behavioural dco for the loop bench

.subckt dco_behav vdd vss en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14
+ f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7
+ vbn vbp dco_out params: t0=0.85n step=200p fine=4.1p phase=0

* code sums in lines asserted
bband band vss v = (v(c_0)+v(c_1)+v(c_2)+v(c_3)+v(c_4)+v(c_5)+v(c_6)+v(c_7)+v(c_8)+v(c_9)+v(c_10)+v(c_11)+v(c_12)+v(c_13)+v(c_14))/v(vdd,vss)
bmajor_a major_a vss v = (v(f1a_0)+v(f1a_1)+v(f1a_2)+v(f1a_3)+v(f1a_4)+v(f1a_5)+v(f1a_6)+v(f1a_7))/v(vdd,vss)
bmajor_b major_b vss v = (v(f1b_0)+v(f1b_1)+v(f1b_2)+v(f1b_3)+v(f1b_4)+v(f1b_5)+v(f1b_6)+v(f1b_7))/v(vdd,vss)
bminor minor vss v = (v(f2_0)+v(f2_1)+v(f2_2)+v(f2_3)+v(f2_4)+v(f2_5)+v(f2_6)+v(f2_7))/v(vdd,vss)

* fine2 interpolates between the two fine1 outputs, so the f1b lines count too
bperiod period vss v = {t0} + {step}*v(band) + {fine}*(8*v(major_a) + (v(major_b) - v(major_a))*v(minor))

* frequency control in GHz
* d_osc reports a zero frequency once, on its first call before the operating
* point is solved. The message is harmless.
bcontrol control vss v = 1n/v(period)
aosc control dco_out osc
.model osc d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase={phase}
+ rise_delay=1p fall_delay=1p)

* en, vbn and vbp are not modelled
ren en vss 1g
rvbn vbn vss 1g
rvbp vbp vss 1g
.ends
