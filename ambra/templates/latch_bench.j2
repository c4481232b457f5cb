{#- shared parts of every sa_latch bench: strobe, input sources and the offset bisection -#}

{% macro strobe(timing) -%}
VTRACK TRACK 0 PWL(0 {vdd} {{ timing.t_open }}n {vdd} {{ timing.t_open_end }}n 0)
VSAE SAE 0 PWL(0 0 {{ timing.t_strobe }}n 0 {{ timing.t_strobe_end }}n {vdd})
{%- endmacro %}

{% macro source_block(suffix, source, plus, minus) -%}
VSP{{ suffix }} SP{{ suffix }} 0 {{ plus }}
VSN{{ suffix }} SN{{ suffix }} 0 {{ minus }}
RL{{ suffix }} SP{{ suffix }} VIN{{ suffix }} {{ '%.6g' % source.r_load }}
RREF{{ suffix }} SN{{ suffix }} VREF{{ suffix }} {{ '%.6g' % source.r_reference }}
CVIN{{ suffix }} VIN{{ suffix }} 0 {{ '%.4g' % source.c_vin }}
CVREF{{ suffix }} VREF{{ suffix }} 0 {{ '%.4g' % source.c_vref }}
{%- endmacro %}

{#- The inputs as a common mode and a difference source, which a search alters in place: a reset would
    parse the latch and the kit's models again at every strobe, 0.27 s of the 0.3 s that a strobe of
    the extracted latch took at tt. -#}
{% macro difference_block(source) -%}
VCM CM 0 {vcm}
VD D 0 0
ESP SP CM D 0 0.5
ESN SN CM D 0 -0.5
RL SP VIN {{ '%.6g' % source.r_load }}
RREF SN VREF {{ '%.6g' % source.r_reference }}
CVIN VIN 0 {{ '%.4g' % source.c_vin }}
CVREF VREF 0 {{ '%.4g' % source.c_vref }}
{%- endmacro %}

{#- Bisects the input difference of `count` copies, one strobe a step. The first two steps check
    that -span and +span bracket the decision. With search.wide, a copy that the span does not
    bracket starts the whole search again at the wide span. caller(i) gives the lines that set copy
    i to vdiff[i], and outputs(i) names its outputs. A 50 ps step cap gave offsets within 0.1 mV of
    a 10 ps cap, extracted, 6 samples at tt, ff_cold and ss_hot, in less than half the time. -#}
{% macro bisect(count, search, timing, outputs) -%}
{%- set slots = [count, 2] | max %}
let lo = vector({{ slots }}) * 0 - {{ search.span }}
let hi = vector({{ slots }}) * 0 + {{ search.span }}
let bracket = vector({{ slots }}) * 0
let vdiff = lo
let step = 0
{%- if search.get("wide") %}
let steps = {{ search.steps }}
while step < steps
{%- else %}
while step < {{ search.steps }}
{%- endif %}
  if step = 0
    let vdiff = lo
  else
    if step = 1
      let vdiff = hi
    else
      let vdiff = (lo + hi) / 2
    end
  end
{%- for i in range(count) %}
{{ caller(i) }}
{%- endfor %}
  tran 50p {{ timing.t_stop }}n
{%- for i in range(count) %}
  meas tran up{{ i }} find v({{ outputs(i)[0] }}) at={{ timing.t_sample }}n
  meas tran down{{ i }} find v({{ outputs(i)[1] }}) at={{ timing.t_sample }}n
  let margin = up{{ i }} - down{{ i }}
  set margin{{ i }} = $&margin
{%- endfor %}
  destroy all
{%- for i in range(count) %}
  let margin = $margin{{ i }}
  if step = 0
    if margin < 0
      let bracket[{{ i }}] = bracket[{{ i }}] + 1
    end
  end
  if step = 1
    if margin > 0
      let bracket[{{ i }}] = bracket[{{ i }}] + 1
    end
  end
  if step > 1
    if margin > 0
      let hi[{{ i }}] = vdiff[{{ i }}]
    else
      let lo[{{ i }}] = vdiff[{{ i }}]
    end
  end
{%- endfor %}
{%- if search.get("wide") %}
  if step = 1
    if steps = {{ search.steps }}
      let narrow = 0
{%- for i in range(count) %}
      if bracket[{{ i }}] < 2
        let narrow = 1
      end
{%- endfor %}
      if narrow = 1
        let lo = vector({{ slots }}) * 0 - {{ search.wide }}
        let hi = vector({{ slots }}) * 0 + {{ search.wide }}
        let bracket = vector({{ slots }}) * 0
        let steps = {{ search.wide_steps }}
        let step = -1
      end
    end
  end
{%- endif %}
  let step = step + 1
end
{%- endmacro %}
