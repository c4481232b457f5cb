* two cells of an extracted netlist, for the wiring allowance tests
.subckt other A B
C0 A B 5e-15
.ends
.subckt sense_amp VDD VSS EN VIN
X0 VIN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 vin VSS 2e-15
Cw1 VIN nd 1e-15
Cw2 nd VDD 3.5e-15
C3 track VSS 0.25e-15
.ends
