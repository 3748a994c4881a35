* fine interpolators over their 9 weights, slow corner

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.14
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/coarse_cell.spice
.include ../build/xschem/fine1.spice
.include ../build/xschem/fine2.spice
.include ../build/xschem/bias.spice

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

xfine1 vdd vss ca f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7 f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7 vbn vbp p1a p1b fine1
cp1a p1a 0 2f
cp1b p1b 0 2f
xfine2 vdd vss p1a p1b f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 vbn vbp dco_out fine2

* dco_out loads: cell 0 of the ladder, then outbuf and the divider clock input
xload vdd vss dco_out vdd load_forward vss vss load_return coarse_cell
cload_forward load_forward 0 1f
cload dco_out 0 15f

.save v(ca) v(xfine1.cb) v(xfine1.ca_ramp) v(xfine1.cb_ramp) v(xfine1.mix_a) v(p1a) v(p1b) v(dco_out) v(xfine2.mix) i(vdd)
.tran 10p 112n 0 10p

.control
set num_threads=1
run

* fine1 spacing and slews at weight 0
meas tran spacing1_rise trig v(ca) val=0.57 rise=4 targ v(xfine1.cb) val=0.57 rise=4
meas tran spacing1_fall trig v(ca) val=0.57 fall=4 targ v(xfine1.cb) val=0.57 fall=4
let spacing1 = (spacing1_rise + spacing1_fall) / 2
meas tran ramp_slew_fall trig v(xfine1.ca_ramp) val=1.026 fall=1 td=40.5n targ v(xfine1.ca_ramp) val=0.11399999999999999 fall=1 td=40.5n
meas tran ramp_slew_rise trig v(xfine1.ca_ramp) val=0.11399999999999999 rise=1 td=40.5n targ v(xfine1.ca_ramp) val=1.026 rise=1 td=40.5n
let ramp_slew = (ramp_slew_fall + ramp_slew_rise) / 2
meas tran mix_a_slew_fall trig v(xfine1.mix_a) val=1.026 fall=1 td=40.5n targ v(xfine1.mix_a) val=0.11399999999999999 fall=1 td=40.5n
meas tran mix_a_slew_rise trig v(xfine1.mix_a) val=0.11399999999999999 rise=1 td=40.5n targ v(xfine1.mix_a) val=1.026 rise=1 td=40.5n
let mix_a_slew = (mix_a_slew_fall + mix_a_slew_rise) / 2

* fine2 spacing and slews with fine1 at m = 3
meas tran spacing2_rise trig v(p1a) val=0.57 rise=22 targ v(p1b) val=0.57 rise=22
meas tran spacing2_fall trig v(p1a) val=0.57 fall=22 targ v(p1b) val=0.57 fall=22
let spacing2 = (spacing2_rise + spacing2_fall) / 2
meas tran p1a_slew_fall trig v(p1a) val=1.026 fall=1 td=77.7n targ v(p1a) val=0.11399999999999999 fall=1 td=77.7n
meas tran p1a_slew_rise trig v(p1a) val=0.11399999999999999 rise=1 td=77.7n targ v(p1a) val=1.026 rise=1 td=77.7n
let p1a_slew = (p1a_slew_fall + p1a_slew_rise) / 2
meas tran mix_slew_fall trig v(xfine2.mix) val=1.026 fall=1 td=77.7n targ v(xfine2.mix) val=0.11399999999999999 fall=1 td=77.7n
meas tran mix_slew_rise trig v(xfine2.mix) val=0.11399999999999999 rise=1 td=77.7n targ v(xfine2.mix) val=1.026 rise=1 td=77.7n
let mix_slew = (mix_slew_fall + mix_slew_rise) / 2

