*ng_script

* inputs
foreach name drive_vccd drive_tclk margin_from margin_clocks
  if ( $name eq $name )
    if ( length($name) ne 1 )
      echo "drive_margin: error: $name must be a single value"
      quit 1
    end
  else
    echo "drive_margin: error: no vector $name"
    quit 1
  end
end
foreach node clkp clkn tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7 tap_qn0 tap_qn1 tap_qn2 tap_qn3 tap_qn4 tap_qn5 tap_qn6 tap_qn7
  if ( v($node) eq v($node) )
  else
    echo "drive_margin: error: no vector $node"
    quit 1
  end
end
if ( (drive_vccd lt 0.5) or (drive_vccd gt 5) )
  echo "drive_margin: error: drive_vccd out of range"
  quit 1
end
if ( drive_tclk le 0 )
  echo "drive_margin: error: drive_tclk must be positive"
  quit 1
end
if ( (margin_clocks lt 1) or (margin_clocks ne floor(margin_clocks)) )
  echo "drive_margin: error: margin_clocks must be a whole number of at least 1"
  quit 1
end
if ( (margin_from lt time[0]) or (margin_from + (margin_clocks + 1) * drive_tclk gt time[length(time) - 1]) )
  echo "drive_margin: error: clocks outside the simulated time"
  quit 1
end

* one launch edge after another
* The counter launches on clkp rising through half supply, and the tap latch opens
* when clkn rises through half supply, before clkp falls, and stays open until the
* next launch edge. A tap input has settled at its last entry, within that clock,
* into its band at the next launch edge, above 90 % or below 10 % of vccd; one that
* stays in its band moves nothing. Checking the whole clock also counts a glitch
* while the latch is open. The margin of a clock is the opening time less the latest
* settling time of the 16 inputs, and the figure is the least over the clocks.
let margin_half = drive_vccd / 2
let margin_high = 0.9 * drive_vccd
let margin_low = 0.1 * drive_vccd
let margin_least = 1
let margin_clock = 0
let margin_search = margin_from
while margin_clock lt margin_clocks
  unlet margin_launch margin_open
  meas tran margin_launch when v(clkp)=$&margin_half rise=1 from=$&margin_search > /dev/null
  if ( margin_launch eq margin_launch )
  else
    echo "drive_margin: error: no launch edge after $&margin_search s"
    quit 1
  end
  let margin_end = margin_launch + drive_tclk
  if ( margin_end gt time[length(time) - 1] )
    echo "drive_margin: error: clock $&margin_clock ends outside the simulated time"
    quit 1
  end
  meas tran margin_open when v(clkn)=$&margin_half rise=1 from=$&margin_launch to=$&margin_end > /dev/null
  if ( margin_open eq margin_open )
  else
    echo "drive_margin: error: no latch opening within a clock of the launch edge at $&margin_launch s"
    quit 1
  end

  let margin_settled = 0
  let margin_moved = 0
  foreach node tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7 tap_qn0 tap_qn1 tap_qn2 tap_qn3 tap_qn4 tap_qn5 tap_qn6 tap_qn7
    unlet margin_final margin_lowest margin_highest margin_entry
    meas tran margin_final find v($node) at=$&margin_end > /dev/null
    meas tran margin_lowest min v($node) from=$&margin_launch to=$&margin_end > /dev/null
    meas tran margin_highest max v($node) from=$&margin_launch to=$&margin_end > /dev/null
    if ( (margin_final eq margin_final) and (margin_lowest eq margin_lowest) and (margin_highest eq margin_highest) )
    else
      echo "drive_margin: error: no level of $node in the clock of the launch edge at $&margin_launch s"
      quit 1
    end
    if ( (margin_final gt margin_low) and (margin_final lt margin_high) )
      echo "drive_margin: error: $node does not settle within the clock of the launch edge at $&margin_launch s"
      quit 1
    end
    let margin_moving = 0
    if ( (margin_final ge margin_high) and (margin_lowest lt margin_high) )
      let margin_moving = 1
      meas tran margin_entry when v($node)=$&margin_high rise=last from=$&margin_launch to=$&margin_end > /dev/null
    end
    if ( (margin_final le margin_low) and (margin_highest gt margin_low) )
      let margin_moving = 1
      meas tran margin_entry when v($node)=$&margin_low fall=last from=$&margin_launch to=$&margin_end > /dev/null
    end
    if ( margin_moving )
      if ( margin_entry eq margin_entry )
      else
        echo "drive_margin: error: no settling time of $node after the launch edge at $&margin_launch s"
        quit 1
      end
      let margin_moved = 1
      if ( margin_entry gt margin_settled )
        let margin_settled = margin_entry
      end
    end
  end
  if ( margin_moved eq 0 )
    echo "drive_margin: error: no tap input moves after the launch edge at $&margin_launch s"
    quit 1
  end

  let margin_this = margin_open - margin_settled
  if ( (margin_clock eq 0) or (margin_this lt margin_least) )
    let margin_least = margin_this
  end
  let margin_search = margin_launch + drive_tclk / 2
  let margin_clock = margin_clock + 1
end
let latch_margin_ns = margin_least * 1e9
print latch_margin_ns
