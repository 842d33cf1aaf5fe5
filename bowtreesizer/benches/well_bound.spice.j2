* Path leakage of one selected path with its tree in a well that follows VCL, at {{ corner }}
.lib {{ library }} {{ corner }}

* Integrate with gear and allow 1000 Newton iterations per point, as the stall
* bench does, because the free VCL settles on femtoampere currents.
.options gmin={{ gmin }} method=gear itl1=1000 itl2=1000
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

* supply
VSUPPLY VDD 0 {{ vdd }}

* held path, VCL forced and the well at gain x V(VCL) + offset
VFORCE VCL_HELD 0 {{ levels[0].volts }}
EWELL_HELD WELL_HELD_E 0 VCL_HELD 0 1
VOFFSET_HELD WELL_HELD WELL_HELD_E 0
XHELD VCL_HELD VDD WELL_HELD well_path

* Free paths, VCL left to the DUT. Start the operating point of one low and of
* the other at VDD, because a well above the path nodes charges them and can
* hold VCL at a second, high level.
{% for free in ("FREE", "HIGH") %}
CLOAD_{{ free }} VCL_{{ free }} 0 {{ load }}
EWELL_{{ free }} WELL_{{ free }}_E 0 VCL_{{ free }} 0 1
VOFFSET_{{ free }} WELL_{{ free }} WELL_{{ free }}_E 0
X{{ free }} VCL_{{ free }} VDD WELL_{{ free }} well_path
{% endfor %}
.nodeset v(VCL_FREE)=0 v(VCL_HIGH)={{ vdd }}

* pw2dn junction of one square micron, reverse biased from VDD
VWELLPROBE WELL_PROBE 0 {{ levels[0].volts }}
XDNW WELL_PROBE VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=0

.control
set num_threads=1

* shift both selected DUTs to rank n on top of the corner's own delvto
let unshifted = @{{ held_dut }}[delvto]
let shifted = unshifted + {{ "%.9f" | format(shift) }}
alter @{{ held_dut }}[delvto] = $&shifted
alter @{{ free_dut }}[delvto] = $&shifted
alter @{{ high_dut }}[delvto] = $&shifted
echo "RESULT delvto.unshifted $&unshifted"
echo "RESULT delvto.shifted $&shifted"
{% for temp in temps %}

* {{ temp }} degC
option temp={{ temp }}
{% for level in levels %}
{% for well in wells %}

* {{ temp }} degC, VCL held at {{ level.name }}, well {{ well.name }}
alter VFORCE dc={{ level.volts }}
alter VWELLPROBE dc={{ level.volts }}
alter EWELL_HELD gain={{ well.gain }}
alter VOFFSET_HELD dc={{ "%.6f" | format(well.offset) }}
{% for free in ("FREE", "HIGH") %}
alter EWELL_{{ free }} gain={{ well.gain }}
alter VOFFSET_{{ free }} dc={{ "%.6f" | format(well.offset) }}
{% endfor %}
op
{% set key = "t%s.%s.%s" | format(temp, level.name, well.name) %}
let value = v(VCL_HELD)
echo "RESULT {{ key }}.vcl $&value"
let value = v(WELL_HELD)
echo "RESULT {{ key }}.well $&value"
let value = -i(VOFFSET_HELD)
echo "RESULT {{ key }}.well_supply $&value"
let value = v(VCL_FREE)
echo "RESULT {{ key }}.stall $&value"
let value = v(VCL_HIGH)
echo "RESULT {{ key }}.stall_high $&value"
let value = -@d.xdnw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
echo "RESULT {{ key }}.dnw_per_um2 $&value"
{% for probe in probes %}
let value = @{{ probe.device }}[{{ probe.quantity }}]
echo "RESULT {{ key }}.{{ probe.key }}.{{ probe.quantity }} $&value"
{% endfor %}
{% endfor %}
{% endfor %}
{% for well in knee_wells %}

* {{ temp }} degC, knee with the well {{ well.name }}
alter EWELL_HELD gain={{ well.gain }}
alter VOFFSET_HELD dc={{ "%.6f" | format(well.offset) }}
dc VFORCE 0 {{ vdd }} {{ sweep_step }}
let lag = v(VCL_HELD) - v(XHELD.{{ leaf }})
meas dc knee when lag={{ lag }} rise=1
echo "RESULT t{{ temp }}.knee.{{ well.name }} $&knee"
{% endfor %}
{% endfor %}
.endc
.end
