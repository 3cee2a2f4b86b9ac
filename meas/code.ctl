*ng_script
* held code from the trim pins at code_at, MSB first in code_bits;
* a bit nearer mid-rail than 10 % of code_high is not a level

if ( code_bits eq code_bits )
else
  echo "code: error: no vector code_bits"
  quit 1
end
if ( code_high eq code_high )
else
  echo "code: error: no vector code_high"
  quit 1
end
let code_width = length(code_bits)
if code_width <> 6
  echo "code: error: code_bits has $&code_width bits, not 6"
  quit 1
end

let code_levels = code_bits / code_high
let code_undecided = (code_levels gt 0.4) * (code_levels lt 0.6)
if vecmax(code_undecided) > 0
  echo "code: error: a trim bit is not at a logic level"
  quit 1
end
let code_ones = code_levels gt 0.5
let held_code = 32 * code_ones[0] + 16 * code_ones[1] + 8 * code_ones[2] + 4 * code_ones[3] + 2 * code_ones[4] + code_ones[5]
