* Rutil charge pump: current steering ahead of the cascodes, with a replica follower that servos up against down
.subckt rutil_cp up upb dn dnb en preset ibcp ipump vctrl vdd vss

* bias: ibcp sets vbn, which also drives the down cascodes
N1 ibcp ibcp vss vss nmos_lvt l=40n nfin=1
N2 vbpc ibcp vss vss nmos_lvt l=40n nfin=1
N3 vbpc vbpc vdd vdd pmos_lvt l=40n nfin=1   $ dense diode: leaves the up source about 0.1 V

* down: source, steering pair, one cascode to each side
* The switches sit below the cascodes, so vctrl never shares charge with a switched node.
N4 ns ibcp vss vss nmos_lvt l=40n nfin=2      $ twice ibcp
N5 na dn ns vss nmos_lvt l=20n nfin=2
N6 nr dnb ns vss nmos_lvt l=20n nfin=2
N7 vctrl ibcp na vss nmos_lvt l=20n nfin=4   $ cascodes at an eighth of the source's density, so their sources sit about 0.1 V up
N8 vctrl ibcp na vss nmos_lvt l=20n nfin=4
N9 vrep ibcp nr vss nmos_lvt l=20n nfin=4
N10 vrep ibcp nr vss nmos_lvt l=20n nfin=4

* up, source gate set by the servo
N11 ps vbp vdd vdd pmos_lvt l=40n nfin=4
N12 pa upb ps vdd pmos_lvt l=20n nfin=2
N13 pr up ps vdd pmos_lvt l=20n nfin=2
N14 vctrl vbpc pa vdd pmos_lvt l=20n nfin=4
N15 vrep vbpc pr vdd pmos_lvt l=20n nfin=4

* replica follower: holds vrep at vctrl by trimming the up current, so up equals down there
N16 oa vrep ot vss nmos_lvt l=40n nfin=1
N17 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N18 oa oa vdd vdd pmos_lvt l=40n nfin=1
N19 vbp oa vdd vdd pmos_lvt l=40n nfin=1
N20 ot ibcp vss vss nmos_lvt l=40n nfin=1
Crep vrep vss {1p*cfac}                       $ dominant pole of the servo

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

* pump current from the control bias (not used yet)
N31 ipump ipump vss vss nmos_lvt l=40n nfin=1

* loop capacitor
Cloop vctrl vss {320f*cfac}                   $ loop gain about 0.13 a cycle at 3.2 GHz in band 0
.ends
