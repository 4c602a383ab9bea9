* Rutil edge combiner: rising edges of set and rst write a latch through identical pulse stages
.subckt rutil_comb set rst out vdd vss

* Devices that carry an edge are one-fin units: an instance's threshold offset does not shrink with its
* fins, so n units are needed to average it to 1/sqrt(n).

* set pulse: spn low from the set edge until the slow inverters turn the NAND off
N1 s1 set vss vss nmos_lvt l=20n nfin=1      $ three short stages set a pulse of 22 ps at tt, 17 ps at ff and 38 ps at
N2 s1 set vdd vdd pmos_lvt l=20n nfin=2      $ ss with doubled wires: it must end before the other input's edge,
N3 s2 s1 vss vss nmos_lvt l=20n nfin=1       $ 62.5 ps later at 3.2 GHz with code 0 or 6
N4 s2 s1 vdd vdd pmos_lvt l=20n nfin=2
N5 sd s2 vss vss nmos_lvt l=20n nfin=1
N6 sd s2 vdd vdd pmos_lvt l=20n nfin=2
N7 spn set sx vss nmos_lvt l=20n nfin=1      $ edge input nearest the output
N8 spn set sx vss nmos_lvt l=20n nfin=1
N9 spn set sx vss nmos_lvt l=20n nfin=1
N10 spn set sx vss nmos_lvt l=20n nfin=1
N11 sx sd vss vss nmos_lvt l=20n nfin=1      $ eight below the four edge units drive the writers without more
N12 sx sd vss vss nmos_lvt l=20n nfin=1      $ load on the edge input
N13 sx sd vss vss nmos_lvt l=20n nfin=1
N14 sx sd vss vss nmos_lvt l=20n nfin=1
N15 sx sd vss vss nmos_lvt l=20n nfin=1
N16 sx sd vss vss nmos_lvt l=20n nfin=1
N17 sx sd vss vss nmos_lvt l=20n nfin=1
N18 sx sd vss vss nmos_lvt l=20n nfin=1
N19 spn set vdd vdd pmos_lvt l=20n nfin=2    $ end of the pulse only, so single devices
N20 spn sd vdd vdd pmos_lvt l=20n nfin=4     $ 4 fins end the pulse before the other input's edge
N21 spp spn vss vss nmos_lvt l=20n nfin=1
N22 spp spn vss vss nmos_lvt l=20n nfin=1
N23 spp spn vss vss nmos_lvt l=20n nfin=1
N24 spp spn vdd vdd pmos_lvt l=20n nfin=1
N25 spp spn vdd vdd pmos_lvt l=20n nfin=1
N26 spp spn vdd vdd pmos_lvt l=20n nfin=1
N27 spp spn vdd vdd pmos_lvt l=20n nfin=1
N28 spp spn vdd vdd pmos_lvt l=20n nfin=1

* rst pulse, the same stage
N29 r1 rst vss vss nmos_lvt l=20n nfin=1
N30 r1 rst vdd vdd pmos_lvt l=20n nfin=2
N31 r2 r1 vss vss nmos_lvt l=20n nfin=1
N32 r2 r1 vdd vdd pmos_lvt l=20n nfin=2
N33 rd r2 vss vss nmos_lvt l=20n nfin=1
N34 rd r2 vdd vdd pmos_lvt l=20n nfin=2
N35 rpn rst rx vss nmos_lvt l=20n nfin=1
N36 rpn rst rx vss nmos_lvt l=20n nfin=1
N37 rpn rst rx vss nmos_lvt l=20n nfin=1
N38 rpn rst rx vss nmos_lvt l=20n nfin=1
N39 rx rd vss vss nmos_lvt l=20n nfin=1
N40 rx rd vss vss nmos_lvt l=20n nfin=1
N41 rx rd vss vss nmos_lvt l=20n nfin=1
N42 rx rd vss vss nmos_lvt l=20n nfin=1
N43 rx rd vss vss nmos_lvt l=20n nfin=1
N44 rx rd vss vss nmos_lvt l=20n nfin=1
N45 rx rd vss vss nmos_lvt l=20n nfin=1
N46 rx rd vss vss nmos_lvt l=20n nfin=1
N47 rpn rst vdd vdd pmos_lvt l=20n nfin=2
N48 rpn rd vdd vdd pmos_lvt l=20n nfin=4
N49 rpp rpn vss vss nmos_lvt l=20n nfin=1
N50 rpp rpn vss vss nmos_lvt l=20n nfin=1
N51 rpp rpn vss vss nmos_lvt l=20n nfin=1
N52 rpp rpn vdd vdd pmos_lvt l=20n nfin=1
N53 rpp rpn vdd vdd pmos_lvt l=20n nfin=1
N54 rpp rpn vdd vdd pmos_lvt l=20n nfin=1
N55 rpp rpn vdd vdd pmos_lvt l=20n nfin=1
N56 rpp rpn vdd vdd pmos_lvt l=20n nfin=1

