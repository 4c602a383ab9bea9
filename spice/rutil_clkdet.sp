* Rutil clock-present detector: two RC timers, each cleared in one clock phase
.subckt rutil_clkdet clk clk_ok vdd vss

* clock phases
N1 clkb clk vss vss nmos_lvt l=20n nfin=1
N2 clkb clk vdd vdd pmos_lvt l=20n nfin=2

* timers, one for a clock stopped low and one for a clock stopped high
Ra vdd ta {390k*rfac}
Ca ta vss {20f*cfac}
N3 ta clk vss vss nmos_lvt l=20n nfin=2
Rb vdd tb {390k*rfac}
Cb tb vss {20f*cfac}
N4 tb clkb vss vss nmos_lvt l=20n nfin=2

* low-threshold NOR: ok while both timers are clear
N5 ok ta vss vss nmos_lvt l=20n nfin=4      $ strong nMOS against long pMOS: trip near 0.25 V, lower when hot
N6 ok tb vss vss nmos_lvt l=20n nfin=4
N7 ok ta o1 vdd pmos_lvt l=160n nfin=1
N8 o1 tb vdd vdd pmos_lvt l=160n nfin=1

* output
N9 okb ok vss vss nmos_lvt l=20n nfin=1
N10 okb ok vdd vdd pmos_lvt l=20n nfin=2
N11 clk_ok okb vss vss nmos_lvt l=20n nfin=1
N12 clk_ok okb vdd vdd pmos_lvt l=20n nfin=2
.ends
