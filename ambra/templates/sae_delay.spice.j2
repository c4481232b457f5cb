* enable to TRACK and SAE of the SAE stage, with the latch as load, for each resistor length
{{ header }}
{{ subcircuit }}
.param length={{ lengths[0] }}
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 PWL(0 0 1n 0 1.1n {vdd})
VLEVEL LEVEL 0 {vdd/2}
* DONE stays low here, so RUNB follows ENB
ERUNB RUNB 0 ENB 0 1
{%- for line in lines %}
{{ line }}
{%- endfor %}
{%- for net, value in wiring.items() if value > 0 %}
CW{{ net }} {{ net }} 0 {{ '%.4g' % value }}
{%- endfor %}
XRD {{ resistor.p }} {{ resistor.m }} VSS sky130_fd_pr__{{ resistor.model }} L={length} mult=1
X1 VDD VSS LEVEL LEVEL TRACK SAE OUTP OUTN sa_latch
.control
{%- for length in lengths %}
alterparam length = {{ length }}
reset
tran 20p {{ t_stop }}n
meas tran delay{{ loop.index0 }} trig v(EN) val={{ half }} rise=1 targ v(TRACK) val={{ half }} fall=1
meas tran strobe{{ loop.index0 }} trig v(EN) val={{ half }} rise=1 targ v(SAE) val={{ half }} rise=1
print delay{{ loop.index0 }}
print strobe{{ loop.index0 }}
{%- endfor %}
.endc
.end
