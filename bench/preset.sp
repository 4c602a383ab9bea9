* Rutil preset: after the bias is up, the preset switch pulls the loop capacitor toward the window's fast end
.include ../build/bench/corner.inc
.include ../build/bench/cells.inc

.param release=1n preset_at=6n stop=16n step=5p vstart=0.2

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* power-down through a kit buffer, released at release
vpdn_code pdn_code 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
xpdn_buf pdn_code vdd vss pdn bufx2_asap7_75t_l
ven_code en_code 0 0
xen_buf en_code vdd vss en bufx2_asap7_75t_l
vpreset_code preset_code 0 pwl(0 0 {preset_at} 0 {preset_at+20p} {vdd})
xpreset_buf preset_code vdd vss preset bufx2_asap7_75t_l

* bias, control bias and a disabled pump, whose loop capacitor starts below the window
xbias pdn ibcp ibdl rdy vdd vss rutil_bias
xvcbias vctrl ibdl pdn vcn vcp ipump vdd vss rutil_vcbias
xcp up upb dn dnb en preset ibcp ipump vctrl vdd vss rutil_cp
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

.ic v(vctrl)={vstart} v(xcp.vrep)={vstart}
.tran {step} {stop} 0 {step} uic

.control
run
wrdata preset.dat v(preset) v(vctrl) v(xcp.vpre)
.endc
.end
