* Rutil bias-chain device noise: bias, control bias and pump at their DC point, one node probed for its noise current
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

* run
* pump=1 steers both pump sources into vctrl, as during the reset overlap of every cycle in lock; the probe then
* sits on vctrl instead of the held source. The jitter bench holds the other gate nets at their cycle means.
.param vctrl=0.31 pump=0 vprobe=0.39

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* held inputs
vhold_pdn pdn 0 0
vhold_preset preset 0 0
vhold_en en 0 {pump*vdd}
vhold_up up 0 {pump*vdd}
vhold_upb upb 0 {(1-pump)*vdd}
vhold_dn dn 0 {pump*vdd}
vhold_dnb dnb 0 {(1-pump)*vdd}
vhold_vctrl vctrl 0 {vctrl}

* bias chain
xbias pdn ibcp ibdl rdy vdd vss rutil_bias
xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias
xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp

* probe
* A 1 MH choke holds the node at vprobe for the operating point and leaves it free above a few hertz. It is
* noiseless, so the test source sees only the noise of the devices on the node.
vfeed feed 0 {vprobe}
lfeed feed vcn 1meg
itest 0 vcn dc 0 ac 1
.noise v(vcn) itest dec 10 10k 2g

* The kit's FinFET model fails gmin stepping on a stack whose middle node carries no current, and source
* stepping then finds the point, so gmin stepping is skipped.
.option gminsteps=0

.control
run
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
