{%- import "latch_bench.j2" as bench -%}
* charge that sa_latch draws from VDD over one strobe, which DONE ends, and its reset
{{ header }}
{{ subcircuit }}
VDD VDD 0 {vdd}
VIN VIN 0 {{ '%.4f' % v_in }}
VREF VREF 0 {{ '%.4f' % v_ref }}
VTRACK TRACK 0 PULSE({vdd} 0 {{ timing.t_open }}n 50p 50p {{ high_ns - timing.t_open }}n {{ cycle_ns }}n)
VSAE SAE 0 PULSE(0 {vdd} {{ timing.t_strobe }}n 50p 50p {{ strobe_ns }}n {{ cycle_ns }}n)
X1 VDD 0 VIN VREF TRACK SAE OUTP OUTN sa_latch
.control
tran 20p {{ 2 * cycle_ns }}n
meas tran charge integ i(VDD) from={{ cycle_ns }}n to={{ 2 * cycle_ns }}n
let q_latch = abs(charge)
print q_latch
.endc
.end
