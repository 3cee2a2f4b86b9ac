*ng_script
* spread of the fundamentals in flat_mvpp, in dB

if ( flat_mvpp eq flat_mvpp )
else
  echo "flatness: error: no vector flat_mvpp"
  quit 1
end
let flat_count = length(flat_mvpp)
if flat_count < 2
  echo "flatness: error: fewer than two frequencies"
  quit 1
end
if vecmin(flat_mvpp) <= 0
  echo "flatness: error: a fundamental is not positive"
  quit 1
end
let flatness_db = 20 * log10(vecmax(flat_mvpp) / vecmin(flat_mvpp))
