* DUT drain-terminal current at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }}

* drain bias and 0 V sense sources
VDRAIN DRAIN 0 {{ vds }}
VSENSE DRAIN SENSE 0
VSENSE_BARE DRAIN SENSE_BARE 0

* DUT with the leaf cell's drawn diffusions
{{ dut }}

* same DUT without ad, as, pd and ps
{{ bare }}

.control
set num_threads=1
{% for temp in temps %}

* operating point at {{ temp }} degC
option temp={{ temp }}
op
let terminal = i(VSENSE)
let channel = @{{ probe }}[id]
let junction = @{{ probe }}[ibd]
let substrate = @{{ probe }}[isub]
let gidl = @{{ probe }}[igidl]
let gate_drain = @{{ probe }}[igd]
let gate_channel = @{{ probe }}[igcd]
let terminal_bare = i(VSENSE_BARE)
let channel_bare = @{{ bare_probe }}[id]
let junction_bare = @{{ bare_probe }}[ibd]
echo "RESULT t{{ temp }}.terminal $&terminal"
echo "RESULT t{{ temp }}.channel $&channel"
echo "RESULT t{{ temp }}.junction $&junction"
echo "RESULT t{{ temp }}.substrate $&substrate"
echo "RESULT t{{ temp }}.gidl $&gidl"
echo "RESULT t{{ temp }}.gate_drain $&gate_drain"
echo "RESULT t{{ temp }}.gate_channel $&gate_channel"
echo "RESULT t{{ temp }}.terminal_bare $&terminal_bare"
echo "RESULT t{{ temp }}.channel_bare $&channel_bare"
echo "RESULT t{{ temp }}.junction_bare $&junction_bare"
{% endfor %}
.endc
.end
