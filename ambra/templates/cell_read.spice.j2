* read path at one cell, clamp on its ladder tap
{{ header }}
VDD VDD 0 {vdd}
VCLAMP VCLAMP 0 {{ '%.6f' % v_clamp }}
RL VDD VIN {{ '%.6g' % r_load }}
XMCL VIN VCLAMP BL 0 sky130_fd_pr__{{ clamp.model }} L={{ clamp.l }} W={{ clamp.w }} nf=1
RCELL BL 0 {resistance}
.param resistance={{ '%.6g' % resistances[0] }}
.control
{%- for resistance in resistances %}
alterparam resistance = {{ '%.6g' % resistance }}
reset
op
let vin{{ loop.index0 }} = v(VIN)
print vin{{ loop.index0 }}
{%- endfor %}
.endc
.end
