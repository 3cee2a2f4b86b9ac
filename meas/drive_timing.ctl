*ng_script

* inputs
foreach name drive_vccd drive_tclk drive_t0
  if ( $name eq $name )
    if ( length($name) ne 1 )
      echo "drive_timing: error: $name must be a single value"
      quit 1
    end
  else
    echo "drive_timing: error: no vector $name"
    quit 1
  end
end
if ( drive_phases eq drive_phases )
  if ( length(drive_phases) ne 8 )
    echo "drive_timing: error: drive_phases must hold one phase for each of the 8 taps"
    quit 1
  end
else
  echo "drive_timing: error: no vector drive_phases"
  quit 1
end
foreach node p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
  if ( v($node) eq v($node) )
  else
    echo "drive_timing: error: no vector $node"
    quit 1
  end
end
if ( (drive_vccd lt 0.5) or (drive_vccd gt 5) )
  echo "drive_timing: error: drive_vccd out of range"
  quit 1
end
if ( drive_tclk le 0 )
  echo "drive_timing: error: drive_tclk must be positive"
  quit 1
end
foreach tap 0 1 2 3 4 5 6 7
  if ( (drive_phases[$tap] lt 0) or (drive_phases[$tap] gt 15) or (drive_phases[$tap] ne floor(drive_phases[$tap])) )
    echo "drive_timing: error: the phase of tap $tap must be a whole number from 0 to 15"
    quit 1
  end
end
let drive_t1 = drive_t0 + 16 * drive_tclk
if ( (drive_t0 lt time[0]) or (drive_t1 gt time[length(time) - 1]) )
  echo "drive_timing: error: window outside the simulated time"
  quit 1
end

* edges of one output period
* Each output must rise and fall exactly once in the window, so a missing or a
* second edge stops the script rather than pairing the wrong edges. A control-mode
* meas keeps seven digits, so each time is measured again from its own rounded
* value to keep femtosecond resolution in microsecond runs. A tap on phase k + 8,
* the Q_N of flop k, falls before it rises in the window.
let drive_half = drive_vccd / 2
let drive_p_rise = vector(8)
let drive_p_fall = vector(8)
let drive_n_rise = vector(8)
let drive_n_fall = vector(8)
let drive_cross_rise = vector(8)
let drive_cross_fall = vector(8)
let drive_level_rise = vector(8)
let drive_level_fall = vector(8)
foreach tap 0 1 2 3 4 5 6 7
  let drive_diff = v(p$tap) - v(n$tap)
  unlet drive_p_up drive_p_down drive_n_up drive_n_down drive_cross_up drive_cross_down drive_level_up drive_level_down
  unlet drive_p_up_last drive_p_down_last drive_n_up_last drive_n_down_last
  meas tran drive_p_up when v(p$tap)=$&drive_half rise=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_p_down when v(p$tap)=$&drive_half fall=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_n_up when v(n$tap)=$&drive_half rise=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_n_down when v(n$tap)=$&drive_half fall=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_cross_up when drive_diff=0 rise=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_cross_down when drive_diff=0 fall=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_level_up find v(p$tap) when drive_diff=0 rise=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_level_down find v(p$tap) when drive_diff=0 fall=1 from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_p_up_last when v(p$tap)=$&drive_half rise=last from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_p_down_last when v(p$tap)=$&drive_half fall=last from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_n_up_last when v(n$tap)=$&drive_half rise=last from=$&drive_t0 to=$&drive_t1 > /dev/null
  meas tran drive_n_down_last when v(n$tap)=$&drive_half fall=last from=$&drive_t0 to=$&drive_t1 > /dev/null
  if ( (drive_p_up eq drive_p_up) and (drive_p_down eq drive_p_down) and (drive_n_up eq drive_n_up) and (drive_n_down eq drive_n_down) and (drive_cross_up eq drive_cross_up) and (drive_cross_down eq drive_cross_down) and (drive_level_up eq drive_level_up) and (drive_level_down eq drive_level_down) and (drive_p_up_last eq drive_p_up_last) and (drive_p_down_last eq drive_p_down_last) and (drive_n_up_last eq drive_n_up_last) and (drive_n_down_last eq drive_n_down_last) )
  else
    echo "drive_timing: error: tap $tap lacks an edge in the window"
    quit 1
  end
  if ( (drive_p_up_last ne drive_p_up) or (drive_p_down_last ne drive_p_down) or (drive_n_up_last ne drive_n_up) or (drive_n_down_last ne drive_n_down) )
    echo "drive_timing: error: tap $tap has a second edge in the window"
    quit 1
  end
  let drive_inverted = drive_phases[$tap] ge 8
  if ( drive_inverted )
    if ( (drive_p_up le drive_p_down) or (drive_n_down le drive_n_up) or (drive_cross_up le drive_cross_down) )
      echo "drive_timing: error: tap $tap edges out of order"
      quit 1
    end
  else
    if ( (drive_p_up ge drive_p_down) or (drive_n_down ge drive_n_up) or (drive_cross_up ge drive_cross_down) )
      echo "drive_timing: error: tap $tap edges out of order"
      quit 1
    end
  end

  let drive_at_p_up = $&drive_p_up
  let drive_at_p_down = $&drive_p_down
  let drive_at_n_up = $&drive_n_up
  let drive_at_n_down = $&drive_n_down
  let drive_at_cross_up = $&drive_cross_up
  let drive_at_cross_down = $&drive_cross_down
  unlet drive_fine_p_up drive_fine_p_down drive_fine_n_up drive_fine_n_down drive_fine_cross_up drive_fine_cross_down
  meas tran drive_fine_p_up trig at=$&drive_at_p_up targ v(p$tap) val=$&drive_half rise=1 td=$&drive_t0 > /dev/null
  meas tran drive_fine_p_down trig at=$&drive_at_p_down targ v(p$tap) val=$&drive_half fall=1 td=$&drive_t0 > /dev/null
  meas tran drive_fine_n_up trig at=$&drive_at_n_up targ v(n$tap) val=$&drive_half rise=1 td=$&drive_t0 > /dev/null
  meas tran drive_fine_n_down trig at=$&drive_at_n_down targ v(n$tap) val=$&drive_half fall=1 td=$&drive_t0 > /dev/null
  meas tran drive_fine_cross_up trig at=$&drive_at_cross_up targ drive_diff val=0 rise=1 td=$&drive_t0 > /dev/null
  meas tran drive_fine_cross_down trig at=$&drive_at_cross_down targ drive_diff val=0 fall=1 td=$&drive_t0 > /dev/null
  if ( (drive_fine_p_up eq drive_fine_p_up) and (drive_fine_p_down eq drive_fine_p_down) and (drive_fine_n_up eq drive_fine_n_up) and (drive_fine_n_down eq drive_fine_n_down) and (drive_fine_cross_up eq drive_fine_cross_up) and (drive_fine_cross_down eq drive_fine_cross_down) )
  else
    echo "drive_timing: error: tap $tap lacks a fine edge time"
    quit 1
  end
  let drive_p_rise[$tap] = drive_at_p_up + drive_fine_p_up
  let drive_p_fall[$tap] = drive_at_p_down + drive_fine_p_down
  let drive_n_rise[$tap] = drive_at_n_up + drive_fine_n_up
  let drive_n_fall[$tap] = drive_at_n_down + drive_fine_n_down
  let drive_cross_rise[$tap] = drive_at_cross_up + drive_fine_cross_up
  let drive_cross_fall[$tap] = drive_at_cross_down + drive_fine_cross_down
  let drive_level_rise[$tap] = drive_level_up
  let drive_level_fall[$tap] = drive_level_down
  if ( (abs(drive_p_rise[$tap] - drive_p_up) gt 0.01 * drive_tclk) or (abs(drive_p_fall[$tap] - drive_p_down) gt 0.01 * drive_tclk) or (abs(drive_n_rise[$tap] - drive_n_up) gt 0.01 * drive_tclk) or (abs(drive_n_fall[$tap] - drive_n_down) gt 0.01 * drive_tclk) or (abs(drive_cross_rise[$tap] - drive_cross_up) gt 0.01 * drive_tclk) or (abs(drive_cross_fall[$tap] - drive_cross_down) gt 0.01 * drive_tclk) )
    echo "drive_timing: error: tap $tap, fine and coarse edge times differ"
    quit 1
  end
