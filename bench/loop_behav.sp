cauvet loop on behavioural blocks

* plant at typ
* tau from the tdc bench on the first-cut TDC, which never reads zero and reads one
* step from -70 to +60 ps (doc/failures/tdc-start-stop), taken here as 65 ps either
* side. The TDC with balanced start and stop paths is to have zero_bin = one_bin = tau.
* The fine step is the dco bench's mean step at typ on the first-cut fine stages.
.param tau=35p zero_bin=0 one_bin=65p fine_step=4.3p

.param vdd=1.2 tref=10n tdelay=1.80n trelease=13n cycles=100
.csparam tref={tref}
.csparam tdelay={tdelay}
.csparam cycles={cycles}
.csparam tau={tau}

.include models/dco_behav.sp
.include models/pfd_tdc_behav.sp
.include models/divider_behav.sp

vdd vdd 0 {vdd}

* reference and reset with real edges
* The reference ramp has a corner at half supply and the bridge switches 10 mV
* below it, so the digital edge falls on a time point and carries no step jitter.
vref ref_source 0 pwl(0 0 {tdelay - 10p} 0 {tdelay} {vdd/2} {tdelay + 10p} {vdd}
+ {tdelay + tref/2 - 10p} {vdd} {tdelay + tref/2} {vdd/2} {tdelay + tref/2 + 10p} 0 {tdelay + tref} 0)
+ r={tdelay}
rref ref_source ref_pin 100
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
rrst rst_source rst_pin 100
crst rst_pin 0 5f
ainputs [ref_pin rst_pin vdd 0] [ref rst_n one zero] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2 - 10m} in_high={vdd/2 - 10m} rise_delay=10p fall_delay=10p)

* logic
* d_cosim takes one bracket of inputs and one of outputs. The shim deals the bits
* out to the module's ports in declared order, msb first.
* With T0 = 0.85 ns 2.000 ns lies in band 5 at code 150/4.3 = 34.884, and the
* preset is 35721/1024 codes. The preset must follow fine_step.
acosim [ref dith_clk rst_n sign
+ q_31 q_30 q_29 q_28 q_27 q_26 q_25 q_24 q_23 q_22 q_21 q_20 q_19 q_18 q_17 q_16
+ q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0]
+ [clr c_14_d c_13_d c_12_d c_11_d c_10_d c_9_d c_8_d c_7_d c_6_d c_5_d c_4_d c_3_d c_2_d c_1_d c_0_d
+ f1a_7_d f1a_6_d f1a_5_d f1a_4_d f1a_3_d f1a_2_d f1a_1_d f1a_0_d
+ f1b_7_d f1b_6_d f1b_5_d f1b_4_d f1b_3_d f1b_2_d f1b_1_d f1b_0_d
+ f2_7_d f2_6_d f2_5_d f2_4_d f2_3_d f2_2_d f2_1_d f2_0_d] logic
.model logic d_cosim simulation="ivlng" delay=150p
+ sim_args=["loop_cosim.vvp" "+band=5" "+fine=35721" "+kp=70" "+ki=40" "+gear=32"]

* code lines
acodes [c_14_d c_13_d c_12_d c_11_d c_10_d c_9_d c_8_d c_7_d c_6_d c_5_d c_4_d c_3_d c_2_d c_1_d c_0_d
+ f1a_7_d f1a_6_d f1a_5_d f1a_4_d f1a_3_d f1a_2_d f1a_1_d f1a_0_d
+ f1b_7_d f1b_6_d f1b_5_d f1b_4_d f1b_3_d f1b_2_d f1b_1_d f1b_0_d
+ f2_7_d f2_6_d f2_5_d f2_4_d f2_3_d f2_2_d f2_1_d f2_0_d]
+ [c_14 c_13 c_12 c_11 c_10 c_9 c_8 c_7 c_6 c_5 c_4 c_3 c_2 c_1 c_0
+ f1a_7 f1a_6 f1a_5 f1a_4 f1a_3 f1a_2 f1a_1 f1a_0
+ f1b_7 f1b_6 f1b_5 f1b_4 f1b_3 f1b_2 f1b_1 f1b_0
+ f2_7 f2_6 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p)

* behavioural blocks
* The dco phase and the reference delay put the first comparison about 400 ps
* (11 steps) late.
xdco vdd 0 vdd c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14
+ f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7
+ f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7
+ vbn vbp dco dco_behav fine={fine_step} phase=88
rvbn vbn 0 1g
rvbp vbp 0 1g
xdivider dco rst_n fb dith_clk divider_behav ratio=5
xpfd one zero ref fb clr up dn
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15
+ q_16 q_17 q_18 q_19 q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31
+ sign pfd_tdc_behav tau={tau} zero_bin={zero_bin} one_bin={one_bin}

* measurement probes
* The 1 ps ramps keep the interpolated crossing within 1 ps of the event.
aprobe [ref fb] [ref_probe fb_probe] probe_bridge
.model probe_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1p t_fall=1p)
rref_probe ref_probe 0 1g
rfb_probe fb_probe 0 1g

.control
set num_threads=1
save ref_probe fb_probe
let tstop = (cycles + 3)*tref
tran 10p $&tstop 0 10p

* feedback minus reference at every comparison
let x = vector(cycles)
let missed = 0
let n = 0
while n < cycles
  let lo = tdelay + (n + 1.5)*tref
  let tr = -1
  let tf = -1
  meas tran tr when v(ref_probe)=0.5 rise=1 from=$&lo
  meas tran tf when v(fb_probe)=0.5 rise=1 from=$&lo
  if tr < 0 or tf < 0 or tf > lo + tref
    let missed = missed + 1
  end
  let x[n] = tf - tr
  let n = n + 1
end

* figures
let last = x[cycles - 32, cycles - 1]
let early = x[cycles - 32, cycles - 17]
let late = x[cycles - 16, cycles - 1]
let worst = vecmax(abs(last))
let drift = abs(mean(late) - mean(early))
let spread = sqrt(mean((last - mean(last))^2))
* settled from the cycle after the last one outside 2 TDC steps
let settle = 0
let n = 0
while n < cycles
  if abs(x[n]) > 2*tau
    let settle = n + 1
  end
  let n = n + 1
end
let settled = 0
if missed = 0 and worst < 150p and drift < 10p
  let settled = 1
end
let x_ps = x*1e12
let n = 0
while n < cycles
  let value = x_ps[n]
  echo "cycle $&n x_ps $&value"
  let n = n + 1
end
let first_ps = x_ps[0]
echo "loop_behav.missed = $&missed"
echo "loop_behav.x_first_ps = $&first_ps"
echo "loop_behav.settle_cycles = $&settle"
let worst_ps = worst*1e12
let drift_ps = drift*1e12
let spread_ps = spread*1e12
let ptp_ps = (vecmax(last) - vecmin(last))*1e12
echo "loop_behav.last32_max_abs_ps = $&worst_ps"
echo "loop_behav.last32_mean_step_ps = $&drift_ps"
echo "loop_behav.last32_rms_ps = $&spread_ps"
echo "loop_behav.last32_pp_ps = $&ptp_ps"
echo "loop_behav.settled = $&settled"
.endc

.end
