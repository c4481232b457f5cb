* read bench of two reads on the resistor sense_amp, for the energy split tests
.param vdd=1.8
.include cells.spice
XDUT VDD VSS EN BL VREF VCLAMP OUT DONE sense_amp
VDD VDD 0 {vdd}
VSS VSS 0 0
RLADA VSS VCLAMP 20000
RLADB VCLAMP TREF 10000
RLADC TREF VDD 60000
RTAP TREF VREF 4000
VEN EN VSS 0
RBL BL VSS 1meg
RDONE DONE VSS 1meg
.control
tran 1n 40n
let supply = v(VDD)[length(v(VDD)) - 1]
let energy_pj = 0
meas tran charge1 integ i(VDD) from=0n to=10n
let energy = -charge1 * supply * 1e12
if energy > energy_pj
  let energy_pj = energy
end
meas tran charge2 integ i(VDD) from=10n to=40n
let energy = -charge2 * supply * 1e12
if energy > energy_pj
  let energy_pj = energy
end
print energy_pj
.endc
.end
