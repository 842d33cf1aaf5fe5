* Charge of the path diffusions at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }} method=gear

{% if current %}
* every diffusion as the drain of its own device, charged by a steady current
INODE 0 NODE DC {{ current }}
.ic v(NODE)={{ low }}
{% else %}
* every diffusion as the drain of its own device, the node ramped up
VNODE NODE 0 PWL(0 {{ low }} {{ ramp }} {{ high }})
{% endif %}
{% for line in devices %}
{{ line }}
{% endfor %}

.control
set num_threads=1
option temp={{ temp }}
{% if current %}
tran {{ step }} {{ ramp }} uic
meas tran rise when v(NODE)={{ high }} rise=1
let charge = {{ current }} * rise
{% else %}
tran {{ step }} {{ ramp }}
meas tran drawn integ i(VNODE) from=0 to={{ ramp }}
let charge = -drawn
{% for start, stop in segments %}
meas tran part integ i(VNODE) from={{ start }} to={{ stop }}
let segment = -part
echo "RESULT segment{{ loop.index0 }} $&segment"
{% endfor %}
{% endif %}
echo "RESULT charge $&charge"
.endc
.end
