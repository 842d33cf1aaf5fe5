* Loop gain of the well follower, broken at its feedback input's gate, at {{ corner }}
.lib {{ library }} {{ corner }}

* Gear and 1000 Newton iterations per point, as the follower bench uses
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000

* resistor-free well diodes of the kit
{% for line in models %}
{{ line }}
{% endfor %}

* follower with its feedback input's gate on LOOP instead of WELL, ground on 0
.subckt loop_follower VCL PRE WELL DNW VDD LOOP
{% for line in follower %}
{{ line }}
{% endfor %}
.ends loop_follower

* rest of the tree on the well, diffusions at VDD and the deep n-well junctions
.subckt well_load WELL DNW VDD
{% for line in load_lines %}
{{ line }}
{% endfor %}
.ends well_load

VSUPPLY VDD 0 {{ vdd }}
{% for level in levels %}
{% set n = level.name | upper %}

* VCL held at {{ level.name }}. The inductor carries the closed loop's operating
* point from WELL to LOOP and opens the loop for AC, and the capacitor injects
* the AC source at LOOP.
VCL_{{ n }} VCL_{{ n }} 0 {{ level.volts }}
XFOLLOW_{{ n }} VCL_{{ n }} 0 WELL_{{ n }} DNW_{{ n }} VDD LOOP_{{ n }} loop_follower
XLOAD_{{ n }} WELL_{{ n }} DNW_{{ n }} VDD well_load
LBREAK_{{ n }} WELL_{{ n }} LOOP_{{ n }} {{ inductance }}
CBREAK_{{ n }} INJECT_{{ n }} LOOP_{{ n }} {{ capacitance }}
VINJECT_{{ n }} INJECT_{{ n }} 0 dc 0 ac 1
.nodeset {{ nodeset(n, level.volts) }}
{% endfor %}

.control
set num_threads=1
{% for temp in temps %}

* {{ temp }} degC, operating point
option temp={{ temp }}
op
{% for level in levels %}
{% for name, expression in op_values(level.name | upper) %}
let value = {{ expression }}
echo "RESULT t{{ temp }}.{{ level.name }}.{{ name }} $&value"
{% endfor %}
{% endfor %}

* {{ temp }} degC, the device quantities of the AC analysis's own operating point, and the
* loop gain -v(WELL) / v(LOOP), a frequency, real and imaginary part a point
ac dec {{ per_decade }} {{ "%g" | format(band[0]) }} {{ "%g" | format(band[1]) }}
{% for level in levels %}
{% set n = level.name | upper %}
{% set key = "t%s.%s" | format(temp, level.name) %}
{% for name, expression in ac_values(n) %}
let value = {{ expression }}
echo "RESULT {{ key }}.{{ name }} $&value"
{% endfor %}
let gain = -v(WELL_{{ n }}) / v(LOOP_{{ n }})
let points = length(frequency)
echo "RESULT {{ key }}.points $&points"
let k = 0
while k < points
let f = frequency[k]
let re = real(gain[k])
let im = imag(gain[k])
echo "RESULT {{ key }}.f.$&k $&f"
echo "RESULT {{ key }}.re.$&k $&re"
echo "RESULT {{ key }}.im.$&k $&im"
let k = k + 1
end
{% endfor %}
{% endfor %}
.endc
.end
