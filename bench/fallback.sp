* Rutil fallback bench: the analog top with fb and pdn high, a 50 % input straight to the sampler load
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

.param period=312.5p tstep=1.5625p tstop=5n

* supplies; codes run from their own supply so that vdd carries the block alone
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* input, 50 % with 30 ps edges through 50 Ohm
* The edges sit 0.2 ps off the step grid, because a corner landing on it stopped the run.
vclk clk_src 0 pulse(0 {vdd} 100.2p 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50

* fallback as the logic holds it: line, bias and control bias down, PFD and preset off, the select still at code 3
vfb_code fb_code 0 {vdd}
xfb_buf fb_code vddc vss fb bufx2_asap7_75t_l
vpdn_code pdn_code 0 {vdd}
xpdn_buf pdn_code vddc vss pdn bufx2_asap7_75t_l
vrstn_code rstn_code 0 {vdd}
xrstn_buf rstn_code vddc vss rstn bufx2_asap7_75t_l
vlow low 0 0
vhigh high 0 {vdd}
xen_buf low vddc vss en bufx2_asap7_75t_l
xpreset_buf low vddc vss preset bufx2_asap7_75t_l
xb0_buf low vddc vss b0 bufx2_asap7_75t_l
xb1_buf low vddc vss b1 bufx2_asap7_75t_l
xld_buf low vddc vss ld bufx2_asap7_75t_l
xsel_in6_buf low vddc vss sel_in6 bufx2_asap7_75t_l
xsel_in5_buf low vddc vss sel_in5 bufx2_asap7_75t_l
xsel_in4_buf low vddc vss sel_in4 bufx2_asap7_75t_l
xsel_in3_buf high vddc vss sel_in3 bufx2_asap7_75t_l
xsel_in2_buf low vddc vss sel_in2 bufx2_asap7_75t_l
xsel_in1_buf low vddc vss sel_in1 bufx2_asap7_75t_l
xsel_in0_buf low vddc vss sel_in0 bufx2_asap7_75t_l

* the analog top, into the sampler load
xrutil clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0
+ ld early late harm vlo vhi clk_ok rdy vdd vss rutil_analog
cload clk_out 0 20f

* Start in normal mode with the combiner in hold, as the sequencer leaves it when it asserts fb before pdn.
* A uic start from zero may otherwise latch the combiner high with the line already down, so that no hold
* edge ever lets the select latch.
.ic v(xrutil.trk)=0 v(xrutil.xcomb.lt)=0 v(xrutil.xcomb.ltb)={vdd}
.ic v(xrutil.xoutbuf.m)=0 v(xrutil.xoutbuf.mb)={vdd}

.tran {tstep} {tstop} 0 {tstep} uic

.control
run
wrdata fallback.dat v(clk_in) v(clk_out) v(xrutil.reff) v(xrutil.trk) v(xrutil.xoutbuf.m) v(xrutil.ph0)
+ v(xrutil.ph1) v(xrutil.hold) i(vdd) v(xrutil.xline.c1) v(xrutil.xline.c2) v(xrutil.xline.c3) v(xrutil.xline.c4)
+ v(xrutil.xline.c5) v(xrutil.xline.c6) v(xrutil.xline.c7) v(xrutil.xline.c8) v(xrutil.xline.c9) v(xrutil.xline.c10)
.endc
.end
