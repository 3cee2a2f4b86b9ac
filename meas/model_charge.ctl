*ng_script
* Charge carried by charge_current over each window from charge_start to
* charge_end (equal-length vectors of times), into charge_result

if ( charge_current eq charge_current )
else
  echo "charge: error: no vector charge_current"
  quit 1
end
if ( charge_start eq charge_start )
else
  echo "charge: error: no vector charge_start"
  quit 1
end
if ( charge_end eq charge_end )
else
  echo "charge: error: no vector charge_end"
  quit 1
end
let charge_count = length(charge_start)
if length(charge_end) <> charge_count
  echo "charge: error: charge_start and charge_end differ in length"
  quit 1
end
if length(charge_current) <> length(time)
  echo "charge: error: charge_current is not a vector over the run"
  quit 1
end

* ngspice cannot index a vector of one value, so that one is read whole
let charge_result = vector(charge_count)
let charge_index = 0
while charge_index < charge_count
  if charge_count = 1
    let charge_from = charge_start
    let charge_to = charge_end
  else
    let charge_from = charge_start[charge_index]
    let charge_to = charge_end[charge_index]
  end
  if charge_to <= charge_from
    echo "charge: error: window $&charge_index is empty"
    quit 1
  end
  if charge_from < vecmin(time)
    echo "charge: error: window $&charge_index starts before the run"
    quit 1
  end
  if charge_to > vecmax(time) * (1 + 1e-9)
    echo "charge: error: window $&charge_index ends after the run"
    quit 1
  end
  unlet charge_window
  meas tran charge_window integ charge_current from=$&charge_from to=$&charge_to > /dev/null
  if ( charge_window eq charge_window )
  else
    echo "charge: error: no integral over window $&charge_index"
    quit 1
  end
  if charge_count = 1
    let charge_result = charge_window
  else
    let charge_result[charge_index] = charge_window
  end
  let charge_index = charge_index + 1
end
