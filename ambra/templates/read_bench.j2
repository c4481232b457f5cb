{#- shared parts of the read benches: ladder stand-in, CODE, cells, enable and word-line schedules, and the
    measurement of each read -#}

{% macro ladder(bench) -%}
RLADA VSS TREF {{ '%.6g' % bench.r_below_ref }}
RLADC TREF VDD {{ '%.6g' % bench.r_above_ref }}
RTAP TREF VREF {{ '%.6g' % bench.r_tap_switch }}
CREF VREF VSS {{ '%.4g' % bench.c_vref }}
{%- endmacro %}

{% macro access(bench) -%}
RACCESS BL BL_COL {{ '%.6g' % bench.r_access }}
{%- endmacro %}

{#- CODE held at one value, bit 0 first -#}
{% macro code(value, bits) -%}
{%- for bit in range(bits) %}
VCODE{{ bit }} CODE{{ bit }} VSS {{ '{vdd}' if (value // 2 ** bit) % 2 else '0' }}
{%- endfor %}
{%- endmacro %}

{#- A cell is R_OFF, or R_OFF in parallel with the resistance that makes it R_ON while its pattern
    line is high. -#}
{% macro cells(bench, lines) -%}
.model CELLSWITCH sw vt={vdd/2} vh=0.1 ron=1m roff=1e12
{%- for row in range(bench.rows) %}
RCELL{{ row }} C{{ row }} VSS {{ '%.6g' % bench.r_off }}
RON{{ row }} C{{ row }} S{{ row }} {{ '%.6g' % bench.r_parallel }}
SCELL{{ row }} S{{ row }} VSS {{ lines[row] }} VSS CELLSWITCH
{%- endfor %}
{%- endmacro %}

{% macro schedule(name, times, bench) -%}
{%- if times %}
V{{ name }} {{ name }} VSS PWL(0 0{% for t in times %} {{ '%.6g' % t }}n 0 {{ '%.6g' % (t + bench.edge_ns) }}n {vdd} {{ '%.6g' % (t + bench.high_ns) }}n {vdd} {{ '%.6g' % (t + bench.high_ns + bench.edge_ns) }}n 0{% endfor %})
{%- else %}
V{{ name }} {{ name }} VSS 0
{%- endif %}
{%- endmacro %}

{#- One read that starts at t_start: V_IN when ISO opens, OUT at the sampling time, enable to valid
    output where this read and the one before it are right, and the charge over the cycle. -#}
{% macro read(index, read, bench, energy=True) -%}
meas tran vin{{ index }} find v({{ bench.probe }}.vin) when v({{ bench.probe }}.track)=$&half fall=1 td={{ '%.6g' % read.start }}n
meas tran out{{ index }} find v(OUT) at={{ '%.6g' % (read.start + bench.sample_ns) }}n
{%- if energy %}
meas tran charge{{ index }} integ i(VDD) from={{ '%.6g' % read.start }}n to={{ '%.6g' % (read.start + bench.cycle_ns) }}n
let energy = -charge{{ index }} * supply * 1e12
if energy > energy_pj
  let energy_pj = energy
end
{%- endif %}
let right{{ index }} = 0
{%- if read.expected %}
if out{{ index }} > half
{%- else %}
if out{{ index }} < half
{%- endif %}
  let right{{ index }} = 1
end
if right{{ index }} = 0
  let errors = errors + 1
end
{%- if read.expected %}
let vin_off = vin{{ index }}
if vin_off < vin_off_low
  let vin_off_low = vin_off
end
{%- else %}
let vin_on = vin{{ index }}
if vin_on > vin_on_high
  let vin_on_high = vin_on
end
{%- endif %}
{%- if read.counted %}
if right{{ index }} = 1
  if right{{ index - 1 }} = 1
    meas tran valid{{ index }} when v(OUT)=$&half {{ 'rise' if read.expected else 'fall' }}=1 td={{ '%.6g' % read.start }}n
    let delay = (valid{{ index }} - {{ '%.6g' % (read.start + bench.edge_ns / 2) }}e-9) * 1e9
    if delay > t_valid_ns
      let t_valid_ns = delay
    end
  end
end
{%- endif %}
{%- endmacro %}

{% macro start(bench) -%}
let supply = v(VDD)[length(v(VDD)) - 1]
let half = supply / 2
let errors = 0
let t_valid_ns = 0
let energy_pj = 0
let vin_on_high = 0
let vin_off_low = 10
{%- endmacro %}
