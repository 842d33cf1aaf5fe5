* temperature, supply, selects and shifts of one run
option temp={{ temp }}
option reltol={{ reltol }} vntol={{ vntol }}{{ newton }}
alter VSUPPLY dc={{ vdd }}
alter VHOLD dc={{ hold }}
alter VPREON dc={{ pre_on }}
alter VRAMPGRIP dc={{ ramp_grip }}
alter VRAMPHIGH dc={{ ramp_high }}
{% for line in lines %}
alter V{{ line.port }} dc={{ line.level }}
{% endfor %}
{% for probe in probes %}
alter @{{ probe.device }}[delvto] = {{ "%.12g" | format(probe.base + probe.shift) }}
let shifted = @{{ probe.device }}[delvto]
echo "RESULT {{ probe.name }}.delvto.unshifted {{ "%.12g" | format(probe.base) }}"
echo "RESULT {{ probe.name }}.delvto.shifted $&shifted"
{% endfor %}
