* test case: a cell with two groups of alike units and one single device
.subckt case_cell in out vb vdd vss
N1 mid in sn vss nmos_lvt l=20n nfin=2
N2 sn vb vss vss nmos_lvt l=40n nfin=1   $ two alike units
N3 sn vb vss vss nmos_lvt l=40n nfin=1
N4 out mid vdd vdd pmos_lvt l=20n nfin=2
N5 out mid vss vss nmos_lvt l=20n nfin=1
N6 out mid vss vss nmos_lvt l=20n nfin=2
.ends
.subckt other a b vdd vss
N1 b a vss vss nmos_lvt l=20n nfin=1
.ends
