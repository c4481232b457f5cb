{#- Parts of the self-test bench on sense_top, in the manner of "A Built-In Self-Test Structure (BIST)
    for Resistive RAMs Characterization", sections 3.1 and 3.2: the tap voltages, one read from the
    settled operating point at a code, the self-test sweep over a window of codes, the bisection of a
    range's offset, and the error of the self-test's report. Every value the script keeps lives in
    the const plot, since each analysis is destroyed once its figures are read. The script holds no
    double quote, where xschem would cut it. -#}

{#- V_REF(k) for every code from one DC sweep of the code index, with EN low. Leaves vref, supply,
    half and step. -#}
{% macro taps(bench) -%}
dc VK 0 {{ bench.codes - 1 }} 1
let supply_now = v(VDD)[0]
set taps = ( $&v({{ bench.vref }}) )
set supply_value = $&supply_now
destroy all
compose vref values $taps
let supply = $supply_value
let half = supply / 2
let step = supply / {{ bench.codes }}
{%- endmacro %}

{#- One read of the cell on row 0 at resistance rcell with CODE at code: EN rises from the operating
    point at that code, and the read ends when DONE rises. Leaves read_vin and read_low (1 where OUT is low, the cell read below the tap). A read that sets no DONE
    by the end of its window, or leaves OUT between the rails, counts in void. read_vin is V_IN a
    little before TRACK falls: the falling edge kicks V_IN down by some 20 mV within 0.1 ns, and V_IN
    at the edge's middle moved by up to 10 mV between step caps of 20 and 200 ps, where V_IN 0.3 ns
    before it agreed within 0.15 mV. -#}
{% macro read(bench) -%}
alter VK dc = $&code
alter RCELL0 = $&rcell
delete all
stop when v(DONE) > $&half
tran {{ bench.step_ps }}p {{ bench.stop_ns }}n
meas tran track_fall when v({{ bench.probe }}.track)=$&half fall=1
let vin_time = track_fall - {{ bench.vin_lead_ns }}e-9
meas tran vin_read find v({{ bench.probe }}.vin) at=$&vin_time
let last = length(time) - 1
let done_now = v(DONE)[last]
let out_now = v(OUT)[last]
set read_vin_value = $&vin_read
set read_done_value = $&done_now
set read_out_value = $&out_now
destroy all
let read_vin = $read_vin_value
let read_done = $read_done_value
let read_out = $read_out_value
let read_low = 0
if read_out < half
  let read_low = 1
end
if read_done < half
  echo bist read at code $&code of $&rcell ohm set no DONE
  let void = void + 1
end
if abs(read_out - half) < 0.3 * supply
  echo bist read at code $&code of $&rcell ohm left OUT between the rails
  let void = void + 1
end
let reads = reads + 1
{%- endmacro %}

{#- The code that the self-test reports for the window from win_first to win_last, whose reads left
    win_low: the first code read low going up. A window with no low read reports the code above it, so
    that a cell above the top tap, an open cell among them, reports the code above the ladder (32 for
    five bits). Leaves reported. -#}
{% macro reported_code(bench) -%}
let reported = win_last + 1
let k = win_last
while k >= win_first
  if win_low[k - win_first] > 0.5
    let reported = k
  end
  let k = k - 1
end
{%- endmacro %}

{#- The self-test sweep of cell ci: a first read at its guessed code gives V_IN, the expected flip is
    the first code whose V_REF lies above it, and the cell is read at every code from two below that
    to two above, within the ladder. Leaves cell_vin[ci] and cell_code[ci]. -#}
{% macro sweep(bench) -%}
let rcell = cell_r[ci]
let code = guess[ci]
{{ read(bench) }}
let cell_vin[ci] = read_vin
let guess_low = read_low
let expected = {{ bench.codes }}
let k = {{ bench.codes - 1 }}
while k >= 0
  if vref[k] > read_vin
    let expected = k
  end
  let k = k - 1
end
let win_first = expected - 2
if win_first < 0
  let win_first = 0
end
let win_last = expected + 2
if win_last > {{ bench.codes - 1 }}
  let win_last = {{ bench.codes - 1 }}
end
let win_low = vector(5) * 0
let code = win_first
while code <= win_last
  if code = guess[ci]
    let win_low[code - win_first] = guess_low
  else
{{ read(bench) | indent(4, true) }}
    let win_low[code - win_first] = read_low
  end
  let code = code + 1
end
{{ reported_code(bench) }}
let cell_code[ci] = reported
{%- endmacro %}

{#- The offset of one range: cell ci at the code it first reads low, whose V_IN lies below the
    transition level there, and a cell resistance found from the cell above it (index up) whose V_IN
    lies half a step above the tap, widened by a step where that still reads low, up to twice. Each step of the
    bisection reads at the resistance that interpolates ln R to the middle of the V_IN bracket, and
    keeps the V_IN it measures. Leaves vos[ci], V_REF at the code less the transition level. -#}
{% macro offset(bench) -%}
let code = cell_code[ci]
if code > {{ bench.codes - 1 }}
  echo bist cell $&ci reads high at every code of its window, so its range has no offset
  let void = void + 1
  let code = {{ bench.codes - 1 }}
end
let v_lo = cell_vin[ci]
let r_lo = ln(cell_r[ci])
* ln R against V_IN from this cell and the one above, or from the two lowest cells where the one above
* reads near VDD (an open cell)
let slope = (ln(cell_r[up]) - r_lo) / (cell_vin[up] - v_lo)
if cell_vin[up] > 0.95 * supply
  let slope = (ln(cell_r[1]) - ln(cell_r[0])) / (cell_vin[1] - cell_vin[0])
end
let v_hi = vref[code] + 0.5 * step
let tries = 0
let bracketed = 0
while tries < 2
  let r_hi = r_lo + (v_hi - v_lo) * slope
  let rcell = exp(r_hi)
{{ read(bench) | indent(2, true) }}
  if read_low = 0
    let bracketed = 1
    let v_hi = read_vin
    let tries = 2
  else
    let v_hi = read_vin + step
    let tries = tries + 1
  end
end
if bracketed = 0
  echo bist offset search of cell $&ci not bracketed
  let void = void + 1
end
let halving = 0
while halving < {{ bench.halvings }}
  let v_mid = (v_lo + v_hi) / 2
  let rcell = exp(r_lo + (v_mid - v_lo) * (r_hi - r_lo) / (v_hi - v_lo))
{{ read(bench) | indent(2, true) }}
  if read_low = 1
    let v_lo = read_vin
    let r_lo = ln(rcell)
  else
    let v_hi = read_vin
    let r_hi = ln(rcell)
  end
  let halving = halving + 1
end
let vos[ci] = vref[code] - (v_lo + v_hi) / 2
{%- endmacro %}

{#- The self-test error from vref, supply, vos_low (PMOS-only range, below split * supply), vos_high,
    and the V_IN and reported code of each cell in cell_vin and cell_code. T(k) = V_REF(k) - V_os of
    its range. A cell that first reads low at code c is reported as (c - 1/2) steps, so the error over
    the whole range is the largest distance from (c - 1/2) steps to T(c - 1) and to T(c), for c from 1
    to the top code, taken together with the error of each cell read end to end, in steps. Taps that
    are missing or outside the supply, cells whose values do not pair up, and any void read or search
    give no figure. -#}
{% macro error(bench, name) -%}
let checks = 0
if length(vref) <> {{ bench.codes }}
  echo bist has not {{ bench.codes }} taps
  let checks = checks + 1
else
  if vecmin(vref) < -0.01 * supply
    echo bist tap below ground
    let checks = checks + 1
  end
  if vecmax(vref) > 1.01 * supply
    echo bist tap above the supply
    let checks = checks + 1
  end
end
if length(cell_vin) <> length(cell_code)
  echo bist cells garbled
  let checks = checks + 1
end
if void > 0
  echo bist has void reads or searches
end
if checks + void = 0
  let levels = vref - vos_high
  let k = 0
  while k < {{ bench.codes }}
    if vref[k] < split * supply
      let levels[k] = vref[k] - vos_low
    end
    let k = k + 1
  end
  let worst = 0
  let c = 1
  while c < {{ bench.codes }}
    let report = (c - 0.5) * step
    let below = abs(report - levels[c - 1]) / step
    let above = abs(levels[c] - report) / step
    if below > worst
      let worst = below
    end
    if above > worst
      let worst = above
    end
    let c = c + 1
  end
  let range_steps = worst
  let i = 0
  while i < length(cell_vin)
    let cell_error = abs(cell_vin[i] - (cell_code[i] - 0.5) * step) / step
    if cell_error > worst
      let worst = cell_error
    end
    let i = i + 1
  end
  let {{ name }} = worst
  print {{ name }}
  print range_steps
else
  echo bist gives no {{ name }}: checks failed
end
{%- endmacro %}
