* Cells that the flattening must refuse once they are instantiated
.subckt case_multiplied in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2 m=2
.ends

.subckt case_five_fins in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=5
.ends

.subckt case_no_fins in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=0
.ends

.subckt case_fixed_offset in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=1 delvtrand=0.01
.ends

.subckt case_shell in out vdd vss
xinner in out vdd vss case_missing
.ends

.subckt case_half_fins in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2.5
.ends
