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
N11 m mb vss vss nmos_lvt l=80n nfin=1      $ keeper
N12 m mb vdd vdd pmos_lvt l=80n nfin=1

* source select: a in normal mode, byp in fallback
* Devices that carry an edge from here on are one-fin units, so that their offsets average.
N13 a mb x vss nmos_lvt l=20n nfin=1
N14 a mb x vss nmos_lvt l=20n nfin=1
N15 a mb x vss nmos_lvt l=20n nfin=1
N16 a m x vdd pmos_lvt l=20n nfin=1
N17 a m x vdd pmos_lvt l=20n nfin=1
N18 a m x vdd pmos_lvt l=20n nfin=1
N19 byp m x vss nmos_lvt l=20n nfin=1
N20 byp m x vss nmos_lvt l=20n nfin=1
N21 byp m x vss nmos_lvt l=20n nfin=1
N22 byp mb x vdd pmos_lvt l=20n nfin=1
N23 byp mb x vdd pmos_lvt l=20n nfin=1
N24 byp mb x vdd pmos_lvt l=20n nfin=1

* chain into 20 fF, about 2.5 a stage
N25 y1 x vss vss nmos_lvt l=20n nfin=1
N26 y1 x vss vss nmos_lvt l=20n nfin=1
N27 y1 x vss vss nmos_lvt l=20n nfin=1
N28 y1 x vss vss nmos_lvt l=20n nfin=1
N29 y1 x vdd vdd pmos_lvt l=20n nfin=1
N30 y1 x vdd vdd pmos_lvt l=20n nfin=1
N31 y1 x vdd vdd pmos_lvt l=20n nfin=1
N32 y1 x vdd vdd pmos_lvt l=20n nfin=1
N33 y1 x vdd vdd pmos_lvt l=20n nfin=1
N34 y1 x vdd vdd pmos_lvt l=20n nfin=1
N35 y2 y1 vss vss nmos_lvt l=20n nfin=1
N36 y2 y1 vss vss nmos_lvt l=20n nfin=1
N37 y2 y1 vss vss nmos_lvt l=20n nfin=1
N38 y2 y1 vss vss nmos_lvt l=20n nfin=1
N39 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N40 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N41 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N42 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N43 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N44 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N45 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N46 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N47 y3 y2 vss vss nmos_lvt l=20n nfin=1
N48 y3 y2 vss vss nmos_lvt l=20n nfin=1
N49 y3 y2 vss vss nmos_lvt l=20n nfin=1
N50 y3 y2 vss vss nmos_lvt l=20n nfin=1
N51 y3 y2 vss vss nmos_lvt l=20n nfin=1
N52 y3 y2 vss vss nmos_lvt l=20n nfin=1
N53 y3 y2 vdd vdd pmos_lvt l=20n nfin=1     $ with y1, sets rise against fall
N54 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N55 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N56 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N57 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N58 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N59 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N60 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N61 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N62 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N63 y y3 vss vss nmos_lvt l=20n nfin=1      $ twelve fins down and sixteen up give edges of about 30 ps into 20 fF
N64 y y3 vss vss nmos_lvt l=20n nfin=1
N65 y y3 vss vss nmos_lvt l=20n nfin=1
N66 y y3 vss vss nmos_lvt l=20n nfin=1
N67 y y3 vss vss nmos_lvt l=20n nfin=1
N68 y y3 vss vss nmos_lvt l=20n nfin=1
N69 y y3 vss vss nmos_lvt l=20n nfin=1
N70 y y3 vss vss nmos_lvt l=20n nfin=1
N71 y y3 vss vss nmos_lvt l=20n nfin=1
N72 y y3 vss vss nmos_lvt l=20n nfin=1
N73 y y3 vss vss nmos_lvt l=20n nfin=1
N74 y y3 vss vss nmos_lvt l=20n nfin=1
N75 y y3 vdd vdd pmos_lvt l=20n nfin=1
N76 y y3 vdd vdd pmos_lvt l=20n nfin=1
N77 y y3 vdd vdd pmos_lvt l=20n nfin=1
N78 y y3 vdd vdd pmos_lvt l=20n nfin=1
N79 y y3 vdd vdd pmos_lvt l=20n nfin=1
N80 y y3 vdd vdd pmos_lvt l=20n nfin=1
N81 y y3 vdd vdd pmos_lvt l=20n nfin=1
N82 y y3 vdd vdd pmos_lvt l=20n nfin=1
N83 y y3 vdd vdd pmos_lvt l=20n nfin=1
N84 y y3 vdd vdd pmos_lvt l=20n nfin=1
N85 y y3 vdd vdd pmos_lvt l=20n nfin=1
N86 y y3 vdd vdd pmos_lvt l=20n nfin=1
N87 y y3 vdd vdd pmos_lvt l=20n nfin=1
N88 y y3 vdd vdd pmos_lvt l=20n nfin=1
N89 y y3 vdd vdd pmos_lvt l=20n nfin=1
N90 y y3 vdd vdd pmos_lvt l=20n nfin=1
.ends
