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
N16 a mb x vss nmos_lvt l=20n nfin=1
N17 a mb x vss nmos_lvt l=20n nfin=1
N18 a m x vdd pmos_lvt l=20n nfin=1
N19 a m x vdd pmos_lvt l=20n nfin=1
N20 a m x vdd pmos_lvt l=20n nfin=1
N21 a m x vdd pmos_lvt l=20n nfin=1
N22 a m x vdd pmos_lvt l=20n nfin=1
N23 byp m x vss nmos_lvt l=20n nfin=1
N24 byp m x vss nmos_lvt l=20n nfin=1
N25 byp m x vss nmos_lvt l=20n nfin=1
N26 byp m x vss nmos_lvt l=20n nfin=1
N27 byp m x vss nmos_lvt l=20n nfin=1
N28 byp mb x vdd pmos_lvt l=20n nfin=1
N29 byp mb x vdd pmos_lvt l=20n nfin=1
N30 byp mb x vdd pmos_lvt l=20n nfin=1
N31 byp mb x vdd pmos_lvt l=20n nfin=1
N32 byp mb x vdd pmos_lvt l=20n nfin=1

* chain into 20 fF
* The rise is led by nMOS followers on y2 and the fall by the last stage's nMOS, so from the combiner's
* inputs on the set and rst edges cross the same number and kinds of stages (four n-driven, three
* p-driven) and the balance set at tt holds at ss and ff. Rising through the last stage's pMOS, the set
* edge crossed one p-driven stage more and the track came out 2 ps short at ss.
N33 y1 x vss vss nmos_lvt l=20n nfin=1       $ weak on the set edge's side with y3's nMOS, so the followers lead the
N34 y1 x vss vss nmos_lvt l=20n nfin=1       $ last stage's pMOS; five sets set-to-rise against rst-to-fall
N35 y1 x vss vss nmos_lvt l=20n nfin=1
N36 y1 x vss vss nmos_lvt l=20n nfin=1
N37 y1 x vss vss nmos_lvt l=20n nfin=1
N38 y1 x vdd vdd pmos_lvt l=20n nfin=1
N39 y1 x vdd vdd pmos_lvt l=20n nfin=1
N40 y1 x vdd vdd pmos_lvt l=20n nfin=1
N41 y1 x vdd vdd pmos_lvt l=20n nfin=1
N42 y1 x vdd vdd pmos_lvt l=20n nfin=1
N43 y1 x vdd vdd pmos_lvt l=20n nfin=1
N44 y1 x vdd vdd pmos_lvt l=20n nfin=1
N45 y1 x vdd vdd pmos_lvt l=20n nfin=1
N46 y1 x vdd vdd pmos_lvt l=20n nfin=1
N47 y1 x vdd vdd pmos_lvt l=20n nfin=1
N48 y1 x vdd vdd pmos_lvt l=20n nfin=1
N49 y2 y1 vss vss nmos_lvt l=20n nfin=1      $ drives y3 and the followers
N50 y2 y1 vss vss nmos_lvt l=20n nfin=1
N51 y2 y1 vss vss nmos_lvt l=20n nfin=1
N52 y2 y1 vss vss nmos_lvt l=20n nfin=1
N53 y2 y1 vss vss nmos_lvt l=20n nfin=1
N54 y2 y1 vss vss nmos_lvt l=20n nfin=1
N55 y2 y1 vss vss nmos_lvt l=20n nfin=1
N56 y2 y1 vss vss nmos_lvt l=20n nfin=1
N57 y2 y1 vss vss nmos_lvt l=20n nfin=1
N58 y2 y1 vss vss nmos_lvt l=20n nfin=1
N59 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N60 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N61 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N62 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N63 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N64 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N65 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N66 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N67 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N68 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N69 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N70 y2 y1 vdd vdd pmos_lvt l=20n nfin=1
N71 y3 y2 vss vss nmos_lvt l=20n nfin=1
N72 y3 y2 vss vss nmos_lvt l=20n nfin=1
N73 y3 y2 vss vss nmos_lvt l=20n nfin=1
N74 y3 y2 vss vss nmos_lvt l=20n nfin=1
N75 y3 y2 vss vss nmos_lvt l=20n nfin=1
N76 y3 y2 vss vss nmos_lvt l=20n nfin=1
N77 y3 y2 vss vss nmos_lvt l=20n nfin=1
N78 y3 y2 vss vss nmos_lvt l=20n nfin=1
N79 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N80 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N81 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N82 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N83 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N84 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N85 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N86 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N87 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N88 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N89 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N90 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N91 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N92 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N93 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N94 y3 y2 vdd vdd pmos_lvt l=20n nfin=1
N95 y y3 vss vss nmos_lvt l=20n nfin=1       $ edges of about 19 ps into 20 fF at tt, 27 ps at ss: a 62.5 ps pulse
N96 y y3 vss vss nmos_lvt l=20n nfin=1       $ or gap settles before the next edge
N97 y y3 vss vss nmos_lvt l=20n nfin=1
N98 y y3 vss vss nmos_lvt l=20n nfin=1
N99 y y3 vss vss nmos_lvt l=20n nfin=1
N100 y y3 vss vss nmos_lvt l=20n nfin=1
N101 y y3 vss vss nmos_lvt l=20n nfin=1
N102 y y3 vss vss nmos_lvt l=20n nfin=1
N103 y y3 vss vss nmos_lvt l=20n nfin=1
N104 y y3 vss vss nmos_lvt l=20n nfin=1
N105 y y3 vss vss nmos_lvt l=20n nfin=1
N106 y y3 vss vss nmos_lvt l=20n nfin=1
N107 y y3 vss vss nmos_lvt l=20n nfin=1
N108 y y3 vss vss nmos_lvt l=20n nfin=1
N109 y y3 vss vss nmos_lvt l=20n nfin=1
N110 y y3 vss vss nmos_lvt l=20n nfin=1
N111 y y3 vss vss nmos_lvt l=20n nfin=1
N112 y y3 vss vss nmos_lvt l=20n nfin=1
N113 y y3 vss vss nmos_lvt l=20n nfin=1
N114 y y3 vss vss nmos_lvt l=20n nfin=1
N115 y y3 vdd vdd pmos_lvt l=20n nfin=1
N116 y y3 vdd vdd pmos_lvt l=20n nfin=1
N117 y y3 vdd vdd pmos_lvt l=20n nfin=1
N118 y y3 vdd vdd pmos_lvt l=20n nfin=1
N119 y y3 vdd vdd pmos_lvt l=20n nfin=1
N120 y y3 vdd vdd pmos_lvt l=20n nfin=1
N121 y y3 vdd vdd pmos_lvt l=20n nfin=1
N122 y y3 vdd vdd pmos_lvt l=20n nfin=1
N123 y y3 vdd vdd pmos_lvt l=20n nfin=1
N124 y y3 vdd vdd pmos_lvt l=20n nfin=1
N125 y y3 vdd vdd pmos_lvt l=20n nfin=1
N126 y y3 vdd vdd pmos_lvt l=20n nfin=1
N127 y y3 vdd vdd pmos_lvt l=20n nfin=1
N128 y y3 vdd vdd pmos_lvt l=20n nfin=1
N129 y y3 vdd vdd pmos_lvt l=20n nfin=1
N130 y y3 vdd vdd pmos_lvt l=20n nfin=1
N131 y y3 vdd vdd pmos_lvt l=20n nfin=1
N132 y y3 vdd vdd pmos_lvt l=20n nfin=1
N133 y y3 vdd vdd pmos_lvt l=20n nfin=1
N134 y y3 vdd vdd pmos_lvt l=20n nfin=1
N135 y y3 vdd vdd pmos_lvt l=20n nfin=1
N136 y y3 vdd vdd pmos_lvt l=20n nfin=1
N137 y y3 vdd vdd pmos_lvt l=20n nfin=1
N138 y y3 vdd vdd pmos_lvt l=20n nfin=1
N139 y y3 vdd vdd pmos_lvt l=20n nfin=1
N140 y y3 vdd vdd pmos_lvt l=20n nfin=1

* followers: they turn off a stage before the last stage's nMOS turns on, so the fall never fights them
N141 vdd y2 y vss nmos_lvt l=20n nfin=1
N142 vdd y2 y vss nmos_lvt l=20n nfin=1
N143 vdd y2 y vss nmos_lvt l=20n nfin=1
N144 vdd y2 y vss nmos_lvt l=20n nfin=1
N145 vdd y2 y vss nmos_lvt l=20n nfin=1
N146 vdd y2 y vss nmos_lvt l=20n nfin=1
N147 vdd y2 y vss nmos_lvt l=20n nfin=1
N148 vdd y2 y vss nmos_lvt l=20n nfin=1
N149 vdd y2 y vss nmos_lvt l=20n nfin=1
N150 vdd y2 y vss nmos_lvt l=20n nfin=1
N151 vdd y2 y vss nmos_lvt l=20n nfin=1
N152 vdd y2 y vss nmos_lvt l=20n nfin=1
N153 vdd y2 y vss nmos_lvt l=20n nfin=1
N154 vdd y2 y vss nmos_lvt l=20n nfin=1
N155 vdd y2 y vss nmos_lvt l=20n nfin=1
.ends
