* Rutil duty bench: the loop closed around the line from its lock point, duty codes 6 down to 0 in one transient
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* run
* vlock starts the loop and the pump's dump node; the bench adds an .ic of the bias nets from its own table.
* The select steps down one code every slot cycles after settle cycles.
.param period=312.5p band0=0 band1=0 vlock=0.3
.param settle=6 slot=2 phase=0.37 enable=1.37
.param tstep=1.5625p tstop=6.5n

* supplies; codes run from their own supply so that vdd carries the block alone
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* input, 30 ps edges through 50 Ohm
* The edges sit 0.2 ps off the step grid, because a corner landing on it stopped the run.
vclk clk_src 0 pulse(0 {vdd} 100.2p 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50

* static codes, with ld held high so that the select retimer loads in every hold
vb0_code b0_code 0 {band0*vdd}
xb0_buf b0_code vddc vss b0 bufx2_asap7_75t_l
vb1_code b1_code 0 {band1*vdd}
xb1_buf b1_code vddc vss b1 bufx2_asap7_75t_l
vrstn_code rstn_code 0 {vdd}
xrstn_buf rstn_code vddc vss rstn bufx2_asap7_75t_l
vpreset_code preset_code 0 0
xpreset_buf preset_code vddc vss preset bufx2_asap7_75t_l
vpdn_code pdn_code 0 0
xpdn_buf pdn_code vddc vss pdn bufx2_asap7_75t_l
vfb_code fb_code 0 0
xfb_buf fb_code vddc vss fb bufx2_asap7_75t_l
vld_code ld_code 0 {vdd}
xld_buf ld_code vddc vss ld bufx2_asap7_75t_l

* PFD enable
ven_code en_code 0 pwl(0 0 {enable*period} 0 {enable*period+20p} {vdd})
xen_buf en_code vddc vss en bufx2_asap7_75t_l

* select, one-hot: code 6 from the start, then one code lower every slot cycles
vsel_in6_code sel_in6_code 0 pwl(0 {vdd} {(settle+phase)*period} {vdd} {(settle+phase)*period+10p} 0)
vsel_in5_code sel_in5_code 0 pwl(0 0 {(settle+phase)*period} 0 {(settle+phase)*period+10p} {vdd}
+ {(settle+slot+phase)*period} {vdd} {(settle+slot+phase)*period+10p} 0)
vsel_in4_code sel_in4_code 0 pwl(0 0 {(settle+slot+phase)*period} 0 {(settle+slot+phase)*period+10p} {vdd}
+ {(settle+2*slot+phase)*period} {vdd} {(settle+2*slot+phase)*period+10p} 0)
vsel_in3_code sel_in3_code 0 pwl(0 0 {(settle+2*slot+phase)*period} 0 {(settle+2*slot+phase)*period+10p} {vdd}
+ {(settle+3*slot+phase)*period} {vdd} {(settle+3*slot+phase)*period+10p} 0)
vsel_in2_code sel_in2_code 0 pwl(0 0 {(settle+3*slot+phase)*period} 0 {(settle+3*slot+phase)*period+10p} {vdd}
+ {(settle+4*slot+phase)*period} {vdd} {(settle+4*slot+phase)*period+10p} 0)
vsel_in1_code sel_in1_code 0 pwl(0 0 {(settle+4*slot+phase)*period} 0 {(settle+4*slot+phase)*period+10p} {vdd}
+ {(settle+5*slot+phase)*period} {vdd} {(settle+5*slot+phase)*period+10p} 0)
vsel_in0_code sel_in0_code 0 pwl(0 0 {(settle+5*slot+phase)*period} 0 {(settle+5*slot+phase)*period+10p} {vdd})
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

* loop start
.ic v(xrutil.vctrl)={vlock} v(xrutil.xcp.vrep)={vlock}
.tran {tstep} {tstop} 0 {tstep} uic

.control
run
wrdata duty.dat v(xrutil.ph0) v(xrutil.ph1) v(xrutil.ph2) v(xrutil.ph3) v(xrutil.ph4) v(xrutil.ph5)
+ v(xrutil.ph6) v(xrutil.ph7) v(xrutil.ph8) v(xrutil.ph9) v(xrutil.ph10) v(xrutil.hold) v(xrutil.set)
+ v(xrutil.rst) v(clk_out) v(xrutil.vctrl) v(xrutil.xcp.vrep) v(xrutil.vcn) v(xrutil.vcp) v(xrutil.sel0) v(xrutil.sel1) v(xrutil.sel2) v(xrutil.sel3)
+ v(xrutil.sel4) v(xrutil.sel5) v(xrutil.sel6) i(vdd)
.endc
.end
