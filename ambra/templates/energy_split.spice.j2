{#- Lines that the energy split adds to the read bench. Each source runs from VDD_part to VDD, so
    that its current has the sign of i(VDD). -#}

{% macro sources(parts) -%}
{%- for part in parts %}
VP{{ part }} VDD_{{ part }} VDD 0
{%- endfor %}
{%- endmacro %}

{% macro measures(name, window, parts, supply) -%}
{%- for part in parts %}
meas tran {{ name }}_{{ part }} integ i(VP{{ part }}) {{ window }}
print {{ name }}_{{ part }}
{%- endfor %}
print {{ name }}
{%- if supply %}
print supply
{%- endif %}
{%- endmacro %}
