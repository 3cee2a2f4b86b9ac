*ng_script
* Levels of the harmonics listed in compare_harmonics, in compare_model
* against compare_reference. Both are in dBc and indexed by harmonic, as
* spectrum_dbc is. compare_difference is model minus reference, and
* compare_error is its size, one entry for each listed harmonic.

if ( compare_model eq compare_model )
else
  echo "compare: error: no vector compare_model"
  quit 1
end
if ( compare_reference eq compare_reference )
else
  echo "compare: error: no vector compare_reference"
  quit 1
end
if ( compare_harmonics eq compare_harmonics )
else
  echo "compare: error: no vector compare_harmonics"
  quit 1
end

let compare_length = length(compare_model)
let compare_other = length(compare_reference)
if compare_other <> compare_length
  echo "compare: error: $&compare_length model levels against $&compare_other reference levels"
  quit 1
end
if compare_length < 3
  echo "compare: error: no harmonic above the fundamental in the levels"
  quit 1
end

* ngspice cannot index a vector of one value, so that one is read whole
let compare_count = length(compare_harmonics)
let compare_difference = vector(compare_count)
let compare_error = vector(compare_count)
let compare_index = 0
while compare_index < compare_count
  if compare_count = 1
    let compare_harmonic = compare_harmonics
  else
    let compare_harmonic = compare_harmonics[compare_index]
  end
  if compare_harmonic <> floor(compare_harmonic)
    echo "compare: error: harmonic $&compare_harmonic is not whole"
    quit 1
  end
  if compare_harmonic < 2
    echo "compare: error: harmonic $&compare_harmonic is not above the fundamental"
    quit 1
  end
  if compare_harmonic > compare_length - 1
    echo "compare: error: no level for harmonic $&compare_harmonic"
    quit 1
  end

  * a level unequal to itself is not a number, and one at or above the
  * fundamental, or beyond 1e30, cannot be a spur
  let compare_model_level = compare_model[compare_harmonic]
  let compare_reference_level = compare_reference[compare_harmonic]
  if ( compare_model_level eq compare_model_level )
  else
    echo "compare: error: the model's level of harmonic $&compare_harmonic is not a number"
    quit 1
  end
  if ( compare_reference_level eq compare_reference_level )
  else
    echo "compare: error: the reference level of harmonic $&compare_harmonic is not a number"
    quit 1
  end
  if compare_model_level >= 0 or compare_model_level < -1e30
    echo "compare: error: the model's level of harmonic $&compare_harmonic is $&compare_model_level dBc"
    quit 1
  end
  if compare_reference_level >= 0 or compare_reference_level < -1e30
    echo "compare: error: the reference level of harmonic $&compare_harmonic is $&compare_reference_level dBc"
    quit 1
  end

  if compare_count = 1
    let compare_difference = compare_model_level - compare_reference_level
    let compare_error = abs(compare_difference)
  else
    let compare_difference[compare_index] = compare_model_level - compare_reference_level
    let compare_error[compare_index] = abs(compare_model_level - compare_reference_level)
  end
  let compare_index = compare_index + 1
end
