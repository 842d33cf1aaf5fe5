* Channel current of shifted DUTs at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }}

* drain bias
VDRAIN DRAIN 0 {{ vds }}

* one DUT for each threshold shift
{% for line in duts %}
{{ line }}
{% endfor %}

.control
set num_threads=1

* shift each DUT on top of the corner's delvto
{% for shift in shifts %}
let shifted = @{{ probes[loop.index0] }}[delvto] + {{ "%.6f" | format(shift) }}
alter @{{ probes[loop.index0] }}[delvto] = $&shifted
{% endfor %}
{% for temp in temps %}

* operating point at {{ temp }} degC
option temp={{ temp }}
op
{% for probe in probes %}
let channel = @{{ probe }}[id]
echo "RESULT t{{ temp }}.s{{ loop.index0 }} $&channel"
{% endfor %}
let junction = @{{ probes[0] }}[ibd]
echo "RESULT t{{ temp }}.junction $&junction"
{% endfor %}
.endc
.end
