* Rutil dummy mux: the tap mux's path for the hold edge, one gate on and six off
.subckt rutil_dummymux in out vdd vss

* gate held on, two one-fin units a side as in the tap mux
N1 in vdd out vss nmos_lvt l=20n nfin=1
N2 in vdd out vss nmos_lvt l=20n nfin=1
N3 in vss out vdd pmos_lvt l=20n nfin=1
N4 in vss out vdd pmos_lvt l=20n nfin=1

* the tap mux's six off gates, far sides tied low
N5 vss vss out vss nmos_lvt l=20n nfin=1
N6 vss vss out vss nmos_lvt l=20n nfin=1
N7 vss vdd out vdd pmos_lvt l=20n nfin=1
N8 vss vdd out vdd pmos_lvt l=20n nfin=1
N9 vss vss out vss nmos_lvt l=20n nfin=1
N10 vss vss out vss nmos_lvt l=20n nfin=1
N11 vss vdd out vdd pmos_lvt l=20n nfin=1
N12 vss vdd out vdd pmos_lvt l=20n nfin=1
N13 vss vss out vss nmos_lvt l=20n nfin=1
N14 vss vss out vss nmos_lvt l=20n nfin=1
N15 vss vdd out vdd pmos_lvt l=20n nfin=1
N16 vss vdd out vdd pmos_lvt l=20n nfin=1
N17 vss vss out vss nmos_lvt l=20n nfin=1
N18 vss vss out vss nmos_lvt l=20n nfin=1
N19 vss vdd out vdd pmos_lvt l=20n nfin=1
N20 vss vdd out vdd pmos_lvt l=20n nfin=1
N21 vss vss out vss nmos_lvt l=20n nfin=1
N22 vss vss out vss nmos_lvt l=20n nfin=1
N23 vss vdd out vdd pmos_lvt l=20n nfin=1
N24 vss vdd out vdd pmos_lvt l=20n nfin=1
N25 vss vss out vss nmos_lvt l=20n nfin=1
N26 vss vss out vss nmos_lvt l=20n nfin=1
N27 vss vdd out vdd pmos_lvt l=20n nfin=1
N28 vss vdd out vdd pmos_lvt l=20n nfin=1
.ends
