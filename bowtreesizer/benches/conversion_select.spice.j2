* One change of selection of {{ cell }} at {{ corner }}
{% if header %}
.include {{ header }}
{% else %}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
{% endif %}
.include {{ netlist }}
.options gmin={{ gmin }} method=gear

* supply, PRE low and VCL held below the window
VSUPPLY VDD 0 {{ vdd }}
VPRE PRE 0 0
VHOLD VCL 0 {{ hold }}

* select lines, from the first code to the second at {{ switch }} s
{% for line in lines %}
V{{ line.port }} {{ line.port }} 0 PWL(0 {{ line.before }} {{ switch }} {{ line.before }} {{ switch + edge }} {{ line.after }})
{% endfor %}

* core
{{ core }}

* receiving inverters and wiring on OUT1 and OUT2
{% for line in loads %}
{{ line }}
{% endfor %}

.control
set num_threads=1
tran {{ edge / 10 }} {{ stop }}
meas tran supply integ i(VSUPPLY) from={{ switch / 2 }} to={{ stop }}
let select_charge = supply
{% for line in lines if line.rising %}
meas tran line{{ loop.index }} integ i(V{{ line.port }}) from={{ switch / 2 }} to={{ stop }}
let select_charge = select_charge + line{{ loop.index }}
{% endfor %}
echo "RESULT select_charge $&select_charge"
.endc
.end
