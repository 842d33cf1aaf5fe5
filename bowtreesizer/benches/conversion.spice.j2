* One conversion cycle of {{ cell }}, {{ kind }} selected, at {{ corner }}
{% if header %}
.include {{ header }}
{% else %}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
{% endif %}
.include {{ netlist }}
* Hold the truncation error tight. With the default, a step of milliseconds
* across one detector's snap can leave the other latch half set.
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000 trtol=1{{ newton }}

* supply, precharge pulse and select lines of the {{ kind }}
VSUPPLY VDD 0 {{ vdd }}
VPRE PRE 0 PWL(0 0 {{ pre_rise }} 0 {{ pre_rise + edge }} {{ vdd }} {{ pre_fall }} {{ vdd }} {{ pre_fall + edge }} 0)

* VCL held where the last discharge stopped, released before the precharge
VHOLD HOLD 0 {{ hold }}
VGRIP GRIP 0 PWL(0 1 {{ release_hold }} 1 {{ release_hold + edge }} 0)
SHOLD HOLD VCL GRIP 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21

* core
{{ core }}

* receiving inverters and wiring on OUT1 and OUT2
{% for line in loads %}
{{ line }}
{% endfor %}

.control
set num_threads=1
{% for probe in shifts %}

* shift {{ probe.name }} by {{ "%.6f" | format(probe.shift) }} V on top of the corner's own delvto
let unshifted = @{{ probe.device }}[delvto]
let shifted = unshifted + {{ "%.9f" | format(probe.shift) }}
alter @{{ probe.device }}[delvto] = $&shifted
echo "RESULT {{ probe.name }}.delvto.unshifted $&unshifted"
echo "RESULT {{ probe.name }}.delvto.shifted $&shifted"
{% endfor %}

{% include "conversion_measure.spice.j2" %}
.endc
.end
