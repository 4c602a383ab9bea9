* Rutil delay line held at one control voltage: line delay ph0 to ph10 in one band
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

.param b0=0 b1=0 vhold=0.42 period=312.5p delay=100.2p step=2.5p stop=8n

* supply and input through 50 Ohm with 30 ps edges
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} {delay} 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50

* codes through kit buffers
vb0_code b0_code 0 {b0*vdd}
xb0_buf b0_code vdd vss b0 bufx2_asap7_75t_l
vb1_code b1_code 0 {b1*vdd}
xb1_buf b1_code vdd vss b1 bufx2_asap7_75t_l
vpdn_code pdn_code 0 0
xpdn_buf pdn_code vdd vss pdn bufx2_asap7_75t_l
ven_code en_code 0 0
xen_buf en_code vdd vss en bufx2_asap7_75t_l
vpreset_code preset_code 0 0
xpreset_buf preset_code vdd vss preset bufx2_asap7_75t_l

* held control voltage; the gate lines start near their working values to shorten the settling
vforce vctrl 0 {vhold}
.ic v(vcn)=0.45 v(vcp)=0.28

* line as in the loop: PFD on ph0 and ph10, bias and control bias into a disabled pump
xinbuf clk_in ref refh reff refd vdd vss rutil_inbuf
xbias pdn ibcp ibdl rdy vdd vss rutil_bias
xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias
xline ref refh pdn vcn vcp b0 b1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 hold vdd vss rutil_dline
xpfd ph0 ph10 en up upb dn dnb vdd vss rutil_pfd
xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp

.tran {step} {stop} 0 {step} uic

.control
run
wrdata dline.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ref) v(refh) v(hold) v(clk_in) v(reff) v(xline.c0) v(xline.c1) v(xline.c2) v(xline.c3) v(xline.c4) v(xline.c5) v(xline.c6) v(xline.c7) v(xline.c8) v(xline.c9) v(xline.c10)
.endc
.end
