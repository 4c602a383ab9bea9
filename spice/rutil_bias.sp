* Rutil bias: constant-gm reference with start-up and a ready flag
.subckt rutil_bias pdn ibcp ibdl rdy vdd vss

* core, in weak inversion: I = n kT/q ln(4) / R, about 5 uA at 9 kOhm
N1u1 nb nb vss vss nmos_lvt l=40n nfin=1    $ repeated units: the pair's offset sets the current of the whole line's floor
N1u2 nb nb vss vss nmos_lvt l=40n nfin=1
N1u3 nb nb vss vss nmos_lvt l=40n nfin=1
N1u4 nb nb vss vss nmos_lvt l=40n nfin=1
N1u5 nb nb vss vss nmos_lvt l=40n nfin=1
N1u6 nb nb vss vss nmos_lvt l=40n nfin=1
N1u7 nb nb vss vss nmos_lvt l=40n nfin=1
N1u8 nb nb vss vss nmos_lvt l=40n nfin=1
N2u1 pb nb rs vss nmos_lvt l=40n nfin=1    $ four times the units of N1 at the same current
N2u2 pb nb rs vss nmos_lvt l=40n nfin=1
N2u3 pb nb rs vss nmos_lvt l=40n nfin=1
N2u4 pb nb rs vss nmos_lvt l=40n nfin=1
N2u5 pb nb rs vss nmos_lvt l=40n nfin=1
N2u6 pb nb rs vss nmos_lvt l=40n nfin=1
N2u7 pb nb rs vss nmos_lvt l=40n nfin=1
N2u8 pb nb rs vss nmos_lvt l=40n nfin=1
N2u9 pb nb rs vss nmos_lvt l=40n nfin=1
N2u10 pb nb rs vss nmos_lvt l=40n nfin=1
N2u11 pb nb rs vss nmos_lvt l=40n nfin=1
N2u12 pb nb rs vss nmos_lvt l=40n nfin=1
N2u13 pb nb rs vss nmos_lvt l=40n nfin=1
N2u14 pb nb rs vss nmos_lvt l=40n nfin=1
N2u15 pb nb rs vss nmos_lvt l=40n nfin=1
N2u16 pb nb rs vss nmos_lvt l=40n nfin=1
N2u17 pb nb rs vss nmos_lvt l=40n nfin=1
N2u18 pb nb rs vss nmos_lvt l=40n nfin=1
N2u19 pb nb rs vss nmos_lvt l=40n nfin=1
N2u20 pb nb rs vss nmos_lvt l=40n nfin=1
N2u21 pb nb rs vss nmos_lvt l=40n nfin=1
N2u22 pb nb rs vss nmos_lvt l=40n nfin=1
N2u23 pb nb rs vss nmos_lvt l=40n nfin=1
N2u24 pb nb rs vss nmos_lvt l=40n nfin=1
N2u25 pb nb rs vss nmos_lvt l=40n nfin=1
N2u26 pb nb rs vss nmos_lvt l=40n nfin=1
N2u27 pb nb rs vss nmos_lvt l=40n nfin=1
N2u28 pb nb rs vss nmos_lvt l=40n nfin=1
N2u29 pb nb rs vss nmos_lvt l=40n nfin=1
N2u30 pb nb rs vss nmos_lvt l=40n nfin=1
N2u31 pb nb rs vss nmos_lvt l=40n nfin=1
N2u32 pb nb rs vss nmos_lvt l=40n nfin=1
Rb rs vss {9k*rfac}
N3u1 pb pb vdd vdd pmos_lvt l=40n nfin=1
N3u2 pb pb vdd vdd pmos_lvt l=40n nfin=1
N3u3 pb pb vdd vdd pmos_lvt l=40n nfin=1
N3u4 pb pb vdd vdd pmos_lvt l=40n nfin=1
N3u5 pb pb vdd vdd pmos_lvt l=40n nfin=1
N3u6 pb pb vdd vdd pmos_lvt l=40n nfin=1
N3u7 pb pb vdd vdd pmos_lvt l=40n nfin=1
N3u8 pb pb vdd vdd pmos_lvt l=40n nfin=1
N4u1 nb pb vdd vdd pmos_lvt l=40n nfin=1
N4u2 nb pb vdd vdd pmos_lvt l=40n nfin=1
N4u3 nb pb vdd vdd pmos_lvt l=40n nfin=1
N4u4 nb pb vdd vdd pmos_lvt l=40n nfin=1
N4u5 nb pb vdd vdd pmos_lvt l=40n nfin=1
N4u6 nb pb vdd vdd pmos_lvt l=40n nfin=1
N4u7 nb pb vdd vdd pmos_lvt l=40n nfin=1
N4u8 nb pb vdd vdd pmos_lvt l=40n nfin=1

* outputs, sourced into the diodes of the pump and the control bias
N5u1 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N5u2 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N5u3 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N5u4 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N5u5 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N5u6 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N5u7 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N5u8 ibcp pb vdd vdd pmos_lvt l=40n nfin=1
N6u1 ibdl pb vdd vdd pmos_lvt l=40n nfin=1    $ twice the core current into the control bias's floor
N6u2 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u3 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u4 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u5 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u6 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u7 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u8 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u9 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u10 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u11 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u12 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u13 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u14 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u15 ibdl pb vdd vdd pmos_lvt l=40n nfin=1
N6u16 ibdl pb vdd vdd pmos_lvt l=40n nfin=1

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
