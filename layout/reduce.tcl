#!/usr/bin/env tclsh
# usage: tclsh layout/reduce.tcl EXTRACTED OUTPUT UNIT_LENGTH ...

# Magic writes a device for every finger and keeps the dummies, which made
# the whole circuit 26 % slower than with the schematic. The fingers of a
# multi-finger device become one device again, and a device with all four
# terminals on one net is dropped, because it carries no current and its
# capacitance has both ends on that net. Devices of a unit length stay one
# per finger, so that every unit keeps its own mismatch draw.

proc fail {message} {
    puts stderr "reduce: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: reduce.tcl EXTRACTED OUTPUT UNIT_LENGTH ..."
}
lassign $argv source target
set unit_lengths [lrange $argv 2 end]
foreach length $unit_lengths {
    if {![string is double -strict $length]} {
        fail "unit length '$length' is not a number"
    }
}
if {![file readable $source]} {
    fail "cannot read $source"
}

set handle [open $source r]
set lines [split [read $handle] \n]
close $handle

set output {}
set groups [dict create]
set order {}
set dropped 0
set devices 0
set inside 0

foreach line $lines {
    set text [string trim $line]
    set lower [string tolower $text]

    if {$text eq "" || [string index $text 0] eq "*"} {
        lappend output $line
        continue
    }
    if {[string match ".subckt *" $lower]} {
        if {$inside} {
            fail "nested .subckt: $text"
        }
        set inside 1
        lappend output $line
        continue
    }
    if {[string match ".ends*" $lower]} {
        if {!$inside} {
            fail ".ends without .subckt"
        }

        # merged devices, in the order of their first finger
        foreach key $order {
            set fingers [dict get $groups $key]
            lassign $key model length finger_width drain gate source bulk
            set count [llength $fingers]
            set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
            foreach finger $fingers {
                foreach name {ad as pd ps} {
                    dict set sums $name [expr {[dict get $sums $name] + [dict get $finger $name]}]
                }
            }
            set width [expr {$finger_width * $count}]
            set device "Xmerged$devices $drain $gate $source $bulk $model"
            append device [format " w=%.6g l=%.6g nf=%d" $width $length $count]
            foreach name {ad as pd ps} {
                append device [format " %s=%.6g" $name [dict get $sums $name]]
            }
            lappend output $device
            incr devices
        }
        set groups [dict create]
        set order {}
        set inside 0
        lappend output $line
        continue
    }
    if {!$inside} {
        fail "line outside a subcircuit: $text"
    }

    set first [string index $lower 0]
    if {$first eq "c"} {
        if {[llength $text] != 4 || ![string is double -strict [lindex $text 3]]} {
            fail "unreadable capacitor: $text"
        }
        lappend output $line
        continue
    }
    if {$first ne "x"} {
        fail "unexpected element: $text"
    }

    # device: name, drain, gate, source, bulk, model, parameters
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] < 7} {
        fail "unreadable device: $text"
    }
    lassign [lrange $words 1 5] drain gate source bulk model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> name value] || ![string is double -strict $value]} {
            fail "unreadable parameter '$word' in: $text"
        }
        dict set parameters $name $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $parameters $name]} {
            fail "device without $name: $text"
        }
    }
    if {[dict exists $parameters nf] || [dict exists $parameters m]} {
        fail "device already has nf or m: $text"
    }

    if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
        incr dropped
        continue
    }

    set length [dict get $parameters l]
    set unit 0
    foreach unit_length $unit_lengths {
        if {abs($length - $unit_length) < 1e-6} {
            set unit 1
        }
    }
    if {$unit} {
        lappend output $line
        continue
    }

    # drain and source are interchangeable when fingers are matched
    if {[string compare $drain $source] > 0} {
        set swap $drain
        set drain $source
        set source $swap
        foreach {one other} {ad as pd ps} {
            set swap [dict get $parameters $one]
            dict set parameters $one [dict get $parameters $other]
            dict set parameters $other $swap
        }
    }
    set key [list $model $length [dict get $parameters w] $drain $gate $source $bulk]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key {}
    }
    dict lappend groups $key $parameters
}

if {$inside} {
    fail "no .ends"
}

set handle [open $target w]
puts $handle [join $output \n]
close $handle
puts "reduce: wrote $target, $dropped devices with one net dropped"
