* Rutil conditioner: a strong two-stage gate from the input branch into the line, or into the hold path
.subckt rutil_cond in out pdn vdd vss

* power-down
N1 pdnb pdn vss vss nmos_lvt l=20n nfin=1
N2 pdnb pdn vdd vdd pmos_lvt l=20n nfin=1

* first stage: NAND of in and pdnb, so that pdn holds out low and the line behind it still
N3 x in xs vss nmos_lvt l=20n nfin=1        $ three units and two pMOS fins: the input branch sees a cell's input
N4 x in xs vss nmos_lvt l=20n nfin=1
N5 x in xs vss nmos_lvt l=20n nfin=1
N6 xs pdnb vss vss nmos_lvt l=20n nfin=2
N7 xs pdnb vss vss nmos_lvt l=20n nfin=2
N8 x in vdd vdd pmos_lvt l=20n nfin=2
N9 x pdnb vdd vdd pmos_lvt l=20n nfin=1

* second stage: out rises on the pull-up units, the edge that the line and the hold path use
N10 out x vdd vdd pmos_lvt l=60n nfin=1
N11 out x vdd vdd pmos_lvt l=60n nfin=1
N12 out x vdd vdd pmos_lvt l=60n nfin=1
N13 out x vdd vdd pmos_lvt l=60n nfin=1
N14 out x vss vss nmos_lvt l=20n nfin=1
N15 out x vss vss nmos_lvt l=20n nfin=1
.ends
