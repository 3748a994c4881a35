* fine1 and fine2 delay from ca to dco_out over the 64 fine codes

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
vf1a_0 f1a_0_drive 0 pwl(0.000n 0 71.750n 0 71.800n {vdd})
rf1a_0 f1a_0_drive f1a_0 1k
vf1a_1 f1a_1_drive 0 pwl(0.000n 0 103.750n 0 103.800n {vdd})
rf1a_1 f1a_1_drive f1a_1 1k
vf1a_2 f1a_2_drive 0 pwl(0.000n 0 135.750n 0 135.800n {vdd})
rf1a_2 f1a_2_drive f1a_2 1k
vf1a_3 f1a_3_drive 0 pwl(0.000n 0 167.750n 0 167.800n {vdd})
rf1a_3 f1a_3_drive f1a_3 1k
vf1a_4 f1a_4_drive 0 pwl(0.000n 0 199.750n 0 199.800n {vdd})
rf1a_4 f1a_4_drive f1a_4 1k
vf1a_5 f1a_5_drive 0 pwl(0.000n 0 231.750n 0 231.800n {vdd})
rf1a_5 f1a_5_drive f1a_5 1k
vf1a_6 f1a_6_drive 0 pwl(0.000n 0 263.750n 0 263.800n {vdd})
rf1a_6 f1a_6_drive f1a_6 1k
vf1a_7 f1a_7_drive 0 pwl(0.000n 0)
rf1a_7 f1a_7_drive f1a_7 1k
vf1b_0 f1b_0_drive 0 pwl(0.000n {vdd})
rf1b_0 f1b_0_drive f1b_0 1k
vf1b_1 f1b_1_drive 0 pwl(0.000n 0 71.750n 0 71.800n {vdd})
rf1b_1 f1b_1_drive f1b_1 1k
vf1b_2 f1b_2_drive 0 pwl(0.000n 0 103.750n 0 103.800n {vdd})
rf1b_2 f1b_2_drive f1b_2 1k
vf1b_3 f1b_3_drive 0 pwl(0.000n 0 135.750n 0 135.800n {vdd})
rf1b_3 f1b_3_drive f1b_3 1k
vf1b_4 f1b_4_drive 0 pwl(0.000n 0 167.750n 0 167.800n {vdd})
rf1b_4 f1b_4_drive f1b_4 1k
vf1b_5 f1b_5_drive 0 pwl(0.000n 0 199.750n 0 199.800n {vdd})
rf1b_5 f1b_5_drive f1b_5 1k
vf1b_6 f1b_6_drive 0 pwl(0.000n 0 231.750n 0 231.800n {vdd})
rf1b_6 f1b_6_drive f1b_6 1k
vf1b_7 f1b_7_drive 0 pwl(0.000n 0 263.750n 0 263.800n {vdd})
rf1b_7 f1b_7_drive f1b_7 1k
vf2_0 f2_0_drive 0 pwl(0.000n 0 43.750n 0 43.800n {vdd} 71.750n {vdd} 71.800n 0 75.750n 0 75.800n {vdd} 103.750n {vdd} 103.800n 0 107.750n 0 107.800n {vdd} 135.750n {vdd} 135.800n 0 139.750n 0 139.800n {vdd} 167.750n {vdd} 167.800n 0 171.750n 0 171.800n {vdd} 199.750n {vdd} 199.800n 0 203.750n 0 203.800n {vdd} 231.750n {vdd} 231.800n 0 235.750n 0 235.800n {vdd} 263.750n {vdd} 263.800n 0 267.750n 0 267.800n {vdd})
rf2_0 f2_0_drive f2_0 1k
vf2_1 f2_1_drive 0 pwl(0.000n 0 47.750n 0 47.800n {vdd} 71.750n {vdd} 71.800n 0 79.750n 0 79.800n {vdd} 103.750n {vdd} 103.800n 0 111.750n 0 111.800n {vdd} 135.750n {vdd} 135.800n 0 143.750n 0 143.800n {vdd} 167.750n {vdd} 167.800n 0 175.750n 0 175.800n {vdd} 199.750n {vdd} 199.800n 0 207.750n 0 207.800n {vdd} 231.750n {vdd} 231.800n 0 239.750n 0 239.800n {vdd} 263.750n {vdd} 263.800n 0 271.750n 0 271.800n {vdd})
rf2_1 f2_1_drive f2_1 1k
vf2_2 f2_2_drive 0 pwl(0.000n 0 51.750n 0 51.800n {vdd} 71.750n {vdd} 71.800n 0 83.750n 0 83.800n {vdd} 103.750n {vdd} 103.800n 0 115.750n 0 115.800n {vdd} 135.750n {vdd} 135.800n 0 147.750n 0 147.800n {vdd} 167.750n {vdd} 167.800n 0 179.750n 0 179.800n {vdd} 199.750n {vdd} 199.800n 0 211.750n 0 211.800n {vdd} 231.750n {vdd} 231.800n 0 243.750n 0 243.800n {vdd} 263.750n {vdd} 263.800n 0 275.750n 0 275.800n {vdd})
rf2_2 f2_2_drive f2_2 1k
vf2_3 f2_3_drive 0 pwl(0.000n 0 55.750n 0 55.800n {vdd} 71.750n {vdd} 71.800n 0 87.750n 0 87.800n {vdd} 103.750n {vdd} 103.800n 0 119.750n 0 119.800n {vdd} 135.750n {vdd} 135.800n 0 151.750n 0 151.800n {vdd} 167.750n {vdd} 167.800n 0 183.750n 0 183.800n {vdd} 199.750n {vdd} 199.800n 0 215.750n 0 215.800n {vdd} 231.750n {vdd} 231.800n 0 247.750n 0 247.800n {vdd} 263.750n {vdd} 263.800n 0 279.750n 0 279.800n {vdd})
rf2_3 f2_3_drive f2_3 1k
vf2_4 f2_4_drive 0 pwl(0.000n 0 59.750n 0 59.800n {vdd} 71.750n {vdd} 71.800n 0 91.750n 0 91.800n {vdd} 103.750n {vdd} 103.800n 0 123.750n 0 123.800n {vdd} 135.750n {vdd} 135.800n 0 155.750n 0 155.800n {vdd} 167.750n {vdd} 167.800n 0 187.750n 0 187.800n {vdd} 199.750n {vdd} 199.800n 0 219.750n 0 219.800n {vdd} 231.750n {vdd} 231.800n 0 251.750n 0 251.800n {vdd} 263.750n {vdd} 263.800n 0 283.750n 0 283.800n {vdd})
rf2_4 f2_4_drive f2_4 1k
vf2_5 f2_5_drive 0 pwl(0.000n 0 63.750n 0 63.800n {vdd} 71.750n {vdd} 71.800n 0 95.750n 0 95.800n {vdd} 103.750n {vdd} 103.800n 0 127.750n 0 127.800n {vdd} 135.750n {vdd} 135.800n 0 159.750n 0 159.800n {vdd} 167.750n {vdd} 167.800n 0 191.750n 0 191.800n {vdd} 199.750n {vdd} 199.800n 0 223.750n 0 223.800n {vdd} 231.750n {vdd} 231.800n 0 255.750n 0 255.800n {vdd} 263.750n {vdd} 263.800n 0 287.750n 0 287.800n {vdd})
rf2_5 f2_5_drive f2_5 1k
vf2_6 f2_6_drive 0 pwl(0.000n 0 67.750n 0 67.800n {vdd} 71.750n {vdd} 71.800n 0 99.750n 0 99.800n {vdd} 103.750n {vdd} 103.800n 0 131.750n 0 131.800n {vdd} 135.750n {vdd} 135.800n 0 163.750n 0 163.800n {vdd} 167.750n {vdd} 167.800n 0 195.750n 0 195.800n {vdd} 199.750n {vdd} 199.800n 0 227.750n 0 227.800n {vdd} 231.750n {vdd} 231.800n 0 259.750n 0 259.800n {vdd} 263.750n {vdd} 263.800n 0 291.750n 0 291.800n {vdd})
rf2_6 f2_6_drive f2_6 1k
vf2_7 f2_7_drive 0 pwl(0.000n 0)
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