* write devices: each pulse drives both sides of the latch
N57 lt spn vdd vdd pmos_lvt l=20n nfin=1
N58 lt spn vdd vdd pmos_lvt l=20n nfin=1
N59 lt spn vdd vdd pmos_lvt l=20n nfin=1
N60 lt spn vdd vdd pmos_lvt l=20n nfin=1
N61 lt spn vdd vdd pmos_lvt l=20n nfin=1
N62 lt spn vdd vdd pmos_lvt l=20n nfin=1
N63 ltb spp vss vss nmos_lvt l=20n nfin=1    $ ten down and eight up, for the 21 gate fins of the output
N64 ltb spp vss vss nmos_lvt l=20n nfin=1
N65 ltb spp vss vss nmos_lvt l=20n nfin=1
N66 ltb spp vss vss nmos_lvt l=20n nfin=1
N67 ltb spp vss vss nmos_lvt l=20n nfin=1
N68 ltb spp vss vss nmos_lvt l=20n nfin=1
N69 ltb spp vss vss nmos_lvt l=20n nfin=1
N70 ltb spp vss vss nmos_lvt l=20n nfin=1
N71 ltb spp vss vss nmos_lvt l=20n nfin=1
N72 ltb spp vss vss nmos_lvt l=20n nfin=1
N73 ltb rpn vdd vdd pmos_lvt l=20n nfin=1    $ stage
N74 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N75 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N76 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N77 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N78 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N79 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N80 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N81 lt rpp vss vss nmos_lvt l=20n nfin=1
N82 lt rpp vss vss nmos_lvt l=20n nfin=1

* latch
N83 ltb lt vss vss nmos_lvt l=20n nfin=1
N84 ltb lt vss vss nmos_lvt l=20n nfin=1
N85 ltb lt vdd vdd pmos_lvt l=20n nfin=1
N86 ltb lt vdd vdd pmos_lvt l=20n nfin=1
N87 lt ltb vss vss nmos_lvt l=20n nfin=1
N88 lt ltb vss vss nmos_lvt l=20n nfin=1
N89 lt ltb vdd vdd pmos_lvt l=20n nfin=1
N90 lt ltb vdd vdd pmos_lvt l=20n nfin=1

* output to the output buffer and the select retimer
N91 out ltb vss vss nmos_lvt l=20n nfin=1
N92 out ltb vss vss nmos_lvt l=20n nfin=1
N93 out ltb vss vss nmos_lvt l=20n nfin=1
N94 out ltb vss vss nmos_lvt l=20n nfin=1
N95 out ltb vss vss nmos_lvt l=20n nfin=1
N96 out ltb vss vss nmos_lvt l=20n nfin=1
N97 out ltb vss vss nmos_lvt l=20n nfin=1
N98 out ltb vss vss nmos_lvt l=20n nfin=1
N99 out ltb vss vss nmos_lvt l=20n nfin=1
N100 out ltb vdd vdd pmos_lvt l=20n nfin=1   $ trk's rise is the one p-driven set transition into a heavy load, so
N101 out ltb vdd vdd pmos_lvt l=20n nfin=1   $ it gets the larger half
N102 out ltb vdd vdd pmos_lvt l=20n nfin=1
N103 out ltb vdd vdd pmos_lvt l=20n nfin=1
N104 out ltb vdd vdd pmos_lvt l=20n nfin=1
N105 out ltb vdd vdd pmos_lvt l=20n nfin=1
N106 out ltb vdd vdd pmos_lvt l=20n nfin=1
N107 out ltb vdd vdd pmos_lvt l=20n nfin=1
N108 out ltb vdd vdd pmos_lvt l=20n nfin=1
N109 out ltb vdd vdd pmos_lvt l=20n nfin=1
N110 out ltb vdd vdd pmos_lvt l=20n nfin=1
N111 out ltb vdd vdd pmos_lvt l=20n nfin=1
.ends
