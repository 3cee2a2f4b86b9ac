*ng_script
* wake_signal settles on wake_final after power-up. wake_us is the time
* from wake_from (supplies and iref valid) to its last exit from the band
* of wake_band around wake_final before wake_until, in us. It must be
* inside the band at wake_until.

foreach name wake_signal wake_final wake_band wake_from wake_until
  if ( $name eq $name )
  else
    echo "wake: error: no vector $name"
    quit 1
  end
end
foreach name wake_final wake_band wake_from wake_until
  if ( length($name) ne 1 )
    echo "wake: error: $name must be a single value"
    quit 1
  end
end
if ( wake_band le 0 )
  echo "wake: error: wake_band must be positive"
  quit 1
end
if ( (wake_from lt vecmin(time)) or (wake_until le wake_from) or (wake_until ge vecmax(time)) )
  echo "wake: error: the window must lie inside the run"
  quit 1
end

let wake_error = abs(wake_signal - wake_final) - wake_band

unlet wake_end_error
meas tran wake_end_error find wake_error at=$&wake_until > /dev/null
if ( wake_end_error eq wake_end_error )
else
  echo "wake: error: no value at the end of the window"
  quit 1
end
if ( wake_end_error ge 0 )
  echo "wake: error: not within the band at the end of the window"
  quit 1
end

unlet wake_start_error
meas tran wake_start_error find wake_error at=$&wake_from > /dev/null
if ( wake_start_error eq wake_start_error )
else
  echo "wake: error: no value at the start of the window"
  quit 1
end
if ( wake_start_error le 0 )
  echo "wake: error: already within the band at the start of the window"
  quit 1
end

unlet wake_at
meas tran wake_at when wake_error=0 cross=last from=$&wake_from to=$&wake_until > /dev/null
if ( wake_at eq wake_at )
else
  echo "wake: error: no entry into the band"
  quit 1
end
let wake_us = (wake_at - wake_from) * 1e6
