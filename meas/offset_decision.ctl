*ng_script
* decision of the last strobe pulse, read as strobe falls (the edge that registers it)

if ( strobe eq strobe )
else
  echo "offset_decision: error: no strobe vector"
  quit 1
end
if ( cmp eq cmp )
else
  echo "offset_decision: error: no cmp vector"
  quit 1
end
if ( length(cmp) ne length(strobe) )
  echo "offset_decision: error: cmp and strobe differ in length"
  quit 1
end

let offset_rail = vecmax(strobe)
if ( offset_rail lt 0.5 )
  echo "offset_decision: error: strobe never rises"
  quit 1
end
let offset_half = offset_rail/2

* clear results first, because a failed meas leaves an old vector in place
unlet offset_strobe_rise offset_strobe_fall offset_cmp_read
meas tran offset_strobe_rise when strobe=$&offset_half rise=last > /dev/null
meas tran offset_strobe_fall when strobe=$&offset_half fall=last > /dev/null
if ( offset_strobe_rise eq offset_strobe_rise )
else
  echo "offset_decision: error: no rising strobe edge"
  quit 1
end
if ( offset_strobe_fall eq offset_strobe_fall )
else
  echo "offset_decision: error: no falling strobe edge"
  quit 1
end
if ( offset_strobe_fall lt offset_strobe_rise )
  echo "offset_decision: error: the last strobe pulse is not complete"
  quit 1
end

meas tran offset_cmp_read find cmp at=$&offset_strobe_fall > /dev/null
if ( offset_cmp_read eq offset_cmp_read )
else
  echo "offset_decision: error: cmp not readable at the strobe's fall"
  quit 1
end
if ( offset_cmp_read gt 0.9*offset_rail )
  let offset_decision = 1
else
  if ( offset_cmp_read lt 0.1*offset_rail )
    let offset_decision = 0
  else
    echo "offset_decision: error: cmp undecided at the strobe's fall"
    quit 1
  end
end
