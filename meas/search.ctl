*ng_script
* Largest change of search_drop over search_window before each rising
* strobe, in units of search_lsb: a node still moving at its decision
* shows here. Takes 1 to 16 strobes.

if ( search_drop eq search_drop )
else
  echo "search: error: no vector search_drop"
  quit 1
end
if ( search_strobe eq search_strobe )
else
  echo "search: error: no vector search_strobe"
  quit 1
end
if ( search_threshold eq search_threshold )
else
  echo "search: error: no vector search_threshold"
  quit 1
end
if ( search_lsb eq search_lsb )
else
  echo "search: error: no vector search_lsb"
  quit 1
end
if ( search_window eq search_window )
else
  echo "search: error: no vector search_window"
  quit 1
end
if search_lsb <= 0
  echo "search: error: the LSB is not positive"
  quit 1
end

* rising strobes, counted first so that no measure runs past the last
let search_points = length(search_strobe)
let search_high = search_strobe gt search_threshold
let search_rises = (search_high[1, search_points - 1] - search_high[0, search_points - 2]) gt 0
let search_count = floor(mean(search_rises) * (search_points - 1) + 0.5)
if search_count < 1
  echo "search: error: no strobe"
  quit 1
end
if search_count > 16
  echo "search: error: more than 16 strobes"
  quit 1
end

let search_worst = 0
let search_edge = 1
while search_edge <= search_count
  unlet search_at search_now search_then
  meas tran search_at when search_strobe=$&search_threshold rise=$&search_edge > /dev/null
  let search_before = search_at - search_window
  if search_before < vecmin(time)
    echo "search: error: a strobe comes before one window of data"
    quit 1
  end
  meas tran search_now find search_drop at=$&search_at > /dev/null
  meas tran search_then find search_drop at=$&search_before > /dev/null
  let search_change = abs(search_now - search_then) / search_lsb
  if search_change > search_worst
    let search_worst = search_change
  end
  let search_edge = search_edge + 1
end
let search_settle_lsb = search_worst
