* Rutil delay line: cell 0, ten cells, the hold replica and their tap buffers
.subckt rutil_dline ref refh vcn vcp b0 b1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 hold vdd vss

* conditioning cell and line
xc0 ref c0 m0 vcn vcp b0 b1 vdd vss rutil_dcell
xc1 c0 c1 m1 vcn vcp b0 b1 vdd vss rutil_dcell
xc2 c1 c2 m2 vcn vcp b0 b1 vdd vss rutil_dcell
xc3 c2 c3 m3 vcn vcp b0 b1 vdd vss rutil_dcell
xc4 c3 c4 m4 vcn vcp b0 b1 vdd vss rutil_dcell
xc5 c4 c5 m5 vcn vcp b0 b1 vdd vss rutil_dcell
xc6 c5 c6 m6 vcn vcp b0 b1 vdd vss rutil_dcell
xc7 c6 c7 m7 vcn vcp b0 b1 vdd vss rutil_dcell
xc8 c7 c8 m8 vcn vcp b0 b1 vdd vss rutil_dcell
xc9 c8 c9 m9 vcn vcp b0 b1 vdd vss rutil_dcell
xc10 c9 c10 m10 vcn vcp b0 b1 vdd vss rutil_dcell

* hold replica of cell 0: eight cell units with in, mid and out strapped, each loaded as one cell is, so the
* replica keeps cell 0's delay while its own current noise and threshold offsets average over the eight. One unit
* gave 0.66 ps of hold-edge jitter at ss and 1.6 GHz, half of it from its first stage, and four gave 0.51 ps.
xch0 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
xch1 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
xch2 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
xch3 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
xch4 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
xch5 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
xch6 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
xch7 refh ch chm vcn vcp b0 b1 vdd vss rutil_dcell
* A strapped net runs across the eight units: seven more units' estimated wire load than the one that each net
* gets already (0.15 fF times kwire), so the replica's nodes carry eight times cell 0's in all.
Cwrefh refh vss {7*0.15f*kwire}
Cwchm chm vss {7*0.15f*kwire}
Cwch ch vss {7*0.15f*kwire}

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

* next-cell loads for the last cell and the replica, so that every cell drives the same: the replica's eight
* units drive xth and fifteen more, two a unit
xd10 c10 d10 vdd vss rutil_tapbuf
xdh ch dh vdd vss rutil_tapbuf
xdh1 ch dh1 vdd vss rutil_tapbuf
xdh2 ch dh2 vdd vss rutil_tapbuf
xdh3 ch dh3 vdd vss rutil_tapbuf
xdh4 ch dh4 vdd vss rutil_tapbuf
xdh5 ch dh5 vdd vss rutil_tapbuf
xdh6 ch dh6 vdd vss rutil_tapbuf
xdh7 ch dh7 vdd vss rutil_tapbuf
xdh8 ch dh8 vdd vss rutil_tapbuf
xdh9 ch dh9 vdd vss rutil_tapbuf
xdh10 ch dh10 vdd vss rutil_tapbuf
xdh11 ch dh11 vdd vss rutil_tapbuf
xdh12 ch dh12 vdd vss rutil_tapbuf
xdh13 ch dh13 vdd vss rutil_tapbuf
xdh14 ch dh14 vdd vss rutil_tapbuf
xdh15 ch dh15 vdd vss rutil_tapbuf
.ends
