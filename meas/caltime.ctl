*ng_script
* time from en rising to done rising through cal_threshold, in us

if ( cal_en eq cal_en )
else
  echo "caltime: error: no vector cal_en"
  quit 1
end
if ( cal_done eq cal_done )
else
  echo "caltime: error: no vector cal_done"
  quit 1
end
if ( cal_threshold eq cal_threshold )
else
  echo "caltime: error: no vector cal_threshold"
  quit 1
end

unlet cal_en_at cal_done_at
meas tran cal_en_at when cal_en=$&cal_threshold rise=1 > /dev/null
if ( cal_en_at eq cal_en_at )
else
  echo "caltime: error: en never rose"
  quit 1
end
meas tran cal_done_at when cal_done=$&cal_threshold rise=1 td=$&cal_en_at > /dev/null
if ( cal_done_at eq cal_done_at )
else
  echo "caltime: error: done never rose after en"
  quit 1
end
let cal_us = (cal_done_at - cal_en_at) * 1e6
