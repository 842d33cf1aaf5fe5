* Stall level and knee of one selected path at {{ corner }}
.lib {{ library }} {{ corner }}

* Integrate with gear and allow 1000 Newton iterations per point. Trapezoidal
* steps far longer than the path nodes' time constants ring by a few mV, and
* at -40 degC the default limits give up and fall back to a pseudo-transient
* operating point that has not settled.
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000
{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for line in cell.lines %}
{{ line }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}

* one selected path below its VCL, child 0 selected at every level
.subckt stall_path VCL VDD

* level 1, children 1 to 3 and the reference branch open
XL1 VCL N1 OPEN1_1 OPEN1_2 OPEN1_3 VDD 0 0 0 0 VDD VDD VDD VDD 0 tsense_node4
XL1_REF VCL OPEN1_REF 0 VDD VDD 0 tsense_switch

* levels 2 and 3
XL2 N1 N2 OPEN2_1 OPEN2_2 OPEN2_3 VDD 0 0 0 0 VDD VDD VDD VDD 0 tsense_node4
XL3 N2 N3 OPEN3_1 OPEN3_2 OPEN3_3 VDD 0 0 0 0 VDD VDD VDD VDD 0 tsense_node4

* level 4, the selected leaf and three open leaves
{% for line in level4 %}
{{ line }}
{% endfor %}
.ends stall_path

* supply and precharge device, PRE held low
VSUPPLY VDD 0 {{ cases[0].vdd }}
VPRE PRE 0 0
{{ precharge }}

* stall path, VCL left to the DUT
CLOAD VCL 0 {{ load }}
XSTALL VCL VDD stall_path

* knee path, its VCL held by a source
VKNEE KNEE 0 0
XKNEE KNEE VDD stall_path

* start of the settling transient
.ic v(VCL)={{ start }}

.control
set num_threads=1

* shift both selected DUTs to rank n on top of the corner's own delvto
let unshifted = @{{ stall_probe }}[delvto]
let shifted = unshifted + {{ "%.6f" | format(shift) }}
alter @{{ stall_probe }}[delvto] = $&shifted
alter @{{ knee_probe }}[delvto] = $&shifted
echo "RESULT delvto.unshifted $&unshifted"
echo "RESULT delvto.shifted $&shifted"
{% for case in cases %}

* {{ case.name }}, operating point at {{ case.temp }} degC and {{ case.vdd }} V
option temp={{ case.temp }}
alter VSUPPLY dc={{ case.vdd }}
alter VKNEE dc=0
op
let level = v(VCL)
let leaf = v(XSTALL.{{ leaf }})
let open = v(XSTALL.OPEN1_1)
let dut = @{{ stall_probe }}[id]
let delvto = @{{ stall_probe }}[delvto]
let knee_delvto = @{{ knee_probe }}[delvto]
let switch_vth_zero = @{{ switch_probe }}[vth]
echo "RESULT {{ case.name }}.level $&level"
echo "RESULT {{ case.name }}.leaf $&leaf"
echo "RESULT {{ case.name }}.open $&open"
echo "RESULT {{ case.name }}.dut $&dut"
echo "RESULT {{ case.name }}.delvto $&delvto"
echo "RESULT {{ case.name }}.knee_delvto $&knee_delvto"
echo "RESULT {{ case.name }}.switch_vth_zero $&switch_vth_zero"

* {{ case.name }}, transient from VCL at {{ start }} V
tran {{ case.step }} {{ case.stop }} 0 {{ case.max_step }}
meas tran late find v(VCL) at={{ case.late }}
let points = length(time)
let final = v(VCL)[points - 1]
echo "RESULT {{ case.name }}.late $&late"
echo "RESULT {{ case.name }}.final $&final"

* {{ case.name }}, knee where the selected leaf lags the held VCL by {{ lag }} V
dc VKNEE 0 {{ case.vdd }} {{ sweep_step }}
let lag = v(KNEE) - v(XKNEE.{{ leaf }})
meas dc knee when lag={{ lag }} rise=1
let top = v(XKNEE.{{ leaf }})[length(lag) - 1]
echo "RESULT {{ case.name }}.knee $&knee"
echo "RESULT {{ case.name }}.follower $&top"

* {{ case.name }}, top switch and DUT with VCL held at the knee
alter VKNEE dc=$&knee
op
let switch_vth = @{{ switch_probe }}[vth]
let switch_vgs = @{{ switch_probe }}[vgs]
let switch_vds = @{{ switch_probe }}[vds]
let switch_source = v(XKNEE.N1)
let knee_leaf = v(XKNEE.{{ leaf }})
let knee_dut = @{{ knee_probe }}[id]
echo "RESULT {{ case.name }}.switch_vth $&switch_vth"
echo "RESULT {{ case.name }}.switch_vgs $&switch_vgs"
echo "RESULT {{ case.name }}.switch_vds $&switch_vds"
echo "RESULT {{ case.name }}.switch_source $&switch_source"
echo "RESULT {{ case.name }}.knee_leaf $&knee_leaf"
echo "RESULT {{ case.name }}.knee_dut $&knee_dut"
{% endfor %}
.endc
.end
