* Rutil charge pump: unit sources steered to vctrl or to a replica node, servoed so that up equals down
.subckt rutil_cp up upb dn dnb en preset ibcp ipump vctrl vdd vss

* ipump diode and the servo's tail, 1:2
N1 ipump ipump vss vss nmos_lvt l=40n nfin=1
N2 ipump ipump vss vss nmos_lvt l=40n nfin=1
N3 ipump ipump vss vss nmos_lvt l=40n nfin=1
N4 ipump ipump vss vss nmos_lvt l=40n nfin=1
N5 ipump ipump vss vss nmos_lvt l=40n nfin=1
N6 ipump ipump vss vss nmos_lvt l=40n nfin=1
N7 ipump ipump vss vss nmos_lvt l=40n nfin=1
N8 ipump ipump vss vss nmos_lvt l=40n nfin=1
N9 ot ipump vss vss nmos_lvt l=40n nfin=1
N10 ot ipump vss vss nmos_lvt l=40n nfin=1
N11 ot ipump vss vss nmos_lvt l=40n nfin=1
N12 ot ipump vss vss nmos_lvt l=40n nfin=1
N13 ot ipump vss vss nmos_lvt l=40n nfin=1
N14 ot ipump vss vss nmos_lvt l=40n nfin=1
N15 ot ipump vss vss nmos_lvt l=40n nfin=1
N16 ot ipump vss vss nmos_lvt l=40n nfin=1
N17 ot ipump vss vss nmos_lvt l=40n nfin=1
N18 ot ipump vss vss nmos_lvt l=40n nfin=1
N19 ot ipump vss vss nmos_lvt l=40n nfin=1
N20 ot ipump vss vss nmos_lvt l=40n nfin=1
N21 ot ipump vss vss nmos_lvt l=40n nfin=1
N22 ot ipump vss vss nmos_lvt l=40n nfin=1
N23 ot ipump vss vss nmos_lvt l=40n nfin=1
N24 ot ipump vss vss nmos_lvt l=40n nfin=1

