* Rutil select retimer: loads the one-hot select on the logic's load request, at the start of track, break before make
.subckt rutil_selsync sel_in6 sel_in5 sel_in4 sel_in3 sel_in2 sel_in1 sel_in0 ld trk sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss

* A master-slave register clocked by trk. The master is open only in hold and only while the load request,
* retimed in track, is high, so the logic's still select is taken whole and a changing one is never sampled. The
* slave is open in track. The slave's gates take trk directly, because at code 0 and 3.2 GHz the select has only
* 0.2 T less the combiner's delay to settle.

* clock
N1 trkn trk vss vss nmos_lvt l=20n nfin=4      $ drives 16 gate fins of the slave's pMOS halves and the load latch
N2 trkn trk vdd vdd pmos_lvt l=20n nfin=4

* load request, retimed in track
N143 ld trk lt vss nmos_lvt l=20n nfin=1      $ ld comes from a kit buffer and only has to charge the latch node
N144 ld trkn lt vdd pmos_lvt l=20n nfin=1
N145 ltb lt vss vss nmos_lvt l=20n nfin=2     $ 8 gate fins of the gate below and the feedback
N146 ltb lt vdd vdd pmos_lvt l=20n nfin=2
N147 lt ltb lk1 vss nmos_lvt l=20n nfin=1     $ clocked feedback, off in track: no ratio against the pass gate, and
N148 lk1 trkn vss vss nmos_lvt l=20n nfin=1   $ a full-drive pair resolves an ld that changes as hold starts
N149 lt ltb lk2 vdd pmos_lvt l=20n nfin=1
N150 lk2 trk vdd vdd pmos_lvt l=20n nfin=1

* master open: hold with the load request, or no bit held
N151 opn trk od vss nmos_lvt l=20n nfin=2     $ closes the master within two gates of the start of track
N152 opn ltb od vss nmos_lvt l=20n nfin=2
N157 od any vss vss nmos_lvt l=20n nfin=4
N153 opn trk os vdd pmos_lvt l=20n nfin=4     $ two-high stack into 11 fins. New bits then pass three more gates
N154 os ltb vdd vdd pmos_lvt l=20n nfin=4     $ before they reach the slave, which closes one gate after hold starts
N158 opn any vdd vdd pmos_lvt l=20n nfin=1    $ power-up only: the master's full gate then follows a code that
*                                               changes before any bit is held down as well as up
N155 opnb opn vss vss nmos_lvt l=20n nfin=2   $ the master's 7 pMOS gate fins
N156 opnb opn vdd vdd pmos_lvt l=20n nfin=2

* any bit held
N3 any qb6 vdd vdd pmos_lvt l=20n nfin=1
N4 any qb5 vdd vdd pmos_lvt l=20n nfin=1
N5 any qb4 vdd vdd pmos_lvt l=20n nfin=1
N6 any qb3 vdd vdd pmos_lvt l=20n nfin=1
N7 any qb2 vdd vdd pmos_lvt l=20n nfin=1
N8 any qb1 vdd vdd pmos_lvt l=20n nfin=1
N9 any qb0 vdd vdd pmos_lvt l=20n nfin=1
N10 any qb6 ay1 vss nmos_lvt l=20n nfin=1   $ slow stack: it only has to open the latches after power-up
N11 ay1 qb5 ay2 vss nmos_lvt l=20n nfin=1
N12 ay2 qb4 ay3 vss nmos_lvt l=20n nfin=1
N13 ay3 qb3 ay4 vss nmos_lvt l=20n nfin=1
N14 ay4 qb2 ay5 vss nmos_lvt l=20n nfin=1
N15 ay5 qb1 ay6 vss nmos_lvt l=20n nfin=1
N16 ay6 qb0 vss vss nmos_lvt l=20n nfin=1

