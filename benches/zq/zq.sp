ZQ calibration on the transistor replicas, closed by the RTL through d_cosim
* The command around this deck puts the corner's models in zq_models.spice, the cells in
* zq_cells.spice, the run's settings in zq_settings.spice and the Verilated logic in
* zq_logic.so, all beside the deck.
.include zq_models.spice
.include zq_cells.spice
.include zq_settings.spice

* supplies
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* 100 MHz clock with the 150 ps edges of a clock-tree leaf, rising at 5 ns + k 10 ns
Vclk clksrc 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
Rclk clksrc clk 50

* reset released at 22.5 ns
Vrstn rstn 0 pwl(0 0 22.5n 0 22.55n {vdd})

* bench controller input, high to keep the ZQ registers at their reset values
Vkeep keep 0 {keep*vdd}

* logic
* Both thresholds sit at VDD/2, so that no input passes through unknown and a clock edge
* is never seen twice.
Ain [clk rstn pd_q pu_q keep] [dclk drstn dpd_q dpu_q dkeep] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Alogic [dclk drstn dpd_q dpu_q dkeep]
+ [dpd5 dpd4 dpd3 dpd2 dpd1 dpd0 dpu5 dpu4 dpu3 dpu2 dpu1 dpu0 dvr5 dvr4 dvr3 dvr2 dvr1 dvr0
+ dfail dtimeout dover ddrive] zq_logic
.model zq_logic d_cosim simulation="./zq_logic.so" delay=300p
Aout [dpd0 dpd1 dpd2 dpd3 dpd4 dpd5 dpu0 dpu1 dpu2 dpu3 dpu4 dpu5 dvr0 dvr1 dvr2 dvr3 dvr4 dvr5
+ dfail dtimeout dover ddrive]
+ [pd0s pd1s pd2s pd3s pd4s pd5s pu0s pu1s pu2s pu3s pu4s pu5s vr0s vr1s vr2s vr3s vr4s vr5s
+ zq_fail zq_timeout zq_over drives] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* trim and code lines, 200 ohm for a flop driving a long route
Rpd0 pd0s pd0 200
Rpd1 pd1s pd1 200
Rpd2 pd2s pd2 200
Rpd3 pd3s pd3 200
Rpd4 pd4s pd4 200
Rpd5 pd5s pd5 200
Rpu0 pu0s pu0 200
Rpu1 pu1s pu1 200
Rpu2 pu2s pu2 200
Rpu3 pu3s pu3 200
Rpu4 pu4s pu4 200
Rpu5 pu5s pu5 200
Rvr0 vr0s vr0 200
Rvr1 vr1s vr1 200
Rvr2 vr2s vr2 200
Rvr3 vr3s vr3 200
Rvr4 vr4s vr4 200
Rvr5 vr5s vr5 200
Rdrive drives drive 200

* static controls, 1 kohm each
Rhigh high vdd 1k
Rlow low 0 1k

* reference, code 42 from the logic's register
Xref vdd vddq 0 vr0 vr1 vr2 vr3 vr4 vr5 vref vref_dac
* estimated wire load: vref runs to both comparators
Cvref vref 0 30f

* first replica, two pull-down units on the ZQ pad
Xpdrep vdd vddq 0 low high low pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ high high low low low low low low low low zq lvstl_drv
Xzqpad vddq 0 zq pad_esd
* The 240 ohm part is off chip and held to 1 %, so it is a plain bench resistor and does
* not follow the kit's resistor corners. Package and board add 1 nH and 0.5 pF.
Lzq zq zqpin 1n
Czq zqpin 0 0.5p
Rzq zqpin vddq {rzq}
Xpdcmp vdd 0 zq vref clk pd_q zq_cmp
* estimated zq_loop input and route
Cpdq pd_q 0 5f

