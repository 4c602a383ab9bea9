* A cell with subcircuit parameters
.subckt case_sized in out vdd vss params: fins=2
N1 out in vss vss nmos_lvt l=20n nfin=2
.ends
