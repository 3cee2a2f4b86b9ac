*ng_script
* decision time over four strobe pulses that take cmp low, high, low, high
* Each delay runs from the strobe's rise to cmp within 10% of the far rail. cmp must
* then hold until the next pulse, so an early glitch is not taken for the decision.

if ( strobe eq strobe )
else
  echo "offset_delay: error: no strobe vector"
  quit 1
end
if ( cmp eq cmp )
else
  echo "offset_delay: error: no cmp vector"
  quit 1
end
if ( length(cmp) ne length(strobe) )
  echo "offset_delay: error: cmp and strobe differ in length"
  quit 1
end

let offset_rail = vecmax(strobe)
if ( offset_rail lt 0.5 )
  echo "offset_delay: error: strobe never rises"
  quit 1
end
let offset_half = offset_rail/2
let offset_settled_high = 0.9*offset_rail
let offset_settled_low = 0.1*offset_rail

* strobe edges
unlet offset_pulse2 offset_pulse3 offset_pulse4
unlet offset_before2 offset_before3 offset_cmp_up offset_cmp_down offset_up_held offset_down_held
meas tran offset_pulse2 when strobe=$&offset_half rise=2 > /dev/null
meas tran offset_pulse3 when strobe=$&offset_half rise=3 > /dev/null
meas tran offset_pulse4 when strobe=$&offset_half rise=4 > /dev/null
foreach name offset_pulse2 offset_pulse3 offset_pulse4
  if ( $name eq $name )
  else
    echo "offset_delay: error: fewer than four strobe pulses"
    quit 1
  end
end

* cmp settled before pulses 2 and 3
meas tran offset_before2 find cmp at=$&offset_pulse2 > /dev/null
meas tran offset_before3 find cmp at=$&offset_pulse3 > /dev/null
if ( offset_before2 gt offset_settled_low )
  echo "offset_delay: error: cmp not low before pulse 2"
  quit 1
end
if ( offset_before3 lt offset_settled_high )
  echo "offset_delay: error: cmp not high before pulse 3"
  quit 1
end

* transitions
meas tran offset_cmp_up when cmp=$&offset_settled_high rise=1 td=$&offset_pulse2 > /dev/null
meas tran offset_cmp_down when cmp=$&offset_settled_low fall=1 td=$&offset_pulse3 > /dev/null
if ( offset_cmp_up eq offset_cmp_up )
else
  echo "offset_delay: error: cmp did not rise after pulse 2"
  quit 1
end
if ( offset_cmp_down eq offset_cmp_down )
else
  echo "offset_delay: error: cmp did not fall after pulse 3"
  quit 1
end

* no return before the next pulse
meas tran offset_up_held when cmp=$&offset_settled_low fall=1 td=$&offset_cmp_up > /dev/null
meas tran offset_down_held when cmp=$&offset_settled_high rise=1 td=$&offset_cmp_down > /dev/null
if ( offset_up_held eq offset_up_held )
else
  echo "offset_delay: error: cmp did not fall again after pulse 3"
  quit 1
end
if ( offset_down_held eq offset_down_held )
else
  echo "offset_delay: error: cmp did not rise again after pulse 4"
  quit 1
end
if ( offset_up_held lt offset_pulse3 )
  echo "offset_delay: error: cmp fell back before pulse 3"
  quit 1
end
if ( offset_down_held lt offset_pulse4 )
  echo "offset_delay: error: cmp rose back before pulse 4"
  quit 1
end

* worst direction
let offset_rise_ns = 1e9*(offset_cmp_up - offset_pulse2)
let offset_fall_ns = 1e9*(offset_cmp_down - offset_pulse3)
if ( offset_rise_ns gt offset_fall_ns )
  let decision_ns = offset_rise_ns
else
  let decision_ns = offset_fall_ns
end
