*ng_script
* Each tap's coupling from outp and from outn to its tail node, from the
* capacitance that reaches the held other output in the Johnson states 0 to
* 8 (state s has taps 0 to s - 1 on outp). coupling_into_n is outn's with
* outp driven, coupling_into_p outp's with outn driven. coupling_result
* holds two values a tap, to outp and to outn.

if ( coupling_into_n eq coupling_into_n )
else
  echo "coupling: error: no vector coupling_into_n"
  quit 1
end
if ( coupling_into_p eq coupling_into_p )
else
  echo "coupling: error: no vector coupling_into_p"
  quit 1
end
let coupling_count_n = length(coupling_into_n)
let coupling_count_p = length(coupling_into_p)
if coupling_count_n <> 9
  echo "coupling: error: coupling_into_n has $&coupling_count_n states, not 9"
  quit 1
end
if coupling_count_p <> 9
  echo "coupling: error: coupling_into_p has $&coupling_count_p states, not 9"
  quit 1
end

* Tap k's coupling to outp reaches outn while the tap is on outn (states 0
* to k), and its coupling to outn reaches outp from state k + 1 on.
let coupling_result = vector(16)
let coupling_tap = 0
while coupling_tap < 8
  let coupling_to_p = coupling_into_n[coupling_tap] - coupling_into_n[coupling_tap + 1]
  let coupling_to_n = coupling_into_p[coupling_tap + 1] - coupling_into_p[coupling_tap]
  if coupling_to_p <= 0
    echo "coupling: error: tap $&coupling_tap has no positive coupling to outp"
    quit 1
  end
  if coupling_to_n <= 0
    echo "coupling: error: tap $&coupling_tap has no positive coupling to outn"
    quit 1
  end
  let coupling_result[2 * coupling_tap] = coupling_to_p
  let coupling_result[2 * coupling_tap + 1] = coupling_to_n
  let coupling_tap = coupling_tap + 1
end
