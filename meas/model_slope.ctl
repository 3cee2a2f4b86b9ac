*ng_script
* Slope of each edge's charge with its own output's level, from two runs
* that hold the outputs slope_step either side of the tables' level, one
* way and then the other. slope_high_p and slope_low_p are outp's charges
* with outp high and low, slope_high_n and slope_low_n outn's, each two a
* tap (its rising and falling gate). slope_result holds four values a tap,
* in the order p rising, p falling, n rising, n falling.

if ( slope_high_p eq slope_high_p )
else
  echo "slope: error: no vector slope_high_p"
  quit 1
end
if ( slope_low_p eq slope_low_p )
else
  echo "slope: error: no vector slope_low_p"
  quit 1
end
if ( slope_high_n eq slope_high_n )
else
  echo "slope: error: no vector slope_high_n"
  quit 1
end
if ( slope_low_n eq slope_low_n )
else
  echo "slope: error: no vector slope_low_n"
  quit 1
end
if ( slope_step eq slope_step )
else
  echo "slope: error: no vector slope_step"
  quit 1
end
if slope_step <= 0
  echo "slope: error: the step is not positive"
  quit 1
end
foreach slope_name slope_high_p slope_low_p slope_high_n slope_low_n
  let slope_count = length($slope_name)
  if slope_count <> 16
    echo "slope: error: $slope_name has $&slope_count charges, not 16"
    quit 1
  end
end

let slope_result = vector(32)
let slope_tap = 0
while slope_tap < 8
  let slope_result[4 * slope_tap] = (slope_high_p[2 * slope_tap] - slope_low_p[2 * slope_tap]) / (2 * slope_step)
  let slope_result[4 * slope_tap + 1] = (slope_high_p[2 * slope_tap + 1] - slope_low_p[2 * slope_tap + 1]) / (2 * slope_step)
  let slope_result[4 * slope_tap + 2] = (slope_high_n[2 * slope_tap] - slope_low_n[2 * slope_tap]) / (2 * slope_step)
  let slope_result[4 * slope_tap + 3] = (slope_high_n[2 * slope_tap + 1] - slope_low_n[2 * slope_tap + 1]) / (2 * slope_step)
  let slope_tap = slope_tap + 1
end
