{%- import "read_bench.j2" as bench_parts -%}
VDD VDD 0 {vdd}
VSS VSS 0 0
{{ bench_parts.ladder(bench) }}
{{ bench_parts.access(bench) }}
{{ bench_parts.cells(bench, lines) }}
VPEVEN PEVEN VSS PWL(0 0 {{ '%.6g' % bench.flip_ns }}n 0 {{ '%.6g' % (bench.flip_ns + bench.edge_ns) }}n {vdd})
VPODD PODD VSS PWL(0 {vdd} {{ '%.6g' % bench.flip_ns }}n {vdd} {{ '%.6g' % (bench.flip_ns + bench.edge_ns) }}n 0)
{{ bench_parts.schedule("EN", pattern.enable, bench) }}
{%- for row in range(bench.rows) %}
{{ bench_parts.schedule("WL" ~ row, pattern.word_lines[row], bench) }}
{%- endfor %}
.control
* checkerboard, then its inverse read from the last row back, so that every read changes OUT
tran {{ bench.step_ps }}p {{ '%.6g' % pattern.stop }}n
{{ bench_parts.start(bench) }}
{%- for read in pattern.reads %}
{{ bench_parts.read(loop.index0, read, bench, energy=read.counted) }}
{%- endfor %}
let window_mv = (vin_off_low - vin_on_high) * 1000
print window_mv
print t_valid_ns
print energy_pj
print errors
.endc
