* pfd driving tdc, count and sign against the fb-minus-ref delay

.lib cornerMOSlv.lib mos_tt
.temp 25
.include sg13g2_stdcell.spice
.include ../build/xschem/pfd.spice
.include ../build/xschem/tdc.spice

* fb runs one step slower than ref, so the delay walks by one step a cycle. The sweep
* reaches +-0.9 ns because the count saturates near 0.9 ns at slow. The period leaves the
* skewed chains 4 ns to reset.
.param supply=1.2 period=6n high=1.2n step=10p first=-900p cycles=181
* the default trtol stopped the sweep with a timestep failure at a source edge
.option trtol=1
.csparam half={supply/2}
.csparam period={period}
.csparam step={step}
.csparam first={first}
.csparam cycles={cycles}

vdd vdd 0 {supply}
vss vss 0 0

* reference and feedback through a source resistance and a kit buffer
vref ref_source 0 pulse(0 {supply} 2n 50p 50p {high} {period})
rref ref_source ref_pad 500
xbref ref ref_pad vdd vss sg13g2_buf_2
vfb fb_source 0 pulse(0 {supply} {2n+first} 50p 50p {high} {period+step})
rfb fb_source fb_pad 500
xbfb fb fb_pad vdd vss sg13g2_buf_2
cref ref vss 3f
cfb fb vss 6f

* clr holds the pfd while the supply settles
vclr clr_source 0 pwl(0 {supply} 0.4n {supply} 0.45n 0)
rclr clr_source clr 1k

xpfd vdd vss ref fb clr up dn pfd
cup up vss 4f
cdn dn vss 4f
xtdc vdd vss up dn q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15
+ q_16 q_17 q_18 q_19 q_20 q_21 q_22 q_23 q_24 q_25 q_26 q_27 q_28 q_29 q_30 q_31 sign tdc

* every output drives a kit buffer, as in the loop
xb0 o_0 q_0 vdd vss sg13g2_buf_2
xb1 o_1 q_1 vdd vss sg13g2_buf_2
xb2 o_2 q_2 vdd vss sg13g2_buf_2
xb3 o_3 q_3 vdd vss sg13g2_buf_2
xb4 o_4 q_4 vdd vss sg13g2_buf_2
xb5 o_5 q_5 vdd vss sg13g2_buf_2
xb6 o_6 q_6 vdd vss sg13g2_buf_2
xb7 o_7 q_7 vdd vss sg13g2_buf_2
xb8 o_8 q_8 vdd vss sg13g2_buf_2
xb9 o_9 q_9 vdd vss sg13g2_buf_2
xb10 o_10 q_10 vdd vss sg13g2_buf_2
xb11 o_11 q_11 vdd vss sg13g2_buf_2
xb12 o_12 q_12 vdd vss sg13g2_buf_2
xb13 o_13 q_13 vdd vss sg13g2_buf_2
xb14 o_14 q_14 vdd vss sg13g2_buf_2
xb15 o_15 q_15 vdd vss sg13g2_buf_2
xb16 o_16 q_16 vdd vss sg13g2_buf_2
xb17 o_17 q_17 vdd vss sg13g2_buf_2
xb18 o_18 q_18 vdd vss sg13g2_buf_2
xb19 o_19 q_19 vdd vss sg13g2_buf_2
xb20 o_20 q_20 vdd vss sg13g2_buf_2
xb21 o_21 q_21 vdd vss sg13g2_buf_2
xb22 o_22 q_22 vdd vss sg13g2_buf_2
xb23 o_23 q_23 vdd vss sg13g2_buf_2
xb24 o_24 q_24 vdd vss sg13g2_buf_2
xb25 o_25 q_25 vdd vss sg13g2_buf_2
xb26 o_26 q_26 vdd vss sg13g2_buf_2
xb27 o_27 q_27 vdd vss sg13g2_buf_2
xb28 o_28 q_28 vdd vss sg13g2_buf_2
xb29 o_29 q_29 vdd vss sg13g2_buf_2
xb30 o_30 q_30 vdd vss sg13g2_buf_2
xb31 o_31 q_31 vdd vss sg13g2_buf_2
xbs o_sign sign vdd vss sg13g2_buf_2

