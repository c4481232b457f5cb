{%- import "read_bench.j2" as bench_parts -%}
.param wake=1
VDD VDD 0 PWL(0 {vdd*(1-wake)} {{ bench.ramp_ns }}n {vdd})
VSS VSS 0 0
{{ bench_parts.ladder(bench) }}
{{ bench_parts.cells(bench, lines) }}
VPEVEN PEVEN VSS PWL(0 0 {{ '%.6g' % bench.flip_ns }}n 0 {{ '%.6g' % (bench.flip_ns + bench.edge_ns) }}n {vdd*(1-wake)})
VPODD PODD VSS PWL(0 {vdd} {{ '%.6g' % bench.flip_ns }}n {vdd} {{ '%.6g' % (bench.flip_ns + bench.edge_ns) }}n {vdd*wake})
{{ bench_parts.schedule("ENP", pattern.enable, bench) }}
{{ bench_parts.schedule("ENW", wake.enable, bench) }}
BEN EN VSS V=wake*v(ENW)+(1-wake)*v(ENP)
{%- for row in range(bench.rows) %}
{{ bench_parts.schedule("WLP" ~ row, pattern.word_lines[row], bench) }}
{{ bench_parts.schedule("WLW" ~ row, wake.word_lines[row], bench) }}
BWL{{ row }} WL{{ row }} VSS V=wake*v(WLW{{ row }})+(1-wake)*v(WLP{{ row }})
{%- endfor %}
.control
* wake-up: VDD ramps from zero, and rows 0 and 1 are read in turn
tran {{ bench.wake_step_ps }}p {{ '%.6g' % wake.stop }}n
{{ bench_parts.start(bench) }}
let up_level = 0.9 * supply
meas tran vdd_up when v(VDD)=$&up_level rise=1
{%- for read in wake.reads %}
{{ bench_parts.read(loop.index0, read, bench, energy=False) }}
{%- endfor %}
* from VDD at 90% to the first read of the last unbroken run of right reads
let wake_ns = ({{ '%.6g' % wake.reads[0].start }}e-9 - vdd_up) * 1e9
{%- for read in wake.reads %}
if right{{ loop.index0 }} = 0
  let wake_ns = ({{ '%.6g' % read.next_start }}e-9 - vdd_up) * 1e9
end
{%- endfor %}
set wake_value = $&wake_ns

* checkerboard, then its inverse read from the last row back, so that every read changes OUT
alterparam wake=0
reset
tran {{ bench.step_ps }}p {{ '%.6g' % pattern.stop }}n
{{ bench_parts.start(bench) }}
{%- for read in pattern.reads %}
{{ bench_parts.read(loop.index0, read, bench, energy=read.counted) }}
{%- endfor %}
meas tran idle avg i(VDD) from={{ '%.6g' % (pattern.stop - bench.idle_ns) }}n to={{ '%.6g' % pattern.stop }}n
let idle_ua = -idle * 1e6
let window_mv = (vin_off_low - vin_on_high) * 1000
print window_mv
print t_valid_ns
print energy_pj
print errors
print idle_ua
let wake_ns = $wake_value
print wake_ns
.endc
