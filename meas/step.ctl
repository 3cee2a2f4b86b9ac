*ng_script
* step_signal settles after a step at step_at; the settled value is its
* mean over the last tenth of the window that ends at step_until

if ( step_signal eq step_signal )
else
  echo "step: error: no vector step_signal"
  quit 1
end
if ( step_at eq step_at )
else
  echo "step: error: no vector step_at"
  quit 1
end
if ( step_until eq step_until )
else
  echo "step: error: no vector step_until"
  quit 1
end
if ( step_tolerance eq step_tolerance )
else
  echo "step: error: no vector step_tolerance"
  quit 1
end
if step_until <= step_at
  echo "step: error: the window ends before the step"
  quit 1
end
if step_tolerance <= 0
  echo "step: error: the tolerance is not positive"
  quit 1
end
let step_last = vecmax(time)
if step_last < step_until
  echo "step: error: the run ends before the window"
  quit 1
end

* levels before and after
unlet step_initial step_final
let step_tail = step_until - 0.1 * (step_until - step_at)
meas tran step_initial find step_signal at=$&step_at > /dev/null
meas tran step_final avg step_signal from=$&step_tail to=$&step_until > /dev/null
if ( step_initial eq step_initial )
else
  echo "step: error: no level at the step"
  quit 1
end
if ( step_final eq step_final )
else
  echo "step: error: no settled level"
  quit 1
end
let step_size = step_final - step_initial
if abs(step_size) < 10 * step_tolerance
  echo "step: error: no step larger than ten times the tolerance"
  quit 1
end

* overshoot beyond the settled level, in the step's direction
let step_window = (time ge step_at) * (time le step_until)
let step_direction = step_size / abs(step_size)
let step_excess = vecmax(step_direction * (step_signal - step_final) * step_window)
if step_excess < 0
  let step_excess = 0
end
let step_overshoot_pct = step_excess / abs(step_size) * 100

* last time outside the band
let step_outside = (abs(step_signal - step_final) gt step_tolerance) * step_window
let step_settle_ns = (vecmax(step_outside * time) - step_at) * 1e9

* worst overshoot over every step measured in this run
if $?step_measured
  if step_overshoot_pct > step_worst_pct
    let step_worst_pct = step_overshoot_pct
  end
else
  let step_worst_pct = step_overshoot_pct
  set step_measured
end
