* Rutil closed loop: the top rutil, its logic joined through d_cosim, 50 % setting, 20 fF load
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* The host releases rst_n, writes BAND, then CTRL manual with hold, and at settle CTRL manual without hold.
* Each write holds the bus for one logic cycle, and between writes the host reads STATUS.
.param period=312.5p first_edge=100p release=178p access=2.3n settle=9.8n stop=40n step=2p
.param b0=0 b1=0 vstart=0.34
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
vwe reg_we 0 pwl(0 0 {access} 0 {access+edge} {vdd} {access+2*cycle} {vdd} {access+2*cycle+edge} 0
+ {settle} 0 {settle+edge} {vdd} {settle+cycle} {vdd} {settle+cycle+edge} 0)
vaddr1 reg_addr1 0 pwl(0 {vdd} {access+cycle} {vdd} {access+cycle+edge} 0 {access+2*cycle} 0 {access+2*cycle+edge} {vdd}
+ {settle} {vdd} {settle+edge} 0 {settle+cycle} 0 {settle+cycle+edge} {vdd})
vaddr0 reg_addr0 0 pwl(0 {vdd} {access} {vdd} {access+edge} 0 {access+2*cycle} 0 {access+2*cycle+edge} {vdd}
+ {settle} {vdd} {settle+edge} 0 {settle+cycle} 0 {settle+cycle+edge} {vdd})
vdata0 reg_wdata0 0 pwl(0 0 {access} 0 {access+edge} {b0*vdd} {access+cycle} {b0*vdd} {access+cycle+edge} {vdd}
+ {access+2*cycle} {vdd} {access+2*cycle+edge} 0 {settle} 0 {settle+edge} {vdd} {settle+cycle} {vdd} {settle+cycle+edge} 0)
vdata1 reg_wdata1 0 pwl(0 0 {access} 0 {access+edge} {b1*vdd} {access+cycle} {b1*vdd} {access+cycle+edge} 0)
vdata2 reg_wdata2 0 pwl(0 0 {access+cycle} 0 {access+cycle+edge} {vdd} {access+2*cycle} {vdd} {access+2*cycle+edge} 0)
vlow low 0 0

* Rutil: the analog top under its logic, whose library the script builds into cosim/ of the run folder
xtop clk_in clk_out clk_div4 rst_n reg_we reg_addr1 reg_addr0 low low low low low reg_wdata2 reg_wdata1 reg_wdata0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 locked vdd vss rutil
cload clk_out 0 20f

* the start voltage on vctrl and on the pump's dump node
.ic v(xtop.xrutil.vctrl)={vstart} v(xtop.xrutil.xcp.vrep)={vstart}

.tran {step} {stop} 0 {step} uic

.control
run
wrdata loop.dat v(xtop.xrutil.ph0) v(xtop.xrutil.ph10) v(xtop.xrutil.vctrl) v(clk_out) i(vdd) v(clk_div4) v(rst_n) v(xtop.en) v(xtop.preset) v(xtop.b1) v(xtop.b0) v(locked) v(rdata7) v(rdata6) v(rdata5) v(rdata4) v(rdata3) v(rdata2) v(rdata1) v(rdata0) v(xtop.early) v(xtop.late) v(xtop.harm) v(xtop.vlo) v(xtop.vhi)
.endc
.end
