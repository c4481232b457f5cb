* sense_amp of resistors in place of the extracted devices, for the energy split tests
.subckt pch d g s b w=1 l=0.15
R1 d s 10k
Rg g b 1e12
.ends pch
.subckt nch d g s b w=1 l=0.15
R1 d s 10k
Rg g b 1e12
.ends nch
.subckt res p m b l=10
R1 p m 5k
.ends res

.subckt sense_amp VDD VSS EN BL VREF VCLAMP OUT DONE
X0 vin EN VDD VDD pch w=1 l=0.15
X1 VDD runb lt VDD pch w=2 l=0.15
X2 lt vin VSS res l=10.975
X3 VDD EN enb VDD pch w=1 l=0.15
X4 track nbb VDD VDD pch w=2 l=0.15
X5 VDD qb OUT VDD pch
+ w=2 l=0.15
X6 runb EN VDD VDD pch w=1 l=0.15
X7 outp x1_on VDD VDD pch w=1 l=0.15
X8 x1_on sae VDD VDD pch w=1 l=0.15
X9 x1_ptail VDD x1_ptail VDD pch w=7.1 l=0.35
X10 VDD EN VDD VDD pch w=1 l=0.15
X11 vin VCLAMP VSS VSS nch w=12.85 l=1
X12 enb EN VSS VSS nch
X13 track EN VSS VSS nch
X14 OUT EN VSS VSS nch
X15 runb EN VSS VSS nch
X16 outp EN VSS VSS nch
X17 x1_on EN VSS VSS nch
X18 x1_ptail EN VSS VSS nch
X19 outn EN VSS VSS nch
X20 sae EN VSS VSS nch
R0 VDD VSS 100k
Cw1 sae VDD 2e-15
Cw2 track sae 1e-15
Cw3 outp VSS 3e-15
Cw4 VSS outn 4e-15
Cw5 runb VDD 5e-15
Cw6 VDD VSS 1e-14
Cw7 vin VSS 1e-15
.ends sense_amp
