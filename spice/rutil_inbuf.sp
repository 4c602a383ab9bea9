* Rutil input buffer: receiver and matched branches to the line, the hold path, fallback and divider
.subckt rutil_inbuf in ref refh reff refd vdd vss

* receiver
N1 x in vss vss nmos_lvt l=20n nfin=2       $ the 50 Ohm source sees about 0.3 fF
N2 x in vdd vdd pmos_lvt l=20n nfin=4

* ref and refh: identical branches into the twin conditioners
N3 ref x vss vss nmos_lvt l=20n nfin=1
N4 ref x vdd vdd pmos_lvt l=20n nfin=2
N5 refh x vss vss nmos_lvt l=20n nfin=1
N6 refh x vdd vdd pmos_lvt l=20n nfin=2

* divider and clock detector
N7 refd x vss vss nmos_lvt l=20n nfin=1
N8 refd x vdd vdd pmos_lvt l=20n nfin=2

* fallback: inverted input
N9 fx x vss vss nmos_lvt l=20n nfin=1
N10 fx x vdd vdd pmos_lvt l=20n nfin=2
N11 reff fx vss vss nmos_lvt l=20n nfin=1     $ two units down: with one, clk_out fell 8 ps late in fallback (52.7 %)
N13 reff fx vss vss nmos_lvt l=20n nfin=1
N12 reff fx vdd vdd pmos_lvt l=20n nfin=2
.ends
