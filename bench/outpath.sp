* Rutil output path at code 3: tap and hold edges through tap buffers, then fallback selected halfway
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

.param period=625p delay=100.2p switch=5.1n stop=8.2n step=2.5p

* supply; the codes have their own rail
vdd vdd 0 {vdd}
vss vss 0 0
vddc vddc 0 {vdd}

* tap 5 and the hold edge as the line gives them in lock, each through a tap buffer
vtap tap_src 0 pulse(0 {vdd} {delay+period/2} 37.5p 37.5p {period/2-37.5p} {period})
rtap tap_src tap 50
vhold hold_src 0 pulse(0 {vdd} {delay} 37.5p 37.5p {period/2-37.5p} {period})
rhold hold_src holdin 50
xt5 tap ph5 vdd vss rutil_tapbuf
xth holdin hold vdd vss rutil_tapbuf
vlow low 0 0
xt2 low ph2 vdd vss rutil_tapbuf
xt3 low ph3 vdd vss rutil_tapbuf
xt4 low ph4 vdd vss rutil_tapbuf
xt6 low ph6 vdd vss rutil_tapbuf
xt7 low ph7 vdd vss rutil_tapbuf
xt8 low ph8 vdd vss rutil_tapbuf

* fallback source: the input buffer's inverting branch, high in the half period after the clock falls
vreff reff_src 0 pulse(0 {vdd} {delay+period/2} 37.5p 37.5p {period/2-37.5p} {period})
rreff reff_src reff 50

* code 3, a load request held high and the fallback select through kit buffers
vone one 0 {vdd}
xsel3 one vddc vss sel_in3 bufx2_asap7_75t_l
xsel6 low vddc vss sel_in6 bufx2_asap7_75t_l
xsel5 low vddc vss sel_in5 bufx2_asap7_75t_l
xsel4 low vddc vss sel_in4 bufx2_asap7_75t_l
xsel2 low vddc vss sel_in2 bufx2_asap7_75t_l
xsel1 low vddc vss sel_in1 bufx2_asap7_75t_l
xsel0 low vddc vss sel_in0 bufx2_asap7_75t_l
xld one vddc vss ld bufx2_asap7_75t_l
vfb fb_code 0 pwl(0 0 {switch} 0 {switch+20p} {vdd})
xfb fb_code vddc vss fb bufx2_asap7_75t_l

* duty path into the sampler load
xselsync sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 ld trk sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss rutil_selsync
xtapmux ph2 ph3 ph4 ph5 ph6 ph7 ph8 sel6 sel5 sel4 sel3 sel2 sel1 sel0 set vdd vss rutil_tapmux
xdummymux hold rst vdd vss rutil_dummymux
xcomb set rst trk vdd vss rutil_comb
xoutbuf trk reff fb clk_out vdd vss rutil_outbuf
cload clk_out 0 20f

.tran {step} {stop} 0 {step} uic

.control
run
wrdata outpath.dat v(ph5) v(hold) v(reff) v(clk_out)
.endc
.end