* bit 6
N17 sel_in6 opn m6 vss nmos_lvt l=20n nfin=1
N18 sel_in6 opnb m6 vdd pmos_lvt l=20n nfin=1
N20 mb6 m6 vss vss nmos_lvt l=20n nfin=1
N21 mb6 m6 vdd vdd pmos_lvt l=20n nfin=1
N22 m6 mb6 vss vss nmos_lvt l=60n nfin=1    $ keepers: a third of a pass gate's drive, which still wins with a 60 mV offset
N23 m6 mb6 vdd vdd pmos_lvt l=60n nfin=1
N24 md6 mb6 vss vss nmos_lvt l=20n nfin=2
N25 md6 mb6 vdd vdd pmos_lvt l=20n nfin=2
N26 md6 trk q6 vss nmos_lvt l=20n nfin=2    $ the nMOS half opens first, so a falling bit breaks before a rising one makes
N27 md6 trkn q6 vdd pmos_lvt l=20n nfin=2
N28 md6 any q6 vdd pmos_lvt l=20n nfin=1    $ slave open for a rising bit while no bit is held, after power-up
N29 qb6 q6 vss vss nmos_lvt l=20n nfin=4
N30 qb6 q6 vdd vdd pmos_lvt l=20n nfin=3
N31 q6 qb6 vss vss nmos_lvt l=60n nfin=1
N32 q6 qb6 vdd vdd pmos_lvt l=60n nfin=1
N33 sel6 qb6 vss vss nmos_lvt l=20n nfin=4    $ the break leads by the slave's nMOS half
N34 sel6 qb6 vdd vdd pmos_lvt l=20n nfin=4

* bit 5
N35 sel_in5 opn m5 vss nmos_lvt l=20n nfin=1
N36 sel_in5 opnb m5 vdd pmos_lvt l=20n nfin=1
N38 mb5 m5 vss vss nmos_lvt l=20n nfin=1
N39 mb5 m5 vdd vdd pmos_lvt l=20n nfin=1
N40 m5 mb5 vss vss nmos_lvt l=60n nfin=1
N41 m5 mb5 vdd vdd pmos_lvt l=60n nfin=1
N42 md5 mb5 vss vss nmos_lvt l=20n nfin=2
N43 md5 mb5 vdd vdd pmos_lvt l=20n nfin=2
N44 md5 trk q5 vss nmos_lvt l=20n nfin=2
N45 md5 trkn q5 vdd pmos_lvt l=20n nfin=2
N46 md5 any q5 vdd pmos_lvt l=20n nfin=1
N47 qb5 q5 vss vss nmos_lvt l=20n nfin=4
N48 qb5 q5 vdd vdd pmos_lvt l=20n nfin=3
N49 q5 qb5 vss vss nmos_lvt l=60n nfin=1
N50 q5 qb5 vdd vdd pmos_lvt l=60n nfin=1
N51 sel5 qb5 vss vss nmos_lvt l=20n nfin=4
N52 sel5 qb5 vdd vdd pmos_lvt l=20n nfin=4

* bit 4
N53 sel_in4 opn m4 vss nmos_lvt l=20n nfin=1
N54 sel_in4 opnb m4 vdd pmos_lvt l=20n nfin=1
N56 mb4 m4 vss vss nmos_lvt l=20n nfin=1
N57 mb4 m4 vdd vdd pmos_lvt l=20n nfin=1
N58 m4 mb4 vss vss nmos_lvt l=60n nfin=1
N59 m4 mb4 vdd vdd pmos_lvt l=60n nfin=1
N60 md4 mb4 vss vss nmos_lvt l=20n nfin=2
N61 md4 mb4 vdd vdd pmos_lvt l=20n nfin=2
N62 md4 trk q4 vss nmos_lvt l=20n nfin=2
N63 md4 trkn q4 vdd pmos_lvt l=20n nfin=2
N64 md4 any q4 vdd pmos_lvt l=20n nfin=1
N65 qb4 q4 vss vss nmos_lvt l=20n nfin=4
N66 qb4 q4 vdd vdd pmos_lvt l=20n nfin=3
N67 q4 qb4 vss vss nmos_lvt l=60n nfin=1
N68 q4 qb4 vdd vdd pmos_lvt l=60n nfin=1
N69 sel4 qb4 vss vss nmos_lvt l=20n nfin=4
N70 sel4 qb4 vdd vdd pmos_lvt l=20n nfin=4

* bit 3
N71 sel_in3 opn m3 vss nmos_lvt l=20n nfin=1
N72 sel_in3 opnb m3 vdd pmos_lvt l=20n nfin=1
N74 mb3 m3 vss vss nmos_lvt l=20n nfin=1
N75 mb3 m3 vdd vdd pmos_lvt l=20n nfin=1
N76 m3 mb3 vss vss nmos_lvt l=60n nfin=1
N77 m3 mb3 vdd vdd pmos_lvt l=60n nfin=1
N78 md3 mb3 vss vss nmos_lvt l=20n nfin=2
N79 md3 mb3 vdd vdd pmos_lvt l=20n nfin=2
N80 md3 trk q3 vss nmos_lvt l=20n nfin=2
N81 md3 trkn q3 vdd pmos_lvt l=20n nfin=2
N82 md3 any q3 vdd pmos_lvt l=20n nfin=1
N83 qb3 q3 vss vss nmos_lvt l=20n nfin=4
N84 qb3 q3 vdd vdd pmos_lvt l=20n nfin=3
N85 q3 qb3 vss vss nmos_lvt l=60n nfin=1
N86 q3 qb3 vdd vdd pmos_lvt l=60n nfin=1
N87 sel3 qb3 vss vss nmos_lvt l=20n nfin=4
N88 sel3 qb3 vdd vdd pmos_lvt l=20n nfin=4

