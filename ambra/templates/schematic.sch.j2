v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% for port in ports -%}
C {{ '{' }}{{ port.kind }}.sym{{ '}' }} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor -%}
{% for inst in instances -%}
C {{ '{' }}{{ inst.symbol }}{{ '}' }} {{ inst.x }} {{ inst.y }} 0 0 {name={{ inst.name }}
{% for key, value in inst.attributes.items() -%}
{{ key }}={{ value }}
{% endfor -%}
}
{% for pin in inst.pins -%}
C {lab_pin.sym} {{ pin.x }} {{ pin.y }} 0 {{ pin.flip }} {name=l{{ inst.name }}_{{ pin.name }} lab={{ pin.net }}}
{% endfor -%}
{% endfor -%}
{% if code -%}
C {code_shown.sym} {{ code_x }} 0 0 0 {name=commands only_toplevel=false value="{{ code }}"}
{% endif -%}
