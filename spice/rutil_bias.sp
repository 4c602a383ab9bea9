* Rutil bias: constant-gm reference with start-up and a ready flag
.subckt rutil_bias pdn ibcp ibdl rdy vdd vss

* core, in weak inversion: I = n kT/q ln(4) / R, about 5 uA at 9 kOhm
N1 nb nb vss vss nmos_lvt l=40n nfin=1
N2 pb nb rs vss nmos_lvt l=40n nfin=4       $ four times the density of N1
Rb rs vss {9k*rfac}
N3 pb pb vdd vdd pmos_lvt l=40n nfin=2
N4 nb pb vdd vdd pmos_lvt l=40n nfin=2

* outputs, sourced into the diodes of the pump and the control bias
N5 ibcp pb vdd vdd pmos_lvt l=40n nfin=2
N6 ibdl pb vdd vdd pmos_lvt l=40n nfin=1

* start-up: pulls the mirror on while nb sits low
N7 su nb vss vss nmos_lvt l=20n nfin=2      $ strong pull-down puts the trip point near 0.15 V
N8 su nb vdd vdd pmos_lvt l=80n nfin=1
N9 pb su sx vss nmos_lvt l=20n nfin=1
N10 sx pdnb vss vss nmos_lvt l=20n nfin=1

* power-down
N11 pdnb pdn vss vss nmos_lvt l=20n nfin=1
N12 pdnb pdn vdd vdd pmos_lvt l=20n nfin=1
N13 nb pdn vss vss nmos_lvt l=20n nfin=1
N14 pb pdnb vdd vdd pmos_lvt l=20n nfin=1

* ready once the start-up has let go: rdy = not (su or pdn)
N15 rdy su vss vss nmos_lvt l=20n nfin=1
N16 rdy pdn vss vss nmos_lvt l=20n nfin=1
N17 rdy su rp vdd pmos_lvt l=20n nfin=2
N18 rp pdn vdd vdd pmos_lvt l=20n nfin=2
.ends
