* Rutil divide-by-4: two TSPC flops in a twisted ring
.subckt rutil_div4 clk rstn q vdd vss

* first flop: qa = not q
N1 a1 q vdd vdd pmos_lvt l=20n nfin=1
N2 xa clk a1 vdd pmos_lvt l=20n nfin=1
N3 xa q vss vss nmos_lvt l=20n nfin=1
N4 ya clk vdd vdd pmos_lvt l=20n nfin=1
N5 ya xa a2 vss nmos_lvt l=20n nfin=1
N6 a2 clk a4 vss nmos_lvt l=20n nfin=1
N7 a4 rstn vss vss nmos_lvt l=20n nfin=1
N8 qa ya vdd vdd pmos_lvt l=20n nfin=1
N9 qa clk a3 vss nmos_lvt l=20n nfin=1
N10 a3 ya vss vss nmos_lvt l=20n nfin=1

* second flop: qb = not qa
N11 b1 qa vdd vdd pmos_lvt l=20n nfin=1
N12 xb clk b1 vdd pmos_lvt l=20n nfin=1
N13 xb qa vss vss nmos_lvt l=20n nfin=1
N14 yb clk vdd vdd pmos_lvt l=20n nfin=1
N15 yb xb b2 vss nmos_lvt l=20n nfin=1
N16 b2 clk vss vss nmos_lvt l=20n nfin=1
N17 qb yb vdd vdd pmos_lvt l=20n nfin=1
N18 qb clk b3 vss nmos_lvt l=20n nfin=1
N19 b3 yb b4 vss nmos_lvt l=20n nfin=1
N20 b4 rstn vss vss nmos_lvt l=20n nfin=1

* reset
N21 qb rstn vdd vdd pmos_lvt l=20n nfin=1   $ q low at once, with or without a clock
N22 ya rstn vdd vdd pmos_lvt l=20n nfin=1   $ qa low too, so that a release while clk is high waits for the next edge

* output, fed back to the first flop
N23 q qb vss vss nmos_lvt l=20n nfin=1
N24 q qb vdd vdd pmos_lvt l=20n nfin=2
.ends
