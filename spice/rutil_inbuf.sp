* Rutil input buffer: receiver and matched branches to the line, the hold replica, fallback and divider
.subckt rutil_inbuf in ref refh reff refd vdd vss

* receiver: x drives eleven branch units, three fins each, so it is sized at three times the receiver of the
* four single branches
N1 x in vss vss nmos_lvt l=20n nfin=2       $ the 50 Ohm source sees about 0.9 fF
N14 x in vss vss nmos_lvt l=20n nfin=2
N15 x in vss vss nmos_lvt l=20n nfin=2
N2 x in vdd vdd pmos_lvt l=20n nfin=4
N16 x in vdd vdd pmos_lvt l=20n nfin=4
N17 x in vdd vdd pmos_lvt l=20n nfin=4

* ref and refh: identical branch units, one into cell 0 and eight into the hold replica's eight cell units
N3 ref x vss vss nmos_lvt l=20n nfin=1
N4 ref x vdd vdd pmos_lvt l=20n nfin=2
N5 refh x vss vss nmos_lvt l=20n nfin=1
N6 refh x vdd vdd pmos_lvt l=20n nfin=2
N20 refh x vss vss nmos_lvt l=20n nfin=1
N21 refh x vdd vdd pmos_lvt l=20n nfin=2
N22 refh x vss vss nmos_lvt l=20n nfin=1
N23 refh x vdd vdd pmos_lvt l=20n nfin=2
N24 refh x vss vss nmos_lvt l=20n nfin=1
N25 refh x vdd vdd pmos_lvt l=20n nfin=2
N26 refh x vss vss nmos_lvt l=20n nfin=1
N27 refh x vdd vdd pmos_lvt l=20n nfin=2
N28 refh x vss vss nmos_lvt l=20n nfin=1
N29 refh x vdd vdd pmos_lvt l=20n nfin=2
N30 refh x vss vss nmos_lvt l=20n nfin=1
N31 refh x vdd vdd pmos_lvt l=20n nfin=2
N32 refh x vss vss nmos_lvt l=20n nfin=1
N33 refh x vdd vdd pmos_lvt l=20n nfin=2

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
