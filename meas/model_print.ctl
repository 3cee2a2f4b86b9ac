*ng_script
* print_values, row after row with print_columns values a row, printed as
* "param print_name I J VALUE" lines with rows numbered from print_first

if $?print_name
else
  echo "print: error: no name set in print_name"
  quit 1
end
if ( print_values eq print_values )
else
  echo "print: error: no vector print_values"
  quit 1
end
if ( print_columns eq print_columns )
else
  echo "print: error: no vector print_columns"
  quit 1
end
if ( print_first eq print_first )
else
  echo "print: error: no vector print_first"
  quit 1
end

let print_count = length(print_values)
if print_columns < 1
  echo "print: error: $print_name has no column"
  quit 1
end
if print_columns <> floor(print_columns)
  echo "print: error: $print_name has a column count that is not whole"
  quit 1
end
let print_rows = floor(print_count / print_columns)
if print_rows * print_columns <> print_count
  echo "print: error: $print_name has $&print_count values, not rows of $&print_columns"
  quit 1
end
if print_first < 0
  echo "print: error: $print_name starts at a negative row"
  quit 1
end

* a value beyond 1e30 can only be an overflow, and one unequal to itself
* is not a number. ngspice cannot index a
* vector of one value, so that one is read whole.
let print_index = 0
while print_index < print_count
  if print_count = 1
    let print_value = print_values
  else
    let print_value = print_values[print_index]
  end
  if abs(print_value) > 1e30
    echo "print: error: $print_name value $&print_index is not finite"
    quit 1
  end
  if ( print_value eq print_value )
  else
    echo "print: error: $print_name value $&print_index is not a number"
    quit 1
  end
  let print_index = print_index + 1
end

let print_index = 0
while print_index < print_count
  let print_row = print_first + floor(print_index / print_columns)
  let print_column = print_index - floor(print_index / print_columns) * print_columns
  if print_count = 1
    let print_value = print_values
  else
    let print_value = print_values[print_index]
  end
  echo "param $print_name $&print_row $&print_column $&print_value"
  let print_index = print_index + 1
end
let print_lines = print_count
