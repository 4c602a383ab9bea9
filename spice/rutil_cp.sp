* Rutil charge pump: cascoded current steering, with a replica follower that servos up against down
.subckt rutil_cp up upb dn dnb en preset ibcp vctrl vdd vss

* bias: ibcp sets vbn, cascode gates from weak diodes
N1 ibcp ibcp vss vss nmos_lvt l=40n nfin=1
N2 pm ibcp vss vss nmos_lvt l=40n nfin=1
N3 pm pm vdd vdd pmos_lvt l=40n nfin=2
N4 vbnc pm vdd vdd pmos_lvt l=40n nfin=2
N5 vbnc vbnc vss vss nmos_lvt l=160n nfin=1  $ weak diode: gate sits about 0.1 V above vbn
N6 vbpc ibcp vss vss nmos_lvt l=40n nfin=1
N7 vbpc vbpc vdd vdd pmos_lvt l=160n nfin=1

* down source, twice ibcp
N8 ns ibcp vss vss nmos_lvt l=40n nfin=2
N9 nc vbnc ns vss nmos_lvt l=20n nfin=2
N10 vctrl dn nc vss nmos_lvt l=20n nfin=1
N11 vrep dnb nc vss nmos_lvt l=20n nfin=1

* up source, gate set by the servo
N12 ps vbp vdd vdd pmos_lvt l=40n nfin=4
N13 pc vbpc ps vdd pmos_lvt l=20n nfin=4
N14 vctrl upb pc vdd pmos_lvt l=20n nfin=2
N15 vrep up pc vdd pmos_lvt l=20n nfin=2

* replica follower: holds vrep at vctrl by trimming the up current, so up equals down there
N16 oa vrep ot vss nmos_lvt l=40n nfin=1
N17 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N18 oa oa vdd vdd pmos_lvt l=40n nfin=1
N19 vbp oa vdd vdd pmos_lvt l=40n nfin=1
N20 ot ibcp vss vss nmos_lvt l=40n nfin=1
Crep vrep vss {1p*cfac}                      $ dominant pole of the servo

* preset to the fast end of the window
N21 presetb preset vss vss nmos_lvt l=20n nfin=1
N22 presetb preset vdd vdd pmos_lvt l=20n nfin=1
N23 vctrl preset vpre vss nmos_lvt l=20n nfin=1
N24 vctrl presetb vpre vdd pmos_lvt l=20n nfin=1
N25 vpre vpre vdd vdd pmos_lvt l=20n nfin=4
N26 vpre ibcp vss vss nmos_lvt l=40n nfin=1

* enable
N27 enb en vss vss nmos_lvt l=20n nfin=1
N28 enb en vdd vdd pmos_lvt l=20n nfin=1
N29 ibcp enb vss vss nmos_lvt l=20n nfin=1
N30 vbp en vdd vdd pmos_lvt l=20n nfin=1

* loop capacitor
Cloop vctrl vss {300f*cfac}
.ends
