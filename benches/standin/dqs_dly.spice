* Behavioural stand-in for dqs_dly: 150 ps and 15 ps a code, the code from the deck's
* parameter standin_dqs_delay
.subckt dqs_dly VDD VSS in dl0 dl1 dl2 dl3 dl4 dl5 dl6 clk clkb
ain [in] [din] standin_adc
adelay din dclk dqs_dly_line
.model dqs_dly_line d_buffer(rise_delay={150p + 15p * standin_dqs_delay} fall_delay={150p + 15p * standin_dqs_delay})
aclkb dclk dclkb standin_inv
aout [dclk dclkb] [clk clkb] standin_dac
.ends dqs_dly
