*ng_script

* inputs
if $?recovery_start
else
  echo "drive_recovery: error: no start state recovery_start"
  quit 1
end
foreach name recovery_vccd recovery_tclk recovery_first recovery_states
  if ( $name eq $name )
    if ( length($name) ne 1 )
      echo "drive_recovery: error: $name must be a single value"
      quit 1
    end
  else
    echo "drive_recovery: error: no vector $name"
    quit 1
  end
end
foreach node p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
  if ( v($node) eq v($node) )
  else
    echo "drive_recovery: error: no vector $node"
    quit 1
  end
end
if ( (recovery_vccd lt 0.5) or (recovery_vccd gt 5) )
  echo "drive_recovery: error: recovery_vccd out of range"
  quit 1
end
if ( recovery_tclk le 0 )
  echo "drive_recovery: error: recovery_tclk must be positive"
  quit 1
end
if ( (recovery_states lt 17) or (recovery_states ne floor(recovery_states)) )
  echo "drive_recovery: error: recovery_states must be a whole number of at least 17"
  quit 1
end
let recovery_last = recovery_first + (recovery_states - 1) * recovery_tclk
if ( (recovery_first le time[0]) or (recovery_last gt time[length(time) - 1]) )
  echo "drive_recovery: error: samples outside the simulated time"
  quit 1
end

* start state as a code, bit k from q(k)
strslice recovery_rest "$recovery_start" 8 1
strcmp recovery_empty "$recovery_rest" ""
if ( $recovery_empty ne 0 )
  echo "drive_recovery: error: recovery_start must be 8 digits, q0 first"
  quit 1
end
let recovery_want = 0
let recovery_tap = 0
while recovery_tap lt 8
  strslice recovery_digit "$recovery_start" $&recovery_tap 1
  strcmp recovery_one "$recovery_digit" "1"
  strcmp recovery_zero "$recovery_digit" "0"
  if ( $recovery_one eq 0 )
    let recovery_want = recovery_want + 2^recovery_tap
  end
  if ( ($recovery_one ne 0) and ($recovery_zero ne 0) )
    echo "drive_recovery: error: recovery_start must be 8 digits, q0 first"
    quit 1
  end
  let recovery_tap = recovery_tap + 1
end

* one code per state, -1 where a tap is not a clean complementary pair
* Each sample is interpolated between the two time points around it.
let recovery_codes = vector(recovery_states)
let recovery_state = 0
while recovery_state lt recovery_states
  let recovery_at = recovery_first + recovery_state * recovery_tclk
  let recovery_right = floor(mean(time lt recovery_at) * length(time) + 0.5)
  let recovery_left = recovery_right - 1
  let recovery_weight = (recovery_at - time[recovery_left]) / (time[recovery_right] - time[recovery_left])
  let recovery_code = 0
  let recovery_clean = 1
  foreach tap 0 1 2 3 4 5 6 7
    let recovery_p = v(p$tap)[recovery_left] + recovery_weight * (v(p$tap)[recovery_right] - v(p$tap)[recovery_left])
    let recovery_n = v(n$tap)[recovery_left] + recovery_weight * (v(n$tap)[recovery_right] - v(n$tap)[recovery_left])
    let recovery_plevel = (recovery_p gt 0.8 * recovery_vccd) - (recovery_p lt 0.2 * recovery_vccd)
    let recovery_nlevel = (recovery_n gt 0.8 * recovery_vccd) - (recovery_n lt 0.2 * recovery_vccd)
    if ( (recovery_plevel eq 0) or (recovery_nlevel ne -recovery_plevel) )
      let recovery_clean = 0
    end
    if ( recovery_plevel gt 0 )
      let recovery_code = recovery_code + 2^$tap
    end
  end
  if ( recovery_clean )
    let recovery_codes[recovery_state] = recovery_code
  else
    let recovery_codes[recovery_state] = -1
  end
  let recovery_state = recovery_state + 1
end
let recovery_found = recovery_codes[0]
if ( recovery_found ne recovery_want )
  echo "drive_recovery: error: first state is code $&recovery_found, not $recovery_start"
  quit 1
end

* recovery
* Walk back from the last state while each state is a Johnson state and the
* successor of the one before. The run must cover a whole output cycle.
compose recovery_johnson values 0 1 3 7 15 31 63 127 255 254 252 248 240 224 192 128
let recovery_clocks_here = recovery_states - 1
if ( vecmax(recovery_johnson eq recovery_codes[recovery_clocks_here]) eq 1 )
  let recovery_walking = 1
else
  let recovery_walking = 0
  let recovery_clocks_here = recovery_states
end
while recovery_walking and (recovery_clocks_here gt 0)
  let recovery_before = recovery_codes[recovery_clocks_here - 1]
  let recovery_next = (2 * recovery_before) % 256 + 1 - floor(recovery_before / 128)
  if ( (vecmax(recovery_johnson eq recovery_before) eq 1) and (recovery_codes[recovery_clocks_here] eq recovery_next) )
    let recovery_clocks_here = recovery_clocks_here - 1
  else
    let recovery_walking = 0
  end
end
if ( recovery_states - recovery_clocks_here lt 16 )
  echo "drive_recovery: error: from $recovery_start the gates never follow the Johnson sequence for a whole cycle within $&recovery_states states"
  quit 1
end

* worst over the start states of this run
if $?recovery_worst
  let recovery_clocks = $recovery_worst
  if ( recovery_clocks_here gt recovery_clocks )
    let recovery_clocks = recovery_clocks_here
  end
else
  let recovery_clocks = recovery_clocks_here
end
set recovery_worst = "$&recovery_clocks"
echo "recovery_from_$recovery_start = $&recovery_clocks_here"
print recovery_clocks
