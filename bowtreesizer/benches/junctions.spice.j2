* Drain junctions of the path diffusions at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }}

* every diffusion as the drain of its own device, source and gate at 0 V
VNODE NODE 0 {{ levels[0] }}
{% for line in devices %}
{{ line }}
{% endfor %}

.control
set num_threads=1
{% for level in levels %}
{% set level_index = loop.index0 %}
alter VNODE dc={{ level }}
{% for temp in temps %}

* node at {{ level }} V, {{ temp }} degC
option temp={{ temp }}
op
{% for probe in probes %}
let junction = -@{{ probe }}[ibd]
echo "RESULT v{{ level_index }}.t{{ temp }}.d{{ loop.index0 }} $&junction"
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
