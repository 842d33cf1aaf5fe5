* Path leakage with its tree well driven by a transistor-level follower, at {{ corner }}
.lib {{ library }} {{ corner }}

* Integrate with gear and allow 1000 Newton iterations per point, as the stall
* bench does, because the free VCL settles on femtoampere currents.
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000{% if seed is not none %} seed={{ seed }}{% endif %}

* resistor-free well diodes of the kit
{% for line in models %}
{{ line }}
{% endfor %}

{% for cell in cells %}

.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for line in cell.lines %}
{{ line }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}

* one selected path below its VCL, child 0 selected at every level
.subckt well_path VCL VDD WELL
{% for line in path %}
{{ line }}
{% endfor %}
.ends well_path

* follower, input gate on VCL, output on WELL and its deep n-well, ground on 0
.subckt well_follower VCL PRE WELL DNW VDD
{% for line in follower %}
{{ line }}
{% endfor %}
.ends well_follower

* rest of the tree on the well, diffusions at VDD and the deep n-well junctions
.subckt well_load WELL DNW VDD
{% for line in load_lines %}
{{ line }}
{% endfor %}
.ends well_load

* supplies, the follower on its own source so that its current reads alone
VSUPPLY VDD 0 {{ vdd }}
VFOLLOW VDDF 0 {{ vdd }}
{% if path_instances %}

* held path, VCL forced, the well on the follower
VFORCE VCL_HELD 0 {{ levels[0].volts }}
VSENSE VCL_HELD VCL_HELD_IN 0
XHELD VCL_HELD VDD WELL_HELD well_path
XFOLLOW_HELD VCL_HELD_IN 0 WELL_HELD DNW_HELD VDDF well_follower
XLOAD_HELD WELL_HELD DNW_HELD VDD well_load
.nodeset {{ nodeset("HELD", levels[0].volts) }}

* Free paths, VCL left to the DUT. Start the operating point of one low and of
* the other at VDD, because a well above the path nodes charges them and can
* hold VCL at a second, high level.
{% for free in ("FREE", "HIGH") %}
CLOAD_{{ free }} VCL_{{ free }} 0 {{ load }}
X{{ free }} VCL_{{ free }} VDD WELL_{{ free }} well_path
XFOLLOW_{{ free }} VCL_{{ free }} 0 WELL_{{ free }} DNW_{{ free }} VDD well_follower
XLOAD_{{ free }} WELL_{{ free }} DNW_{{ free }} VDD well_load
{% endfor %}
.nodeset v(VCL_FREE)=0 v(VCL_HIGH)={{ vdd }}

{% endif %}
{% if steps %}

* one precharge and discharge of VCL per temperature, from VM2 up to the
* precharged level in 1 us with PRE asserted and the well joined to VCL, and
* down at DUT 1's slope
{% for temp in temps %}
{% set step = steps[temp] %}
VSTEP_T{{ temp }} VCL_STEP_T{{ temp }} 0 pwl(0 {{ levels[1].volts }} {{ "%.6g" | format(step.edge) }} {{ levels[1].volts }} {{ "%.6g" | format(2 * step.edge) }} {{ step.top }} {{ "%.6g" | format(step.stop) }} {{ "%.6g" | format(step.bottom) }})
VPRE_T{{ temp }} PRE_STEP_T{{ temp }} 0 pwl(0 0 {{ "%.6g" | format(step.edge) }} 0 {{ "%.6g" | format(step.edge * 1.01) }} {{ vdd }} {{ "%.6g" | format(2 * step.edge) }} {{ vdd }} {{ "%.6g" | format(2.01 * step.edge) }} 0)
XFOLLOW_STEP_T{{ temp }} VCL_STEP_T{{ temp }} PRE_STEP_T{{ temp }} WELL_STEP_T{{ temp }} DNW_STEP_T{{ temp }} VDD well_follower
{{ join("STEP_T%s" | format(temp)) }}
XLOAD_STEP_T{{ temp }} WELL_STEP_T{{ temp }} DNW_STEP_T{{ temp }} VDD well_load

* known capacitor on the same ramp, read as the follower's input is
VKNOWN_T{{ temp }} VCL_KNOWN_T{{ temp }} 0 pwl(0 {{ levels[1].volts }} {{ "%.6g" | format(step.edge) }} {{ levels[1].volts }} {{ "%.6g" | format(2 * step.edge) }} {{ step.top }} {{ "%.6g" | format(step.stop) }} {{ "%.6g" | format(step.bottom) }})
CKNOWN_T{{ temp }} VCL_KNOWN_T{{ temp }} 0 {{ known }}
.nodeset {{ nodeset("STEP_T%s" | format(temp), levels[1].volts) }}
{% endfor %}
{% endif %}
{% for sample in range(samples) %}

