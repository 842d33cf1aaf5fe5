* Rank-n shift of one DUT by delvto at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }}

* drain at {{ vds }} V, gate first held at minus the shift
VDRAIN DRAIN 0 {{ vds }}
VGATE GATE 0 {{ "%.6f" | format(-shift) }}
{{ dut }}

.control
set num_threads=1
option temp={{ temp }}

* unshifted DUT with its gate at minus the shift
op
let current = @{{ probe }}[id]
echo "RESULT gate.current $&current"

* unshifted DUT with its gate at 0 V
alter VGATE dc=0
op
let current = @{{ probe }}[id]
let threshold = @{{ probe }}[vth]
echo "RESULT plain.current $&current"
echo "RESULT plain.vth $&threshold"

* DUT shifted by delvto with its gate at 0 V
let shifted = @{{ probe }}[delvto] + {{ "%.6f" | format(shift) }}
alter @{{ probe }}[delvto] = $&shifted
op
let current = @{{ probe }}[id]
let threshold = @{{ probe }}[vth]
echo "RESULT shifted.current $&current"
echo "RESULT shifted.vth $&threshold"
.endc
.end
