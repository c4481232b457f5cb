{%- import "latch_bench.j2" as bench -%}
* latch offset gain run
{{ header }}
{% for subcircuit in subcircuits -%}
{{ subcircuit }}
{% endfor -%}
VDD VDD 0 {vdd}
{{ bench.strobe(timing) }}
{%- for i in range(count) %}
{{ bench.source_block(i, source, "DC %.6f" % v_cm, "DC %.6f" % v_cm) }}
X{{ i }} VDD 0 VIN{{ i }} VREF{{ i }} TRACK SAE OUTP{{ i }} OUTN{{ i }} latch{{ i }}
{%- endfor %}
.control
{#- copy 0 is the unshifted latch, and every other copy carries one threshold shift #}
{%- call(i) bench.bisect(count, search, timing, outputs) %}
  let plus = {{ '%.6f' % v_cm }} + vdiff[{{ i }}] / 2
  let minus = {{ '%.6f' % v_cm }} - vdiff[{{ i }}] / 2
  alter vsp{{ i }} dc = $&plus
  alter vsn{{ i }} dc = $&minus
{%- endcall %}
{% include "offset_report.j2" %}
.endc
.end
