* Stall level of VCL on one selected path at {{ corner }}
.lib {{ library }} {{ corner }}
.options gmin={{ gmin }}
{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for line in cell.lines %}
{{ line }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}

* supply and precharge device, PRE held low
VSUPPLY VDD 0 {{ cases[0].vdd }}
VPRE PRE 0 0
{{ precharge }}
CLOAD VCL 0 {{ load }}

* level 1, child 0 selected, children 1 to 3 and the reference branch open
XL1 VCL N1 OPEN1_1 OPEN1_2 OPEN1_3 VDD 0 0 0 0 VDD VDD VDD VDD 0 tsense_node4
XL1_REF VCL OPEN1_REF 0 VDD VDD 0 tsense_switch

* levels 2 and 3, child 0 selected
XL2 N1 N2 OPEN2_1 OPEN2_2 OPEN2_3 VDD 0 0 0 0 VDD VDD VDD VDD 0 tsense_node4
XL3 N2 N3 OPEN3_1 OPEN3_2 OPEN3_3 VDD 0 0 0 0 VDD VDD VDD VDD 0 tsense_node4

* level 4, the selected leaf and three open leaves
XLEAF0 N3 VDD 0 VDD 0 tsense_leaf
XLEAF1 N3 0 VDD VDD 0 tsense_leaf
XLEAF2 N3 0 VDD VDD 0 tsense_leaf
XLEAF3 N3 0 VDD VDD 0 tsense_leaf

* start of the settling transient
.ic v(VCL)={{ start }}

.control
set num_threads=1

* shift the selected DUT to rank n on top of the corner's own delvto
let unshifted = @{{ probe }}[delvto]
let shifted = unshifted + {{ "%.6f" | format(shift) }}
alter @{{ probe }}[delvto] = $&shifted
echo "RESULT delvto.unshifted $&unshifted"
echo "RESULT delvto.shifted $&shifted"
{% for case in cases %}

* {{ case.name }}, operating point at {{ case.temp }} degC and {{ case.vdd }} V
option temp={{ case.temp }}
alter VSUPPLY dc={{ case.vdd }}
op
let level = v(VCL)
let leaf = v(XLEAF0.LEAF)
let open = v(OPEN1_1)
let dut = @{{ probe }}[id]
let delvto = @{{ probe }}[delvto]
echo "RESULT {{ case.name }}.level $&level"
echo "RESULT {{ case.name }}.leaf $&leaf"
echo "RESULT {{ case.name }}.open $&open"
echo "RESULT {{ case.name }}.dut $&dut"
echo "RESULT {{ case.name }}.delvto $&delvto"

* {{ case.name }}, transient from VCL at {{ start }} V
tran {{ step }} {{ stop }} 0 {{ max_step }}
meas tran late find v(VCL) at={{ late }}
let points = length(time)
let final = v(VCL)[points - 1]
echo "RESULT {{ case.name }}.late $&late"
echo "RESULT {{ case.name }}.final $&final"
{% endfor %}
.endc
.end
