* Rutil dummy mux: the tap mux's path for the hold edge, one gate on and six off
.subckt rutil_dummymux in out vdd vss

* gate held on
N1 in vdd out vss nmos_lvt l=20n nfin=1
N2 in vss out vdd pmos_lvt l=20n nfin=1

* the tap mux's six off gates, far sides tied low
N3 vss vss out vss nmos_lvt l=20n nfin=1
N4 vss vdd out vdd pmos_lvt l=20n nfin=1
N5 vss vss out vss nmos_lvt l=20n nfin=1
N6 vss vdd out vdd pmos_lvt l=20n nfin=1
N7 vss vss out vss nmos_lvt l=20n nfin=1
N8 vss vdd out vdd pmos_lvt l=20n nfin=1
N9 vss vss out vss nmos_lvt l=20n nfin=1
N10 vss vdd out vdd pmos_lvt l=20n nfin=1
N11 vss vss out vss nmos_lvt l=20n nfin=1
N12 vss vdd out vdd pmos_lvt l=20n nfin=1
N13 vss vss out vss nmos_lvt l=20n nfin=1
N14 vss vdd out vdd pmos_lvt l=20n nfin=1
.ends
