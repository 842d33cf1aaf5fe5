* Discharge current, capacitance and detector stages of {{ cell }}, {{ kind }} selected, at {{ corner }}
.lib {{ library }} {{ corner }}
.include {{ netlist }}
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000 trtol=1

* supply, PRE low and VCL driven by a source
VSUPPLY VDD 0 {{ vdd }}
VPRE PRE 0 0
VHOLD VCL 0 DC {{ high }} PWL(0 {{ low }} {{ ramp }} {{ high }})

* core
{{ core }}

* receiving inverters and wiring on OUT1 and OUT2
{% for line in loads %}
{{ line }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
option temp={{ temp }}
{% for probe in shifts %}
let unshifted = @{{ probe.device }}[delvto]
let shifted = unshifted + {{ "%.9f" | format(probe.shift) }}
alter @{{ probe.device }}[delvto] = $&shifted
{% endfor %}

* charge that VCL takes from the hold level to the precharged level
tran {{ ramp / 200 }} {{ ramp }}
meas tran drawn integ i(VHOLD) from=0 to={{ ramp }}
let charge = -drawn
echo "RESULT charge $&charge"

* capacitance of each detector's starved stage, with VCL at the precharged level
op
{% for stage in stages %}
let stage_capacitance = 0
{% for term in stage.terms %}
let stage_capacitance = stage_capacitance + abs(@{{ term.device }}[{{ term.quantity }}])
{% endfor %}
echo "RESULT {{ stage.name }}.capacitance $&stage_capacitance"
{% endfor %}

* Sweep VCL down across the window, so that each point starts from the last
* and the latches trip as they do on a slow discharge. Save the loads'
* currents, because a device parameter outside a saved vector holds only
* its last point.
save all{% for stage in stages %} @{{ stage.load }}[id]{% endfor %}

dc VHOLD {{ high }} {{ low_end }} -{{ step }}
let discharge = -i(VHOLD)
let supply = -i(VSUPPLY)
{% for stage in stages %}
let {{ stage.name }}_load = abs(@{{ stage.load }}[id])
{% endfor %}
wrdata currents.txt discharge supply v(OUT1) v(OUT2){% for stage in stages %} {{ stage.name }}_load{% endfor %}

let points = length(discharge)
echo "RESULT points $&points"
.endc
.end
