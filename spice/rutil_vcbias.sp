* Rutil control bias: turns vctrl into the starving gate voltages
.subckt rutil_vcbias vctrl ibdl pdn vcn vcp ipump vdd vss

* floor current from the bias, so the slow end stays bounded
N1 ibdl ibdl vss vss nmos_lvt l=40n nfin=3  $ takes the bias current, passes a third on
N2 vcp ibdl vss vss nmos_lvt l=40n nfin=1

* vctrl to current
N3 vcp vctrl vss vss nmos_lvt l=60n nfin=1  $ long channel to soften the gain over the pump window

* pMOS replica of a quarter of one stage's starvers
N4 vcp vcp vdd vdd pmos_lvt l=40n nfin=1

* nMOS replica through a mirror
N5 vcn vcp vdd vdd pmos_lvt l=40n nfin=1
N6 vcn vcn vss vss nmos_lvt l=40n nfin=1

* pump current, a copy of the replica's, so that the loop gain tracks the line
N11 ipump vcp vdd vdd pmos_lvt l=40n nfin=1

* power-down: line current off
N7 pdnb pdn vss vss nmos_lvt l=20n nfin=1
N8 pdnb pdn vdd vdd pmos_lvt l=20n nfin=1
N9 vcn pdn vss vss nmos_lvt l=20n nfin=1
N10 vcp pdnb vdd vdd pmos_lvt l=20n nfin=1
.ends
