* divider clocked by a copy of the dco's output stage, rst_n released at each eighth of a clock period

.include cauvet_header.spice

.param fclk=900e6 ratio=5 step=10p
.param phase=0
.param tclk={1/fclk}
* fine2's mixing node slews in about 100 ps at typ, which the source keeps up to a quarter period
.param edge={min(130p, tclk/4)}
.param trel={0.3n + 2*tclk + phase*tclk/8}
.csparam tclk={tclk}
.csparam ratio={ratio}
.csparam step={step}

vdd vdd 0 {vdd}
vss vss 0 0
vdiv vdd_div 0 {vdd}

* fine2's mixing node through a source resistance
vclk mix_source 0 pulse({vdd} 0 0.3n {edge} {edge} {tclk/2 - edge} {tclk})
rclk mix_source mix 300
* the 16 tri-state outputs on mix, about 0.5 fF each
cmix_banks mix vss 8f

* copy of fine2's restoring inverter and its two node loads
xm17 dco_out mix vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xm18 dco_out mix vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
cmix mix vss 3f
cout dco_out vss 2f

* dco_out's loads: coarse cell 0 with its wire, outbuf into the clock root, the divider
cring dco_out vss 3f $ dco level, fine2 back to coarse cell 0
xcell0 vdd vss dco_out vdd cell0_forward vss vss cell0_return coarse_cell
ccell0 cell0_forward vss 1f
cw_dco_out dco_out vss 4f $ macro level, to the divider and outbuf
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

.save v(dco_out) v(rst_n) v(fb) v(dith_clk) i(vdiv)

.control
set num_threads=1
option klu
* first fb within ratio + 1 edges of the release, then three whole intervals and two spare periods
let tstop = 0.3n + (2 + 4 * ratio + 3) * tclk
foreach phase 0 1 2 3 4 5 6 7
  alterparam phase=$phase
  reset
  tran $&step $&tstop 0 $&step
  wrdata divider_{$phase}.txt v(dco_out) v(rst_n) v(fb) v(dith_clk)
  destroy all
end
echo "divider runs done"
.endc

.end
