*ng_script
* need_held_drop: drop at the held code with the half-LSB leg on; its
* error against need_target, in %

foreach name need_held_drop need_target
  if ( $name eq $name )
  else
    echo "need_error: error: no vector $name"
    quit 1
  end
end

let need_error_count = length(need_held_drop)
if need_error_count <> 1
  echo "need_error: error: need_held_drop has $&need_error_count values, not 1"
  quit 1
end
if need_held_drop <= 0
  echo "need_error: error: no drop at the held code"
  quit 1
end
if need_target <= 0
  echo "need_error: error: the target is not positive"
  quit 1
end

let need_error_pct = (need_held_drop - need_target) / need_target * 100
