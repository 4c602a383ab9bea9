* A block with a logic model joined through bridges, and its own models
.subckt case_logic a y vdd vss
xpath a mid vdd vss case_buf
ain [mid a] [d_mid d_a] to_logic
actrl [d_mid d_a]
+ [d_y] null ctrl
aout [d_y] [y] from_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl d_cosim simulation="cosim/rutil_ctrl_cosim.so" delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd}
.ends
