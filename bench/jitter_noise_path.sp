* Rutil hold-path device noise: the blocks of the hold edge held at DC, one node probed for its noise current
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* run
* The jitter bench holds every other gate net at the level it has in the transient when the probed node crosses
* half supply, and moves the probe to each kicked node in turn. The defaults put the hold conditioner's first
* stage in its falling edge by hand: refh is high and the choke holds x at half supply, so its NAND stack carries
* the edge's current. fb and pdn are 1 in fallback; the bench holds them where its transient has them.
.param vin=0.6 vcn=0.39 vcp=0.29 band0=0 band1=0 vset=0 vprobe=0.3325 fb=0 pdn=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* held inputs
vhold_clk_in clk_in 0 {vin}
vhold_vcn vcn 0 {vcn}
vhold_vcp vcp 0 {vcp}
vhold_b0 b0 0 {band0*vdd}
vhold_b1 b1 0 {band1*vdd}
vhold_set set 0 {vset}
vhold_fb fb 0 {fb*vdd}
vhold_pdn pdn 0 {pdn*vdd}

* hold path: input buffer, line with the hold conditioner, dummy mux, combiner and output buffer into the sampler
xinbuf clk_in ref refh reff refd vdd vss rutil_inbuf
xline ref refh pdn vcn vcp b0 b1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 hold vdd vss rutil_dline
xdummymux hold rst vdd vss rutil_dummymux
xcomb set rst trk vdd vss rutil_comb
xoutbuf trk reff fb clk_out vdd vss rutil_outbuf
cload clk_out 0 20f

* probe
* A 1 MH choke holds the node at vprobe for the operating point and leaves it free above a few hertz. It is
* noiseless, so the test source sees only the noise of the devices on the node.
vfeed feed 0 {vprobe}
lfeed feed xline.xcondh.x 1meg
itest 0 xline.xcondh.x dc 0 ac 1
.noise v(xline.xcondh.x) itest dec 10 10k 2g

* The kit's FinFET model fails gmin stepping on a stack whose middle node carries no current, and source
* stepping then finds the point, so gmin stepping is skipped.
.option gminsteps=0

.control
run
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
