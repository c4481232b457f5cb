{%- import "latch_bench.j2" as bench -%}
* common-mode kick of the strobe on the held latch inputs
{{ header }}
{{ subcircuit }}
VDD VDD 0 {vdd}
{{ bench.source_block("", source, "{vdd*%.5f}" % source.cm_fraction, "{vdd*%.5f}" % source.cm_fraction) }}
{{ bench.strobe(timing) }}
X1 VDD 0 VIN VREF TRACK SAE OUTP OUTN sa_latch
.control
tran 20p {{ timing.t_sample }}n
meas tran held find v(x1.inp) at={{ timing.t_strobe }}n
meas tran lowest min v(x1.inp) from={{ timing.t_strobe }}n to={{ timing.t_sample }}n
meas tran highest max v(x1.inp) from={{ timing.t_strobe }}n to={{ timing.t_sample }}n
let kick_down = held - lowest
let kick_up = highest - held
print kick_down
print kick_up
.endc
.end
