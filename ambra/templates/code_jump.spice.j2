{%- import "read_bench.j2" as bench_parts -%}
VDD VDD 0 {vdd}
VSS VSS 0 0
.param cellon=0{% for bit in range(bench.code_bits) %} start{{ bit }}=0{% endfor %}
{%- for bit in range(bench.code_bits) %}
VCODE{{ bit }} CODE{{ bit }} VSS PWL(0 {start{{ bit }}*vdd} {{ jump }}n {start{{ bit }}*vdd} {{ jump + bench.edge_ns }}n {{ '{vdd}' if trim[bit] else '0' }})
{%- endfor %}
{{ bench_parts.access(bench) }}
VCELLON CELLON VSS {cellon*vdd}
{{ bench_parts.cells(bench, lines) }}
{{ bench_parts.schedule("EN", [enable], bench) }}
{{ bench_parts.schedule("WL0", [enable], bench) }}
{%- for row in range(1, bench.rows) %}
{{ bench_parts.schedule("WL" ~ row, [], bench) }}
{%- endfor %}
.control
* V_REF settled at the trim code
{%- for bit in range(bench.code_bits) %}
alterparam start{{ bit }} = {{ trim[bit] }}
{%- endfor %}
reset
op
let settled = v(xdut.vref)
set vref_settled = $&settled
set errors = 0
set vref_error = 0
set settle = 0
{%- for case in cases %}
* read {{ loop.index0 }}: {{ 'R_ON' if case.on else 'R_OFF' }} after CODE jumps from {{ case.start | reverse | join('') }} (bit 4 first)
{%- for bit in range(bench.code_bits) %}
alterparam start{{ bit }} = {{ case.start[bit] }}
{%- endfor %}
alterparam cellon = {{ 1 if case.on else 0 }}
reset
tran {{ bench.step_ps }}p {{ '%.6g' % stop }}n
let half = v(VDD)[length(v(VDD)) - 1] / 2
meas tran out find v(OUT) at={{ '%.6g' % (enable + bench.sample_ns) }}n
let wrong = 0
{%- if case.expected %}
if out < half
{%- else %}
if out > half
{%- endif %}
  let wrong = 1
end
let count = $errors + wrong
set errors = $&count
{%- if case.first %}
* the bitline when the switches open, and VCLAMP's move from before EN to that time
meas tran bl find v(BL) when v({{ bench.probe }}.track)=$&half fall=1 td={{ '%.6g' % enable }}n
meas tran clamp_at find v(xdut.vclamp) when v({{ bench.probe }}.track)=$&half fall=1 td={{ '%.6g' % enable }}n
meas tran clamp_before find v(xdut.vclamp) at={{ '%.6g' % (enable - 0.5) }}n
let bl_mv = bl * 1000
let kick_mv = (clamp_before - clamp_at) * 1000
set v_bl_{{ case.cell }} = $&bl_mv
set kick_{{ case.cell }} = $&kick_mv
{%- endif %}
meas tran vref_at_en find v(xdut.vref) at={{ '%.6g' % enable }}n
let error_mv = abs(vref_at_en - $vref_settled) * 1000
let worst = $vref_error
if error_mv > worst
  set vref_error = $&error_mv
end
* the last time before EN at which V_REF lies more than 2 mV from its settled value
let outside = (abs(v(xdut.vref) - $vref_settled) gt 0.002) * (time lt {{ '%.6g' % enable }}e-9) * time
let settle_ns = (vecmax(outside) - {{ '%.6g' % jump }}e-9) * 1e9
let slowest = $settle
if settle_ns > slowest
  set settle = $&settle_ns
end
{%- endfor %}
let errors = $errors
let vref_error_mv = $vref_error
let settle_ns = $settle
print errors
print vref_error_mv
print settle_ns
{%- for cell in ('on', 'off') %}
let v_bl_{{ cell }}_mv = $v_bl_{{ cell }}
let kick_{{ cell }}_mv = $kick_{{ cell }}
print v_bl_{{ cell }}_mv
print kick_{{ cell }}_mv
{%- endfor %}
.endc
