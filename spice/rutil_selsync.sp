* Rutil select retimer: loads the one-hot select at the start of track, break before make
.subckt rutil_selsync sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 trk sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss

* load pulse: ldn low for three inverter delays after trk rises
N1 trk1 trk vss vss nmos_lvt l=20n nfin=1        $ small first stage keeps the load on trk low
N2 trk1 trk vdd vdd pmos_lvt l=20n nfin=1
N3 trk2 trk1 vss vss nmos_lvt l=40n nfin=1
N4 trk2 trk1 vdd vdd pmos_lvt l=40n nfin=1
N5 trkd trk2 vss vss nmos_lvt l=40n nfin=1
N6 trkd trk2 vdd vdd pmos_lvt l=40n nfin=1
N7 ldn trk lx vss nmos_lvt l=20n nfin=4          $ ldn drives seven latch gates and must reach ground
N8 lx trkd vss vss nmos_lvt l=20n nfin=4
N9 ldn trk vdd vdd pmos_lvt l=20n nfin=1
N10 ldn trkd vdd vdd pmos_lvt l=20n nfin=1

* any bit held
N11 any qb6 vdd vdd pmos_lvt l=20n nfin=1
N12 any qb5 vdd vdd pmos_lvt l=20n nfin=1
N13 any qb4 vdd vdd pmos_lvt l=20n nfin=1
N14 any qb3 vdd vdd pmos_lvt l=20n nfin=1
N15 any qb2 vdd vdd pmos_lvt l=20n nfin=1
N16 any qb1 vdd vdd pmos_lvt l=20n nfin=1
N17 any qb0 vdd vdd pmos_lvt l=20n nfin=1
N18 any qb6 ay1 vss nmos_lvt l=20n nfin=1   $ slow stack: it only has to open the latches after power-up
N19 ay1 qb5 ay2 vss nmos_lvt l=20n nfin=1
N20 ay2 qb4 ay3 vss nmos_lvt l=20n nfin=1
N21 ay3 qb3 ay4 vss nmos_lvt l=20n nfin=1
N22 ay4 qb2 ay5 vss nmos_lvt l=20n nfin=1
N23 ay5 qb1 ay6 vss nmos_lvt l=20n nfin=1
N24 ay6 qb0 vss vss nmos_lvt l=20n nfin=1

* enable: the pulse, or no bit held
N25 en ldn ex vss nmos_lvt l=20n nfin=2
N26 ex any vss vss nmos_lvt l=20n nfin=2
N27 en ldn vdd vdd pmos_lvt l=20n nfin=3
N28 en any vdd vdd pmos_lvt l=20n nfin=1

* bit 6
N29 sel_in6 en q6 vss nmos_lvt l=20n nfin=2      $ the pMOS half opens first, on ldn
N30 sel_in6 ldn q6 vdd pmos_lvt l=20n nfin=2
N31 sel_in6 any q6 vdd pmos_lvt l=20n nfin=1     $ completes the gate while no bit is held
N32 qb6 q6 vss vss nmos_lvt l=20n nfin=1           $ weak fall delays the make
N33 qb6 q6 vdd vdd pmos_lvt l=20n nfin=2
N34 q6 qb6 vss vss nmos_lvt l=60n nfin=1           $ keeper
N35 q6 qb6 vdd vdd pmos_lvt l=60n nfin=1
N36 sel6 qb6 vss vss nmos_lvt l=20n nfin=3         $ strong break, weak make
N37 sel6 qb6 vdd vdd pmos_lvt l=20n nfin=1

* bit 5
N38 sel_in5 en q5 vss nmos_lvt l=20n nfin=2
N39 sel_in5 ldn q5 vdd pmos_lvt l=20n nfin=2
N40 sel_in5 any q5 vdd pmos_lvt l=20n nfin=1
N41 qb5 q5 vss vss nmos_lvt l=20n nfin=1
N42 qb5 q5 vdd vdd pmos_lvt l=20n nfin=2
N43 q5 qb5 vss vss nmos_lvt l=60n nfin=1
N44 q5 qb5 vdd vdd pmos_lvt l=60n nfin=1
N45 sel5 qb5 vss vss nmos_lvt l=20n nfin=3
N46 sel5 qb5 vdd vdd pmos_lvt l=20n nfin=1

