{%- import "latch_bench.j2" as bench -%}
* latch offset gain run
{{ header }}
.param vcm={vdd*{{ '%.5f' % source.cm_fraction }}} vd0=0
{{ subcircuit }}
{{ bench.source_block(0, source, "{vcm+vd0/2}", "{vcm-vd0/2}") }}
X0 VDD 0 VIN0 VREF0 TRACK SAE OUTP0 OUTN0 latch0
VDD VDD 0 {vdd}
{{ bench.strobe(timing) }}
.control
{%- call(i) bench.bisect(1, search, timing, outputs) %}
  let value = vdiff[{{ i }}]
  alterparam vd{{ i }} = $&value
  reset
{%- endcall %}
{% include "offset_report.j2" %}
.endc
.end
