* Rutil top: the analog top under its logic rutil_ctrl, which joins it through ngspice's d_cosim
.subckt rutil clk_in clk_out clk_div4 rst_n reg_we reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 locked vdd vss

* The logic is a Verilator library of rtl/ behind bench/cosim/rutil_ctrl_cosim.sv, built into cosim/ of the run
* folder. Its vectors list their bits from the top bit down.
ain [clk_div4 rst_n clk_ok rdy early late harm vlo vhi reg_we reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [d_clk d_rst_n d_clk_ok d_rdy d_early d_late d_harm d_vlo d_vhi d_we d_addr1 d_addr0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] to_logic
actrl [d_clk d_rst_n d_clk_ok d_rdy d_early d_late d_harm d_vlo d_vhi d_we d_addr1 d_addr0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0 d_en d_preset d_pdn d_fb d_b1 d_b0
+ d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_sel_load d_locked] null ctrl
aout [d_en d_preset d_pdn d_fb d_b1 d_b0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_sel_load
+ d_locked d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0]
+ [en_code preset_code pdn_code fb_code b1_code b0_code sel6_code sel5_code sel4_code sel3_code sel2_code sel1_code
+ sel0_code ld_code locked reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0] from_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl d_cosim simulation="cosim/rutil_ctrl_cosim.so" delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* logic outputs and the host reset through kit buffers
xrstn rst_n vdd vss rstn BUFx2_ASAP7_75t_L
xen en_code vdd vss en BUFx2_ASAP7_75t_L
xpreset preset_code vdd vss preset BUFx2_ASAP7_75t_L
xpdn pdn_code vdd vss pdn BUFx2_ASAP7_75t_L
xfb fb_code vdd vss fb BUFx2_ASAP7_75t_L
xb1 b1_code vdd vss b1 BUFx2_ASAP7_75t_L
xb0 b0_code vdd vss b0 BUFx2_ASAP7_75t_L
xsel6 sel6_code vdd vss sel_in6 BUFx2_ASAP7_75t_L
xsel5 sel5_code vdd vss sel_in5 BUFx2_ASAP7_75t_L
xsel4 sel4_code vdd vss sel_in4 BUFx2_ASAP7_75t_L
xsel3 sel3_code vdd vss sel_in3 BUFx2_ASAP7_75t_L
xsel2 sel2_code vdd vss sel_in2 BUFx2_ASAP7_75t_L
xsel1 sel1_code vdd vss sel_in1 BUFx2_ASAP7_75t_L
xsel0 sel0_code vdd vss sel_in0 BUFx2_ASAP7_75t_L
xld ld_code vdd vss ld BUFx2_ASAP7_75t_L

xrutil clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 ld
+ early late harm vlo vhi clk_ok rdy vdd vss rutil_analog
.ends
