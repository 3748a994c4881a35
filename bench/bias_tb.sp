* bias start-up, operating point and off state, loaded by fine1 and fine2

.include cauvet_header.spice

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vss vss 0 0

* en high from 10 ns to 160 ns
ven en_drive 0 pwl(0 0 10n 0 10.05n {vdd} 160n {vdd} 160.05n 0)
ren en_drive en 1k
xbias vdd_bias vss en vbn vbp bias

* static loads: the source gates of cell 0's and the span cell's starved muxes and of fine2's buffers
xcoarse vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss ca ca_fast vbn vbp coarse
xfine1 vdd vss vss vss vss vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss vbn vbp p1a p1b fine1
xfine2 vdd vss p1a p1b vss vss vss vss vss vss vss vss vbn vbp ring dco_out fine2
* rail wire loads of the dco level and the macro, 40 um each at 0.2 fF/um
cvbn vbn vss 16f
cvbp vbp vss 16f

.save v(vdd) v(vbn) v(vbp) i(vbias)
.tran 100p 240n 0 100p

.control
set num_threads=1
option klu
run
let supply = v(vdd)[0]
meas tran vbn_on find v(vbn) at=150n
meas tran vbp_on find v(vbp) at=150n
meas tran current_on find i(vbias) at=150n
meas tran current_off find i(vbias) at=235n
meas tran vbn_off find v(vbn) at=235n
meas tran vbp_off find v(vbp) at=235n
let vbn_settled = vbn_on * 0.95
meas tran start_time trig at=10n targ v(vbn) val=$&vbn_settled rise=1
let power_uw = -current_on * supply * 1e6
let off_na = -current_off * 1e9
let start_ns = start_time * 1e9
echo "vbn_on_v = $&vbn_on"
echo "vbp_on_v = $&vbp_on"
echo "power_uw = $&power_uw"
echo "start_ns = $&start_ns"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbp_off"
echo "off_na = $&off_na"
.endc
.end
