#!/usr/bin/env tclsh
# usage: tclsh tests/run_reduce.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests reduce]
file mkdir $work

source [file join $root tests files.tcl]

proc run_reduce {source target} {
    global root
    set status [catch {exec tclsh [file join $root layout reduce.tcl] $source $target 3 2.5 2>@1} output]
    return [list $status $output]
}

set failures 0
set cases [lsort [glob -directory [file join $root tests cases] reduce_*.net]]
if {[llength $cases] == 0} {
    puts "reduce: no cases found"
    exit 1
}

foreach case $cases {
    set name [file rootname [file tail $case]]
    set target [file join $work $name.out]
    file delete -force $target
    set problems {}
    set checks 0

    lassign [run_reduce $case $target] status output
    foreach line [split [read_file $case] \n] {
        if {[regexp {^\* expect-fail (.+)$} $line -> text]} {
            incr checks
            if {!$status} {
                lappend problems "ran, expected a failure"
            } elseif {[string first $text $output] < 0} {
                lappend problems "failed without '$text': $output"
            }
        } elseif {[regexp {^\* expect devices (\d+)$} $line -> count]} {
            incr checks
            if {$status} {
                lappend problems "failed: $output"
                continue
            }
            set found [regexp -all -line {^X} [read_file $target]]
            if {$found != $count} {
                lappend problems "$found devices, expected $count"
            }
        } elseif {[regexp {^\* expect line (.+)$} $line -> pattern]} {
            incr checks
            if {$status || ![regexp -line -- $pattern [read_file $target]]} {
                lappend problems "no line matches $pattern"
            }
        } elseif {[regexp {^\* expect absent (.+)$} $line -> pattern]} {
            incr checks
            if {$status || [regexp -line -- $pattern [read_file $target]]} {
                lappend problems "a line matches $pattern"
            }
        } elseif {[regexp {^\* expect} $line]} {
            lappend problems "unreadable expectation: $line"
        }
    }
    if {$checks == 0} {
        lappend problems "no expectation"
    }

    if {[llength $problems]} {
        incr failures
        puts "FAIL $name: [join $problems {; }]"
    } else {
        puts "pass $name"
    }
}

# a missing input must fail too
lassign [run_reduce [file join $work missing.net] [file join $work missing.out]] status output
if {!$status || [string first "cannot read" $output] < 0} {
    incr failures
    puts "FAIL reduce_missing_input: $output"
} else {
    puts "pass reduce_missing_input"
}

if {$failures} {
    puts "reduce: $failures failed"
    exit 1
}
puts "reduce: every case passed"
