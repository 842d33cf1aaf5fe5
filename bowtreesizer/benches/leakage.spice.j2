* Off-branch leakage of {{ cell }} with DUT {{ index }} selected at {{ corner }}
{% if header %}
.include {{ header }}
{% else %}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
{% endif %}
.include {{ netlist }}
.options gmin={{ gmin }}

* supply, forced VCL and PRE low
VSUPPLY VDD 0 {{ vdd }}
VFORCE VCL 0 {{ levels[0].volts }}
VPRE PRE 0 0

* core with DUT {{ index }} selected
{{ core }}

* receiving inverters and wiring on OUT1 and OUT2
{% for line in loads %}
{{ line }}
{% endfor %}

.control
set num_threads=1

* shift the selected DUT to the weak end of rank n on top of the corner's own delvto
let unshifted = @{{ dut }}[delvto]
let shifted = unshifted + {{ "%.9f" | format(shift) }}
alter @{{ dut }}[delvto] = $&shifted
echo "RESULT delvto.unshifted $&unshifted"
echo "RESULT delvto.shifted $&shifted"
{% for level in levels %}

* operating point with VCL held at {{ level.name }}, {{ level.volts }} V
alter VFORCE dc={{ level.volts }}
op
let value = v(VCL)
echo "RESULT {{ level.name }}.vcl $&value"
let value = @{{ dut }}[delvto]
echo "RESULT {{ level.name }}.dut.delvto $&value"
{% for probe in probes %}
let value = @{{ probe.device }}[{{ probe.quantity }}]
echo "RESULT {{ level.name }}.{{ probe.key }}.{{ probe.quantity }} $&value"
{% endfor %}
{% endfor %}
.endc
.end
