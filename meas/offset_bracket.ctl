*ng_script
* one step of the offset search
* Levels are outn - vref in volts. A decision of 1 (cmp high) puts the trip point
* below the level, so offset_mv is positive when outn must exceed vref.
* offset_level comes in as the level just tried and leaves as the next one.

foreach name offset_low offset_high offset_low_checked offset_high_checked offset_level offset_decision
  if ( $name eq $name )
  else
    echo "offset_bracket: error: no $name vector"
    quit 1
  end
end
if ( offset_decision ne 0 & offset_decision ne 1 )
  echo "offset_bracket: error: decision is neither 0 nor 1"
  quit 1
end
if ( ( offset_low_checked ne 0 & offset_low_checked ne 1 ) | ( offset_high_checked ne 0 & offset_high_checked ne 1 ) )
  echo "offset_bracket: error: end flags are neither 0 nor 1"
  quit 1
end
if ( offset_low ge offset_high )
  echo "offset_bracket: error: empty bracket"
  quit 1
end

* ends first, then halving
if ( offset_low_checked eq 0 )
  if ( offset_level ne offset_low )
    echo "offset_bracket: error: the low end must be tried first"
    quit 1
  end
  if ( offset_decision eq 1 )
    echo "offset_bracket: error: trip point below the search range"
    quit 1
  end
  let offset_low_checked = 1
else
  if ( offset_high_checked eq 0 )
    if ( offset_level ne offset_high )
      echo "offset_bracket: error: the high end must be tried second"
      quit 1
    end
    if ( offset_decision eq 0 )
      echo "offset_bracket: error: trip point above the search range"
      quit 1
    end
    let offset_high_checked = 1
  else
    if ( offset_level le offset_low | offset_level ge offset_high )
      echo "offset_bracket: error: level outside the bracket"
      quit 1
    end
    if ( offset_decision eq 1 )
      let offset_high = offset_level
    else
      let offset_low = offset_level
    end
  end
end

* next level
if ( offset_high_checked eq 0 )
  let offset_level = offset_high
else
  let offset_level = (offset_low + offset_high)/2
  let offset_mv = 1000*offset_level
  let offset_step_mv = 1000*(offset_high - offset_low)
end
