* Rutil edge combiner: rising edges of set and rst write a latch through identical pulse stages
.subckt rutil_comb set rst out vdd vss

* Devices that carry an edge are one-fin units: an instance's threshold offset does not shrink with its
* fins, so n units are needed to average it to 1/sqrt(n).

* set pulse: spn low from the set edge until the slow inverters turn the NAND off
N1 s1 set vss vss nmos_lvt l=20n nfin=1     $ three short stages set a pulse of 20 ps at tt, 15 ps at ff (still 4 latch
N2 s1 set vdd vdd pmos_lvt l=20n nfin=2     $ flips long) and 36 ps at ss with doubled wires: it must end before the
N3 s2 s1 vss vss nmos_lvt l=20n nfin=1      $ other input's edge, 62.5 ps later at 3.2 GHz with code 0 or 6
N4 s2 s1 vdd vdd pmos_lvt l=20n nfin=2
N5 sd s2 vss vss nmos_lvt l=20n nfin=1
N6 sd s2 vdd vdd pmos_lvt l=20n nfin=2
N7 spn set sx vss nmos_lvt l=20n nfin=1     $ edge input nearest the output
N8 spn set sx vss nmos_lvt l=20n nfin=1
N9 spn set sx vss nmos_lvt l=20n nfin=1
N10 spn set sx vss nmos_lvt l=20n nfin=1
N11 sx sd vss vss nmos_lvt l=20n nfin=1
N12 sx sd vss vss nmos_lvt l=20n nfin=1
N13 sx sd vss vss nmos_lvt l=20n nfin=1
N14 sx sd vss vss nmos_lvt l=20n nfin=1
N15 spn set vdd vdd pmos_lvt l=20n nfin=2    $ end of the pulse only, so single devices
N16 spn sd vdd vdd pmos_lvt l=20n nfin=2
N17 spp spn vss vss nmos_lvt l=20n nfin=1
N18 spp spn vss vss nmos_lvt l=20n nfin=1
N19 spp spn vdd vdd pmos_lvt l=20n nfin=1
N20 spp spn vdd vdd pmos_lvt l=20n nfin=1
N21 spp spn vdd vdd pmos_lvt l=20n nfin=1
N22 spp spn vdd vdd pmos_lvt l=20n nfin=1

* rst pulse, the same stage
N23 r1 rst vss vss nmos_lvt l=20n nfin=1
N24 r1 rst vdd vdd pmos_lvt l=20n nfin=2
N25 r2 r1 vss vss nmos_lvt l=20n nfin=1
N26 r2 r1 vdd vdd pmos_lvt l=20n nfin=2
N27 rd r2 vss vss nmos_lvt l=20n nfin=1
N28 rd r2 vdd vdd pmos_lvt l=20n nfin=2
N29 rpn rst rx vss nmos_lvt l=20n nfin=1
N30 rpn rst rx vss nmos_lvt l=20n nfin=1
N31 rpn rst rx vss nmos_lvt l=20n nfin=1
N32 rpn rst rx vss nmos_lvt l=20n nfin=1
N33 rx rd vss vss nmos_lvt l=20n nfin=1
N34 rx rd vss vss nmos_lvt l=20n nfin=1
N35 rx rd vss vss nmos_lvt l=20n nfin=1
N36 rx rd vss vss nmos_lvt l=20n nfin=1
N37 rpn rst vdd vdd pmos_lvt l=20n nfin=2
N38 rpn rd vdd vdd pmos_lvt l=20n nfin=2
N39 rpp rpn vss vss nmos_lvt l=20n nfin=1
N40 rpp rpn vss vss nmos_lvt l=20n nfin=1
N41 rpp rpn vdd vdd pmos_lvt l=20n nfin=1
N42 rpp rpn vdd vdd pmos_lvt l=20n nfin=1
N43 rpp rpn vdd vdd pmos_lvt l=20n nfin=1
N44 rpp rpn vdd vdd pmos_lvt l=20n nfin=1

* write devices: each pulse drives both sides of the latch
N45 lt spn vdd vdd pmos_lvt l=20n nfin=1    $ with the others of this group, sets set-to-rise against rst-to-fall
N46 lt spn vdd vdd pmos_lvt l=20n nfin=1
N47 lt spn vdd vdd pmos_lvt l=20n nfin=1
N48 lt spn vdd vdd pmos_lvt l=20n nfin=1
N49 lt spn vdd vdd pmos_lvt l=20n nfin=1
N50 lt spn vdd vdd pmos_lvt l=20n nfin=1
N51 ltb spp vss vss nmos_lvt l=20n nfin=1
N52 ltb spp vss vss nmos_lvt l=20n nfin=1
N53 ltb spp vss vss nmos_lvt l=20n nfin=1
N54 ltb spp vss vss nmos_lvt l=20n nfin=1
N55 ltb spp vss vss nmos_lvt l=20n nfin=1
N56 ltb spp vss vss nmos_lvt l=20n nfin=1
N57 ltb spp vss vss nmos_lvt l=20n nfin=1
N58 ltb spp vss vss nmos_lvt l=20n nfin=1
N59 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N60 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N61 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N62 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N63 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N64 ltb rpn vdd vdd pmos_lvt l=20n nfin=1
N65 lt rpp vss vss nmos_lvt l=20n nfin=1
N66 lt rpp vss vss nmos_lvt l=20n nfin=1

* latch
N67 ltb lt vss vss nmos_lvt l=20n nfin=1
N68 ltb lt vss vss nmos_lvt l=20n nfin=1
N69 ltb lt vdd vdd pmos_lvt l=20n nfin=1
N70 ltb lt vdd vdd pmos_lvt l=20n nfin=1
N71 lt ltb vss vss nmos_lvt l=20n nfin=1
N72 lt ltb vss vss nmos_lvt l=20n nfin=1
N73 lt ltb vdd vdd pmos_lvt l=20n nfin=1
N74 lt ltb vdd vdd pmos_lvt l=20n nfin=1

* output to the output buffer and the select retimer
N75 out ltb vss vss nmos_lvt l=20n nfin=1    $ seven down, six up: the spare unit trims rst-to-fall to set-to-rise
N76 out ltb vss vss nmos_lvt l=20n nfin=1
N77 out ltb vss vss nmos_lvt l=20n nfin=1
N78 out ltb vss vss nmos_lvt l=20n nfin=1
N79 out ltb vss vss nmos_lvt l=20n nfin=1
N80 out ltb vss vss nmos_lvt l=20n nfin=1
N81 out ltb vss vss nmos_lvt l=20n nfin=1
N82 out ltb vdd vdd pmos_lvt l=20n nfin=1
N83 out ltb vdd vdd pmos_lvt l=20n nfin=1
N84 out ltb vdd vdd pmos_lvt l=20n nfin=1
N85 out ltb vdd vdd pmos_lvt l=20n nfin=1
N86 out ltb vdd vdd pmos_lvt l=20n nfin=1
N87 out ltb vdd vdd pmos_lvt l=20n nfin=1
.ends