* servo: the pair splits the tail by vrep against vctrl, the vctrl side sets the up source and the vrep side
* the down source, each 6 times its half. At balance both halves are equal, so up equals down at vrep = vctrl
* (to the pair's own offset) and the pump current is 6 times ipump. Every device that sets the ratio is a
* repeated unit, because the servo's gain is only about nVt a unit of mismatch.
N25 oa vrep ot vss nmos_lvt l=40n nfin=1
N26 oa vrep ot vss nmos_lvt l=40n nfin=1
N27 oa vrep ot vss nmos_lvt l=40n nfin=1
N28 oa vrep ot vss nmos_lvt l=40n nfin=1
N29 oa vrep ot vss nmos_lvt l=40n nfin=1
N30 oa vrep ot vss nmos_lvt l=40n nfin=1
N31 oa vrep ot vss nmos_lvt l=40n nfin=1
N32 oa vrep ot vss nmos_lvt l=40n nfin=1
N33 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N34 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N35 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N36 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N37 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N38 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N39 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N40 vbp vctrl ot vss nmos_lvt l=40n nfin=1
N41 oa oa vdd vdd pmos_lvt l=40n nfin=1
N42 oa oa vdd vdd pmos_lvt l=40n nfin=1
N43 oa oa vdd vdd pmos_lvt l=40n nfin=1
N44 oa oa vdd vdd pmos_lvt l=40n nfin=1
N45 vbp vbp vdd vdd pmos_lvt l=40n nfin=1
N46 vbp vbp vdd vdd pmos_lvt l=40n nfin=1
N47 vbp vbp vdd vdd pmos_lvt l=40n nfin=1
N48 vbp vbp vdd vdd pmos_lvt l=40n nfin=1
N49 vbn oa vdd vdd pmos_lvt l=40n nfin=1
N50 vbn oa vdd vdd pmos_lvt l=40n nfin=1
N51 vbn oa vdd vdd pmos_lvt l=40n nfin=1
N52 vbn oa vdd vdd pmos_lvt l=40n nfin=1
N53 vbn vbn vss vss nmos_lvt l=40n nfin=1
N54 vbn vbn vss vss nmos_lvt l=40n nfin=1
N55 vbn vbn vss vss nmos_lvt l=40n nfin=1
N56 vbn vbn vss vss nmos_lvt l=40n nfin=1
Crep vrep vss {200f*cfac}                    $ the servo's only slow pole

* down source and steering: to vctrl on dn, to the replica node otherwise
N57 ns vbn vss vss nmos_lvt l=40n nfin=1        $ 24 one-fin units at about 1.3 uA each: vdsat near 0.1 V at ss
N57b ns vbn vss vss nmos_lvt l=40n nfin=1
N57c ns vbn vss vss nmos_lvt l=40n nfin=1
N57d ns vbn vss vss nmos_lvt l=40n nfin=1
N58 ns vbn vss vss nmos_lvt l=40n nfin=1
N58b ns vbn vss vss nmos_lvt l=40n nfin=1
N58c ns vbn vss vss nmos_lvt l=40n nfin=1
N58d ns vbn vss vss nmos_lvt l=40n nfin=1
N59 ns vbn vss vss nmos_lvt l=40n nfin=1
N59b ns vbn vss vss nmos_lvt l=40n nfin=1
N59c ns vbn vss vss nmos_lvt l=40n nfin=1
N59d ns vbn vss vss nmos_lvt l=40n nfin=1
N60 ns vbn vss vss nmos_lvt l=40n nfin=1
N60b ns vbn vss vss nmos_lvt l=40n nfin=1
N60c ns vbn vss vss nmos_lvt l=40n nfin=1
N60d ns vbn vss vss nmos_lvt l=40n nfin=1
N61 ns vbn vss vss nmos_lvt l=40n nfin=1
N61b ns vbn vss vss nmos_lvt l=40n nfin=1
N61c ns vbn vss vss nmos_lvt l=40n nfin=1
N61d ns vbn vss vss nmos_lvt l=40n nfin=1
N62 ns vbn vss vss nmos_lvt l=40n nfin=1
N62b ns vbn vss vss nmos_lvt l=40n nfin=1
N62c ns vbn vss vss nmos_lvt l=40n nfin=1
N62d ns vbn vss vss nmos_lvt l=40n nfin=1
N63 vctrl dn ns vss nmos_lvt l=20n nfin=1       $ 8 units a side keep the drop small at the window's low end
N63b vctrl dn ns vss nmos_lvt l=20n nfin=1
N63c vctrl dn ns vss nmos_lvt l=20n nfin=1
N63d vctrl dn ns vss nmos_lvt l=20n nfin=1
N64 vctrl dn ns vss nmos_lvt l=20n nfin=1
N64b vctrl dn ns vss nmos_lvt l=20n nfin=1
N64c vctrl dn ns vss nmos_lvt l=20n nfin=1
N64d vctrl dn ns vss nmos_lvt l=20n nfin=1
N65 vrep dnb ns vss nmos_lvt l=20n nfin=1
N65b vrep dnb ns vss nmos_lvt l=20n nfin=1
N65c vrep dnb ns vss nmos_lvt l=20n nfin=1
N65d vrep dnb ns vss nmos_lvt l=20n nfin=1
N66 vrep dnb ns vss nmos_lvt l=20n nfin=1
N66b vrep dnb ns vss nmos_lvt l=20n nfin=1
N66c vrep dnb ns vss nmos_lvt l=20n nfin=1
N66d vrep dnb ns vss nmos_lvt l=20n nfin=1

* up source and steering
N67 ps vbp vdd vdd pmos_lvt l=40n nfin=1        $ low density: the pMOS vdsat is the largest at ss
N67b ps vbp vdd vdd pmos_lvt l=40n nfin=1
N67c ps vbp vdd vdd pmos_lvt l=40n nfin=1
N67d ps vbp vdd vdd pmos_lvt l=40n nfin=1
N68 ps vbp vdd vdd pmos_lvt l=40n nfin=1
N68b ps vbp vdd vdd pmos_lvt l=40n nfin=1
N68c ps vbp vdd vdd pmos_lvt l=40n nfin=1
N68d ps vbp vdd vdd pmos_lvt l=40n nfin=1
N69 ps vbp vdd vdd pmos_lvt l=40n nfin=1
N69b ps vbp vdd vdd pmos_lvt l=40n nfin=1
N69c ps vbp vdd vdd pmos_lvt l=40n nfin=1
N69d ps vbp vdd vdd pmos_lvt l=40n nfin=1
N70 ps vbp vdd vdd pmos_lvt l=40n nfin=1
N70b ps vbp vdd vdd pmos_lvt l=40n nfin=1
N70c ps vbp vdd vdd pmos_lvt l=40n nfin=1
N70d ps vbp vdd vdd pmos_lvt l=40n nfin=1
N71 ps vbp vdd vdd pmos_lvt l=40n nfin=1
N71b ps vbp vdd vdd pmos_lvt l=40n nfin=1
N71c ps vbp vdd vdd pmos_lvt l=40n nfin=1
N71d ps vbp vdd vdd pmos_lvt l=40n nfin=1
N72 ps vbp vdd vdd pmos_lvt l=40n nfin=1
N72b ps vbp vdd vdd pmos_lvt l=40n nfin=1
N72c ps vbp vdd vdd pmos_lvt l=40n nfin=1
N72d ps vbp vdd vdd pmos_lvt l=40n nfin=1
N73 vctrl upb ps vdd pmos_lvt l=20n nfin=1
N73b vctrl upb ps vdd pmos_lvt l=20n nfin=1
N73c vctrl upb ps vdd pmos_lvt l=20n nfin=1
N73d vctrl upb ps vdd pmos_lvt l=20n nfin=1
N74 vctrl upb ps vdd pmos_lvt l=20n nfin=1
N74b vctrl upb ps vdd pmos_lvt l=20n nfin=1
N74c vctrl upb ps vdd pmos_lvt l=20n nfin=1
N74d vctrl upb ps vdd pmos_lvt l=20n nfin=1
N75 vrep up ps vdd pmos_lvt l=20n nfin=1
N75b vrep up ps vdd pmos_lvt l=20n nfin=1
N75c vrep up ps vdd pmos_lvt l=20n nfin=1
N75d vrep up ps vdd pmos_lvt l=20n nfin=1
N76 vrep up ps vdd pmos_lvt l=20n nfin=1
N76b vrep up ps vdd pmos_lvt l=20n nfin=1
N76c vrep up ps vdd pmos_lvt l=20n nfin=1
N76d vrep up ps vdd pmos_lvt l=20n nfin=1

* enable
N77 enb en vss vss nmos_lvt l=20n nfin=1
N78 enb en vdd vdd pmos_lvt l=20n nfin=1
N79 ipump enb vss vss nmos_lvt l=20n nfin=1
N80 vbp en vdd vdd pmos_lvt l=20n nfin=1
N81 vbn enb vss vss nmos_lvt l=20n nfin=1

* preset to the fast end of the window
N82 ibcp ibcp vss vss nmos_lvt l=40n nfin=1
N83 presetb preset vss vss nmos_lvt l=20n nfin=1
N84 presetb preset vdd vdd pmos_lvt l=20n nfin=1
N85 vctrl preset vpre vss nmos_lvt l=20n nfin=1
N86 vctrl presetb vpre vdd pmos_lvt l=20n nfin=1
N87 vpre vpre vdd vdd pmos_lvt l=20n nfin=4
N88 vpre ibcp vss vss nmos_lvt l=40n nfin=1

* loop capacitor
* The loop gain at lock spans 0.10 (ss, 3.2 GHz) to 0.49 (ff, 1.6 GHz) with this capacitor, so it sits in the
* middle of the only range that keeps every corner and both frequencies between 0.1 and 0.5 (355 to 364 fF).
Cloop vctrl vss {360f*cfac}                  $ 0.15 a cycle at tt, 3.2 GHz (K_DL 1.73 ps/mV, I_P 32 uA)
.ends
