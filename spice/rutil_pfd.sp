* Rutil phase-frequency detector: two TSPC edge cells with reset, enable retimed by ref
.subckt rutil_pfd ref fb en up upb dn dnb vdd vss

* enable retimed on the rising edge of ref
N1 ea1 en vdd vdd pmos_lvt l=20n nfin=1
N2 ea ref ea1 vdd pmos_lvt l=20n nfin=1
N3 ea en vss vss nmos_lvt l=20n nfin=1
N4 eb ref vdd vdd pmos_lvt l=20n nfin=1
N5 eb ea eb1 vss nmos_lvt l=20n nfin=1
N6 eb1 ref vss vss nmos_lvt l=20n nfin=1
N7 enq eb vdd vdd pmos_lvt l=20n nfin=1
N8 enq ref enq1 vss nmos_lvt l=20n nfin=1
N9 enq1 eb vss vss nmos_lvt l=20n nfin=1
N10 enr enq vss vss nmos_lvt l=20n nfin=1
N11 enr enq vdd vdd pmos_lvt l=20n nfin=1

* ref cell: arms while ref is low, fires on its rising edge
N12 ua1 ref vdd vdd pmos_lvt l=20n nfin=1
N13 ua rst ua1 vdd pmos_lvt l=20n nfin=1
N14 ua rst vss vss nmos_lvt l=20n nfin=1
N15 ub ref vdd vdd pmos_lvt l=20n nfin=1
N16 ub rstb vdd vdd pmos_lvt l=20n nfin=3
N17 ub ua ub1 vss nmos_lvt l=20n nfin=1
N18 ub1 ref vss vss nmos_lvt l=20n nfin=1
N19 upr ub vss vss nmos_lvt l=20n nfin=1
N20 upr ub vdd vdd pmos_lvt l=20n nfin=2

* up outputs: upb leads up on both edges, as dn leads dnb, so that both pumps
* switch make-before-break at the start and break-before-make at the end and
* the charge of the break goes to the dump node on either side
N21 upb upr vss vss nmos_lvt l=20n nfin=1
N22 upb upr vdd vdd pmos_lvt l=20n nfin=2
N44 up upb vss vss nmos_lvt l=20n nfin=1
N45 up upb vdd vdd pmos_lvt l=20n nfin=2

* fb cell, the same
N23 da1 fb vdd vdd pmos_lvt l=20n nfin=1
N24 da rst da1 vdd pmos_lvt l=20n nfin=1
N25 da rst vss vss nmos_lvt l=20n nfin=1
N26 db fb vdd vdd pmos_lvt l=20n nfin=1
N27 db rstb vdd vdd pmos_lvt l=20n nfin=3
N28 db da db1 vss nmos_lvt l=20n nfin=1
N29 db1 fb vss vss nmos_lvt l=20n nfin=1
N30 dn db vss vss nmos_lvt l=20n nfin=1
N31 dn db vdd vdd pmos_lvt l=20n nfin=2
N32 dnb dn vss vss nmos_lvt l=20n nfin=1
N33 dnb dn vdd vdd pmos_lvt l=20n nfin=2

* reset: rst = up and dn, or not enabled; its gate delays set the overlap
N34 both upr vdd vdd pmos_lvt l=20n nfin=1
N35 both dn vdd vdd pmos_lvt l=20n nfin=1
N36 both upr both1 vss nmos_lvt l=20n nfin=2  $ stacked pair sized up for a short overlap
N37 both1 dn vss vss nmos_lvt l=20n nfin=2
N38 rst both vdd vdd pmos_lvt l=20n nfin=2
N39 rst enr vdd vdd pmos_lvt l=20n nfin=2
N40 rst both rst1 vss nmos_lvt l=20n nfin=1
N41 rst1 enr vss vss nmos_lvt l=20n nfin=1
N42 rstb rst vss vss nmos_lvt l=20n nfin=2
N43 rstb rst vdd vdd pmos_lvt l=20n nfin=3
.ends