* delays to p1a and dco_out in every slot
let a_rise = vector(18)
let a_fall = vector(18)
let out_rise = vector(18)
let out_fall = vector(18)
meas tran ar trig v(ca) val=0.57 rise=4 targ v(p1a) val=0.57 fall=1 td=41.7n
meas tran af trig v(ca) val=0.57 fall=4 targ v(p1a) val=0.57 rise=1 td=42.7n
meas tran orr trig v(ca) val=0.57 rise=4 targ v(dco_out) val=0.57 fall=1 td=41.7n
meas tran odf trig v(ca) val=0.57 fall=4 targ v(dco_out) val=0.57 rise=1 td=42.7n
let a_rise[0] = ar
let a_fall[0] = af
let out_rise[0] = orr
let out_fall[0] = odf
meas tran ar trig v(ca) val=0.57 rise=6 targ v(p1a) val=0.57 fall=1 td=45.7n
meas tran af trig v(ca) val=0.57 fall=6 targ v(p1a) val=0.57 rise=1 td=46.7n
meas tran orr trig v(ca) val=0.57 rise=6 targ v(dco_out) val=0.57 fall=1 td=45.7n
meas tran odf trig v(ca) val=0.57 fall=6 targ v(dco_out) val=0.57 rise=1 td=46.7n
let a_rise[1] = ar
let a_fall[1] = af
let out_rise[1] = orr
let out_fall[1] = odf
meas tran ar trig v(ca) val=0.57 rise=8 targ v(p1a) val=0.57 fall=1 td=49.7n
meas tran af trig v(ca) val=0.57 fall=8 targ v(p1a) val=0.57 rise=1 td=50.7n
meas tran orr trig v(ca) val=0.57 rise=8 targ v(dco_out) val=0.57 fall=1 td=49.7n
meas tran odf trig v(ca) val=0.57 fall=8 targ v(dco_out) val=0.57 rise=1 td=50.7n
let a_rise[2] = ar
let a_fall[2] = af
let out_rise[2] = orr
let out_fall[2] = odf
meas tran ar trig v(ca) val=0.57 rise=10 targ v(p1a) val=0.57 fall=1 td=53.7n
meas tran af trig v(ca) val=0.57 fall=10 targ v(p1a) val=0.57 rise=1 td=54.7n
meas tran orr trig v(ca) val=0.57 rise=10 targ v(dco_out) val=0.57 fall=1 td=53.7n
meas tran odf trig v(ca) val=0.57 fall=10 targ v(dco_out) val=0.57 rise=1 td=54.7n
let a_rise[3] = ar
let a_fall[3] = af
let out_rise[3] = orr
let out_fall[3] = odf
meas tran ar trig v(ca) val=0.57 rise=12 targ v(p1a) val=0.57 fall=1 td=57.7n
meas tran af trig v(ca) val=0.57 fall=12 targ v(p1a) val=0.57 rise=1 td=58.7n
meas tran orr trig v(ca) val=0.57 rise=12 targ v(dco_out) val=0.57 fall=1 td=57.7n
meas tran odf trig v(ca) val=0.57 fall=12 targ v(dco_out) val=0.57 rise=1 td=58.7n
let a_rise[4] = ar
let a_fall[4] = af
let out_rise[4] = orr
let out_fall[4] = odf
meas tran ar trig v(ca) val=0.57 rise=14 targ v(p1a) val=0.57 fall=1 td=61.7n
meas tran af trig v(ca) val=0.57 fall=14 targ v(p1a) val=0.57 rise=1 td=62.7n
meas tran orr trig v(ca) val=0.57 rise=14 targ v(dco_out) val=0.57 fall=1 td=61.7n
meas tran odf trig v(ca) val=0.57 fall=14 targ v(dco_out) val=0.57 rise=1 td=62.7n
let a_rise[5] = ar
let a_fall[5] = af
let out_rise[5] = orr
let out_fall[5] = odf
meas tran ar trig v(ca) val=0.57 rise=16 targ v(p1a) val=0.57 fall=1 td=65.7n
meas tran af trig v(ca) val=0.57 fall=16 targ v(p1a) val=0.57 rise=1 td=66.7n
meas tran orr trig v(ca) val=0.57 rise=16 targ v(dco_out) val=0.57 fall=1 td=65.7n
meas tran odf trig v(ca) val=0.57 fall=16 targ v(dco_out) val=0.57 rise=1 td=66.7n
let a_rise[6] = ar
let a_fall[6] = af
let out_rise[6] = orr
let out_fall[6] = odf
meas tran ar trig v(ca) val=0.57 rise=18 targ v(p1a) val=0.57 fall=1 td=69.7n
meas tran af trig v(ca) val=0.57 fall=18 targ v(p1a) val=0.57 rise=1 td=70.7n
meas tran orr trig v(ca) val=0.57 rise=18 targ v(dco_out) val=0.57 fall=1 td=69.7n
meas tran odf trig v(ca) val=0.57 fall=18 targ v(dco_out) val=0.57 rise=1 td=70.7n
let a_rise[7] = ar
let a_fall[7] = af
let out_rise[7] = orr
let out_fall[7] = odf
meas tran ar trig v(ca) val=0.57 rise=20 targ v(p1a) val=0.57 fall=1 td=73.7n
meas tran af trig v(ca) val=0.57 fall=20 targ v(p1a) val=0.57 rise=1 td=74.7n
meas tran orr trig v(ca) val=0.57 rise=20 targ v(dco_out) val=0.57 fall=1 td=73.7n
meas tran odf trig v(ca) val=0.57 fall=20 targ v(dco_out) val=0.57 rise=1 td=74.7n
let a_rise[8] = ar
let a_fall[8] = af
let out_rise[8] = orr
let out_fall[8] = odf
meas tran ar trig v(ca) val=0.57 rise=22 targ v(p1a) val=0.57 fall=1 td=77.7n
meas tran af trig v(ca) val=0.57 fall=22 targ v(p1a) val=0.57 rise=1 td=78.7n
meas tran orr trig v(ca) val=0.57 rise=22 targ v(dco_out) val=0.57 fall=1 td=77.7n
meas tran odf trig v(ca) val=0.57 fall=22 targ v(dco_out) val=0.57 rise=1 td=78.7n
let a_rise[9] = ar
let a_fall[9] = af
let out_rise[9] = orr
let out_fall[9] = odf
meas tran ar trig v(ca) val=0.57 rise=24 targ v(p1a) val=0.57 fall=1 td=81.7n
meas tran af trig v(ca) val=0.57 fall=24 targ v(p1a) val=0.57 rise=1 td=82.7n
meas tran orr trig v(ca) val=0.57 rise=24 targ v(dco_out) val=0.57 fall=1 td=81.7n
meas tran odf trig v(ca) val=0.57 fall=24 targ v(dco_out) val=0.57 rise=1 td=82.7n
let a_rise[10] = ar
let a_fall[10] = af
let out_rise[10] = orr
let out_fall[10] = odf
meas tran ar trig v(ca) val=0.57 rise=26 targ v(p1a) val=0.57 fall=1 td=85.7n
meas tran af trig v(ca) val=0.57 fall=26 targ v(p1a) val=0.57 rise=1 td=86.7n
meas tran orr trig v(ca) val=0.57 rise=26 targ v(dco_out) val=0.57 fall=1 td=85.7n
meas tran odf trig v(ca) val=0.57 fall=26 targ v(dco_out) val=0.57 rise=1 td=86.7n
let a_rise[11] = ar
let a_fall[11] = af
let out_rise[11] = orr
let out_fall[11] = odf
meas tran ar trig v(ca) val=0.57 rise=28 targ v(p1a) val=0.57 fall=1 td=89.7n
meas tran af trig v(ca) val=0.57 fall=28 targ v(p1a) val=0.57 rise=1 td=90.7n
meas tran orr trig v(ca) val=0.57 rise=28 targ v(dco_out) val=0.57 fall=1 td=89.7n
meas tran odf trig v(ca) val=0.57 fall=28 targ v(dco_out) val=0.57 rise=1 td=90.7n
let a_rise[12] = ar
let a_fall[12] = af
let out_rise[12] = orr
let out_fall[12] = odf
meas tran ar trig v(ca) val=0.57 rise=30 targ v(p1a) val=0.57 fall=1 td=93.7n
meas tran af trig v(ca) val=0.57 fall=30 targ v(p1a) val=0.57 rise=1 td=94.7n
meas tran orr trig v(ca) val=0.57 rise=30 targ v(dco_out) val=0.57 fall=1 td=93.7n
meas tran odf trig v(ca) val=0.57 fall=30 targ v(dco_out) val=0.57 rise=1 td=94.7n
let a_rise[13] = ar
let a_fall[13] = af
let out_rise[13] = orr
let out_fall[13] = odf
meas tran ar trig v(ca) val=0.57 rise=32 targ v(p1a) val=0.57 fall=1 td=97.7n
meas tran af trig v(ca) val=0.57 fall=32 targ v(p1a) val=0.57 rise=1 td=98.7n
meas tran orr trig v(ca) val=0.57 rise=32 targ v(dco_out) val=0.57 fall=1 td=97.7n
meas tran odf trig v(ca) val=0.57 fall=32 targ v(dco_out) val=0.57 rise=1 td=98.7n
let a_rise[14] = ar
let a_fall[14] = af
let out_rise[14] = orr
let out_fall[14] = odf
meas tran ar trig v(ca) val=0.57 rise=34 targ v(p1a) val=0.57 fall=1 td=101.7n
meas tran af trig v(ca) val=0.57 fall=34 targ v(p1a) val=0.57 rise=1 td=102.7n
meas tran orr trig v(ca) val=0.57 rise=34 targ v(dco_out) val=0.57 fall=1 td=101.7n
meas tran odf trig v(ca) val=0.57 fall=34 targ v(dco_out) val=0.57 rise=1 td=102.7n
let a_rise[15] = ar
let a_fall[15] = af
let out_rise[15] = orr
let out_fall[15] = odf
meas tran ar trig v(ca) val=0.57 rise=36 targ v(p1a) val=0.57 fall=1 td=105.7n
meas tran af trig v(ca) val=0.57 fall=36 targ v(p1a) val=0.57 rise=1 td=106.7n
meas tran orr trig v(ca) val=0.57 rise=36 targ v(dco_out) val=0.57 fall=1 td=105.7n
meas tran odf trig v(ca) val=0.57 fall=36 targ v(dco_out) val=0.57 rise=1 td=106.7n
let a_rise[16] = ar
let a_fall[16] = af
let out_rise[16] = orr
let out_fall[16] = odf
meas tran ar trig v(ca) val=0.57 rise=38 targ v(p1a) val=0.57 fall=1 td=109.7n
meas tran af trig v(ca) val=0.57 fall=38 targ v(p1a) val=0.57 rise=1 td=110.7n
meas tran orr trig v(ca) val=0.57 rise=38 targ v(dco_out) val=0.57 fall=1 td=109.7n
meas tran odf trig v(ca) val=0.57 fall=38 targ v(dco_out) val=0.57 rise=1 td=110.7n
let a_rise[17] = ar
let a_fall[17] = af
let out_rise[17] = orr
let out_fall[17] = odf
let a_steps = vector(8)
let out_steps = vector(8)
let j = 0
while j < 8
  let a_steps[j] = (a_rise[j + 1] + a_fall[j + 1] - a_rise[j] - a_fall[j]) / 2
  let out_steps[j] = (out_rise[j + 10] + out_fall[j + 10] - out_rise[j + 9] - out_fall[j + 9]) / 2
  let j = j + 1
end
let supply_current = -mean(i(vdd))
let ramp_ratio = ramp_slew / spacing1
let mix_a_ratio = mix_a_slew / spacing1
let p1a_ratio = p1a_slew / spacing2
let mix_ratio = mix_slew / spacing2
echo fine1 spacing (ps), input and output slew over spacing
print spacing1*1e12 ramp_ratio mix_a_ratio
echo fine2 spacing (ps), input and output slew over spacing
print spacing2*1e12 p1a_ratio mix_ratio
echo ca to dco_out at code 0 (ps, rise then fall)
print out_rise[0]*1e12 out_fall[0]*1e12
echo vdd current (uA)
print supply_current*1e6
echo weight a_step_ps fine2_step_ps
let j = 0
while j < 8
  let a_ps = a_steps[j] * 1e12
  let o_ps = out_steps[j] * 1e12
  echo $&j $&a_ps $&o_ps
  let j = j + 1
end
.endc
.end
