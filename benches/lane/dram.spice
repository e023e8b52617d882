* DRAM side of the lane testbench: the far end of the write and the source of the read.
*
* Each of DQ, DQS_t and DQS_c has an LVSTL output stage as a DRAM has it: an NMOS pull-down,
* which is also the 48 ohm ODT while our side writes, and an NMOS pull-up from VDDQ, sized for
* VOH = VDDQ/3 into our 48 ohm ODT. The gates are driven by the lane's bench sources (50 ohm,
* 50 ps edges), so the line sees real transistor impedance and edges. This is bench, not IP:
* the DRAM's pre-drivers and ZQ loop are left out, and the legs at each corner come from the
* DC runs in benches/lane/dram_legs.sp, as a DRAM's own ZQ calibration would set them.

.subckt lane_dram VDDQ VSS pu_dq pd_dq pu_dqst pd_dqst pu_dqsc pd_dqsc dq dqs_t dqs_c
+ pd_legs=19 pu_legs=36
xdq VDDQ VSS pu_dq pd_dq dq lane_dram_out pd_legs={pd_legs} pu_legs={pu_legs}
xdqst VDDQ VSS pu_dqst pd_dqst dqs_t lane_dram_out pd_legs={pd_legs} pu_legs={pu_legs}
xdqsc VDDQ VSS pu_dqsc pd_dqsc dqs_c lane_dram_out pd_legs={pd_legs} pu_legs={pu_legs}
.ends lane_dram

.subckt lane_dram_out VDDQ VSS pu pd pad pd_legs=19 pu_legs=36
* pull-down legs of w 1: 48 ohm at VDDQ/6 with the gate at VDD
xpd pad pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={pd_legs} m={pd_legs}
* pull-up legs of w 1: 8.3 mA at VOH = VDDQ/3 into 48 ohm, gate at VDD
xpu VDDQ pu pad VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult={pu_legs} m={pu_legs}
* DRAM pad and input, 400 fF
cpad pad VSS 400f
.ends lane_dram_out
