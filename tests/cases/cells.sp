* Cells for the flattening tests
.subckt case_inv in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2
N2 out in vdd vdd pmos_lvt l=20n w=54n nfin=3    $ W= must not reach the flat deck
.ends

.subckt case_buf in out vdd vss
xa in mid vdd vss case_inv
xb mid out
+ vdd vss case_inv
c1 mid 0 {0.2f*cfac}
.ends

.subckt rutil in out sel vdd vss
xsel vss vdd sel selb BUFx2_ASAP7_75t_L
xpath in out vdd vss case_buf
N1 out selb vss vss nmos_lvt l=20n nfin=1
r1 sel probe {1k*rfac}
.ends
