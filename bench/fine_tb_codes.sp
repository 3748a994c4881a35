* fine1 and fine2 delay from ca to dco_out over the 64 fine codes, typ corner

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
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

xfine1 vdd vss ca f1a_0 f1a_1 f1a_2 f1a_3 f1a_4 f1a_5 f1a_6 f1a_7 f1b_0 f1b_1 f1b_2 f1b_3 f1b_4 f1b_5 f1b_6 f1b_7 vbn vbp p1a p1b fine1
cp1a p1a 0 2f
cp1b p1b 0 2f
xfine2 vdd vss p1a p1b f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 vbn vbp dco_out fine2

* dco_out loads: cell 0 of the ladder, then outbuf and the divider clock input
xload vdd vss dco_out vdd load_forward vss vss load_return coarse_cell
cload_forward load_forward 0 1f
cload dco_out 0 15f

.save v(ca) v(dco_out)
.tran 10p 296n 0 10p

.control
set num_threads=1
run
let rise = vector(64)
let fall = vector(64)
meas tran dr trig v(ca) val=0.6 rise=4 targ v(dco_out) val=0.6 fall=1 td=41.7n
meas tran df trig v(ca) val=0.6 fall=4 targ v(dco_out) val=0.6 rise=1 td=42.7n
let rise[0] = dr
let fall[0] = df
meas tran dr trig v(ca) val=0.6 rise=6 targ v(dco_out) val=0.6 fall=1 td=45.7n
meas tran df trig v(ca) val=0.6 fall=6 targ v(dco_out) val=0.6 rise=1 td=46.7n
let rise[1] = dr
let fall[1] = df
meas tran dr trig v(ca) val=0.6 rise=8 targ v(dco_out) val=0.6 fall=1 td=49.7n
meas tran df trig v(ca) val=0.6 fall=8 targ v(dco_out) val=0.6 rise=1 td=50.7n
let rise[2] = dr
let fall[2] = df
meas tran dr trig v(ca) val=0.6 rise=10 targ v(dco_out) val=0.6 fall=1 td=53.7n
meas tran df trig v(ca) val=0.6 fall=10 targ v(dco_out) val=0.6 rise=1 td=54.7n
let rise[3] = dr
let fall[3] = df
meas tran dr trig v(ca) val=0.6 rise=12 targ v(dco_out) val=0.6 fall=1 td=57.7n
meas tran df trig v(ca) val=0.6 fall=12 targ v(dco_out) val=0.6 rise=1 td=58.7n
let rise[4] = dr
let fall[4] = df
meas tran dr trig v(ca) val=0.6 rise=14 targ v(dco_out) val=0.6 fall=1 td=61.7n
meas tran df trig v(ca) val=0.6 fall=14 targ v(dco_out) val=0.6 rise=1 td=62.7n
let rise[5] = dr
let fall[5] = df
meas tran dr trig v(ca) val=0.6 rise=16 targ v(dco_out) val=0.6 fall=1 td=65.7n
meas tran df trig v(ca) val=0.6 fall=16 targ v(dco_out) val=0.6 rise=1 td=66.7n
let rise[6] = dr
let fall[6] = df
meas tran dr trig v(ca) val=0.6 rise=18 targ v(dco_out) val=0.6 fall=1 td=69.7n
meas tran df trig v(ca) val=0.6 fall=18 targ v(dco_out) val=0.6 rise=1 td=70.7n
let rise[7] = dr
let fall[7] = df
meas tran dr trig v(ca) val=0.6 rise=20 targ v(dco_out) val=0.6 fall=1 td=73.7n
meas tran df trig v(ca) val=0.6 fall=20 targ v(dco_out) val=0.6 rise=1 td=74.7n
let rise[8] = dr
let fall[8] = df
meas tran dr trig v(ca) val=0.6 rise=22 targ v(dco_out) val=0.6 fall=1 td=77.7n
meas tran df trig v(ca) val=0.6 fall=22 targ v(dco_out) val=0.6 rise=1 td=78.7n
let rise[9] = dr
let fall[9] = df
meas tran dr trig v(ca) val=0.6 rise=24 targ v(dco_out) val=0.6 fall=1 td=81.7n
meas tran df trig v(ca) val=0.6 fall=24 targ v(dco_out) val=0.6 rise=1 td=82.7n
let rise[10] = dr
let fall[10] = df
meas tran dr trig v(ca) val=0.6 rise=26 targ v(dco_out) val=0.6 fall=1 td=85.7n
meas tran df trig v(ca) val=0.6 fall=26 targ v(dco_out) val=0.6 rise=1 td=86.7n
let rise[11] = dr
let fall[11] = df
meas tran dr trig v(ca) val=0.6 rise=28 targ v(dco_out) val=0.6 fall=1 td=89.7n
meas tran df trig v(ca) val=0.6 fall=28 targ v(dco_out) val=0.6 rise=1 td=90.7n
let rise[12] = dr
let fall[12] = df
meas tran dr trig v(ca) val=0.6 rise=30 targ v(dco_out) val=0.6 fall=1 td=93.7n
meas tran df trig v(ca) val=0.6 fall=30 targ v(dco_out) val=0.6 rise=1 td=94.7n
let rise[13] = dr
let fall[13] = df
meas tran dr trig v(ca) val=0.6 rise=32 targ v(dco_out) val=0.6 fall=1 td=97.7n
meas tran df trig v(ca) val=0.6 fall=32 targ v(dco_out) val=0.6 rise=1 td=98.7n
let rise[14] = dr
let fall[14] = df
meas tran dr trig v(ca) val=0.6 rise=34 targ v(dco_out) val=0.6 fall=1 td=101.7n
meas tran df trig v(ca) val=0.6 fall=34 targ v(dco_out) val=0.6 rise=1 td=102.7n
let rise[15] = dr
let fall[15] = df
meas tran dr trig v(ca) val=0.6 rise=36 targ v(dco_out) val=0.6 fall=1 td=105.7n
meas tran df trig v(ca) val=0.6 fall=36 targ v(dco_out) val=0.6 rise=1 td=106.7n
let rise[16] = dr
let fall[16] = df
meas tran dr trig v(ca) val=0.6 rise=38 targ v(dco_out) val=0.6 fall=1 td=109.7n
meas tran df trig v(ca) val=0.6 fall=38 targ v(dco_out) val=0.6 rise=1 td=110.7n
let rise[17] = dr
let fall[17] = df
meas tran dr trig v(ca) val=0.6 rise=40 targ v(dco_out) val=0.6 fall=1 td=113.7n
meas tran df trig v(ca) val=0.6 fall=40 targ v(dco_out) val=0.6 rise=1 td=114.7n
let rise[18] = dr
let fall[18] = df
meas tran dr trig v(ca) val=0.6 rise=42 targ v(dco_out) val=0.6 fall=1 td=117.7n
meas tran df trig v(ca) val=0.6 fall=42 targ v(dco_out) val=0.6 rise=1 td=118.7n
let rise[19] = dr
let fall[19] = df
meas tran dr trig v(ca) val=0.6 rise=44 targ v(dco_out) val=0.6 fall=1 td=121.7n
meas tran df trig v(ca) val=0.6 fall=44 targ v(dco_out) val=0.6 rise=1 td=122.7n
let rise[20] = dr
let fall[20] = df
meas tran dr trig v(ca) val=0.6 rise=46 targ v(dco_out) val=0.6 fall=1 td=125.7n
meas tran df trig v(ca) val=0.6 fall=46 targ v(dco_out) val=0.6 rise=1 td=126.7n
let rise[21] = dr
let fall[21] = df
meas tran dr trig v(ca) val=0.6 rise=48 targ v(dco_out) val=0.6 fall=1 td=129.7n
meas tran df trig v(ca) val=0.6 fall=48 targ v(dco_out) val=0.6 rise=1 td=130.7n
let rise[22] = dr
let fall[22] = df
meas tran dr trig v(ca) val=0.6 rise=50 targ v(dco_out) val=0.6 fall=1 td=133.7n
meas tran df trig v(ca) val=0.6 fall=50 targ v(dco_out) val=0.6 rise=1 td=134.7n
let rise[23] = dr
let fall[23] = df
meas tran dr trig v(ca) val=0.6 rise=52 targ v(dco_out) val=0.6 fall=1 td=137.7n
meas tran df trig v(ca) val=0.6 fall=52 targ v(dco_out) val=0.6 rise=1 td=138.7n
let rise[24] = dr
let fall[24] = df
meas tran dr trig v(ca) val=0.6 rise=54 targ v(dco_out) val=0.6 fall=1 td=141.7n
meas tran df trig v(ca) val=0.6 fall=54 targ v(dco_out) val=0.6 rise=1 td=142.7n
let rise[25] = dr
let fall[25] = df
meas tran dr trig v(ca) val=0.6 rise=56 targ v(dco_out) val=0.6 fall=1 td=145.7n
meas tran df trig v(ca) val=0.6 fall=56 targ v(dco_out) val=0.6 rise=1 td=146.7n
let rise[26] = dr
let fall[26] = df
meas tran dr trig v(ca) val=0.6 rise=58 targ v(dco_out) val=0.6 fall=1 td=149.7n
meas tran df trig v(ca) val=0.6 fall=58 targ v(dco_out) val=0.6 rise=1 td=150.7n
let rise[27] = dr
let fall[27] = df
meas tran dr trig v(ca) val=0.6 rise=60 targ v(dco_out) val=0.6 fall=1 td=153.7n
meas tran df trig v(ca) val=0.6 fall=60 targ v(dco_out) val=0.6 rise=1 td=154.7n
let rise[28] = dr
let fall[28] = df
meas tran dr trig v(ca) val=0.6 rise=62 targ v(dco_out) val=0.6 fall=1 td=157.7n
meas tran df trig v(ca) val=0.6 fall=62 targ v(dco_out) val=0.6 rise=1 td=158.7n
let rise[29] = dr
let fall[29] = df
meas tran dr trig v(ca) val=0.6 rise=64 targ v(dco_out) val=0.6 fall=1 td=161.7n
meas tran df trig v(ca) val=0.6 fall=64 targ v(dco_out) val=0.6 rise=1 td=162.7n
let rise[30] = dr
let fall[30] = df
meas tran dr trig v(ca) val=0.6 rise=66 targ v(dco_out) val=0.6 fall=1 td=165.7n
meas tran df trig v(ca) val=0.6 fall=66 targ v(dco_out) val=0.6 rise=1 td=166.7n
let rise[31] = dr
let fall[31] = df
meas tran dr trig v(ca) val=0.6 rise=68 targ v(dco_out) val=0.6 fall=1 td=169.7n
meas tran df trig v(ca) val=0.6 fall=68 targ v(dco_out) val=0.6 rise=1 td=170.7n
let rise[32] = dr
let fall[32] = df
meas tran dr trig v(ca) val=0.6 rise=70 targ v(dco_out) val=0.6 fall=1 td=173.7n
meas tran df trig v(ca) val=0.6 fall=70 targ v(dco_out) val=0.6 rise=1 td=174.7n
let rise[33] = dr
let fall[33] = df
meas tran dr trig v(ca) val=0.6 rise=72 targ v(dco_out) val=0.6 fall=1 td=177.7n
meas tran df trig v(ca) val=0.6 fall=72 targ v(dco_out) val=0.6 rise=1 td=178.7n
let rise[34] = dr
let fall[34] = df
meas tran dr trig v(ca) val=0.6 rise=74 targ v(dco_out) val=0.6 fall=1 td=181.7n
meas tran df trig v(ca) val=0.6 fall=74 targ v(dco_out) val=0.6 rise=1 td=182.7n
let rise[35] = dr
let fall[35] = df
meas tran dr trig v(ca) val=0.6 rise=76 targ v(dco_out) val=0.6 fall=1 td=185.7n
meas tran df trig v(ca) val=0.6 fall=76 targ v(dco_out) val=0.6 rise=1 td=186.7n
let rise[36] = dr
let fall[36] = df
meas tran dr trig v(ca) val=0.6 rise=78 targ v(dco_out) val=0.6 fall=1 td=189.7n
meas tran df trig v(ca) val=0.6 fall=78 targ v(dco_out) val=0.6 rise=1 td=190.7n
let rise[37] = dr
let fall[37] = df
meas tran dr trig v(ca) val=0.6 rise=80 targ v(dco_out) val=0.6 fall=1 td=193.7n
meas tran df trig v(ca) val=0.6 fall=80 targ v(dco_out) val=0.6 rise=1 td=194.7n
let rise[38] = dr
let fall[38] = df
meas tran dr trig v(ca) val=0.6 rise=82 targ v(dco_out) val=0.6 fall=1 td=197.7n
meas tran df trig v(ca) val=0.6 fall=82 targ v(dco_out) val=0.6 rise=1 td=198.7n
let rise[39] = dr
let fall[39] = df
meas tran dr trig v(ca) val=0.6 rise=84 targ v(dco_out) val=0.6 fall=1 td=201.7n
meas tran df trig v(ca) val=0.6 fall=84 targ v(dco_out) val=0.6 rise=1 td=202.7n
let rise[40] = dr
let fall[40] = df
meas tran dr trig v(ca) val=0.6 rise=86 targ v(dco_out) val=0.6 fall=1 td=205.7n
meas tran df trig v(ca) val=0.6 fall=86 targ v(dco_out) val=0.6 rise=1 td=206.7n
let rise[41] = dr
let fall[41] = df
meas tran dr trig v(ca) val=0.6 rise=88 targ v(dco_out) val=0.6 fall=1 td=209.7n
meas tran df trig v(ca) val=0.6 fall=88 targ v(dco_out) val=0.6 rise=1 td=210.7n
let rise[42] = dr
let fall[42] = df
meas tran dr trig v(ca) val=0.6 rise=90 targ v(dco_out) val=0.6 fall=1 td=213.7n
meas tran df trig v(ca) val=0.6 fall=90 targ v(dco_out) val=0.6 rise=1 td=214.7n
let rise[43] = dr
let fall[43] = df
meas tran dr trig v(ca) val=0.6 rise=92 targ v(dco_out) val=0.6 fall=1 td=217.7n
meas tran df trig v(ca) val=0.6 fall=92 targ v(dco_out) val=0.6 rise=1 td=218.7n
let rise[44] = dr
let fall[44] = df
meas tran dr trig v(ca) val=0.6 rise=94 targ v(dco_out) val=0.6 fall=1 td=221.7n
meas tran df trig v(ca) val=0.6 fall=94 targ v(dco_out) val=0.6 rise=1 td=222.7n
let rise[45] = dr
let fall[45] = df
meas tran dr trig v(ca) val=0.6 rise=96 targ v(dco_out) val=0.6 fall=1 td=225.7n
meas tran df trig v(ca) val=0.6 fall=96 targ v(dco_out) val=0.6 rise=1 td=226.7n
let rise[46] = dr
let fall[46] = df
meas tran dr trig v(ca) val=0.6 rise=98 targ v(dco_out) val=0.6 fall=1 td=229.7n
meas tran df trig v(ca) val=0.6 fall=98 targ v(dco_out) val=0.6 rise=1 td=230.7n
let rise[47] = dr
let fall[47] = df
meas tran dr trig v(ca) val=0.6 rise=100 targ v(dco_out) val=0.6 fall=1 td=233.7n
meas tran df trig v(ca) val=0.6 fall=100 targ v(dco_out) val=0.6 rise=1 td=234.7n
let rise[48] = dr
let fall[48] = df
meas tran dr trig v(ca) val=0.6 rise=102 targ v(dco_out) val=0.6 fall=1 td=237.7n
meas tran df trig v(ca) val=0.6 fall=102 targ v(dco_out) val=0.6 rise=1 td=238.7n
let rise[49] = dr
let fall[49] = df
meas tran dr trig v(ca) val=0.6 rise=104 targ v(dco_out) val=0.6 fall=1 td=241.7n
meas tran df trig v(ca) val=0.6 fall=104 targ v(dco_out) val=0.6 rise=1 td=242.7n
let rise[50] = dr
let fall[50] = df
meas tran dr trig v(ca) val=0.6 rise=106 targ v(dco_out) val=0.6 fall=1 td=245.7n
meas tran df trig v(ca) val=0.6 fall=106 targ v(dco_out) val=0.6 rise=1 td=246.7n
let rise[51] = dr
let fall[51] = df
meas tran dr trig v(ca) val=0.6 rise=108 targ v(dco_out) val=0.6 fall=1 td=249.7n
meas tran df trig v(ca) val=0.6 fall=108 targ v(dco_out) val=0.6 rise=1 td=250.7n
let rise[52] = dr
let fall[52] = df
meas tran dr trig v(ca) val=0.6 rise=110 targ v(dco_out) val=0.6 fall=1 td=253.7n
meas tran df trig v(ca) val=0.6 fall=110 targ v(dco_out) val=0.6 rise=1 td=254.7n
let rise[53] = dr
let fall[53] = df
meas tran dr trig v(ca) val=0.6 rise=112 targ v(dco_out) val=0.6 fall=1 td=257.7n
meas tran df trig v(ca) val=0.6 fall=112 targ v(dco_out) val=0.6 rise=1 td=258.7n
let rise[54] = dr
let fall[54] = df
meas tran dr trig v(ca) val=0.6 rise=114 targ v(dco_out) val=0.6 fall=1 td=261.7n
meas tran df trig v(ca) val=0.6 fall=114 targ v(dco_out) val=0.6 rise=1 td=262.7n
let rise[55] = dr
let fall[55] = df
meas tran dr trig v(ca) val=0.6 rise=116 targ v(dco_out) val=0.6 fall=1 td=265.7n
meas tran df trig v(ca) val=0.6 fall=116 targ v(dco_out) val=0.6 rise=1 td=266.7n
let rise[56] = dr
let fall[56] = df
meas tran dr trig v(ca) val=0.6 rise=118 targ v(dco_out) val=0.6 fall=1 td=269.7n
meas tran df trig v(ca) val=0.6 fall=118 targ v(dco_out) val=0.6 rise=1 td=270.7n
let rise[57] = dr
let fall[57] = df
meas tran dr trig v(ca) val=0.6 rise=120 targ v(dco_out) val=0.6 fall=1 td=273.7n
meas tran df trig v(ca) val=0.6 fall=120 targ v(dco_out) val=0.6 rise=1 td=274.7n
let rise[58] = dr
let fall[58] = df
meas tran dr trig v(ca) val=0.6 rise=122 targ v(dco_out) val=0.6 fall=1 td=277.7n
meas tran df trig v(ca) val=0.6 fall=122 targ v(dco_out) val=0.6 rise=1 td=278.7n
let rise[59] = dr
let fall[59] = df
meas tran dr trig v(ca) val=0.6 rise=124 targ v(dco_out) val=0.6 fall=1 td=281.7n
meas tran df trig v(ca) val=0.6 fall=124 targ v(dco_out) val=0.6 rise=1 td=282.7n
let rise[60] = dr
let fall[60] = df
meas tran dr trig v(ca) val=0.6 rise=126 targ v(dco_out) val=0.6 fall=1 td=285.7n
meas tran df trig v(ca) val=0.6 fall=126 targ v(dco_out) val=0.6 rise=1 td=286.7n
let rise[61] = dr
let fall[61] = df
meas tran dr trig v(ca) val=0.6 rise=128 targ v(dco_out) val=0.6 fall=1 td=289.7n
meas tran df trig v(ca) val=0.6 fall=128 targ v(dco_out) val=0.6 rise=1 td=290.7n
let rise[62] = dr
let fall[62] = df
meas tran dr trig v(ca) val=0.6 rise=130 targ v(dco_out) val=0.6 fall=1 td=293.7n
meas tran df trig v(ca) val=0.6 fall=130 targ v(dco_out) val=0.6 rise=1 td=294.7n
let rise[63] = dr
let fall[63] = df
let total = rise + fall
let step = vector(63)
let j = 0
while j < 63
  let step[j] = total[j + 1] - total[j]
  let j = j + 1
end
let mean_step = (total[63] - total[0]) / 63
let largest = maximum(step)
let smallest = minimum(step)
print rise fall total > codes.txt
print step > steps.txt
echo delay at code 0 (ps, rise then fall)
print rise[0]*1e12 fall[0]*1e12
echo period step mean, largest, smallest (ps)
print mean_step*1e12 largest*1e12 smallest*1e12
echo span over codes 0 to 63 (ps)
print (total[63] - total[0])*1e12
.endc
.end
