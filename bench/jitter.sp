* Rutil hold-edge jitter bench: the whole analog top at its lock point with the pump off, or in fallback, kicked by charge pulses
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* run
* vlock starts vctrl and the pump's dump node. The pump stays off (en low), so vctrl holds its charge on the loop
* capacitor, and the bench adds an .ic of the bias nets and the kick sources. fb=1 pdn=1 runs the deck in fallback,
* with the line, bias and control bias down.
.param period=312.5p band0=0 band1=0 vlock=0.31 fb=0 pdn=0
.param tstep=1.5625p tstop=6n

* supplies; codes run from their own supply
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* input, 30 ps edges through 50 Ohm
* The edges sit 0.2 ps off the step grid, because a corner landing on it stopped the run.
vclk clk_src 0 pulse(0 {vdd} 100.2p 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50

* static codes: band, code 3 with ld high, pump off
vb0_code b0_code 0 {band0*vdd}
xb0_buf b0_code vddc vss b0 bufx2_asap7_75t_l
vb1_code b1_code 0 {band1*vdd}
xb1_buf b1_code vddc vss b1 bufx2_asap7_75t_l
vrstn_code rstn_code 0 {vdd}
xrstn_buf rstn_code vddc vss rstn bufx2_asap7_75t_l
ven_code en_code 0 0
xen_buf en_code vddc vss en bufx2_asap7_75t_l
vpreset_code preset_code 0 0
xpreset_buf preset_code vddc vss preset bufx2_asap7_75t_l
vpdn_code pdn_code 0 {pdn*vdd}
xpdn_buf pdn_code vddc vss pdn bufx2_asap7_75t_l
vfb_code fb_code 0 {fb*vdd}
xfb_buf fb_code vddc vss fb bufx2_asap7_75t_l
vld_code ld_code 0 {vdd}
xld_buf ld_code vddc vss ld bufx2_asap7_75t_l
vsel_code sel_code 0 {vdd}
vnosel_code nosel_code 0 0
xsel_in3_buf sel_code vddc vss sel_in3 bufx2_asap7_75t_l
xsel_in6_buf nosel_code vddc vss sel_in6 bufx2_asap7_75t_l
xsel_in5_buf nosel_code vddc vss sel_in5 bufx2_asap7_75t_l
xsel_in4_buf nosel_code vddc vss sel_in4 bufx2_asap7_75t_l
xsel_in2_buf nosel_code vddc vss sel_in2 bufx2_asap7_75t_l
xsel_in1_buf nosel_code vddc vss sel_in1 bufx2_asap7_75t_l
xsel_in0_buf nosel_code vddc vss sel_in0 bufx2_asap7_75t_l

* the analog top, into the sampler load
xrutil clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0
+ ld early late harm vlo vhi clk_ok rdy vdd vss rutil_analog
cload clk_out 0 20f

* start at the lock point
.ic v(xrutil.vctrl)={vlock} v(xrutil.xcp.vrep)={vlock}
* In fallback, start with the combiner in hold and the select latch still in normal mode, as the sequencer leaves
* them. A start from zero may latch the combiner high with the line down, and the select then never latches. With fb
* low these are the zeros that uic gives anyway.
.ic v(xrutil.xcomb.ltb)={fb*vdd} v(xrutil.xoutbuf.mb)={fb*vdd}
.tran {tstep} {tstop} 0 {tstep} uic

.control
run
wrdata jitter.dat v(clk_out) v(xrutil.hold) v(xrutil.rst) v(xrutil.trk) v(xrutil.vctrl)
.endc
.end
