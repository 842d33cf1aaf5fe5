* Session of {{ cell }} at {{ corner }}, every select on a source of its own
{% if header %}
.include {{ header }}
{% else %}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
{% endif %}
.include {{ netlist }}
* Hold the truncation error tight. With the default, a step of milliseconds
* across one detector's snap can leave the other latch half set.
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000 trtol=1

* supply and a precharge pulse that follows it
VSUPPLY VDD 0 {{ vdd }}
VPRESHAPE PRESHAPE 0 PWL(0 0 {{ pre_rise }} 0 {{ pre_rise + edge }} 1 {{ pre_fall }} 1 {{ pre_fall + edge }} 0)
VPREON PREON 0 1
BPRE PRE 0 V=V(VDD)*V(PRESHAPE)*V(PREON)

* select lines
{% for port in selects %}
V{{ port }} {{ port }} 0 0
{% endfor %}

* VCL held at a level before the precharge, released after the first edge
VHOLD HOLD 0 {{ hold }}
VGRIP GRIP 0 PWL(0 1 {{ release_hold }} 1 {{ release_hold + edge }} 0)
SHOLD HOLD VCL GRIP 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21

* ramp of VCL for its capacitance, connected only in the ramp run
VRAMPSHAPE RAMPSHAPE 0 PWL(0 0 {{ ramp_start }} 0 {{ ramp_end }} 1)
VRAMPLOW RAMPLOW 0 {{ hold }}
VRAMPHIGH RAMPHIGH 0 {{ hold }}
BRAMP RAMPSOURCE 0 V=V(RAMPLOW)+(V(RAMPHIGH)-V(RAMPLOW))*V(RAMPSHAPE)
VRAMPSENSE RAMPSOURCE RAMP 0
VRAMPGRIP RAMPGRIP 0 0
SRAMP RAMP VCL RAMPGRIP 0 hold_switch

* core
{{ core }}

* receiving inverters and wiring on OUT1 and OUT2
{% for line in loads %}
{{ line }}
{% endfor %}

.control
set num_threads=1
{% for probe in probes %}
let base = @{{ probe.device }}[delvto]
echo "RESULT {{ probe.name }}.base $&base"
{% endfor %}
.endc
.end
