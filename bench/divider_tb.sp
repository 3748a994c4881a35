* divider clocked by fine2's own output stage, rst_n released at each eighth of a clock period

.include cauvet_header.spice

.param fclk=900e6 ratio=5 step=10p
.param p1_edge=100p p1_spacing=40p
.param phase=0
.param tclk={1/fclk}
* p1a and p1b stand for fine1's outputs: the 0-100 % ramp of fine1's own 20-80 % edge, cut to a
* quarter period at clocks the ring never reaches, and p1b late by fine1's p1a to p1b spacing
.param edge={min(p1_edge, tclk/4)}
.param trel={0.3n + 2*tclk + phase*tclk/8}
.csparam tclk={tclk}
.csparam ratio={ratio}
.csparam step={step}

vdd vdd 0 {vdd}
vss vss 0 0
vdiv vdd_div 0 {vdd}

* fine1's two outputs
vp1a p1a 0 pulse(0 {vdd} 0.3n {edge} {edge} {tclk/2 - edge} {tclk})
vp1b p1b 0 pulse(0 {vdd} {0.3n + p1_spacing} {edge} {edge} {tclk/2 - edge} {tclk})

* the product's bias and fine2, code 4 held, bias_en high
xbias vdd vss vdd vbn vbp bias
cw_vbn vbn vss 16f $ 40 um in the dco and 40 um to the bias, 0.2 fF/um
cw_vbp vbp vss 16f $ as vbn
xfine2 vdd vss p1a p1b vdd vdd vdd vdd vss vss vss vss vbn vbp ring dco_out fine2

* ring as in the dco: coarse cell 0's input in band 0 and 30 um back to it; the cell's own
* outputs carry their wires only
cring ring vss 6f
xcell0 vdd vss ring vdd cell0_forward vss vss cell0_return cell0_ramp vbn vbp ramp_cell
cforward cell0_forward vss 2f
cramp cell0_ramp vss 4f

* dco_out as in the macro: 40 um to outbuf and the divider, outbuf into the clock root
cw_dco_out dco_out vss 8f
xoutbuf vdd vss dco_out clk_out outbuf
cclock_root clk_out vss 200f

* ratio bits are static
vn0 n0_source 0 {ratio == 5 ? vdd : 0}
vn1 n1_source 0 {ratio == 6 ? vdd : 0}
vn2 n2_source 0 {vdd}
rn0 n0_source n_0 1k
rn1 n1_source n_1 1k
rn2 n2_source n_2 1k
vrst rst_source 0 pwl(0 0 {trel} 0 {trel + 50p} {vdd})
rrst rst_source rst_pad 500
xbrst rst_n rst_pad vdd vss sg13g2_buf_2

xdiv vdd_div vss dco_out n_0 n_1 n_2 rst_n fb dith_clk divider

* fb into the pfd with ref low, dith_clk into the logic's input buffer, with the macro's wires
cw_fb fb vss 6f
xpfd vdd vss vss fb vss up dn pfd
cup up vss 4f
cdn dn vss 4f
cw_dith dith_clk vss 10f
xbdith dith_load dith_clk vdd vss sg13g2_buf_2

.save v(dco_out) v(rst_n) v(fb) v(dith_clk) v(p1a) i(vdiv)

.control
set num_threads=1
option klu
* first fb within ratio + 1 edges of the release, then three whole intervals and two spare periods
let tstop = 0.3n + (2 + 4 * ratio + 3) * tclk
foreach phase 0 1 2 3 4 5 6 7
  alterparam phase=$phase
  reset
  tran $&step $&tstop 0 $&step
  wrdata divider_{$phase}.txt v(dco_out) v(rst_n) v(fb) v(dith_clk) v(p1a)
  destroy all
end
echo "divider runs done"
.endc

.end
