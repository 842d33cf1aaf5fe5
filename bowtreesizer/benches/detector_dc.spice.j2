* Thresholds and supply currents of the detector candidates at {{ corner }}
.lib {{ library }} {{ corner }}

* Integrate with gear and allow 1000 Newton iterations per point, because the
* starved nodes carry femtoampere currents and the latches jump within a step.
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000 gminsteps=100 srcsteps=100
{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for line in cell.lines %}
{{ line }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}

* supplies, one per detector and per receiving inverter
VCL VCL 0 0
{% for unit in units %}
VDD_{{ unit.key }} VDD_{{ unit.key }} 0 {{ cases[0].vdd }}
VDDR_{{ unit.key }} VDDR_{{ unit.key }} 0 {{ cases[0].vdd }}
{% endfor %}

* detectors on one VCL, each OUT loaded by its receiving inverter and wiring
{% for unit in units %}
X{{ unit.key }} VCL PRE OUT_{{ unit.key }} VDD_{{ unit.key }} 0 {{ unit.cell }}
XR{{ unit.key }} OUT_{{ unit.key }} Y_{{ unit.key }} VDDR_{{ unit.key }} 0 {{ receiver }}
C{{ unit.key }} OUT_{{ unit.key }} 0 {{ unit.load }}
{% endfor %}

* Release PRE over the first {{ (1e3 * release) | round | int }} mV of each falling sweep, so a latch starts
* cleared and the sweep follows its reset branch. With PRE low throughout,
* the set state is a second operating point at every VCL, and a sudden
* release lets the Newton step land on it.
VPRE_LEVEL PRE_LEVEL 0 {{ "%.4f" | format(cases[0].start - release) }}
VPRE_HIGH PRE_HIGH 0 {{ cases[0].vdd }}
BPRE PRE 0 V = v(PRE_HIGH) * min(max((v(VCL) - v(PRE_LEVEL)) / {{ release }}, 0), 1)
.nodeset{% for unit in units %} v(X{{ unit.key }}.STAGE)=0{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{% for case in cases %}

* {{ case.name }}, {{ case.temp }} degC and {{ case.vdd }} V
option temp={{ case.temp }}
{% for unit in units %}
alter VDD_{{ unit.key }} dc={{ case.vdd }}
alter VDDR_{{ unit.key }} dc={{ case.vdd }}
{% endfor %}
alter VPRE_LEVEL dc={{ "%.4f" | format(case.start - release) }}
alter VPRE_HIGH dc={{ case.vdd }}
{% for sweep in ("fall", "rise") %}

* {{ case.name }}, VCL {{ "falling from" if sweep == "fall" else "rising to" }} the precharge level
{% if sweep == "fall" %}
dc VCL {{ "%.4f" | format(case.start) }} 0 -{{ step }}
{% else %}
dc VCL 0 {{ "%.4f" | format(case.start) }} {{ step }}
{% endif %}
wrdata {{ folder }}/{{ case.name }}_{{ sweep }}.txt{% for unit in units %} v(OUT_{{ unit.key }}) i(VDD_{{ unit.key }}) i(VDDR_{{ unit.key }}){% endfor %}

let points = length(v(VCL))
echo "RESULT {{ case.name }}.{{ sweep }}.points $&points"
{% endfor %}
{% endfor %}
.endc
.end