* mismatch sample {{ sample }}, VCL forced
VSAMPLE{{ sample }} VCL_S{{ sample }} 0 {{ levels[0].volts }}
XFOLLOW_S{{ sample }} VCL_S{{ sample }} 0 WELL_S{{ sample }} DNW_S{{ sample }} VDD well_follower
XLOAD_S{{ sample }} WELL_S{{ sample }} DNW_S{{ sample }} VDD well_load
.nodeset {{ nodeset("S%d" | format(sample), levels[0].volts) }}
{% endfor %}

.control
set num_threads=1
{% if path_instances %}

* shift the selected DUTs to rank n on top of the corner's own delvto
let unshifted = @{{ held_dut }}[delvto]
let shifted = unshifted + {{ "%.9f" | format(shift) }}
alter @{{ held_dut }}[delvto] = $&shifted
alter @{{ free_dut }}[delvto] = $&shifted
alter @{{ high_dut }}[delvto] = $&shifted
echo "RESULT delvto.unshifted $&unshifted"
echo "RESULT delvto.shifted $&shifted"
{% endif %}
{% for temp in temps %}

* {{ temp }} degC
option temp={{ temp }}
{% for level in levels %}

* {{ temp }} degC, VCL held at {{ level.name }}
{% if path_instances %}
alter VFORCE dc={{ level.volts }}
{% endif %}
{% for sample in range(samples) %}
alter VSAMPLE{{ sample }} dc={{ level.volts }}
{% endfor %}
op
{% set key = "t%s.%s" | format(temp, level.name) %}
{% if path_instances %}
let value = v(VCL_HELD)
echo "RESULT {{ key }}.vcl $&value"
let value = v(WELL_HELD)
echo "RESULT {{ key }}.well $&value"
let value = -i(VFOLLOW)
echo "RESULT {{ key }}.supply $&value"
let value = i(VSENSE)
echo "RESULT {{ key }}.input $&value"
let value = -i(v.xload_held.vtree) - i(v.xload_held.vdnw)
echo "RESULT {{ key }}.injection $&value"
let value = v(VCL_FREE)
echo "RESULT {{ key }}.stall $&value"
let value = v(VCL_HIGH)
echo "RESULT {{ key }}.stall_high $&value"
let value = v(WELL_HIGH)
echo "RESULT {{ key }}.well_high $&value"
{% for probe in probes %}
let value = @{{ probe.device }}[{{ probe.quantity }}]
echo "RESULT {{ key }}.{{ probe.key }}.{{ probe.quantity }} $&value"
{% endfor %}
{% endif %}
{% for sample in range(samples) %}
let value = v(WELL_S{{ sample }}) - v(VCL_S{{ sample }})
echo "RESULT {{ key }}.sample{{ sample }}.offset $&value"
{% endfor %}
{% endfor %}
{% if steps %}

* {{ temp }} degC, one precharge and discharge
{% set step = steps[temp] %}
tran {{ "%.6g" | format(step.edge / 20) }} {{ "%.6g" | format(step.stop * 1.05) }} 0 {{ "%.6g" | format(step.stop / 2000) }}
let offset = v(WELL_STEP_T{{ temp }}) - v(VCL_STEP_T{{ temp }})
let input = -i(VSTEP_T{{ temp }})
let known = -i(VKNOWN_T{{ temp }})
meas tran vm1_at when v(VCL_STEP_T{{ temp }})={{ levels[0].volts }} fall=1
meas tran vm2_at when v(VCL_STEP_T{{ temp }})={{ levels[1].volts }} fall=last
meas tran offset_vm1 find offset at=vm1_at
meas tran offset_vm2 find offset at=vm2_at
meas tran input_mean avg input from=vm1_at to=vm2_at
meas tran known_mean avg known from=vm1_at to=vm2_at
let peak = vecmax(v(WELL_STEP_T{{ temp }}))
echo "RESULT t{{ temp }}.step.vm1_at $&vm1_at"
echo "RESULT t{{ temp }}.step.offset_vm1 $&offset_vm1"
echo "RESULT t{{ temp }}.step.offset_vm2 $&offset_vm2"
echo "RESULT t{{ temp }}.step.input $&input_mean"
echo "RESULT t{{ temp }}.step.known $&known_mean"
echo "RESULT t{{ temp }}.step.peak $&peak"
{% endif %}
{% endfor %}
.endc
.end
