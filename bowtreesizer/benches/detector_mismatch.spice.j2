* Threshold spread of {{ title }} at {{ corner }}, {{ samples }} samples, seed {{ seed }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000 seed={{ seed }}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for line in cell.lines %}
{{ line }}
{% endfor %}
.ends {{ cell.name }}

* detector samples alone on one VCL with PRE low, each drawing its own mismatch
VDD VDD 0 {{ vdd }}
VCL VCL 0 {{ start }}
{% for sample in range(samples) %}
XS{{ sample }} VCL 0 OUT{{ sample }} VDD 0 {{ cell.name }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option temp={{ temp }}
dc VCL {{ start }} 0 -{{ step }}
wrdata {{ folder }}/mismatch.txt{% for sample in range(samples) %} v({{ "OUT%d" % sample if probe == "OUT" else "XS%d.%s" % (sample, probe) }}){% endfor %}

let points = length(v(VCL))
echo "RESULT mismatch.points $&points"
.endc
.end
