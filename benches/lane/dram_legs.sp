DRAM-side output legs of the lane testbench, at one corner
* Sizes the bench's DRAM output stage (benches/lane/dram.spice): one NMOS leg of w 1, l 0.15,
* gate at VDD. The pull-down must give 48 ohm at VDDQ/6, the pull-up VOH = VDDQ/3 into 48 ohm.
* Run with: signoff sim signoff/orgalow.toml dram_legs --corner tt (and ss, ff).

vg g 0 {vdd}
vpad pad 0 {vddq/6}
xpd pad g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vq q 0 {vddq}
vout out 0 {vddq/3}
xpu q g out 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
let pd_leg_ohm = v(pad) / (-i(vpad))
let pu_leg_ma = 1000 * i(vout)
let pd_legs = pd_leg_ohm / 48
let pu_legs = v(out) / 48 * 1000 / pu_leg_ma
echo "pd_leg_ohm = $&pd_leg_ohm"
echo "pu_leg_ma = $&pu_leg_ma"
echo "pd_legs_exact = $&pd_legs"
echo "pu_legs_exact = $&pu_legs"
.endc
.end
