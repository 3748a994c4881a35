* outbuf: duty cycle, delay and power into the 200 fF clock root at 400, 500 and 600 MHz

.include cauvet_header.spice

.param fclk=500e6
.param tclk={1/fclk}

vdd vdd 0 {vdd}
vss vss 0 0
vbuf vdd_buf 0 {vdd}

* dco_out stand-in: a kit buffer behind a source resistance
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
rclk clk_source clk_pad 200
xbclk in clk_pad vdd vss sg13g2_buf_2
cin in vss 5f

xbuf vdd_buf vss in out outbuf
cload out vss 200f

.save v(vdd) v(in) v(out) i(vbuf)

.control
set num_threads=1
option klu
let duty_min = 100
let duty_max = 0
let delay_rise_max = 0
let delay_fall_max = 0
foreach f 400e6 500e6 600e6
  alterparam fclk=$f
  reset
  let period = 1 / $f
  let tstop = 0.2e-9 + 12 * period
  tran 10p $&tstop 0 10p
  let half = v(vdd)[0] / 2

  * edges 4 to 10, after the start-up cycles
  meas tran in_rise_a when v(in)=$&half rise=4
  meas tran in_rise_b when v(in)=$&half rise=10
  meas tran in_fall_a when v(in)=$&half fall=4
  meas tran out_rise_a when v(out)=$&half rise=4
  meas tran out_rise_b when v(out)=$&half rise=10
  meas tran out_fall_a when v(out)=$&half fall=4
  meas tran out_fall_b when v(out)=$&half fall=10
  let cycle = (out_rise_b - out_rise_a) / 6
  let duty_in = 100 * (in_fall_a - in_rise_a) / period
  let duty_out = 100 * (out_fall_a - out_rise_a) / cycle
  let duty_out_late = 100 * (out_fall_b - out_rise_b) / cycle
  let delay_rise = 1e12 * (out_rise_a - in_rise_a)
  let delay_fall = 1e12 * (out_fall_a - in_fall_a)
  let supply = -i(vbuf)
  meas tran current avg supply from=$&out_rise_a to=$&out_rise_b
  let power_uw = 1e6 * current * v(vdd)[0]
  let f_mhz = $f / 1e6
  echo "clk $&f_mhz MHz: duty in $&duty_in %, out $&duty_out % and $&duty_out_late %, delay rise $&delay_rise ps, fall $&delay_fall ps, power $&power_uw uW"
  let duty_min = min(duty_min, min(duty_out, duty_out_late))
  let duty_max = max(duty_max, max(duty_out, duty_out_late))
  let delay_rise_max = max(delay_rise_max, delay_rise)
  let delay_fall_max = max(delay_fall_max, delay_fall)
end
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "delay_rise_max_ps = $&delay_rise_max"
echo "delay_fall_max_ps = $&delay_fall_max"
echo "power_600_uw = $&power_uw"
.endc

.end
