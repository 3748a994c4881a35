* fine interpolators over their 9 weights

.include cauvet_header.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias enable
ven en_drive 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_drive en 1k
xbias vdd vss en vbn vbp bias

* ca from a coarse cell, as cell 0 of the ladder drives it
vclk clk_drive 0 pulse(0 {vdd} 35.8n 50p 50p 0.95n 2.0n)
rclk clk_drive clk_in 500
xclk osc clk_in vdd vss sg13g2_buf_2
xcell0 vdd vss osc vdd cell0_forward vss vss ca coarse_cell
xcell1 vdd vss cell0_forward vss cell1_forward vss vss cell1_return coarse_cell
ccell0 cell0_forward 0 1f
cca ca 0 2f

* code lines
vf1a_0 f1a_0_drive 0 pwl(0.000n 0 43.750n 0 43.800n {vdd})
rf1a_0 f1a_0_drive f1a_0 1k
vf1a_1 f1a_1_drive 0 pwl(0.000n 0 47.750n 0 47.800n {vdd})
rf1a_1 f1a_1_drive f1a_1 1k
vf1a_2 f1a_2_drive 0 pwl(0.000n 0 51.750n 0 51.800n {vdd})
rf1a_2 f1a_2_drive f1a_2 1k
vf1a_3 f1a_3_drive 0 pwl(0.000n 0 55.750n 0 55.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1a_3 f1a_3_drive f1a_3 1k
vf1a_4 f1a_4_drive 0 pwl(0.000n 0 59.750n 0 59.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1a_4 f1a_4_drive f1a_4 1k
vf1a_5 f1a_5_drive 0 pwl(0.000n 0 63.750n 0 63.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1a_5 f1a_5_drive f1a_5 1k
vf1a_6 f1a_6_drive 0 pwl(0.000n 0 67.750n 0 67.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1a_6 f1a_6_drive f1a_6 1k
vf1a_7 f1a_7_drive 0 pwl(0.000n 0 71.750n 0 71.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1a_7 f1a_7_drive f1a_7 1k
vf1b_0 f1b_0_drive 0 pwl(0.000n {vdd})
rf1b_0 f1b_0_drive f1b_0 1k
vf1b_1 f1b_1_drive 0 pwl(0.000n 0 43.750n 0 43.800n {vdd})
rf1b_1 f1b_1_drive f1b_1 1k
vf1b_2 f1b_2_drive 0 pwl(0.000n 0 47.750n 0 47.800n {vdd})
rf1b_2 f1b_2_drive f1b_2 1k
vf1b_3 f1b_3_drive 0 pwl(0.000n 0 51.750n 0 51.800n {vdd})
rf1b_3 f1b_3_drive f1b_3 1k
vf1b_4 f1b_4_drive 0 pwl(0.000n 0 55.750n 0 55.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1b_4 f1b_4_drive f1b_4 1k
vf1b_5 f1b_5_drive 0 pwl(0.000n 0 59.750n 0 59.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1b_5 f1b_5_drive f1b_5 1k
vf1b_6 f1b_6_drive 0 pwl(0.000n 0 63.750n 0 63.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1b_6 f1b_6_drive f1b_6 1k
vf1b_7 f1b_7_drive 0 pwl(0.000n 0 67.750n 0 67.800n {vdd} 75.750n {vdd} 75.800n 0)
rf1b_7 f1b_7_drive f1b_7 1k
vf2_0 f2_0_drive 0 pwl(0.000n 0 79.750n 0 79.800n {vdd})
rf2_0 f2_0_drive f2_0 1k
vf2_1 f2_1_drive 0 pwl(0.000n 0 83.750n 0 83.800n {vdd})
rf2_1 f2_1_drive f2_1 1k
vf2_2 f2_2_drive 0 pwl(0.000n 0 87.750n 0 87.800n {vdd})
rf2_2 f2_2_drive f2_2 1k
vf2_3 f2_3_drive 0 pwl(0.000n 0 91.750n 0 91.800n {vdd})
rf2_3 f2_3_drive f2_3 1k
vf2_4 f2_4_drive 0 pwl(0.000n 0 95.750n 0 95.800n {vdd})
rf2_4 f2_4_drive f2_4 1k
vf2_5 f2_5_drive 0 pwl(0.000n 0 99.750n 0 99.800n {vdd})
rf2_5 f2_5_drive f2_5 1k
vf2_6 f2_6_drive 0 pwl(0.000n 0 103.750n 0 103.800n {vdd})
rf2_6 f2_6_drive f2_6 1k
vf2_7 f2_7_drive 0 pwl(0.000n 0 107.750n 0 107.800n {vdd})
rf2_7 f2_7_drive f2_7 1k

xfine1 vdd vss ca ca f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7 f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7 vbn vbp p1a p1b fine1
cp1a p1a 0 3f
cp1b p1b 0 3f
xfine2 vdd vss p1a p1b f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 vbn vbp ring dco_out fine2

* the ring node drives cell 0 of the ladder over 30 um, dco_out drives outbuf and the divider
xload vdd vss ring vdd load_forward vss vss load_return coarse_cell
cload_forward load_forward 0 2f
cring ring 0 6f
cload dco_out 0 15f

.save v(vdd) v(ca) v(xfine1.cb) v(p1a) v(p1b) v(ring) v(dco_out) i(vdd)
.tran 10p 112n 0 10p

.control
set num_threads=1
option klu
run
let supply = v(vdd)[0]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* fine1 spacing and slews at weight 0, each slew timed within one edge; fine1's mixing node a is p1a
meas tran spacing1_rise trig v(ca) val=$&half rise=4 targ v(xfine1.cb) val=$&half rise=4
meas tran spacing1_fall trig v(ca) val=$&half fall=4 targ v(xfine1.cb) val=$&half fall=4
let spacing1 = (spacing1_rise + spacing1_fall) / 2
meas tran ramp_fall_start when v(ca)=$&high fall=1 td=40.5n
meas tran ramp_fall_end when v(ca)=$&low fall=1 td=$&ramp_fall_start
meas tran ramp_rise_start when v(ca)=$&low rise=1 td=40.5n
meas tran ramp_rise_end when v(ca)=$&high rise=1 td=$&ramp_rise_start
let ramp_slew_fall = ramp_fall_end - ramp_fall_start
let ramp_slew_rise = ramp_rise_end - ramp_rise_start
let ramp_slew = (ramp_slew_fall + ramp_slew_rise) / 2
meas tran mix_a_fall_start when v(p1a)=$&high fall=1 td=40.5n
meas tran mix_a_fall_end when v(p1a)=$&low fall=1 td=$&mix_a_fall_start
meas tran mix_a_rise_start when v(p1a)=$&low rise=1 td=40.5n
meas tran mix_a_rise_end when v(p1a)=$&high rise=1 td=$&mix_a_rise_start
let mix_a_slew_fall = mix_a_fall_end - mix_a_fall_start
let mix_a_slew_rise = mix_a_rise_end - mix_a_rise_start
let mix_a_slew = (mix_a_slew_fall + mix_a_slew_rise) / 2

* fine2 spacing and slews with fine1 at m = 3
meas tran spacing2_rise trig v(p1a) val=$&half rise=22 targ v(p1b) val=$&half rise=22
meas tran spacing2_fall trig v(p1a) val=$&half fall=22 targ v(p1b) val=$&half fall=22
let spacing2 = (spacing2_rise + spacing2_fall) / 2
meas tran p1a_fall_start when v(p1a)=$&high fall=1 td=77.7n
meas tran p1a_fall_end when v(p1a)=$&low fall=1 td=$&p1a_fall_start
meas tran p1a_rise_start when v(p1a)=$&low rise=1 td=77.7n
meas tran p1a_rise_end when v(p1a)=$&high rise=1 td=$&p1a_rise_start
let p1a_slew_fall = p1a_fall_end - p1a_fall_start
let p1a_slew_rise = p1a_rise_end - p1a_rise_start
let p1a_slew = (p1a_slew_fall + p1a_slew_rise) / 2
meas tran mix_fall_start when v(ring)=$&high fall=1 td=77.7n
meas tran mix_fall_end when v(ring)=$&low fall=1 td=$&mix_fall_start
meas tran mix_rise_start when v(ring)=$&low rise=1 td=77.7n
meas tran mix_rise_end when v(ring)=$&high rise=1 td=$&mix_rise_start
let mix_slew_fall = mix_fall_end - mix_fall_start
let mix_slew_rise = mix_rise_end - mix_rise_start
let mix_slew = (mix_slew_fall + mix_slew_rise) / 2

* delays to p1a and dco_out in every 4 ns slot, from the slot's second ca edge
let a_rise = vector(18)
let a_fall = vector(18)
let out_rise = vector(18)
let out_fall = vector(18)
let j = 0
while j < 18
  let edge = 4 + 2 * j
  let from_rise = 41.7n + 4n * j
  let from_fall = 42.7n + 4n * j
  meas tran ar trig v(ca) val=$&half rise=$&edge targ v(p1a) val=$&half rise=1 td=$&from_rise
  meas tran af trig v(ca) val=$&half fall=$&edge targ v(p1a) val=$&half fall=1 td=$&from_fall
  meas tran orr trig v(ca) val=$&half rise=$&edge targ v(dco_out) val=$&half fall=1 td=$&from_rise
  meas tran odf trig v(ca) val=$&half fall=$&edge targ v(dco_out) val=$&half rise=1 td=$&from_fall
  let a_rise[j] = ar
  let a_fall[j] = af
  let out_rise[j] = orr
  let out_fall[j] = odf
  let j = j + 1
end

* steps of fine1's weights, slots 0 to 8, and of fine2's, slots 9 to 17
let a_steps = vector(8)
let out_steps = vector(8)
let j = 0
while j < 8
  let a_steps[j] = (a_rise[j + 1] + a_fall[j + 1] - a_rise[j] - a_fall[j]) / 2
  let out_steps[j] = (out_rise[j + 10] + out_fall[j + 10] - out_rise[j + 9] - out_fall[j + 9]) / 2
  let j = j + 1
end
let supply_ua = -mean(i(vdd)) * 1e6
let ramp_ratio = ramp_slew / spacing1
let mix_a_ratio = mix_a_slew / spacing1
let p1a_ratio = p1a_slew / spacing2
let mix_ratio = mix_slew / spacing2
let spacing1_ps = spacing1 * 1e12
let spacing2_ps = spacing2 * 1e12
let delay_rise_ps = out_rise[0] * 1e12
let delay_fall_ps = out_fall[0] * 1e12
let a_steps_ps = a_steps * 1e12
let out_steps_ps = out_steps * 1e12
print a_steps_ps out_steps_ps
let a_step_min = vecmin(a_steps_ps)
let a_step_max = vecmax(a_steps_ps)
let fine2_step_min = vecmin(out_steps_ps)
let fine2_step_max = vecmax(out_steps_ps)
echo "spacing1_ps = $&spacing1_ps"
echo "ramp_ratio = $&ramp_ratio"
echo "mix_a_ratio = $&mix_a_ratio"
echo "spacing2_ps = $&spacing2_ps"
echo "p1a_ratio = $&p1a_ratio"
echo "mix_ratio = $&mix_ratio"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "supply_ua = $&supply_ua"
echo "a_step_min_ps = $&a_step_min"
echo "a_step_max_ps = $&a_step_max"
echo "fine2_step_min_ps = $&fine2_step_min"
echo "fine2_step_max_ps = $&fine2_step_max"
.endc
.end
