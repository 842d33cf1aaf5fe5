* Edges and supply charge of the {{ title }} detectors at {{ corner }}, {{ temp }} degC and {{ vdd }} V
.lib {{ library }} {{ corner }}

* Integrate with gear, because VCL ramps over milliseconds while the outputs
* switch in nanoseconds. A trtol of 1 resolves the edges, which the default
* steps over with one or two points.
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000 itl4=100 trtol={{ trtol }}
{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for line in cell.lines %}
{{ line }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}

VSUPPLY VDD 0 {{ vdd }}
{% for unit in units %}

* {{ unit.key }}, VCL through VM = {{ "%.4f" | format(unit.ramp.vm) }} V at {{ slope }} V/s
VCL_{{ unit.key }} VCL_{{ unit.key }} 0 {{ unit.pwl }}
VPRE_{{ unit.key }} PRE_{{ unit.key }} 0 {{ unit.pre_pwl }}
VDD_{{ unit.key }} VDD VDD_{{ unit.key }} 0
VSS_{{ unit.key }} VSS_{{ unit.key }} 0 0
VDDR_{{ unit.key }} VDD VDDR_{{ unit.key }} 0
VSSR_{{ unit.key }} VSSR_{{ unit.key }} 0 0
X{{ unit.key }} VCL_{{ unit.key }} PRE_{{ unit.key }} OUT_{{ unit.key }} VDD_{{ unit.key }} VSS_{{ unit.key }} {{ unit.cell }}
XR{{ unit.key }} OUT_{{ unit.key }} Y_{{ unit.key }} VDDR_{{ unit.key }} VSSR_{{ unit.key }} {{ receiver }}
C{{ unit.key }} OUT_{{ unit.key }} 0 {{ unit.load }}

* start the operating point on the reset branch, STAGE and OUT low
.nodeset v(X{{ unit.key }}.STAGE)=0 v(OUT_{{ unit.key }})=0{% if unit.structure == "latch" %} v(X{{ unit.key }}.Y)={{ vdd }}{% endif %}
{% endfor %}

* keep only the traces that the reader needs
.save{% for unit in units %} v(VCL_{{ unit.key }}) v(OUT_{{ unit.key }}) i(VDD_{{ unit.key }}) i(VSS_{{ unit.key }}) i(VDDR_{{ unit.key }}) i(VSSR_{{ unit.key }}){% endfor %}


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option temp={{ temp }}
tran 1n {{ stop }} 0 {{ max_step }}
wrdata {{ folder }}/edge.txt{% for unit in units %} v(VCL_{{ unit.key }}) v(OUT_{{ unit.key }}) i(VDD_{{ unit.key }}) i(VSS_{{ unit.key }}) i(VDDR_{{ unit.key }}) i(VSSR_{{ unit.key }}){% endfor %}

* print the point count in two parts, because echo rounds it to six digits
let points = length(time)
let thousands = floor(points / 1000)
let ones = points - 1000 * thousands
echo "RESULT edge.thousands $&thousands"
echo "RESULT edge.ones $&ones"
.endc
.end
