* divider: ratios 4, 5 and 6 after reset, dith_clk, power at 500 MHz and the highest counting clock

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include sg13g2_stdcell.spice
.include ../build/xschem/divider.spice

.param fclk=900e6 ratio=5
.param tclk={1/fclk}
.param trel={0.2n + 3.2*tclk}

vdd vdd 0 {vdd}
vss vss 0 0
vdiv vdd_div 0 {vdd}

* clock through a source resistance and a kit buffer, as dco_out
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
rclk clk_source clk_pad 200
xbclk clk clk_pad vdd vss sg13g2_buf_2
cclk clk vss 10f

* ratio bits are static, reset is released a fifth of a cycle after a clock edge
vn0 n0_source 0 {ratio == 5 ? vdd : 0}
vn1 n1_source 0 {ratio == 6 ? vdd : 0}
vn2 n2_source 0 {vdd}
rn0 n0_source n_0 1k
rn1 n1_source n_1 1k
rn2 n2_source n_2 1k
vrst rst_source 0 pwl(0 0 {trel} 0 {trel + 50p} {vdd})
rrst rst_source rst_pad 500
xbrst rst_n rst_pad vdd vss sg13g2_buf_2

xdiv vdd_div vss clk n_0 n_1 n_2 rst_n fb dith_clk divider

* kit buffers stand in for the pfd input and the logic's input buffer
xbfb fb_load fb vdd vss sg13g2_buf_2
cfb fb vss 5f
xbdith dith_load dith_clk vdd vss sg13g2_buf_2
cdith dith_clk vss 5f

.save v(vdd) v(clk) v(rst_n) v(fb) v(dith_clk) i(vdiv)

.control
set num_threads=1
set fclk_list = ( 900e6 )
set sweep_list = ( 1.0e9 1.2e9 1.4e9 1.6e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 )
let failures = 0
let passed = 1
let fmax = 0

* modes: 1 counts at the test clock, 2 power at 500 MHz, 3 clock sweep
foreach mode 1 2 3
  if $mode = 1
    set runs = ( 4 5 6 )
  end
  if $mode = 2
    set runs = ( 5 )
  end
  if $mode = 3
    set runs = ( 4 5 6 )
  end
  foreach ratio $runs
    if $mode = 1
      set freqs = ( $fclk_list )
    end
    if $mode = 2
      set freqs = ( 500e6 )
    end
    if $mode = 3
      set freqs = ( $sweep_list )
    end
    let passed = 1
    let fmax = 0
    foreach f $freqs
      if passed = 0
        break
      end
      alterparam fclk=$f
      alterparam ratio=$ratio
      reset
      let period = 1 / $f
      let release = 0.2e-9 + 3.2 * period
      let tstop = release + 30 * period
      tran 10p $&tstop 0 10p
      let vh = v(vdd)[0]
      let half = vh / 2
      if $mode = 2
        let supply = -i(vdiv)
        meas tran current avg supply from=$&release to=$&tstop
        let power_uw = current * vh * 1e6
      end

      * first clock edge after release, then the first fb and dith_clk edges
      meas tran clk_first when v(clk)=$&half rise=1 td=$&release
      meas tran fb_first when v(fb)=$&half rise=1 td=$&release
      meas tran dith_first when v(dith_clk)=$&half rise=1 td=$&release
      let first_cycle = 1 + floor((fb_first - clk_first) / period)
      let clk_to_fb = fb_first - clk_first - (first_cycle - 1) * period
      let dith_cycle = 1 + floor((dith_first - clk_first) / period)

      * edge counts at three thresholds catch runt pulses, each window ends between edges
      let fb_expected = 1 + floor(24 / $ratio)
      let dith_expected = 13
      let fb_until = fb_first + (fb_expected - 0.5) * $ratio * period
      let dith_until = dith_first + (dith_expected - 0.5) * 2 * period
      let points = length(time)
      let fb_window = (time[1,points-1] gt release) * (time[1,points-1] lt fb_until)
      let dith_window = (time[1,points-1] gt release) * (time[1,points-1] lt dith_until)
      let fb_counts = vector(3)
      let dith_counts = vector(3)
      let level = 0
      while level < 3
        let threshold = (0.3 + 0.2 * level) * vh
        let high = v(fb) gt threshold
        let fb_counts[level] = floor(mean((high[1,points-1] gt high[0,points-2]) * fb_window) * (points - 1) + 0.5)
        let high = v(dith_clk) gt threshold
        let dith_counts[level] = floor(mean((high[1,points-1] gt high[0,points-2]) * dith_window) * (points - 1) + 0.5)
        let level = level + 1
      end

      * every fb interval must be ratio clock periods
      let worst = 0
      let k = 2
      let tlast = fb_first
      while k <= fb_counts[1]
        meas tran fb_edge when v(fb)=$&half rise=$&k td=$&release
        let error = abs((fb_edge - tlast) / period - $ratio)
        if error > worst
          let worst = error
        end
        let tlast = fb_edge
        let k = k + 1
      end
      let k = 2
      let tlast = dith_first
      while k <= dith_counts[1]
        meas tran dith_edge when v(dith_clk)=$&half rise=$&k td=$&release
        let error = abs((dith_edge - tlast) / period - 2)
        if error > worst
          let worst = error
        end
        let tlast = dith_edge
        let k = k + 1
      end

      let counted = worst lt 0.25
      let counted = counted * (fb_counts[0] eq fb_expected) * (fb_counts[1] eq fb_expected) * (fb_counts[2] eq fb_expected)
      let counted = counted * (dith_counts[0] eq dith_expected) * (dith_counts[1] eq dith_expected) * (dith_counts[2] eq dith_expected)
      let ok = counted * (first_cycle eq 1) * (dith_cycle eq 1)
      let f_mhz = $f / 1e6
      let delay_ps = clk_to_fb * 1e12
      let error_max = worst
      echo "mode $mode ratio $ratio clk $&f_mhz MHz: fb edges $&fb_counts of $&fb_expected, dith_clk edges $&dith_counts of $&dith_expected, first at clk edge $&first_cycle and $&dith_cycle, clk to fb $&delay_ps ps, worst interval error $&error_max cycles, counts $&counted, pass $&ok"

      if $mode = 2
        echo "power at $&f_mhz MHz, ratio $ratio: $&power_uw uW"
      end
      if $mode = 1
        let failures = failures + (1 - ok)
      end
      if $mode = 3
        if counted = 1
          let fmax = f_mhz
        else
          let passed = 0
        end
      end
    end
    if $mode = 3
      if passed = 1
        echo "highest counting clock for ratio $ratio: at least $&fmax MHz, the end of the sweep"
      else
        echo "highest counting clock for ratio $ratio: $&fmax MHz"
      end
    end
  end
end
echo "count failures at the test clock: $&failures"
.endc

.end
