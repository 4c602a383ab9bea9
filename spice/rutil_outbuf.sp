* Rutil output buffer: normal or fallback source, then a tapered chain into the sampler
.subckt rutil_outbuf a byp fb y vdd vss

* mode latch, open only while a and byp are both low
N1 en a ex vdd pmos_lvt l=20n nfin=2
N2 ex byp vdd vdd pmos_lvt l=20n nfin=2
N3 en a vss vss nmos_lvt l=20n nfin=1
N4 en byp vss vss nmos_lvt l=20n nfin=1
N5 enb en vss vss nmos_lvt l=20n nfin=1
N6 enb en vdd vdd pmos_lvt l=20n nfin=2
N7 fb en m vss nmos_lvt l=20n nfin=1
N8 fb enb m vdd pmos_lvt l=20n nfin=1
N9 mb m vss vss nmos_lvt l=20n nfin=1
N10 mb m vdd vdd pmos_lvt l=20n nfin=2
N11 m mb vss vss nmos_lvt l=80n nfin=1        $ keeper
N12 m mb vdd vdd pmos_lvt l=80n nfin=1

* source select: a in normal mode, byp in fallback
N13 a mb x vss nmos_lvt l=20n nfin=1
N14 a m x vdd pmos_lvt l=20n nfin=1
N15 byp m x vss nmos_lvt l=20n nfin=1
N16 byp mb x vdd pmos_lvt l=20n nfin=1

* chain into 20 fF, about 2.5 a stage
N17 y1 x vss vss nmos_lvt l=20n nfin=2
N18 y1 x vdd vdd pmos_lvt l=20n nfin=3
N19 y2 y1 vss vss nmos_lvt l=20n nfin=2
N20 y2 y1 vdd vdd pmos_lvt l=20n nfin=4
N21 y3 y2 vss vss nmos_lvt l=20n nfin=4
N22 y3 y2 vdd vdd pmos_lvt l=20n nfin=4
N23 y3 y2 vdd vdd pmos_lvt l=20n nfin=3        $ with N17 and N18, sets rise against fall
N24 y y3 vss vss nmos_lvt l=20n nfin=4        $ twelve fins down and sixteen up give edges of about 30 ps into 20 fF
N25 y y3 vss vss nmos_lvt l=20n nfin=4
N26 y y3 vss vss nmos_lvt l=20n nfin=4
N27 y y3 vdd vdd pmos_lvt l=20n nfin=4
N28 y y3 vdd vdd pmos_lvt l=20n nfin=4
N29 y y3 vdd vdd pmos_lvt l=20n nfin=4
N30 y y3 vdd vdd pmos_lvt l=20n nfin=4
.ends