.save v(vdd) v(ca) v(dco_out)
.tran 10p 296n 0 10p

.control
set num_threads=1
option klu
run
let half = v(vdd)[0] / 2

* one code a 4 ns slot, timed from the slot's second ca edge
let rise = vector(64)
let fall = vector(64)
let j = 0
while j < 64
  let edge = 4 + 2 * j
  let from_rise = 41.7n + 4n * j
  let from_fall = 42.7n + 4n * j
  meas tran dr trig v(ca) val=$&half rise=$&edge targ v(dco_out) val=$&half fall=1 td=$&from_rise
  meas tran df trig v(ca) val=$&half fall=$&edge targ v(dco_out) val=$&half rise=1 td=$&from_fall
  let rise[j] = dr
  let fall[j] = df
  let j = j + 1
end
let total = rise + fall
let step = vector(63)
let reversals = 0
let j = 0
while j < 63
  let step[j] = total[j + 1] - total[j]
  if step[j] <= 0
    let reversals = reversals + 1
  end
  let j = j + 1
end
print rise fall total > codes.txt
print step > steps.txt
let delay_rise_ps = rise[0] * 1e12
let delay_fall_ps = fall[0] * 1e12
let step_mean_ps = (total[63] - total[0]) / 63 * 1e12
let step_max_ps = vecmax(step) * 1e12
let step_min_ps = vecmin(step) * 1e12
let span_ps = (total[63] - total[0]) * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "step_mean_ps = $&step_mean_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "span_ps = $&span_ps"
echo "reversals = $&reversals"
.endc
.end
