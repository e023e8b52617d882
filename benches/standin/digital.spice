* Bridges and gate models shared by the behavioural stand-ins
.model standin_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model standin_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model standin_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model standin_and d_and(rise_delay=5p fall_delay=5p)
.model standin_or d_or(rise_delay=5p fall_delay=5p)
.model standin_inv d_inverter(rise_delay=5p fall_delay=5p)
.model standin_buf d_buffer(rise_delay=5p fall_delay=5p)
