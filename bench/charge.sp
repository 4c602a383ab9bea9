* Rutil PFD and charge pump on the loop capacitor: vctrl free, ph10 later than ph0 by skew
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc
.param period=312.5p skew=0 vstart=0.3 settle=3.1252n stop=6.2502n step=1.5625p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ref and fb clocks through 50 Ohm with 30 ps edges; fb is later by skew
vref ref_src 0 pulse(0 {vdd} 100.2p 37.5p 37.5p {period/2-37.5p} {period})
rref ref_src ref_in 50
vfb fb_src 0 pulse(0 {vdd} {100.2p+skew} 37.5p 37.5p {period/2-37.5p} {period})
rfb fb_src fb_in 50

* codes through kit buffers; the pump is enabled once the bias has settled
ven_code en_code 0 pwl(0 0 {settle} 0 {settle+20p} {vdd})
xen_buf en_code vdd vss en bufx2_asap7_75t_l
vpreset_code preset_code 0 0
xpreset_buf preset_code vdd vss preset bufx2_asap7_75t_l
vpdn_code pdn_code 0 0
xpdn_buf pdn_code vdd vss pdn bufx2_asap7_75t_l
vph3_code ph3_code 0 0
xph3_buf ph3_code vdd vss ph3 bufx2_asap7_75t_l

* ph0 and ph10 as in the loop: tap buffers, the PFD and the window sampler
xt0 ref_in ph0 vdd vss rutil_tapbuf
xt10 fb_in ph10 vdd vss rutil_tapbuf
xwindow ph0 ph3 ph10 early late harm vdd vss rutil_window

* bias, control bias, PFD and pump on its own loop capacitor
xbias pdn ibcp ibdl rdy vdd vss rutil_bias
xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias
xpfd ph0 ph10 en up upb dn dnb vdd vss rutil_pfd
xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp

.ic v(vctrl)={vstart} v(xcp.vrep)={vstart}
.tran {step} {stop} 0 {step} uic

.control
run
wrdata charge.dat v(vctrl) v(ph0) v(ph10) v(upb) v(dn)
.endc
.end
