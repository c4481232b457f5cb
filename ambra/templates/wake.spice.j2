{%- import "read_bench.j2" as bench_parts -%}
VDD VDD 0 PWL(0 0 {{ bench.ramp_ns }}n {vdd})
VSS VSS 0 0
{{ bench_parts.code(bench.trim, bench.code_bits) }}
{{ bench_parts.access(bench) }}
{{ bench_parts.cells(bench, lines) }}
VPEVEN PEVEN VSS 0
VPODD PODD VSS {vdd}
{{ bench_parts.schedule("EN", wake.enable, bench) }}
{%- for row in range(bench.rows) %}
{{ bench_parts.schedule("WL" ~ row, wake.word_lines[row], bench) }}
{%- endfor %}
.control
* VDD ramps from zero, and rows 0 (R_OFF) and 1 (R_ON) are read in turn on sense_top at the trim code
tran {{ bench.step_ps }}p {{ '%.6g' % wake.stop }}n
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
meas tran idle avg i(VDD) from={{ '%.6g' % (wake.stop - bench.idle_ns) }}n to={{ '%.6g' % wake.stop }}n
let idle_ua = -idle * 1e6
print wake_ns
print idle_ua
.endc
