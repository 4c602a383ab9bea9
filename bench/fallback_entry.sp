* Rutil fallback entry and exit: the top rutil under its logic (d_cosim), 80 % setting at 1.6 GHz, 20 fF load
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* The host releases rst_n and writes DUTY, BAND and CTRL manual with hold in three logic cycles in a row. At
* enter it writes CTRL fallback and at leave CTRL auto, one logic cycle each. Between writes it reads STATUS.
.param period=625p first_edge=100p release=256.25p access=4.5375n enter=24.5375n leave=44.5375n stop=67.0375n step=3.125p
.param d2=1 d1=1 d0=0 b1=1 b0=1 vstart=0.42
.param cycle={4*period} edge=20p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* input, 50 Ohm with 30 ps 10-90 % edges
vclk clk_src 0 pulse(0 {vdd} {first_edge} 37.5p 37.5p {period/2-37.5p} {period})
rclk clk_src clk_in 50

* host reset
vrst rst_n 0 pwl(0 0 {release} 0 {release+edge} {vdd})

* host register port
vwe reg_we 0 pwl(0 0 {access} 0 {access+edge} {vdd} {access+3*cycle} {vdd} {access+3*cycle+edge} 0
+ {enter} 0 {enter+edge} {vdd} {enter+cycle} {vdd} {enter+cycle+edge} 0
+ {leave} 0 {leave+edge} {vdd} {leave+cycle} {vdd} {leave+cycle+edge} 0)
vaddr1 reg_addr1 0 pwl(0 {vdd} {access} {vdd} {access+edge} 0 {access+cycle} 0 {access+cycle+edge} {vdd}
+ {access+2*cycle} {vdd} {access+2*cycle+edge} 0 {access+3*cycle} 0 {access+3*cycle+edge} {vdd}
+ {enter} {vdd} {enter+edge} 0 {enter+cycle} 0 {enter+cycle+edge} {vdd}
+ {leave} {vdd} {leave+edge} 0 {leave+cycle} 0 {leave+cycle+edge} {vdd})
vaddr0 reg_addr0 0 pwl(0 {vdd} {access+cycle} {vdd} {access+cycle+edge} 0 {access+3*cycle} 0 {access+3*cycle+edge} {vdd}
+ {enter} {vdd} {enter+edge} 0 {enter+cycle} 0 {enter+cycle+edge} {vdd}
+ {leave} {vdd} {leave+edge} 0 {leave+cycle} 0 {leave+cycle+edge} {vdd})
vdata2 reg_wdata2 0 pwl(0 0 {access} 0 {access+edge} {d2*vdd} {access+cycle} {d2*vdd} {access+cycle+edge} 0
+ {access+2*cycle} 0 {access+2*cycle+edge} {vdd} {access+3*cycle} {vdd} {access+3*cycle+edge} 0)
vdata1 reg_wdata1 0 pwl(0 0 {access} 0 {access+edge} {d1*vdd} {access+cycle} {d1*vdd} {access+cycle+edge} {b1*vdd}
+ {access+2*cycle} {b1*vdd} {access+2*cycle+edge} 0 {enter} 0 {enter+edge} {vdd} {enter+cycle} {vdd} {enter+cycle+edge} 0)
vdata0 reg_wdata0 0 pwl(0 0 {access} 0 {access+edge} {d0*vdd} {access+cycle} {d0*vdd} {access+cycle+edge} {b0*vdd}
+ {access+2*cycle} {b0*vdd} {access+2*cycle+edge} {vdd} {access+3*cycle} {vdd} {access+3*cycle+edge} 0)
vlow low 0 0

* Rutil: the analog top under its logic, whose library the script builds into cosim/ of the run folder
xtop clk_in clk_out clk_div4 rst_n reg_we reg_addr1 reg_addr0 low low low low low reg_wdata2 reg_wdata1 reg_wdata0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 locked vdd vss rutil
cload clk_out 0 20f

* The pump stays off, so the line runs off lock at the start voltage on vctrl and on the pump's dump node.
.ic v(xtop.xrutil.vctrl)={vstart} v(xtop.xrutil.xcp.vrep)={vstart}

.tran {step} {stop} 0 {step} uic

.control
run
wrdata fallback_entry.dat v(clk_in) v(clk_out) v(clk_div4) v(xtop.xrutil.trk) v(xtop.xrutil.reff) v(xtop.xrutil.xoutbuf.m) v(xtop.fb) v(xtop.pdn) v(xtop.preset) v(xtop.en) v(xtop.rdy) v(xtop.ld) v(xtop.xrutil.sel6) v(xtop.xrutil.ph0) v(xtop.xrutil.ph2) v(xtop.xrutil.ph10) v(xtop.xrutil.vctrl) v(rdata7) v(rdata6) v(rdata5) v(rdata4) v(rdata3) v(rdata2) v(rdata1) v(rdata0)
.endc
.end
