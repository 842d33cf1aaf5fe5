* Static current of {{ cell }} by source, reference selected, at {{ corner }}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000

* supply, one sense source per group of devices on VDD, and the precharge pulse
VSUPPLY VDD 0 {{ vdd }}
{% for group in groups %}
V_{{ group }} VDD VDD_{{ group }} 0
{% endfor %}
VSELECTS VDD SEL_HIGH 0
VDUTS VSS_DUTS 0 0
VPRE PRE 0 PWL(0 0 {{ pre_rise }} 0 {{ pre_rise + edge }} {{ vdd }} {{ pre_fall }} {{ vdd }} {{ pre_fall + edge }} 0)

* VCL held at the level where the last discharge stopped, released before the precharge
VHOLD HOLD 0 {{ hold }}
VGRIP GRIP 0 PWL(0 1 {{ release_hold }} 1 {{ release_hold + edge }} 0)
SHOLD HOLD VCL GRIP 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e21

* flattened core, each device's VDD terminals on its group's sense source
{% for line in lines %}
{{ line }}
{% endfor %}

* receiving inverters and wiring on OUT1 and OUT2
{% for line in loads %}
{{ line }}
{% endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}

* charge of the precharge, from the release of the hold to the settling after PRE
meas tran precharge_charge integ i(VSUPPLY) from=0 to={{ settled }}
echo "RESULT precharge_charge $&precharge_charge"

* mean currents while VCL waits near its precharged level
{% for group in groups %}
meas tran {{ group }} avg i(V_{{ group }}) from={{ start }} to={{ stop }}
echo "RESULT {{ group }} $&{{ group }}"
{% endfor %}
meas tran selects avg i(VSELECTS) from={{ start }} to={{ stop }}
meas tran duts avg i(VDUTS) from={{ start }} to={{ stop }}
meas tran supply avg i(VSUPPLY) from={{ start }} to={{ stop }}
meas tran vcl_start find v(VCL) at={{ start }}
meas tran vcl_stop find v(VCL) at={{ stop }}
{% for name, node in leaves.items() %}
meas tran {{ name }} avg v({{ node }}) from={{ start }} to={{ stop }}
echo "RESULT {{ name }} $&{{ name }}"
{% endfor %}
echo "RESULT selects $&selects"
echo "RESULT duts $&duts"
echo "RESULT supply $&supply"
echo "RESULT vcl_start $&vcl_start"
echo "RESULT vcl_stop $&vcl_stop"
.endc
.end
