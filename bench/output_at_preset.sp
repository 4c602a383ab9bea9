* Rutil output at the preset: the analog top as a search leaves it before the PFD locks, band 0, preset on, PFD reset, fb low
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* The logic's state in the preset of a new search (review R43): band 0, preset high, en low, fb and pdn low, the
* duty code loaded long before. vctrl starts at the preset level vpre, which bench/preset.sp gives at the same
* corner, or at vstart, from which the pump's own preset switch pulls it to vpre; the bench adds an .ic of the
* bias nets from its table at vstart. The one-hot code steps up at code_at cycles, and the load request follows as
* the logic sends it: one logic cycle later, for two.
.param period=312.5p vpre=0.39 vstart=0.39 code_at=2.37 tstep=1.5625p tstop=10n
.param s6=1 s5=0 s4=0 s3=0 s2=0 s1=0 s0=0

* supplies; codes run from their own supply so that vdd carries the block alone
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* input, 30 ps edges through 50 Ohm
* The edges sit 0.2 ps off the step grid, because a corner landing on it stopped the run.
vclk clk_src 0 pulse(0 {vdd} 100.2p 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50

* static codes of the preset state
vlow low 0 0
vhigh high 0 {vdd}
xb0_buf low vddc vss b0 bufx2_asap7_75t_l
xb1_buf low vddc vss b1 bufx2_asap7_75t_l
xrstn_buf high vddc vss rstn bufx2_asap7_75t_l
xpreset_buf high vddc vss preset bufx2_asap7_75t_l
xen_buf low vddc vss en bufx2_asap7_75t_l
xpdn_buf low vddc vss pdn bufx2_asap7_75t_l
xfb_buf low vddc vss fb bufx2_asap7_75t_l

* the duty code and its load request
vld_code ld_code 0 pwl(0 0 {(code_at+4)*period} 0 {(code_at+4)*period+10p} {vdd}
+ {(code_at+12)*period} {vdd} {(code_at+12)*period+10p} 0)
xld_buf ld_code vddc vss ld bufx2_asap7_75t_l
vsel_in6_code sel_in6_code 0 pwl(0 0 {code_at*period} 0 {code_at*period+10p} {s6*vdd})
vsel_in5_code sel_in5_code 0 pwl(0 0 {code_at*period} 0 {code_at*period+10p} {s5*vdd})
vsel_in4_code sel_in4_code 0 pwl(0 0 {code_at*period} 0 {code_at*period+10p} {s4*vdd})
vsel_in3_code sel_in3_code 0 pwl(0 0 {code_at*period} 0 {code_at*period+10p} {s3*vdd})
vsel_in2_code sel_in2_code 0 pwl(0 0 {code_at*period} 0 {code_at*period+10p} {s2*vdd})
vsel_in1_code sel_in1_code 0 pwl(0 0 {code_at*period} 0 {code_at*period+10p} {s1*vdd})
vsel_in0_code sel_in0_code 0 pwl(0 0 {code_at*period} 0 {code_at*period+10p} {s0*vdd})
xsel_in6_buf sel_in6_code vddc vss sel_in6 bufx2_asap7_75t_l
xsel_in5_buf sel_in5_code vddc vss sel_in5 bufx2_asap7_75t_l
xsel_in4_buf sel_in4_code vddc vss sel_in4 bufx2_asap7_75t_l
xsel_in3_buf sel_in3_code vddc vss sel_in3 bufx2_asap7_75t_l
xsel_in2_buf sel_in2_code vddc vss sel_in2 bufx2_asap7_75t_l
xsel_in1_buf sel_in1_code vddc vss sel_in1 bufx2_asap7_75t_l
xsel_in0_buf sel_in0_code vddc vss sel_in0 bufx2_asap7_75t_l

* the analog top, into the sampler load
xrutil clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0
+ ld early late harm vlo vhi clk_ok rdy vdd vss rutil_analog
cload clk_out 0 20f

* vctrl and the pump's dump node start at vstart and the preset level at vpre; the combiner starts in hold and
* the output buffer in normal mode, as the sequencer leaves them in a search
.ic v(xrutil.vctrl)={vstart} v(xrutil.xcp.vrep)={vstart} v(xrutil.xcp.vpre)={vpre}
.ic v(xrutil.trk)=0 v(xrutil.xcomb.lt)=0 v(xrutil.xcomb.ltb)={vdd}
.ic v(xrutil.xoutbuf.m)=0 v(xrutil.xoutbuf.mb)={vdd}

.tran {tstep} {tstop} 0 {tstep} uic

.control
run
wrdata output_at_preset.dat v(clk_in) v(xrutil.ph0) v(xrutil.ph1) v(xrutil.ph2) v(xrutil.ph3) v(xrutil.ph4)
+ v(xrutil.ph5) v(xrutil.ph6) v(xrutil.ph7) v(xrutil.ph8) v(xrutil.ph9) v(xrutil.ph10) v(xrutil.hold)
+ v(xrutil.set) v(xrutil.rst) v(xrutil.trk) v(clk_out) v(xrutil.vctrl) v(xrutil.vcn) v(xrutil.vcp) v(xrutil.sel6)
+ v(ld) v(preset) v(xrutil.xcp.vpre)
.endc
.end
