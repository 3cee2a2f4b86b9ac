*ng_script

* inputs
foreach name drive_vccd drive_tclk drive_first drive_states drive_hold_from drive_hold_to
  if ( $name eq $name )
    if ( length($name) ne 1 )
      echo "drive_sequence: error: $name must be a single value"
      quit 1
    end
  else
    echo "drive_sequence: error: no vector $name"
    quit 1
  end
end
if ( drive_phases eq drive_phases )
  if ( length(drive_phases) ne 8 )
    echo "drive_sequence: error: drive_phases must hold one phase for each of the 8 taps"
    quit 1
  end
else
  echo "drive_sequence: error: no vector drive_phases"
  quit 1
end
foreach node p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
  if ( v($node) eq v($node) )
  else
    echo "drive_sequence: error: no vector $node"
    quit 1
  end
end
if ( (drive_vccd lt 0.5) or (drive_vccd gt 5) )
  echo "drive_sequence: error: drive_vccd out of range"
  quit 1
end
if ( drive_tclk le 0 )
  echo "drive_sequence: error: drive_tclk must be positive"
  quit 1
end
foreach tap 0 1 2 3 4 5 6 7
  if ( (drive_phases[$tap] lt 0) or (drive_phases[$tap] gt 15) or (drive_phases[$tap] ne floor(drive_phases[$tap])) )
    echo "drive_sequence: error: the phase of tap $tap must be a whole number from 0 to 15"
    quit 1
  end
end
if ( (drive_states lt 16) or (drive_states ne floor(drive_states)) )
  echo "drive_sequence: error: drive_states must be a whole number of at least 16"
  quit 1
end
let drive_start = drive_first - drive_tclk
let drive_stop = drive_first + (drive_states - 1) * drive_tclk
if ( (drive_start lt time[0]) or (drive_stop gt time[length(time) - 1]) )
  echo "drive_sequence: error: samples outside the simulated time"
  quit 1
end

* held reset state
* Every gate must stay at its reset level, p low and n high, from drive_hold_from to
* drive_hold_to, and a gate that leaves it makes the reset state wrong. That is the
* fundamental routing whatever the mode, because the mode is routed only once run
* rises, so a fifth-mode bench ends the window at the run edge.
if ( (drive_hold_from lt time[0]) or (drive_hold_from ge drive_hold_to) or (drive_hold_to gt drive_start) )
  echo "drive_sequence: error: the hold window must end at or before the reset sample"
  quit 1
end
let drive_hold_wrong = 0
foreach tap 0 1 2 3 4 5 6 7
  unlet drive_hold_p drive_hold_n
  meas tran drive_hold_p max v(p$tap) from=$&drive_hold_from to=$&drive_hold_to > /dev/null
  meas tran drive_hold_n min v(n$tap) from=$&drive_hold_from to=$&drive_hold_to > /dev/null
  if ( (drive_hold_p eq drive_hold_p) and (drive_hold_n eq drive_hold_n) )
  else
    echo "drive_sequence: error: no hold level of tap $tap"
    quit 1
  end
  if ( (drive_hold_p ge 0.2 * drive_vccd) or (drive_hold_n le 0.8 * drive_vccd) )
    let drive_hold_wrong = 1
  end
end

* one sample per state, the reset state first
* Tap j follows counter phase drive_phases[j]: phase k below 8 is Q of flop k, high
* in states k + 1 to k + 8 of the 16, and phase k + 8 is its Q_N.
let sequence_errors = 0
let drive_state = 0
while drive_state le drive_states
  let drive_at = drive_start + drive_state * drive_tclk
  let drive_phase = drive_state % 16
  let drive_wrong = (drive_state eq 0) and drive_hold_wrong
  foreach tap 0 1 2 3 4 5 6 7
    let drive_flop = drive_phases[$tap] % 8
    let drive_inverted = drive_phases[$tap] ge 8
    let drive_q = ((drive_phase le 8) and (drive_flop lt drive_phase)) or ((drive_phase gt 8) and (drive_flop ge drive_phase - 8))
    let drive_high = drive_q ne drive_inverted
    unlet drive_p drive_n
    meas tran drive_p find v(p$tap) at=$&drive_at > /dev/null
    meas tran drive_n find v(n$tap) at=$&drive_at > /dev/null
    if ( (drive_p eq drive_p) and (drive_n eq drive_n) )
    else
      echo "drive_sequence: error: no sample of tap $tap at $&drive_at s"
      quit 1
    end
    let drive_plevel = (drive_p gt 0.8 * drive_vccd) - (drive_p lt 0.2 * drive_vccd)
    let drive_nlevel = (drive_n gt 0.8 * drive_vccd) - (drive_n lt 0.2 * drive_vccd)
    let drive_want = 2 * drive_high - 1
    if ( (drive_plevel ne drive_want) or (drive_nlevel ne -drive_want) )
      let drive_wrong = 1
    end
  end
  let sequence_errors = sequence_errors + drive_wrong
  let drive_state = drive_state + 1
end
print sequence_errors