end

* figures
* The duty is that of the steering, the time p is above n, because the intended
* overlap stretches the high time of each gate at half supply.
let drive_steer = drive_cross_fall - drive_cross_rise - 8 * drive_tclk + 16 * drive_tclk * (drive_phases ge 8)
let duty_err_ps = vecmax(abs(drive_steer)) * 1e12

let drive_skew_rise = vecmax(abs(drive_p_rise - drive_n_fall))
let drive_skew_fall = vecmax(abs(drive_p_fall - drive_n_rise))
let pn_skew_ps = drive_skew_rise * 1e12
if ( drive_skew_fall gt drive_skew_rise )
  let pn_skew_ps = drive_skew_fall * 1e12
end

* each edge set has its own common delay
* p rises and n falls at its phase, and p falls and n rises 8 clocks later
let drive_grid_rise = drive_phases * drive_tclk
let drive_grid_fall = ((drive_phases + 8) % 16) * drive_tclk
let tap_skew_ps = 0
foreach edges drive_p_rise drive_p_fall drive_n_rise drive_n_fall
  let drive_grid = drive_grid_rise
  strcmp drive_falling "$edges" "drive_p_fall"
  strcmp drive_rising_n "$edges" "drive_n_rise"
  if ( ($drive_falling eq 0) or ($drive_rising_n eq 0) )
    let drive_grid = drive_grid_fall
  end
  let drive_offset = $edges - drive_grid
  let drive_worst = vecmax(abs(drive_offset - mean(drive_offset))) * 1e12
  if ( drive_worst gt tap_skew_ps )
    let tap_skew_ps = drive_worst
  end
end

let cross_pct = vecmin(drive_level_rise) * 100 / drive_vccd
if ( vecmin(drive_level_fall) lt vecmin(drive_level_rise) )
  let cross_pct = vecmin(drive_level_fall) * 100 / drive_vccd
end

print duty_err_ps pn_skew_ps tap_skew_ps cross_pct
