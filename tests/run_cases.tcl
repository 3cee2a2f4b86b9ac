#!/usr/bin/env tclsh
# usage: tclsh tests/run_cases.tcl [case ...]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work

source [file join $root tests files.tcl]

# known misses
set misses [dict create]
set missfile [file join $root tests misses]
if {[file exists $missfile]} {
    foreach line [split [read_file $missfile] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set name [lindex $line 0]
        dict set misses $name [string trim [string range $line [string length $name] end]]
    }
}

proc parse_expectations {text} {
    set expects {}
    set fails {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s*expect\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name value tolerance]} {
            if {![string is double -strict $value] || ![string is double -strict $tolerance]} {
                error "unreadable expectation: $line"
            }
            lappend expects [list $name $value $tolerance]
        } elseif {[regexp {^\*\s*expect-fail\s+(.+)$} $line -> pattern]} {
            lappend fails [string trim $pattern]
        } elseif {[regexp {^\*\s*expect} $line]} {
            error "unreadable expectation: $line"
        }
    }
    return [list $expects $fails]
}

# figures printed as "name = number"; a name printed twice keeps its last value
proc parse_figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures [string tolower $name] $value
            }
        }
    }
    return $figures
}

proc run_case {root work deck} {
    set name [file rootname [file tail $deck]]
    set text [read_file $deck]
    lassign [parse_expectations $text] expects fails
    if {[llength $expects] == 0 && [llength $fails] == 0} {
        return [list 0 "states no expectation"]
    }
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder case.spice] [string map [list {$ROOT} $root] $text]

    set status 0
    set log ""
    set here [pwd]
    cd $folder
    if {[catch {exec ngspice -b case.spice 2>@1} log options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
        }
    }
    cd $here
    write_file [file join $folder case.log] $log

    set problems {}
    if {[llength $fails] > 0} {
        if {$status == 0} {
            lappend problems "ngspice exited 0, a failure was expected"
        }
        foreach pattern $fails {
            if {[string first $pattern $log] < 0} {
                lappend problems "no '$pattern' in the output"
            }
        }
    } else {
        if {$status != 0} {
            lappend problems "ngspice exited $status"
        }
        # ngspice carries on after most control errors
        foreach line [split $log \n] {
            if {[regexp {^(Error|Warning from checkvalid)} $line]} {
                lappend problems "ngspice said: [string trim $line]"
                break
            }
        }
    }
    set figures [parse_figures $log]
    foreach expect $expects {
        lassign $expect figure value tolerance
        set key [string tolower $figure]
        if {![dict exists $figures $key]} {
            lappend problems "$figure not printed"
            continue
        }
        set got [dict get $figures $key]
        if {abs($got - $value) > $tolerance} {
            lappend problems "$figure = $got, expected $value +- $tolerance"
        }
    }
    if {[llength $problems] == 0} {
        return [list 1 ""]
    }
    return [list 0 [join $problems "; "]]
}

set decks {}
if {$argc > 0} {
    foreach name $argv {
        lappend decks [file join $root tests cases [file rootname $name].spice]
    }
} else {
    set decks [lsort [glob -nocomplain [file join $root tests cases *.spice]]]
}
if {[llength $decks] == 0} {
    puts "no test cases found"
    exit 1
}

set failed 0
set passed 0
set missed 0
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    if {![file exists $deck]} {
        puts "FAIL $name: no such case"
        incr failed
        continue
    }
    if {[catch {run_case $root $work $deck} result]} {
        set result [list 0 $result]
    }
    lassign $result ok why
    set listed [dict exists $misses $name]
    if {$ok && !$listed} {
        puts "pass $name"
        incr passed
    } elseif {$ok && $listed} {
        puts "FAIL $name: passes but is listed in tests/misses"
        incr failed
    } elseif {$listed} {
        puts "miss $name: $why (listed: [dict get $misses $name])"
        incr missed
    } else {
        puts "FAIL $name: $why"
        incr failed
    }
}
puts "$passed passed, $missed listed misses, $failed failed"
exit [expr {$failed > 0}]
