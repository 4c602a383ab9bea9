* Rutil fallback toggle: combiner and output buffer at code 6 with an unlocked set edge, fb toggled both ways
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* The set tap runs slower than the input by skew, so its phase walks across the period. The hold tap lags the
* input by the input buffer and the hold conditioner, as in lock.
.param period=312.5p skew=0.03 hold_lag=45p tstep=1.5625p tstop=3.2n

* supplies; codes run from their own supply so that vdd carries the block alone
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* input, 50 % with 30 ps edges through 50 Ohm, into the input buffer with its loads
* The edges sit 0.2 ps off the step grid, because a corner landing on it stopped the run.
vclk clk_src 0 pulse(0 {vdd} 100.2p 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50
xinbuf clk_in ref refh reff refd vdd vss rutil_inbuf
xcond0 ref c0 pdn vdd vss rutil_cond
xcondh refh ch pdn vdd vss rutil_cond
xdiv4 refd rstn clk_div4 vdd vss rutil_div4
xclkdet refd clk_ok vdd vss rutil_clkdet

* tap 2 and the hold tap, each from a cell's sharp edge into its tap buffer; the other taps idle
* The tap's corners sit 0.1 ps off the input's step grid, since a run stopped where one landed on it.
vtap tap_src 0 pulse(0 {vdd} 150.3p 37.5p 37.5p {period*(1+skew)/2-37.5p} {period*(1+skew)})
rtap tap_src tap 50
vhold hold_src 0 pulse(0 {vdd} {100.2p+hold_lag} 37.5p 37.5p {period/2-37.5p} {period})
rhold hold_src holdin 50
xt2 tap ph2 vdd vss rutil_tapbuf
xth holdin hold vdd vss rutil_tapbuf
vlow low 0 0
xt3 low ph3 vdd vss rutil_tapbuf
xt4 low ph4 vdd vss rutil_tapbuf
xt5 low ph5 vdd vss rutil_tapbuf
xt6 low ph6 vdd vss rutil_tapbuf
xt7 low ph7 vdd vss rutil_tapbuf
xt8 low ph8 vdd vss rutil_tapbuf

* code 6 with the load request held high, reset released, the conditioners powered down as in fallback
vone one 0 {vdd}
xpdn one vddc vss pdn bufx2_asap7_75t_l
xsel6 one vddc vss sel_in6 bufx2_asap7_75t_l
xsel5 low vddc vss sel_in5 bufx2_asap7_75t_l
xsel4 low vddc vss sel_in4 bufx2_asap7_75t_l
xsel3 low vddc vss sel_in3 bufx2_asap7_75t_l
xsel2 low vddc vss sel_in2 bufx2_asap7_75t_l
xsel1 low vddc vss sel_in1 bufx2_asap7_75t_l
xsel0 low vddc vss sel_in0 bufx2_asap7_75t_l
xld one vddc vss ld bufx2_asap7_75t_l
xrstn one vddc vss rstn bufx2_asap7_75t_l

* fb up at 1.2 ns and down at 2.2 ns; the script replaces this source with its sweep
vfb_code fb_code 0 pwl(0 0 1.2n 0 1.21n {vdd} 2.2n {vdd} 2.21n 0)
xfb fb_code vddc vss fb bufx2_asap7_75t_l

* duty path into the sampler load
xselsync sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 ld trk sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss rutil_selsync
xtapmux ph2 ph3 ph4 ph5 ph6 ph7 ph8 sel6 sel5 sel4 sel3 sel2 sel1 sel0 set vdd vss rutil_tapmux
xdummymux hold rst vdd vss rutil_dummymux
xcomb set rst trk vdd vss rutil_comb
xoutbuf trk reff fb clk_out vdd vss rutil_outbuf
cload clk_out 0 20f

.tran {tstep} {tstop} 0 {tstep} uic

.control
run
wrdata toggle.dat v(clk_in) v(ph2) v(rst) v(trk) v(reff) v(fb) v(xoutbuf.m) v(clk_out)
.endc
.end
