* Hand check of one {{ kind }} discharge of {{ cell }} at {{ corner }}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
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
* Sweep VCL down across the window, so that each point starts from the last
* and the latches trip as they do on a slow discharge.
dc VHOLD {{ high }} {{ low_end }} -{{ step }}
let discharge = -i(VHOLD)
let supply = -i(VSUPPLY)
wrdata currents.txt discharge supply
let points = length(discharge)
echo "RESULT points $&points"
.endc
.end
