*ng_script
* edge_delay and edge_slew: 32 values each, entry 4 * tap + e with e 0 p rising,
* 1 p falling, 2 n rising, 3 n falling, means over the edges of the window
* The delay of a gate edge runs from the last falling 50 % crossing of
* edge_clock before it to the gate's 50 % crossing, and the slew from its 10 %
* to its 90 % crossing, both levels as fractions of edge_vccd.

* inputs
foreach name edge_vccd edge_tclk edge_t0 edge_periods
  if ( $name eq $name )
    if ( length($name) ne 1 )
      echo "model_edges: error: $name must be a single value"
      quit 1
    end
  else
    echo "model_edges: error: no vector $name"
    quit 1
  end
end
if ( edge_clock eq edge_clock )
else
  echo "model_edges: error: no vector edge_clock"
  quit 1
end
foreach node p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
  if ( v($node) eq v($node) )
  else
    echo "model_edges: error: no vector $node"
    quit 1
  end
end
if ( length(edge_clock) ne length(time) )
  echo "model_edges: error: edge_clock is not a waveform of the run"
  quit 1
end
if ( (edge_vccd lt 0.5) or (edge_vccd gt 5) )
  echo "model_edges: error: edge_vccd out of range"
  quit 1
end
if ( edge_tclk le 0 )
  echo "model_edges: error: edge_tclk must be positive"
  quit 1
end
if ( (edge_periods lt 1) or (edge_periods ne floor(edge_periods)) )
  echo "model_edges: error: edge_periods must be a whole number of at least 1"
  quit 1
end
let edge_t1 = edge_t0 + 16 * edge_periods * edge_tclk
if ( (edge_t0 - edge_tclk lt time[0]) or (edge_t1 + edge_tclk / 2 gt time[length(time) - 1]) )
  echo "model_edges: error: window outside the simulated time"
  quit 1
end

let edge_half = edge_vccd / 2
let edge_low = 0.1 * edge_vccd
let edge_high = 0.9 * edge_vccd
let edge_delay = vector(32)
let edge_last = length(time) - 1
let edge_inside = (time[1,edge_last] gt edge_t0) * (time[1,edge_last] le edge_t1)
let edge_slew = vector(32)

* every edge of the window, one per 16-state period
* A gate edge that is missing or doubled (a glitch through half supply) stops
* the script, because the mean would then mix edges of other states.
foreach tap 0 1 2 3 4 5 6 7
  let edge_e = 0
  foreach side p n
    foreach dir rise fall
      if ( edge_e - 2 * floor(edge_e / 2) eq 0 )
        let edge_before = edge_low
        let edge_after = edge_high
      else
        let edge_before = edge_high
        let edge_after = edge_low
      end
      let edge_above = v($side$tap) gt edge_half
      let edge_steps = edge_above[1,edge_last] - edge_above[0,edge_last - 1]
      if ( edge_e - 2 * floor(edge_e / 2) eq 1 )
        let edge_steps = -edge_steps
      end
      let edge_found = floor(mean((edge_steps gt 0) * edge_inside) * edge_last + 0.5)
      if ( edge_found ne edge_periods )
        echo "model_edges: error: $side$tap has $&edge_found $dir edges in the window, not $&edge_periods"
        quit 1
      end
      let edge_count = 0
      let edge_delay_sum = 0
      let edge_slew_sum = 0
      let edge_k = 1
      while edge_k le edge_found
        unlet edge_at
        meas tran edge_at when v($side$tap)=$&edge_half $dir=$&edge_k from=$&edge_t0 to=$&edge_t1 > /dev/null
        if ( edge_at eq edge_at )
        else
          echo "model_edges: error: $side$tap $dir $&edge_k not found"
          quit 1
        end
        let edge_from = edge_at - edge_tclk
        let edge_to = edge_at + edge_tclk / 2
        let edge_slew_from = edge_at - edge_tclk / 2
        unlet edge_clock_at edge_before_at edge_after_at
        meas tran edge_clock_at when edge_clock=$&edge_half fall=last from=$&edge_from to=$&edge_at > /dev/null
        meas tran edge_before_at when v($side$tap)=$&edge_before $dir=last from=$&edge_slew_from to=$&edge_at > /dev/null
        meas tran edge_after_at when v($side$tap)=$&edge_after $dir=1 from=$&edge_at to=$&edge_to > /dev/null
        if ( edge_clock_at eq edge_clock_at )
        else
          echo "model_edges: error: no clock fall within a clock before $side$tap $dir $&edge_k"
          quit 1
        end
        if ( (edge_before_at eq edge_before_at) and (edge_after_at eq edge_after_at) )
        else
          echo "model_edges: error: $side$tap $dir $&edge_k does not span 10 % to 90 % within half a clock"
          quit 1
        end
        let edge_count = edge_count + 1
        let edge_delay_sum = edge_delay_sum + edge_at - edge_clock_at
        let edge_slew_sum = edge_slew_sum + edge_after_at - edge_before_at
        let edge_k = edge_k + 1
      end
      let edge_delay[4 * $tap + edge_e] = edge_delay_sum / edge_count
      let edge_slew[4 * $tap + edge_e] = edge_slew_sum / edge_count
      let edge_e = edge_e + 1
    end
  end
end
