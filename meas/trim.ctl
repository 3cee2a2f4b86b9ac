*ng_script
* drop: full-scale drop at codes 0 to 63; drop_half: code 32 with the
* half-LSB leg on

if ( drop eq drop )
else
  echo "trim: error: no vector drop"
  quit 1
end
if ( drop_half eq drop_half )
else
  echo "trim: error: no vector drop_half"
  quit 1
end
let trim_count = length(drop)
if trim_count <> 64
  echo "trim: error: drop has $&trim_count values, not 64"
  quit 1
end
let trim_low = vecmin(drop)
if trim_low <= 0
  echo "trim: error: drop is not positive everywhere"
  quit 1
end

* span each side of mid-code
let trim_mid = drop[32]
let span_down_pct = (trim_mid - drop[0]) / trim_mid * 100
let span_up_pct = (drop[63] - trim_mid) / trim_mid * 100
if span_down_pct < span_up_pct
  let span_pct = span_down_pct
else
  let span_pct = span_up_pct
end

* worst step between adjacent codes, a fall counted as its size
let trim_steps = (drop[1,63] - drop[0,62]) / drop[0,62] * 100
let step_pct = vecmax(abs(trim_steps))
let step_low_pct = vecmin(trim_steps)
let half_pct = (drop_half - trim_mid) / trim_mid * 100

print span_pct span_down_pct span_up_pct step_pct step_low_pct half_pct
