* Rutil delay line: the conditioning pair, ten cells and their tap buffers
.subckt rutil_dline ref refh pdn vcn vcp b0 b1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 hold vdd vss

* conditioning pair: twins, each loaded by a tap buffer and a cell input
xcond0 ref c0 pdn vdd vss rutil_cond
xcondh refh ch pdn vdd vss rutil_cond

* line
xc1 c0 c1 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc2 c1 c2 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc3 c2 c3 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc4 c3 c4 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc5 c4 c5 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc6 c5 c6 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc7 c6 c7 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc8 c7 c8 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc9 c8 c9 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xc10 c9 c10 vcn vcp b0 b1 pdn vdd vss rutil_dcell

* tap buffers
xt0 c0 ph0 vdd vss rutil_tapbuf
xt1 c1 ph1 vdd vss rutil_tapbuf
xt2 c2 ph2 vdd vss rutil_tapbuf
xt3 c3 ph3 vdd vss rutil_tapbuf
xt4 c4 ph4 vdd vss rutil_tapbuf
xt5 c5 ph5 vdd vss rutil_tapbuf
xt6 c6 ph6 vdd vss rutil_tapbuf
xt7 c7 ph7 vdd vss rutil_tapbuf
xt8 c8 ph8 vdd vss rutil_tapbuf
xt9 c9 ph9 vdd vss rutil_tapbuf
xt10 c10 ph10 vdd vss rutil_tapbuf
xth ch hold vdd vss rutil_tapbuf

* cell inputs as the loads of the last cell and the hold twin, so that c10 and ch drive what c0 drives
xd10 c10 d10 vcn vcp b0 b1 pdn vdd vss rutil_dcell
xdh ch dh vcn vcp b0 b1 pdn vdd vss rutil_dcell
.ends
