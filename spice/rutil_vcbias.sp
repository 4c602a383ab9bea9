* Rutil control bias: turns vctrl into the starving gate voltages and the pump's current
.subckt rutil_vcbias vctrl ibdl pdn vcn vcp ipump vdd vss

* floor current from the bias, so the slow end stays bounded
N1 ibdl ibdl rd vss nmos_lvt l=40n nfin=1    $ every group of eight or more units: an offset here moves every cell of the line at once
N2 ibdl ibdl rd vss nmos_lvt l=40n nfin=1
N3 ibdl ibdl rd vss nmos_lvt l=40n nfin=1
N4 ibdl ibdl rd vss nmos_lvt l=40n nfin=1
N5 ibdl ibdl rd vss nmos_lvt l=40n nfin=1
N6 ibdl ibdl rd vss nmos_lvt l=40n nfin=1
N7 vcp ibdl rf vss nmos_lvt l=40n nfin=1
N8 vcp ibdl rf vss nmos_lvt l=40n nfin=1
N9 vcp ibdl rf vss nmos_lvt l=40n nfin=1
N10 vcp ibdl rf vss nmos_lvt l=40n nfin=1
N11 vcp ibdl rf vss nmos_lvt l=40n nfin=1
N12 vcp ibdl rf vss nmos_lvt l=40n nfin=1
N13 vcp ibdl rf vss nmos_lvt l=40n nfin=1
N14 vcp ibdl rf vss nmos_lvt l=40n nfin=1
Rd rd vss {10k*rfac}                        $ about 0.1 V on both sides of the floor mirror, so a cold offset moves its ratio less
Rf rf vss {7.5k*rfac}

* vctrl to current
N15 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N16 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N17 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N18 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N19 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N20 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N21 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N22 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N23 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N24 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N25 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N26 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N27 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N28 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N29 vcp vctrl sv vss nmos_lvt l=40n nfin=1
N30 vcp vctrl sv vss nmos_lvt l=40n nfin=1
Rv sv vss {125*rfac}                        $ 2k a unit, softens the gain over the pump window

* pMOS replica
N31 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N32 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N33 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N34 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N35 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N36 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N37 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N38 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N39 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N40 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N41 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N42 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N43 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N44 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N45 vcp vcp vdd vdd pmos_lvt l=40n nfin=1
N46 vcp vcp vdd vdd pmos_lvt l=40n nfin=1

* nMOS replica through a mirror, at the cell's 12k a unit
N47 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N48 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N49 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N50 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N51 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N52 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N53 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N54 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N55 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N56 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N57 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N58 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N59 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N60 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N61 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N62 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N63 vcn vcn rn vss nmos_lvt l=40n nfin=1
N64 vcn vcn rn vss nmos_lvt l=40n nfin=1
N65 vcn vcn rn vss nmos_lvt l=40n nfin=1
N66 vcn vcn rn vss nmos_lvt l=40n nfin=1
N67 vcn vcn rn vss nmos_lvt l=40n nfin=1
N68 vcn vcn rn vss nmos_lvt l=40n nfin=1
N69 vcn vcn rn vss nmos_lvt l=40n nfin=1
N70 vcn vcn rn vss nmos_lvt l=40n nfin=1
N71 vcn vcn rn vss nmos_lvt l=40n nfin=1
N72 vcn vcn rn vss nmos_lvt l=40n nfin=1
N73 vcn vcn rn vss nmos_lvt l=40n nfin=1
N74 vcn vcn rn vss nmos_lvt l=40n nfin=1
N75 vcn vcn rn vss nmos_lvt l=40n nfin=1
N76 vcn vcn rn vss nmos_lvt l=40n nfin=1
N77 vcn vcn rn vss nmos_lvt l=40n nfin=1
N78 vcn vcn rn vss nmos_lvt l=40n nfin=1
Rn rn vss {750*rfac}

* pump current: a copy of the replica's current, at about a third of a cell's first-stage nMOS current
N79 ipump vcp vdd vdd pmos_lvt l=160n nfin=1    $ four times the length for about a quarter of a replica unit's current
N80 ipump vcp vdd vdd pmos_lvt l=160n nfin=1
N81 ipump vcp vdd vdd pmos_lvt l=160n nfin=1
N82 ipump vcp vdd vdd pmos_lvt l=160n nfin=1
N83 ipump vcp vdd vdd pmos_lvt l=160n nfin=1
N84 ipump vcp vdd vdd pmos_lvt l=160n nfin=1
N85 ipump vcp vdd vdd pmos_lvt l=160n nfin=1
N86 ipump vcp vdd vdd pmos_lvt l=160n nfin=1

* decoupling against the cells' kickback on the gate lines
Cdn vcn vss {10f*cfac}
Cdp vcp vdd {10f*cfac}

* power-down: line current off
N95 pdnb pdn vss vss nmos_lvt l=20n nfin=1
N96 pdnb pdn vdd vdd pmos_lvt l=20n nfin=1
N97 vcn pdn vss vss nmos_lvt l=20n nfin=2
N98 vcp pdnb vdd vdd pmos_lvt l=20n nfin=2
.ends
