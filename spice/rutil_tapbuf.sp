* Rutil tap buffer: the same on every tap and on the hold path
.subckt rutil_tapbuf in out vdd vss
N1 mid in vss vss nmos_lvt l=20n nfin=1     $ the rising tap edge hangs on these: three units average their offsets
N2 mid in vss vss nmos_lvt l=20n nfin=1
N3 mid in vss vss nmos_lvt l=20n nfin=1
N4 mid in vdd vdd pmos_lvt l=20n nfin=2     $ with the three units, five fins as a delay cell's input
N5 out mid vss vss nmos_lvt l=20n nfin=2    $ drives a mux gate, the PFD and a sampler
N6 out mid vdd vdd pmos_lvt l=20n nfin=4
.ends
