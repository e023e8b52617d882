* DRAM side of the lane testbench: its pads and drivers, which terminate on a write

.subckt lane_dram VDD VDDQ VSS dq_in dqst_in dqsc_in oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ dq dqs_t dqs_c
xdq VDD VDDQ VSS dq_in oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD dq lvstl_drv
xdqst VDD VDDQ VSS dqst_in oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD dqs_t lvstl_drv
xdqsc VDD VDDQ VSS dqsc_in oe odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD dqs_c lvstl_drv

* DRAM pad and input, 400 fF each
cdq dq VSS 400f
cdqst dqs_t VSS 400f
cdqsc dqs_c VSS 400f
.ends lane_dram
