* poly resistors and switches of sense_amp at one corner
{{ header }}
VDD VDD 0 {vdd}
{%- for name, model in resistors.items() %}
{%- for length in lengths %}
V{{ name }}{{ loop.index0 }} {{ name }}{{ loop.index0 }} 0 1
X{{ name }}{{ loop.index0 }} {{ name }}{{ loop.index0 }} 0 0 sky130_fd_pr__{{ model }} L={{ length }} mult=1
{%- endfor %}
{%- endfor %}
VSRC SRC 0 {{ '%.4f' % v_source }}
{%- for name, switch in switches.items() %}
{%- if switch.model.startswith('pfet') %}
VD{{ name }} D{{ name }} 0 {vdd-{{ drop }}}
X{{ name }} D{{ name }} 0 VDD VDD sky130_fd_pr__{{ switch.model }} L={{ switch.l }} W={{ switch.w }} nf=1
{%- else %}
VD{{ name }} D{{ name }} 0 {{ '%.4f' % (v_source + drop) }}
X{{ name }} D{{ name }} VDD SRC 0 sky130_fd_pr__{{ switch.model }} L={{ switch.l }} W={{ switch.w }} nf=1
{%- endif %}
{%- endfor %}
.control
op
{%- for name in resistors %}
{%- for length in lengths %}
let r_{{ name }}_{{ loop.index0 }} = -1 / i(V{{ name }}{{ loop.index0 }})
print r_{{ name }}_{{ loop.index0 }}
{%- endfor %}
{%- endfor %}
{%- for name in switches %}
let r_{{ name }} = {{ drop }} / abs(i(VD{{ name }}))
print r_{{ name }}
{%- endfor %}
.endc
.end
