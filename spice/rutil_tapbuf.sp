* Rutil tap buffer: the same on every tap and on the hold path
.subckt rutil_tapbuf in out vdd vss
N1 mid in vss vss nmos_lvt l=20n nfin=1     $ input sized as a delay cell's input, so it doubles as that load
N2 mid in vdd vdd pmos_lvt l=20n nfin=2
N3 out mid vss vss nmos_lvt l=20n nfin=2    $ drives a mux gate, the PFD and a sampler
N4 out mid vdd vdd pmos_lvt l=20n nfin=4
.ends
