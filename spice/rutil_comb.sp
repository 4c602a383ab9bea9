* Rutil edge combiner: rising edges of set and rst write a latch through identical pulse stages
.subckt rutil_comb set rst out vdd vss

* set pulse: spn low from the set edge until the slow inverters turn the NAND off
N1 s1 set vss vss nmos_lvt l=60n nfin=1      $ three long-channel stages: a pulse of about 25 ps, which
N2 s1 set vdd vdd pmos_lvt l=60n nfin=2      $ survives a 20 mV offset on every device
N3 s2 s1 vss vss nmos_lvt l=60n nfin=1
N4 s2 s1 vdd vdd pmos_lvt l=60n nfin=2
N5 sd s2 vss vss nmos_lvt l=60n nfin=1
N6 sd s2 vdd vdd pmos_lvt l=60n nfin=2
N7 spn set sx vss nmos_lvt l=20n nfin=2      $ edge input nearest the output
N8 sx sd vss vss nmos_lvt l=20n nfin=2
N9 spn set vdd vdd pmos_lvt l=20n nfin=1
N10 spn sd vdd vdd pmos_lvt l=20n nfin=1
N11 spp spn vss vss nmos_lvt l=20n nfin=1
N12 spp spn vdd vdd pmos_lvt l=20n nfin=2

* rst pulse, the same stage
N13 r1 rst vss vss nmos_lvt l=60n nfin=1
N14 r1 rst vdd vdd pmos_lvt l=60n nfin=2
N15 r2 r1 vss vss nmos_lvt l=60n nfin=1
N16 r2 r1 vdd vdd pmos_lvt l=60n nfin=2
N17 rd r2 vss vss nmos_lvt l=60n nfin=1
N18 rd r2 vdd vdd pmos_lvt l=60n nfin=2
N19 rpn rst rx vss nmos_lvt l=20n nfin=2
N20 rx rd vss vss nmos_lvt l=20n nfin=2
N21 rpn rst vdd vdd pmos_lvt l=20n nfin=1
N22 rpn rd vdd vdd pmos_lvt l=20n nfin=1
N23 rpp rpn vss vss nmos_lvt l=20n nfin=1
N24 rpp rpn vdd vdd pmos_lvt l=20n nfin=2

* write devices: each pulse drives both sides of the latch
N25 lt spn vdd vdd pmos_lvt l=20n nfin=3      $ sized with N26 and N28 so set-to-rise matches rst-to-fall
N26 ltb spp vss vss nmos_lvt l=20n nfin=4
N27 ltb rpn vdd vdd pmos_lvt l=20n nfin=3
N28 lt rpp vss vss nmos_lvt l=20n nfin=1

* latch
N29 ltb lt vss vss nmos_lvt l=20n nfin=1
N30 ltb lt vdd vdd pmos_lvt l=20n nfin=1
N31 lt ltb vss vss nmos_lvt l=20n nfin=1
N32 lt ltb vdd vdd pmos_lvt l=20n nfin=1

* output to the output buffer and the select retimer
N33 out ltb vss vss nmos_lvt l=20n nfin=3
N34 out ltb vdd vdd pmos_lvt l=20n nfin=3
.ends
