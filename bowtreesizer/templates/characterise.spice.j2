* {{ title }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }} seed={{ seed }}

* shared drain and gate
VDRAIN DRAIN 0 {{ vds_threshold }}
VGATE GATE 0 0
{% for instance in instances %}

* sample {{ loop.index0 }} behind its own drain sense source
VS{{ loop.index0 }} DRAIN D{{ loop.index0 }} 0
{{ instance.line }}
.save i(VS{{ loop.index0 }}){% for probe in probes %} @{{ instance.probe }}[{{ probe }}]{% endfor %}

{% endfor %}
{% for junction in junctions %}

* junction-only device {{ loop.index0 }}, read through its drain diode
{{ junction.line }}
.save @{{ junction.probe }}[ibd]
{% endfor %}

.control
set num_threads=1
set wr_vecnames
{% for temp in temperatures %}

* threshold sweep at {{ temp }} degC
option temp={{ temp }}
alter VDRAIN dc={{ vds_threshold }}
dc VGATE {{ gate_start }} {{ gate_stop }} {{ gate_step }}
set wr_singlescale
wrdata {{ folder }}/sweep_{{ loop.index0 }}.txt{% for instance in instances %} i(VS{{ loop.index0 }}){% endfor %}

unset wr_singlescale

* zero-VGS point at {{ temp }} degC
alter VDRAIN dc={{ vds_zero }}
op
wrdata {{ folder }}/zero_{{ loop.index0 }}.txt all
echo "CHARACTERISE temperature {{ temp }} done"
{% endfor %}
echo "CHARACTERISE END"
.endc
.end
