* Zero-VGS current of one DUT at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }}

* drain at 0.4 V, gate, source and body on VSS
VDRAIN DRAIN 0 0.4
{{ device }}

.control
set num_threads=1
option temp={{ temp }}
op
let current = -i(VDRAIN)
echo "RESULT current $&current"
.endc
.end
