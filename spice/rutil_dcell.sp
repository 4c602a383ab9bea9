* Rutil delay cell: two current-starved inverters with a 2-bit switched load
.subckt rutil_dcell in out vcn vcp b0 b1 vdd vss

* first inverter
N1 mid in sn1 vss nmos_lvt l=20n nfin=1     $ switch, kept strong so the starvers set the delay
N2 mid in sp1 vdd pmos_lvt l=20n nfin=2
N3 sn1 vcn vss vss nmos_lvt l=40n nfin=1    $ starving current split over four devices to average their offsets
N4 sn1 vcn vss vss nmos_lvt l=40n nfin=1
N5 sn1 vcn vss vss nmos_lvt l=40n nfin=1
N6 sn1 vcn vss vss nmos_lvt l=40n nfin=1
N7 sp1 vcp vdd vdd pmos_lvt l=40n nfin=1    $ twice minimum length for higher overdrive at the same current
N8 sp1 vcp vdd vdd pmos_lvt l=40n nfin=1
N9 sp1 vcp vdd vdd pmos_lvt l=40n nfin=1
N10 sp1 vcp vdd vdd pmos_lvt l=40n nfin=1

* first load
N11 mid b0 la0 vss nmos_lvt l=20n nfin=1    $ one step: band 1 at about 1.45 times band 0
Cl0 la0 vss {0.19f*cfac}
N12 mid b1 la1 vss nmos_lvt l=20n nfin=1    $ two steps: band 2 at about twice band 0
Cl1 la1 vss {0.72f*cfac}

* second inverter
N13 out mid sn2 vss nmos_lvt l=20n nfin=1
N14 out mid sp2 vdd pmos_lvt l=20n nfin=2
N15 sn2 vcn vss vss nmos_lvt l=40n nfin=1
N16 sn2 vcn vss vss nmos_lvt l=40n nfin=1
N17 sn2 vcn vss vss nmos_lvt l=40n nfin=1
N18 sn2 vcn vss vss nmos_lvt l=40n nfin=1
N19 sp2 vcp vdd vdd pmos_lvt l=40n nfin=1
N20 sp2 vcp vdd vdd pmos_lvt l=40n nfin=1
N21 sp2 vcp vdd vdd pmos_lvt l=40n nfin=1
N22 sp2 vcp vdd vdd pmos_lvt l=40n nfin=1

* second load
N23 out b0 lb0 vss nmos_lvt l=20n nfin=1
Cl2 lb0 vss {0.19f*cfac}
N24 out b1 lb1 vss nmos_lvt l=20n nfin=1
Cl3 lb1 vss {0.72f*cfac}
.ends
