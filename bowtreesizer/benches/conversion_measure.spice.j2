* precharge and discharge
tran {{ step }} {{ stop }} 0 {{ max_step }}
let half = {{ vdd / 2 }}

* detector reset, which may outlast the precharge pulse and this run
meas tran out1_low min v(OUT1) from={{ pre_rise }} to={{ stop }}
meas tran out2_low min v(OUT2) from={{ pre_rise }} to={{ stop }}
let reset1 = -1
let reset2 = -1
if out1_low < half
  meas tran reset1 when v(OUT1)=$&half fall=1
end
if out2_low < half
  meas tran reset2 when v(OUT2)=$&half fall=1
end
echo "RESULT reset1 $&reset1"
echo "RESULT reset2 $&reset2"
meas tran top find v(VCL) at={{ pre_fall }}
meas tran peak max v(VCL) from={{ pre_fall }} to={{ stop }}

* rising outputs after both have fallen
let out1_high = 0
let out2_high = 0
let ready = {{ stop }}
if reset1 > 0
  if reset2 > 0
    let ready = reset1
    if reset2 > ready
      let ready = reset2
    end
    meas tran out1_high max v(OUT1) from=$&ready to={{ stop }}
    meas tran out2_high max v(OUT2) from=$&ready to={{ stop }}
  end
end
echo "RESULT top $&top"
echo "RESULT peak $&peak"
echo "RESULT out1_high $&out1_high"
echo "RESULT out2_high $&out2_high"
let vcl_end = v(VCL)[length(time) - 1]
echo "RESULT vcl_end $&vcl_end"

* falling edges of OUT1 and OUT2 at the precharge
let out1_fall = -1
let out2_fall = -1
if reset1 > 0
  meas tran out1_fall trig v(OUT1) val={{ 0.9 * vdd }} fall=1 targ v(OUT1) val={{ 0.1 * vdd }} fall=1
end
if reset2 > 0
  meas tran out2_fall trig v(OUT2) val={{ 0.9 * vdd }} fall=1 targ v(OUT2) val={{ 0.1 * vdd }} fall=1
end
echo "RESULT out1_fall $&out1_fall"
echo "RESULT out2_fall $&out2_fall"

* Take the rising edges' times only. The step grows to milliseconds during a
* long discharge, so the deck does not resolve the edges themselves.
if out1_high > half
  meas tran t1 when v(OUT1)=$&half rise=1 td=$&ready
  meas tran vcl1 find v(VCL) at=$&t1
  echo "RESULT t1 $&t1"
  echo "RESULT vcl1 $&vcl1"
end
{% if timeout %}

* time-out counted from the release of PRE, whether or not OUT1 has risen
let timeout_at = {{ pre_fall + timeout }}
if timeout_at < {{ stop }}
  meas tran charge_timeout integ i(VSUPPLY) from=0 to=$&timeout_at
  echo "RESULT timeout_at $&timeout_at"
  echo "RESULT charge_timeout $&charge_timeout"
end
{% endif %}
if out2_high > half
  meas tran t2 when v(OUT2)=$&half rise=1 td=$&ready
  meas tran vcl2 find v(VCL) at=$&t2
  let end_of_edge = t2 + {{ guard }}
  meas tran charge_cycle integ i(VSUPPLY) from=0 to=$&end_of_edge
  echo "RESULT t2 $&t2"
  echo "RESULT vcl2 $&vcl2"
  echo "RESULT charge_cycle $&charge_cycle"
end

* X2's latch nodes over the first half of the count, while VCL lies well above its threshold
if out1_high > half
  let count_end = {{ stop }}
{% if timeout %}
  if timeout_at < count_end
    let count_end = timeout_at
  end
{% endif %}
  if out2_high > half
    if t2 < count_end
      let count_end = t2
    end
  end
  let clear_from = t1 + {{ guard }}
  let clear_to = t1 + (count_end - t1) / 2
  if clear_to > clear_from
    meas tran x2_stage_peak max v({{ latch.stage }}) from=$&clear_from to=$&clear_to
    meas tran x2_y_least min v({{ latch.y }}) from=$&clear_from to=$&clear_to
    echo "RESULT x2_stage_peak $&x2_stage_peak"
    echo "RESULT x2_y_least $&x2_y_least"
  end
end
meas tran charge_run integ i(VSUPPLY) from=0 to={{ stop }}
echo "RESULT charge_run $&charge_run"
