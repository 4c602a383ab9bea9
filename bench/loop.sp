* Rutil closed loop: the analog top at 50 % setting, pump enabled after a settling time, 20 fF load
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

.param period=312.5p settle=3.125n stop=28.125n step=1.5625p
.param b0=0 b1=0 vstart=0.34

* supplies; the codes have their own rail so that their buffers stay out of the power figure
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* input, 50 Ohm with 30 ps 10-90 % edges
vclk clk_src 0 pulse(0 {vdd} 100p 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50

* codes through kit buffers: band, 50 % setting (code 3), pump enabled after the settling time
vb0 b0_code 0 {b0*vdd}
xb0 b0_code vddc vss b0 BUFx2_ASAP7_75t_L
vb1 b1_code 0 {b1*vdd}
xb1 b1_code vddc vss b1 BUFx2_ASAP7_75t_L
ven en_code 0 pwl(0 0 {settle} 0 {settle+20p} {vdd})
xen en_code vddc vss en BUFx2_ASAP7_75t_L
vlow low_code 0 0
xpreset low_code vddc vss preset BUFx2_ASAP7_75t_L
xpdn low_code vddc vss pdn BUFx2_ASAP7_75t_L
xfb low_code vddc vss fb BUFx2_ASAP7_75t_L
xsel6 low_code vddc vss sel_in6 BUFx2_ASAP7_75t_L
xsel5 low_code vddc vss sel_in5 BUFx2_ASAP7_75t_L
xsel4 low_code vddc vss sel_in4 BUFx2_ASAP7_75t_L
xsel2 low_code vddc vss sel_in2 BUFx2_ASAP7_75t_L
xsel1 low_code vddc vss sel_in1 BUFx2_ASAP7_75t_L
xsel0 low_code vddc vss sel_in0 BUFx2_ASAP7_75t_L
vhigh high_code 0 {vdd}
xsel3 high_code vddc vss sel_in3 BUFx2_ASAP7_75t_L
xrstn high_code vddc vss rstn BUFx2_ASAP7_75t_L

xrutil clk_in clk_out clk_div4 rstn en preset pdn fb b0 b1 sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0
+ early late harm vlo vhi clk_ok rdy vdd vss rutil_analog
cload clk_out 0 20f

* the start voltage on vctrl and on the pump's dump node
.ic v(xrutil.vctrl)={vstart} v(xrutil.xcp.vrep)={vstart}

.tran {step} {stop} 0 {step} uic

.control
run
wrdata loop.dat v(xrutil.ph0) v(xrutil.ph10) v(xrutil.vctrl) v(clk_out) i(vdd)
.endc
.end
