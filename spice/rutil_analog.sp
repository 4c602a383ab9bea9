* Rutil analog top: every block of the loop and the output path, controlled by the logic's codes
.subckt rutil_analog clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 ld early late harm vlo vhi clk_ok rdy vdd vss

* input and bias
xinbuf clk_in ref refh reff refd vdd vss rutil_inbuf
xbias pdn ibcp ibdl rdy vdd vss rutil_bias
xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias

* line and its conditioning pair
xline ref refh pdn vcn vcp b0 b1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 hold vdd vss rutil_dline

* loop
xpfd ph0 ph10 en up upb dn dnb vdd vss rutil_pfd
xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp

* monitors
xvmon vctrl vlo vhi vdd vss rutil_vmon
xwindow ph0 ph3 ph10 early late harm vdd vss rutil_window

* duty path
xselsync sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 ld trk sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss rutil_selsync
xtapmux ph2 ph3 ph4 ph5 ph6 ph7 ph8 sel6 sel5 sel4 sel3 sel2 sel1 sel0 set vdd vss rutil_tapmux
xdummymux hold rst vdd vss rutil_dummymux
xcomb set rst trk vdd vss rutil_comb
xoutbuf trk reff fb clk_out vdd vss rutil_outbuf

* logic clock and clock detector
xdiv4 refd rstn clk_div4 vdd vss rutil_div4
xclkdet refd clk_ok vdd vss rutil_clkdet
.ends
