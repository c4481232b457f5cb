* ref_ladder: the trim tap's settled V_REF and source resistance, then V_REF after CODE jumps to the
* trim code from code 0 and from the top code, into the latch side's capacitance
{{ header }}
{{ subcircuit }}
VDD VDD 0 {vdd}
VSS VSS 0 0
.param draw=0{% for bit in range(bits) %} start{{ bit }}={{ trim[bit] }}{% endfor %}
{%- for bit in range(bits) %}
VCODE{{ bit }} CODE{{ bit }} 0 PWL(0 {start{{ bit }}*vdd} {{ jump_ns }}n {start{{ bit }}*vdd} {{ jump_ns + 0.1 }}n {{ '{vdd}' if trim[bit] else '0' }})
{%- endfor %}
XLAD VDD VSS{% for bit in range(bits) %} CODE{{ bit }}{% endfor %} VREF VCLAMP ref_ladder
CLOAD VREF 0 {{ '%.4g' % c_load }}
IDRAW VREF 0 {draw}
.control
op
let settled = v(VREF)
set final = $&settled
alterparam draw = 1e-6
reset
op
let r_source = ($final - v(VREF)) / 1e-6
print r_source
alterparam draw = 0
{%- for copy, start in starts.items() %}
{%- for bit in range(bits) %}
alterparam start{{ bit }} = {{ start[bit] }}
{%- endfor %}
reset
tran {{ step_ps }}p {{ stop_ns }}n
* the last time at which V_REF lies more than the error from its settled value
let outside = (abs(v(VREF) - $final) gt {{ error_v }}) * time
let settle_{{ copy }}_ns = (vecmax(outside) - {{ jump_ns }}e-9) * 1e9
let left_mv = abs(v(VREF)[length(time) - 1] - $final) * 1000
print settle_{{ copy }}_ns
print left_mv
{%- endfor %}
.endc
.end
