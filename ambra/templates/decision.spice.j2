{%- import "latch_bench.j2" as bench -%}
* sa_latch decisions across the input common mode
{{ header }}
{{ subcircuit }}
VDD VDD 0 {vdd}
{{ bench.strobe(timing) }}
{%- for point in points %}
{{ bench.source_block(loop.index0, source, "DC %.6f" % (point.v_cm + point.v_diff / 2), "DC %.6f" % (point.v_cm - point.v_diff / 2)) }}
X{{ loop.index0 }} VDD 0 VIN{{ loop.index0 }} VREF{{ loop.index0 }} TRACK SAE OUTP{{ loop.index0 }} OUTN{{ loop.index0 }} sa_latch
{%- endfor %}
.control
tran 50p {{ timing.t_stop }}n
{%- for point in points %}
let difference{{ loop.index0 }} = v(OUTP{{ loop.index0 }}) - v(OUTN{{ loop.index0 }})
meas tran decision{{ loop.index0 }} find difference{{ loop.index0 }} at={{ timing.t_sample }}n
{%- endfor %}
.endc
.end
