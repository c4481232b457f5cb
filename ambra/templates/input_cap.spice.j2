* capacitance on V_IN while the latch tracks
{{ header }}
{{ subcircuit }}
VDD VDD 0 {vdd}
VSIG VIN 0 DC {{ '%.4f' % v_in }} AC 1
VREF VREF 0 {{ '%.4f' % v_ref }}
VCLAMP VCLAMP 0 {{ '%.4f' % v_clamp }}
VSOURCE CS 0 {{ '%.4f' % v_source }}
VTRACK TRACK 0 {vdd}
VSAE SAE 0 0
X1 VDD 0 VIN VREF TRACK SAE OUTP OUTN sa_latch
XMCL VIN VCLAMP CS 0 sky130_fd_pr__{{ clamp.model }} L={{ clamp.l }} W={{ clamp.w }} nf=1
XMPRE VIN VDD VDD VDD sky130_fd_pr__{{ precharge.model }} L={{ precharge.l }} W={{ precharge.w }} nf=1
.control
ac lin 1 {{ frequency }} {{ frequency }}
let c_in = abs(imag(i(VSIG))) / (2 * pi * {{ frequency }})
print c_in
.endc
.end
