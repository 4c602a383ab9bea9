* Rutil tap mux: one transmission gate a tap, one-hot select
.subckt rutil_tapmux ph2 ph3 ph4 ph5 ph6 ph7 ph8 sel6 sel5 sel4 sel3 sel2 sel1 sel0 out vdd vss

* ph2, code 6
N1 selb6 sel6 vss vss nmos_lvt l=20n nfin=1
N2 selb6 sel6 vdd vdd pmos_lvt l=20n nfin=1
N3 ph2 sel6 out vss nmos_lvt l=20n nfin=1     $ two one-fin units a side, so that the gate's offset averages; the dummy mux copies them
N4 ph2 sel6 out vss nmos_lvt l=20n nfin=1
N5 ph2 selb6 out vdd pmos_lvt l=20n nfin=1
N6 ph2 selb6 out vdd pmos_lvt l=20n nfin=1

* ph3, code 5
N7 selb5 sel5 vss vss nmos_lvt l=20n nfin=1
N8 selb5 sel5 vdd vdd pmos_lvt l=20n nfin=1
N9 ph3 sel5 out vss nmos_lvt l=20n nfin=1
N10 ph3 sel5 out vss nmos_lvt l=20n nfin=1
N11 ph3 selb5 out vdd pmos_lvt l=20n nfin=1
N12 ph3 selb5 out vdd pmos_lvt l=20n nfin=1

* ph4, code 4
N13 selb4 sel4 vss vss nmos_lvt l=20n nfin=1
N14 selb4 sel4 vdd vdd pmos_lvt l=20n nfin=1
N15 ph4 sel4 out vss nmos_lvt l=20n nfin=1
N16 ph4 sel4 out vss nmos_lvt l=20n nfin=1
N17 ph4 selb4 out vdd pmos_lvt l=20n nfin=1
N18 ph4 selb4 out vdd pmos_lvt l=20n nfin=1

* ph5, code 3
N19 selb3 sel3 vss vss nmos_lvt l=20n nfin=1
N20 selb3 sel3 vdd vdd pmos_lvt l=20n nfin=1
N21 ph5 sel3 out vss nmos_lvt l=20n nfin=1
N22 ph5 sel3 out vss nmos_lvt l=20n nfin=1
N23 ph5 selb3 out vdd pmos_lvt l=20n nfin=1
N24 ph5 selb3 out vdd pmos_lvt l=20n nfin=1

* ph6, code 2
N25 selb2 sel2 vss vss nmos_lvt l=20n nfin=1
N26 selb2 sel2 vdd vdd pmos_lvt l=20n nfin=1
N27 ph6 sel2 out vss nmos_lvt l=20n nfin=1
N28 ph6 sel2 out vss nmos_lvt l=20n nfin=1
N29 ph6 selb2 out vdd pmos_lvt l=20n nfin=1
N30 ph6 selb2 out vdd pmos_lvt l=20n nfin=1

* ph7, code 1
N31 selb1 sel1 vss vss nmos_lvt l=20n nfin=1
N32 selb1 sel1 vdd vdd pmos_lvt l=20n nfin=1
N33 ph7 sel1 out vss nmos_lvt l=20n nfin=1
N34 ph7 sel1 out vss nmos_lvt l=20n nfin=1
N35 ph7 selb1 out vdd pmos_lvt l=20n nfin=1
N36 ph7 selb1 out vdd pmos_lvt l=20n nfin=1

* ph8, code 0
N37 selb0 sel0 vss vss nmos_lvt l=20n nfin=1
N38 selb0 sel0 vdd vdd pmos_lvt l=20n nfin=1
N39 ph8 sel0 out vss nmos_lvt l=20n nfin=1
N40 ph8 sel0 out vss nmos_lvt l=20n nfin=1
N41 ph8 selb0 out vdd pmos_lvt l=20n nfin=1
N42 ph8 selb0 out vdd pmos_lvt l=20n nfin=1
.ends
