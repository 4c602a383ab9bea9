* Kit cells for the flattening tests, laid out as in the library netlist

.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
*
* A A
* Y Y
*
M0 VSS N_M0_g N_M0_s VSS nmos_lvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_M1_g VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M3 VDD N_M3_g N_M3_s VDD pmos_lvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M4 Y N_M4_g VDD VDD pmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
x_PM_BUFx2_ASAP7_75t_L%A vss A N_M0_g N_M3_g PM_BUFx2_ASAP7_75t_L%A
x_PM_BUFx2_ASAP7_75t_L%4 vss N_M1_g N_M4_g N_M0_s
+ N_M3_s PM_BUFx2_ASAP7_75t_L%4
cc_1 Y N_M1_g 0.0272351f $X=0.1475 $Y=0.2025
.ends

.subckt PM_BUFx2_ASAP7_75t_L%A VSS 1 2 3
r1 1 2 12.5
r2 1 3 12.5
c1 1 VSS 0.0143f
.ends

.subckt PM_BUFx2_ASAP7_75t_L%4 VSS 1 2 3 4
r1 1 2 8.3
r2 3 4 8.3
r3 1 3 21.7
c1 3 VSS 0.0212f
.ends

* a cell not in use
.subckt INVx1_ASAP7_75t_L VSS VDD A Y params: drive=1
E1 Y 0 A 0 -1
.ends

* schematic form of a kit cell, with its fingers lumped into one device
.SUBCKT INVx3_ASAP7_75t_L A VDD VSS Y
MM0 Y A VSS VSS nmos_lvt w=162.00n l=20n nfin=6
MM1 Y A VDD VDD pmos_lvt w=189.00n l=20n nfin=7
.ENDS
