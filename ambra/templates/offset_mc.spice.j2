{%- import "latch_bench.j2" as bench -%}
* sa_latch offset monte carlo
{{ header }}
.option seed={{ seed }}
{{ subcircuit }}
VDD VDD 0 {vdd}
{{ bench.strobe(timing) }}
{%- for i in range(count) %}
{{ bench.source_block(i, source, "DC %.6f" % v_cm, "DC %.6f" % v_cm) }}
X{{ i }} {{ nets(i) | join(" ") }} sa_latch
{%- endfor %}
.control
{#- the sources are altered in place because a reset would read the whole model library again #}
{%- call(i) bench.bisect(count, search, timing, outputs) %}
  let plus = {{ '%.6f' % v_cm }} + vdiff[{{ i }}] / 2
  let minus = {{ '%.6f' % v_cm }} - vdiff[{{ i }}] / 2
  alter vsp{{ i }} dc = $&plus
  alter vsn{{ i }} dc = $&minus
{%- endcall %}
{% include "offset_report.j2" %}
.endc
.end