* second replica, two pull-up units against two pull-down units on an internal node
Xpurep_up vdd vddq 0 high high low pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ low low low low low high high low low low node lvstl_drv
Xpurep_down vdd vddq 0 low high low pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ high high low low low low low low low low node lvstl_drv
* estimated wire load: the node joins the two cells and the comparator
Cnode node 0 30f
Xpucmp vdd 0 node vref clk pu_q zq_cmp
* estimated zq_loop input and route
Cpuq pu_q 0 5f

* driver at the found codes, five units each way, pad held at VDDQ/3
* din is low until 10 clock cycles after the ZQ step ends, then high for the pull-up.
Xdrv vdd vddq 0 drive high low pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ high high high high high high high high high high drvpad lvstl_drv
Xdrvpad vddq 0 drvpad pad_esd
Vsense drvpad force 0
Vforce force 0 {vddq/3}

* KLU and bypass more than halve the run time. Most devices sit still between clock edges.
.options klu bypass=1

.control
set noaskquit
* XSPICE lowers trtol to 1 for the whole circuit. We keep ngspice's default of 7, as our other
* benches run, which saves a third of the time points.
set xtrtol=7
tran 100p $&tstop 0 1n

let last = length(time) - 1
let tend = time[last]
let vh = v(vdd)[last]/2

* flags and codes at the end
let over = v(zq_over)[last] gt vh
let failed = v(zq_fail)[last] gt vh
let timed_out = v(zq_timeout)[last] gt vh
let driving_high = v(drive)[last] gt vh
let pd_code = (v(pd0)[last] gt vh) + 2*(v(pd1)[last] gt vh) + 4*(v(pd2)[last] gt vh)
let pd_code = pd_code + 8*(v(pd3)[last] gt vh) + 16*(v(pd4)[last] gt vh) + 32*(v(pd5)[last] gt vh)
let pu_code = (v(pu0)[last] gt vh) + 2*(v(pu1)[last] gt vh) + 4*(v(pu2)[last] gt vh)
let pu_code = pu_code + 8*(v(pu3)[last] gt vh) + 16*(v(pu4)[last] gt vh) + 32*(v(pu5)[last] gt vh)
let vref_code = (v(vr0)[last] gt vh) + 2*(v(vr1)[last] gt vh) + 4*(v(vr2)[last] gt vh)
let vref_code = vref_code + 8*(v(vr3)[last] gt vh) + 16*(v(vr4)[last] gt vh) + 32*(v(vr5)[last] gt vh)
echo "zq_over = $&over"
echo "zq_fail = $&failed"
echo "zq_timeout = $&timed_out"
echo "pd_code = $&pd_code"
echo "pu_code = $&pu_code"
echo "vref_code = $&vref_code"

* pull-down just before din rises, pull-up at the end
* A loop that has not ended in time for both prints no impedance.
if over
  if driving_high
    meas tran t_over when v(zq_over)=$&vh rise=1
    meas tran t_high when v(drive)=$&vh rise=1
    let t_pd = t_high - 20e-9
    meas tran v_pd find v(drvpad) at=$&t_pd
    meas tran i_pd find i(vsense) at=$&t_pd
    meas tran vref_pd find v(vref) at=$&t_pd
    meas tran zq_pd find v(zq) at=$&t_pd
    if t_high lt tend - 50e-9
      let pulldown_ohm = v_pd/(-i_pd)
      let pullup_ohm = (v(vddq)[last] - v(drvpad)[last])/i(vsense)[last]
      let zq_pad_error_mv = 1e3*(zq_pd - vref_pd)
      let zq_node_error_mv = 1e3*(v(node)[last] - v(vref)[last])
      let zq_end_us = 1e6*t_over
      echo "zq_end_us = $&zq_end_us"
      echo "zq_pad_error_mv = $&zq_pad_error_mv"
      echo "zq_node_error_mv = $&zq_node_error_mv"
      echo "pulldown_ohm = $&pulldown_ohm"
      echo "pullup_ohm = $&pullup_ohm"
    end
  end
end
.endc
.end
