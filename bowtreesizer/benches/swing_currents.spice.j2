* Channel current of shifted DUTs over the swing at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }}

* drain bias, stepped over the swing
VDRAIN DRAIN 0 {{ levels[0] }}

* one DUT for each threshold shift
{% for line in duts %}
{{ line }}
{% endfor %}

.control
set num_threads=1
option temp={{ temp }}

* shift each DUT on top of the corner's delvto
{% for shift in shifts %}
let unshifted = @{{ probes[loop.index0] }}[delvto]
let shifted = unshifted + {{ "%.6f" | format(shift) }}
alter @{{ probes[loop.index0] }}[delvto] = $&shifted
let applied = @{{ probes[loop.index0] }}[delvto] - unshifted
echo "RESULT s{{ loop.index0 }}.applied $&applied"
{% endfor %}
{% for level in levels %}
{% set level_index = loop.index0 %}

* drain at {{ level }} V
alter VDRAIN dc={{ level }}
op
{% for probe in probes %}
let channel = @{{ probe }}[id]
echo "RESULT v{{ level_index }}.s{{ loop.index0 }} $&channel"
{% endfor %}
{% endfor %}
.endc
.end
