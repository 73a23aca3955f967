* Wake latency measure shared by the wake bench and the model's latency bench
* Included inside .control after the transient; it reads step_at through the
* .csparam of wake_step.spice and prints latency_us, the time from the step to WAKE crossing vdd/2.
let half = v(vdd)[0] / 2
let step_time = step_at_s
let rise_time = 0
meas tran rise_time WHEN v(wake)=$&half RISE=1 TD=$&step_time
if rise_time gt step_time
  let latency = (rise_time - step_time) * 1e6
  echo "latency_us = $&latency"
else
  echo "wake latency: no rising edge of WAKE after the step"
end
