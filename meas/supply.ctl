*ng_script
* supply_current: current drawn from both rails; its mean from
* supply_start to supply_end, in mA

if ( supply_current eq supply_current )
else
  echo "supply: error: no vector supply_current"
  quit 1
end
if ( supply_start eq supply_start )
else
  echo "supply: error: no vector supply_start"
  quit 1
end
if ( supply_end eq supply_end )
else
  echo "supply: error: no vector supply_end"
  quit 1
end
if supply_end <= supply_start
  echo "supply: error: the window is empty"
  quit 1
end
if supply_start < vecmin(time)
  echo "supply: error: the window starts before the run"
  quit 1
end
if supply_end > vecmax(time) * (1 + 1e-9)
  echo "supply: error: the window ends after the run"
  quit 1
end

unlet supply_average
meas tran supply_average avg supply_current from=$&supply_start to=$&supply_end > /dev/null
if ( supply_average eq supply_average )
else
  echo "supply: error: no average"
  quit 1
end
let supply_ma = supply_average * 1000
