* input pair threshold mismatch
{{ header }}
.option seed={{ seed }}
{%- if supply %}
VDD VDD 0 {{ supply }}
{%- endif %}
{%- for line in lines %}
{{ line }}
{%- endfor %}
.control
op
{%- for tag in ("wide", "narrow") %}
{%- for k in range(count) %}
let difference = v({{ tag }}a{{ k }}) - v({{ tag }}b{{ k }})
echo "{{ tag }}[{{ k }}] = $&difference"
{%- endfor %}
{%- endfor %}
.endc
.end
