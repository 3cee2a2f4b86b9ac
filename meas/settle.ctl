*ng_script
* settle_signal at each falling crossing of settle_sample, against the
* settled level that settle_final gives for that crossing, in order;
* worst difference in units of settle_lsb

if ( settle_signal eq settle_signal )
else
  echo "settle: error: no vector settle_signal"
  quit 1
end
if ( settle_sample eq settle_sample )
else
  echo "settle: error: no vector settle_sample"
  quit 1
end
if ( settle_threshold eq settle_threshold )
else
  echo "settle: error: no vector settle_threshold"
  quit 1
end
if ( settle_final eq settle_final )
else
  echo "settle: error: no vector settle_final"
  quit 1
end
if ( settle_lsb eq settle_lsb )
else
  echo "settle: error: no vector settle_lsb"
  quit 1
end
if settle_lsb <= 0
  echo "settle: error: the LSB is not positive"
  quit 1
end

* falling crossings, counted first so that no measure runs past the last
let settle_points = length(settle_sample)
let settle_high = settle_sample gt settle_threshold
let settle_falls = (settle_high[0, settle_points - 2] - settle_high[1, settle_points - 1]) gt 0
let settle_count = floor(mean(settle_falls) * (settle_points - 1) + 0.5)
if settle_count < 1
  echo "settle: error: the sampling signal never falls"
  quit 1
end
let settle_levels = length(settle_final)
if settle_count ne settle_levels
  echo "settle: error: $&settle_count sampling instants against $&settle_levels settled levels"
  quit 1
end

let settle_worst_lsb = -1
let settle_worst_at = 0
let settle_index = 0
while settle_index < settle_count
  let settle_edge = settle_index + 1
  unlet settle_at settle_level
  meas tran settle_at when settle_sample=$&settle_threshold fall=$&settle_edge > /dev/null
  if ( settle_at eq settle_at )
  else
    echo "settle: error: no sampling instant $&settle_edge"
    quit 1
  end
  meas tran settle_level find settle_signal at=$&settle_at > /dev/null
  if ( settle_level eq settle_level )
  else
    echo "settle: error: no level at sampling instant $&settle_edge"
    quit 1
  end
  let settle_error = abs(settle_level - settle_final[settle_index]) / settle_lsb
  if settle_error > settle_worst_lsb
    let settle_worst_lsb = settle_error
    let settle_worst_at = settle_edge
  end
  let settle_index = settle_index + 1
end
