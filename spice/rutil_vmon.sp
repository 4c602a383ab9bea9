* Rutil vctrl monitor: low and high detectors at the ends of the pump window
.subckt rutil_vmon vctrl vlo vhi vdd vss

* bias
N1 pb pb vdd vdd pmos_lvt l=40n nfin=1      $ three diodes across the supply keep the bias in weak inversion
N2 pb pb nb1 vss nmos_lvt l=40n nfin=1
N3 nb1 nb1 vss vss nmos_lvt l=40n nfin=1

* low detector: three-high nMOS stack against a mirrored pMOS load
N4 x pb vdd vdd pmos_lvt l=40n nfin=3       $ 3:2 against the stack puts the trip at 0.27 V
N5 x vctrl s1 vss nmos_lvt l=20n nfin=2
N6 s1 vctrl s2 vss nmos_lvt l=20n nfin=2
N7 s2 vctrl vss vss nmos_lvt l=20n nfin=2
N8 xb x vss vss nmos_lvt l=80n nfin=1       $ long channel limits the crossing current near the trip
N9 xb x vdd vdd pmos_lvt l=80n nfin=1
N10 vlo xb vss vss nmos_lvt l=20n nfin=1
N11 vlo xb vdd vdd pmos_lvt l=20n nfin=2

* high detector: three-high pMOS stack from vdd against a mirrored nMOS load
N12 y nb1 vss vss nmos_lvt l=40n nfin=4
N13 y vctrl t1 vdd pmos_lvt l=20n nfin=4
N14 t1 vctrl t2 vdd pmos_lvt l=20n nfin=4
N15 t2 vctrl vdd vdd pmos_lvt l=20n nfin=4
N16 vhi y vss vss nmos_lvt l=80n nfin=1
N17 vhi y vdd vdd pmos_lvt l=80n nfin=1
.ends