.control
set num_threads=1
option klu
save v(ref) v(fb) v(up) v(dn) v(o_sign)
+ v(o_0) v(o_1) v(o_2) v(o_3) v(o_4) v(o_5) v(o_6) v(o_7) v(o_8) v(o_9) v(o_10) v(o_11)
+ v(o_12) v(o_13) v(o_14) v(o_15) v(o_16) v(o_17) v(o_18) v(o_19) v(o_20) v(o_21) v(o_22)
+ v(o_23) v(o_24) v(o_25) v(o_26) v(o_27) v(o_28) v(o_29) v(o_30) v(o_31)
let tstop = 2n + cycles * period + 0.6n
tran 10p $&tstop 0 10p

* thermometer count on a uniform grid, read 2.5 ns after each ref edge and again
* just before the next one
linearize
let count = (v(o_0) gt half) + (v(o_1) gt half) + (v(o_2) gt half) + (v(o_3) gt half)
+ + (v(o_4) gt half) + (v(o_5) gt half) + (v(o_6) gt half) + (v(o_7) gt half)
+ + (v(o_8) gt half) + (v(o_9) gt half) + (v(o_10) gt half) + (v(o_11) gt half)
+ + (v(o_12) gt half) + (v(o_13) gt half) + (v(o_14) gt half) + (v(o_15) gt half)
+ + (v(o_16) gt half) + (v(o_17) gt half) + (v(o_18) gt half) + (v(o_19) gt half)
+ + (v(o_20) gt half) + (v(o_21) gt half) + (v(o_22) gt half) + (v(o_23) gt half)
+ + (v(o_24) gt half) + (v(o_25) gt half) + (v(o_26) gt half) + (v(o_27) gt half)
+ + (v(o_28) gt half) + (v(o_29) gt half) + (v(o_30) gt half) + (v(o_31) gt half)
let signbit = v(o_sign) gt half
let dt = time[1] - time[0]
echo "delay_ps count sign count_late sign_late"
let n = 0
while n < cycles - 0.5
  let early = floor((4.5n + n * period) / dt + 0.5)
  let late = floor((1.9n + (n + 1) * period) / dt + 0.5)
  let delay = (first + n * step) * 1e12
  let count_early = count[early]
  let sign_early = signbit[early]
  let count_late = count[late]
  let sign_late = signbit[late]
  echo "point $&delay $&count_early $&sign_early $&count_late $&sign_late"
  let n = n + 1
end

* pulse timing in the cycle nearest zero delay, when the sweep holds it
setplot tran1
let zero = -1
if step > 0
  let zero = floor(-first / step + 0.5)
end
if zero > cycles - 0.5
  let zero = -1
end
if zero > -0.5
  let window = 2n + zero * period - 0.9n
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&window
  meas tran fb_rise when v(fb)=$&half rise=1 td=$&window
  meas tran up_rise when v(up)=$&half rise=1 td=$&window
  meas tran dn_rise when v(dn)=$&half rise=1 td=$&window
  meas tran up_fall when v(up)=$&half fall=1 td=$&window
  meas tran dn_fall when v(dn)=$&half fall=1 td=$&window
  let zero_delay = (fb_rise - ref_rise) * 1e12
  let ref_to_up = (up_rise - ref_rise) * 1e12
  let fb_to_dn = (dn_rise - fb_rise) * 1e12
  let up_width = (up_fall - up_rise) * 1e12
  let dn_width = (dn_fall - dn_rise) * 1e12
  let later = up_rise
  if dn_rise > up_rise
    let later = dn_rise
  end
  let reset_delay = (up_fall - later) * 1e12
  echo "timing at zero delay, ps"
  echo "pulse $&zero_delay $&ref_to_up $&fb_to_dn $&up_width $&dn_width $&reset_delay"
end
.endc

.end
