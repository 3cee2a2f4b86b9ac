*ng_script
* Trim code at which the drop reaches need_target, from the codes tried in
* need_trim (ascending integers) and their drops in need_drop. Between two
* tried codes the drop is taken as linear. Past code 0 or 63 the end step
* is extended, so a need outside the trim reads below 0 or above 63.
* need_held is the code that the search keeps: the one below the need, or
* the end code for a need past either end.

foreach name need_trim need_drop need_target
  if ( $name eq $name )
  else
    echo "need: error: no vector $name"
    quit 1
  end
end

let need_count = length(need_trim)
let need_drop_count = length(need_drop)
if need_count < 2
  echo "need: error: $&need_count codes tried, at least 2 are needed"
  quit 1
end
if need_drop_count <> need_count
  echo "need: error: $&need_count codes but $&need_drop_count drops"
  quit 1
end
let need_target_count = length(need_target)
if need_target_count <> 1
  echo "need: error: need_target has $&need_target_count values, not 1"
  quit 1
end

* codes and drops must both rise
let need_whole = vecmax(abs(need_trim - floor(need_trim + 0.5)))
if need_whole > 1e-9
  echo "need: error: a code is not an integer"
  quit 1
end
let need_last = need_count - 1
let need_code_steps = need_trim[1, need_last] - need_trim[0, need_last - 1]
if vecmin(need_code_steps) < 0.5
  echo "need: error: the codes do not rise"
  quit 1
end
let need_drop_steps = need_drop[1, need_last] - need_drop[0, need_last - 1]
if vecmin(need_drop_steps) <= 0
  echo "need: error: the drop does not rise with the code"
  quit 1
end

* pair around the target, or the end pair beyond it
let need_below = mean(need_drop lt need_target) * need_count
let need_below = floor(need_below + 0.5)
if need_below < 1
  let need_upper = 1
else
  if need_below > need_last
    let need_upper = need_last
  else
    let need_upper = need_below
  end
end
let need_lower = need_upper - 1

let need_code_low = need_trim[need_lower]
let need_code_high = need_trim[need_upper]
let need_gap = need_code_high - need_code_low
if need_gap > 1.5
  echo "need: error: codes $&need_code_low and $&need_code_high around the target are not adjacent"
  quit 1
end
let need_drop_low = need_drop[need_lower]
let need_drop_high = need_drop[need_upper]
let need_code = need_code_low + (need_target - need_drop_low) / (need_drop_high - need_drop_low)

* code the search keeps
let need_held = floor(need_code)
if need_held < need_trim[0]
  let need_held = need_trim[0]
end
if need_held > need_trim[need_last]
  let need_held = need_trim[need_last]
end