* bit 2
N89 sel_in2 opn m2 vss nmos_lvt l=20n nfin=1
N90 sel_in2 opnb m2 vdd pmos_lvt l=20n nfin=1
N92 mb2 m2 vss vss nmos_lvt l=20n nfin=1
N93 mb2 m2 vdd vdd pmos_lvt l=20n nfin=1
N94 m2 mb2 vss vss nmos_lvt l=60n nfin=1
N95 m2 mb2 vdd vdd pmos_lvt l=60n nfin=1
N96 md2 mb2 vss vss nmos_lvt l=20n nfin=2
N97 md2 mb2 vdd vdd pmos_lvt l=20n nfin=2
N98 md2 trk q2 vss nmos_lvt l=20n nfin=2
N99 md2 trkn q2 vdd pmos_lvt l=20n nfin=2
N100 md2 any q2 vdd pmos_lvt l=20n nfin=1
N101 qb2 q2 vss vss nmos_lvt l=20n nfin=4
N102 qb2 q2 vdd vdd pmos_lvt l=20n nfin=3
N103 q2 qb2 vss vss nmos_lvt l=60n nfin=1
N104 q2 qb2 vdd vdd pmos_lvt l=60n nfin=1
N105 sel2 qb2 vss vss nmos_lvt l=20n nfin=4
N106 sel2 qb2 vdd vdd pmos_lvt l=20n nfin=4

* bit 1
N107 sel_in1 opn m1 vss nmos_lvt l=20n nfin=1
N108 sel_in1 opnb m1 vdd pmos_lvt l=20n nfin=1
N110 mb1 m1 vss vss nmos_lvt l=20n nfin=1
N111 mb1 m1 vdd vdd pmos_lvt l=20n nfin=1
N112 m1 mb1 vss vss nmos_lvt l=60n nfin=1
N113 m1 mb1 vdd vdd pmos_lvt l=60n nfin=1
N114 md1 mb1 vss vss nmos_lvt l=20n nfin=2
N115 md1 mb1 vdd vdd pmos_lvt l=20n nfin=2
N116 md1 trk q1 vss nmos_lvt l=20n nfin=2
N117 md1 trkn q1 vdd pmos_lvt l=20n nfin=2
N118 md1 any q1 vdd pmos_lvt l=20n nfin=1
N119 qb1 q1 vss vss nmos_lvt l=20n nfin=4
N120 qb1 q1 vdd vdd pmos_lvt l=20n nfin=3
N121 q1 qb1 vss vss nmos_lvt l=60n nfin=1
N122 q1 qb1 vdd vdd pmos_lvt l=60n nfin=1
N123 sel1 qb1 vss vss nmos_lvt l=20n nfin=4
N124 sel1 qb1 vdd vdd pmos_lvt l=20n nfin=4

* bit 0
N125 sel_in0 opn m0 vss nmos_lvt l=20n nfin=1
N126 sel_in0 opnb m0 vdd pmos_lvt l=20n nfin=1
N128 mb0 m0 vss vss nmos_lvt l=20n nfin=1
N129 mb0 m0 vdd vdd pmos_lvt l=20n nfin=1
N130 m0 mb0 vss vss nmos_lvt l=60n nfin=1
N131 m0 mb0 vdd vdd pmos_lvt l=60n nfin=1
N132 md0 mb0 vss vss nmos_lvt l=20n nfin=2
N133 md0 mb0 vdd vdd pmos_lvt l=20n nfin=2
N134 md0 trk q0 vss nmos_lvt l=20n nfin=2
N135 md0 trkn q0 vdd pmos_lvt l=20n nfin=2
N136 md0 any q0 vdd pmos_lvt l=20n nfin=1
N137 qb0 q0 vss vss nmos_lvt l=20n nfin=4
N138 qb0 q0 vdd vdd pmos_lvt l=20n nfin=3
N139 q0 qb0 vss vss nmos_lvt l=60n nfin=1
N140 q0 qb0 vdd vdd pmos_lvt l=60n nfin=1
N141 sel0 qb0 vss vss nmos_lvt l=20n nfin=4
N142 sel0 qb0 vdd vdd pmos_lvt l=20n nfin=4
.ends
