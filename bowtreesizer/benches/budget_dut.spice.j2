* One unselected DUT with its drain at the held leaf level, at {{ corner }}
.lib {{ library }} {{ corner }}
.temp {{ temp }}
.options gmin={{ gmin }}

* drain held at the leaf level through a 0 V sense source
VLEAF LEAF 0 {{ level }}
VSENSE LEAF DRAIN 0

* DUT with the leaf cell's drawn diffusions
{{ dut }}

.control
set num_threads=1
op
let current = i(VSENSE)
echo "RESULT current $&current"
.endc
.end
