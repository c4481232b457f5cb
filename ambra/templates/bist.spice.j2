{%- import "bist_parts.j2" as parts -%}
VDD VDD 0 {vdd}
VSS VSS 0 0
* the code index, and CODE's bits from it
VK K VSS 0
{%- for bit in range(bench.bits) %}
BCODE{{ bit }} CODE{{ bit }} VSS V={vdd}*(floor((v(K)+0.5)/{{ 2 ** bit }})-2*floor((v(K)+0.5)/{{ 2 ** (bit + 1) }}))
{%- endfor %}
RACCESS BL BL_COL {{ '%.6g' % bench.r_access }}
RCELL0 C0 VSS {{ '%.6g' % bench.cells[0].r }}
VWL0 WL0 VSS PWL(0 0 {{ bench.t_en_ns }}n 0 {{ bench.t_en_ns + bench.edge_ns }}n {vdd})
{%- for row in range(1, bench.rows) %}
RCELL{{ row }} C{{ row }} VSS {{ '%.6g' % bench.r_off }}
VWL{{ row }} WL{{ row }} VSS 0
{%- endfor %}
VEN EN VSS PWL(0 0 {{ bench.t_en_ns }}n 0 {{ bench.t_en_ns + bench.edge_ns }}n {vdd})
.control
* V_REF(k) at every code
{{ parts.taps(bench) }}
let tap_error = 0
let k = 0
while k < {{ bench.codes }}
  let deviation = abs(vref[k] - k * step) / step
  if deviation > tap_error
    let tap_error = deviation
  end
  let k = k + 1
end
print vref
let void = 0
let reads = 0
* the cells of the self-test: {% for cell in bench.cells %}{{ cell.name }} {{ '%.6g' % cell.r }} ohm{{ ', ' if not loop.last }}{% endfor %}
compose cell_r values{% for cell in bench.cells %} {{ '%.6g' % cell.r }}{% endfor %}
compose guess values{% for cell in bench.cells %} {{ cell.guess }}{% endfor %}
let cell_vin = vector({{ bench.cells | length }}) * 0
let cell_code = vector({{ bench.cells | length }}) * 0
let vos = vector({{ bench.cells | length }}) * 0
let ci = 0
while ci < {{ bench.cells | length }}
{{ parts.sweep(bench) | indent(2, true) }}
  let ci = ci + 1
end
* the offset of the PMOS-only range from the lowest cell, and of the NMOS range from the R_ON cell
let ci = 0
let up = 1
{{ parts.offset(bench) }}
let ci = 1
let up = 2
{{ parts.offset(bench) }}
let vos_low = vos[0]
let vos_high = vos[1]
let split = {{ '%.5f' % bench.split_fraction }}
{{ parts.error(bench, "error_steps" ~ bench.bits) }}
let tap_error_steps = tap_error
let vos_low_mv = vos_low * 1000
let vos_high_mv = vos_high * 1000
print tap_error_steps
print vos_low_mv
print vos_high_mv
{%- for cell in bench.cells %}
let code_{{ cell.name }} = cell_code[{{ loop.index0 }}]
let vin_{{ cell.name }}_mv = cell_vin[{{ loop.index0 }}] * 1000
print code_{{ cell.name }}
print vin_{{ cell.name }}_mv
{%- endfor %}
print reads
.endc