* bit 4
N47 sel_in4 en q4 vss nmos_lvt l=20n nfin=2
N48 sel_in4 ldn q4 vdd pmos_lvt l=20n nfin=2
N49 sel_in4 any q4 vdd pmos_lvt l=20n nfin=1
N50 qb4 q4 vss vss nmos_lvt l=20n nfin=1
N51 qb4 q4 vdd vdd pmos_lvt l=20n nfin=2
N52 q4 qb4 vss vss nmos_lvt l=60n nfin=1
N53 q4 qb4 vdd vdd pmos_lvt l=60n nfin=1
N54 sel4 qb4 vss vss nmos_lvt l=20n nfin=3
N55 sel4 qb4 vdd vdd pmos_lvt l=20n nfin=1

* bit 3
N56 sel_in3 en q3 vss nmos_lvt l=20n nfin=2
N57 sel_in3 ldn q3 vdd pmos_lvt l=20n nfin=2
N58 sel_in3 any q3 vdd pmos_lvt l=20n nfin=1
N59 qb3 q3 vss vss nmos_lvt l=20n nfin=1
N60 qb3 q3 vdd vdd pmos_lvt l=20n nfin=2
N61 q3 qb3 vss vss nmos_lvt l=60n nfin=1
N62 q3 qb3 vdd vdd pmos_lvt l=60n nfin=1
N63 sel3 qb3 vss vss nmos_lvt l=20n nfin=3
N64 sel3 qb3 vdd vdd pmos_lvt l=20n nfin=1

* bit 2
N65 sel_in2 en q2 vss nmos_lvt l=20n nfin=2
N66 sel_in2 ldn q2 vdd pmos_lvt l=20n nfin=2
N67 sel_in2 any q2 vdd pmos_lvt l=20n nfin=1
N68 qb2 q2 vss vss nmos_lvt l=20n nfin=1
N69 qb2 q2 vdd vdd pmos_lvt l=20n nfin=2
N70 q2 qb2 vss vss nmos_lvt l=60n nfin=1
N71 q2 qb2 vdd vdd pmos_lvt l=60n nfin=1
N72 sel2 qb2 vss vss nmos_lvt l=20n nfin=3
N73 sel2 qb2 vdd vdd pmos_lvt l=20n nfin=1

* bit 1
N74 sel_in1 en q1 vss nmos_lvt l=20n nfin=2
N75 sel_in1 ldn q1 vdd pmos_lvt l=20n nfin=2
N76 sel_in1 any q1 vdd pmos_lvt l=20n nfin=1
N77 qb1 q1 vss vss nmos_lvt l=20n nfin=1
N78 qb1 q1 vdd vdd pmos_lvt l=20n nfin=2
N79 q1 qb1 vss vss nmos_lvt l=60n nfin=1
N80 q1 qb1 vdd vdd pmos_lvt l=60n nfin=1
N81 sel1 qb1 vss vss nmos_lvt l=20n nfin=3
N82 sel1 qb1 vdd vdd pmos_lvt l=20n nfin=1

* bit 0
N83 sel_in0 en q0 vss nmos_lvt l=20n nfin=2
N84 sel_in0 ldn q0 vdd pmos_lvt l=20n nfin=2
N85 sel_in0 any q0 vdd pmos_lvt l=20n nfin=1
N86 qb0 q0 vss vss nmos_lvt l=20n nfin=1
N87 qb0 q0 vdd vdd pmos_lvt l=20n nfin=2
N88 q0 qb0 vss vss nmos_lvt l=60n nfin=1
N89 q0 qb0 vdd vdd pmos_lvt l=60n nfin=1
N90 sel0 qb0 vss vss nmos_lvt l=20n nfin=3
N91 sel0 qb0 vdd vdd pmos_lvt l=20n nfin=1
.ends
