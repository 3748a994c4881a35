* coarse ladder closed by a stand-in inverter chain, period of every band

.include cauvet_header.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* enable rises once the operating point has settled
ven en_drive 0 pwl(0 0 0.2n 0 0.24n {vdd})
ren en_drive en 500

vc0 c0_drive 0 0
vc1 c1_drive 0 0
vc2 c2_drive 0 0
vc3 c3_drive 0 0
vc4 c4_drive 0 0
vc5 c5_drive 0 0
vc6 c6_drive 0 0
vc7 c7_drive 0 0
vc8 c8_drive 0 0
vc9 c9_drive 0 0
vc10 c10_drive 0 0
vc11 c11_drive 0 0
vc12 c12_drive 0 0
vc13 c13_drive 0 0
vc14 c14_drive 0 0
rc0 c0_drive c_0 1k
rc1 c1_drive c_1 1k
rc2 c2_drive c_2 1k
rc3 c3_drive c_3 1k
rc4 c4_drive c_4 1k
rc5 c5_drive c_5 1k
rc6 c6_drive c_6 1k
rc7 c7_drive c_7 1k
rc8 c8_drive c_8 1k
rc9 c9_drive c_9 1k
rc10 c10_drive c_10 1k
rc11 c11_drive c_11 1k
rc12 c12_drive c_12 1k
rc13 c13_drive c_13 1k
rc14 c14_drive c_14 1k

* cell 0's starved mux needs the bias, enabled from the start
xbias vdd vss vdd vbn vbp bias
xcoarse vdd vss osc_in en c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14 ca ca_fast vbn vbp coarse
cca_fast ca_fast 0 4f

* stand-in for the fine stages, test deck only
* ca carries about the load of fine1's input (16 buffer inputs and 60 um of wire)
cca ca 0 60f
xi1 s1 ca vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2 s1 ca vss vss sg13_lv_nmos w=1u l=0.13u
xi3 s2 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi4 s2 s1 vss vss sg13_lv_nmos w=1u l=0.13u
xi5 osc_in s2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi6 osc_in s2 vss vss sg13_lv_nmos w=1u l=0.13u
cosc osc_in 0 2f

.save v(ca) v(osc_in)

.control
set num_threads=1
option klu
let half = supply / 2
let periods = vector(16) * 0
let duties = vector(16) * 0
let missing = 0
let band = 0
while band < 16
  let k = 0
  while k < 15
    if k < band
      alter vc{$&k} dc=$&supply
    else
      alter vc{$&k} dc=0
    end
    let k = k + 1
  end
  let tstop = 2n + 5 * (0.5n + band * 0.2n)
  tran 10p $&tstop 0 10p
  let ta = -1
  let tb = -1
  let tf = -1
  meas tran ta when v(ca)=$&half rise=3
  meas tran tb when v(ca)=$&half rise=4
  meas tran tf when v(ca)=$&half fall=1 from=tb
  if tb > ta and ta > 0 and tf > tb
    let periods[band] = tb - ta
    let duties[band] = (tf - tb) / (tb - ta)
  else
    echo "band $&band: no oscillation"
    let missing = missing + 1
  end
  destroy all
  let band = band + 1
end
let step = vector(15) * 0
let k = 0
while k < 15
  let step[k] = periods[k + 1] - periods[k]
  let k = k + 1
end
let period_ps = periods * 1e12
let step_ps = step * 1e12
print period_ps duties step_ps
if missing = 0
  let band0 = period_ps[0]
  let band15 = period_ps[15]
  let step_min = vecmin(step_ps)
  let step_max = vecmax(step_ps)
  let duty_min = vecmin(duties) * 100
  let duty_max = vecmax(duties) * 100
  echo "band0_ps = $&band0"
  echo "band15_ps = $&band15"
  echo "step_min_ps = $&step_min"
  echo "step_max_ps = $&step_max"
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
end
.endc
.end
