{%- import "latch_bench.j2" as bench -%}
VDD VDD 0 {vdd}
VSS VSS 0 0
{{ bench.difference_block(source) }}
{{ bench.strobe(timing) }}
.param vcm={vdd*{{ '%.5f' % source.cm_fraction }}}
.control
{%- call(i) bench.bisect(1, search, timing, outputs) %}
  let value = vdiff[0]
  alter vd dc = $&value
{%- endcall %}
if bracket[0] = 2
  let offset_mv = (lo[0] + hi[0]) / 2 * 1000
  print offset_mv
else
  echo offset search not bracketed within {{ search.span_mv }} mV
end
.endc
