#!/usr/bin/env tclsh
# usage: tclsh tests/johnson_correction.tcl

# This checks the correction function as written in next_d0 below, not the
# drive's netlist, so the two must be changed together.

# d0 = maj3(a = qn7, b = q0, c = qn3), as in the drive
proc next_d0 {q} {
    set a [expr {1 - [lindex $q 7]}]
    set b [lindex $q 0]
    set c [expr {1 - [lindex $q 3]}]
    expr {$a + $b + $c >= 2}
}

proc advance {q} {
    concat [next_d0 $q] [lrange $q 0 6]
}

# johnson sequence from the reset state, q0 first
set johnson {}
set q {0 0 0 0 0 0 0 0}
for {set step 0} {$step < 16} {incr step} {
    lappend johnson $q
    set q [concat [expr {1 - [lindex $q 7]}] [lrange $q 0 6]]
}
if {$q ne [lindex $johnson 0] || [llength [lsort -unique $johnson]] != 16} {
    puts "FAIL johnson_correction: the plain sequence is not a 16-state cycle"
    exit 1
}

set failed 0

# same as q_n7 on every johnson state
foreach q $johnson {
    if {[next_d0 $q] != 1 - [lindex $q 7]} {
        puts "FAIL johnson_correction: d0 differs from q_n7 in state [join $q {}]"
        incr failed
    }
}

# every other state back within one output cycle
set limit 16
set worst 0
set outside 0
for {set code 0} {$code < 256} {incr code} {
    set q {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend q [expr {($code >> $bit) & 1}]
    }
    if {$q in $johnson} continue
    incr outside
    set start $q
    set clocks 0
    while {!($q in $johnson) && $clocks <= $limit} {
        set q [advance $q]
        incr clocks
    }
    if {$clocks > $limit} {
        puts "FAIL johnson_correction: state [join $start {}] not back after $limit clocks"
        incr failed
    }
    set worst [expr {max($worst, $clocks)}]
}
if {$outside != 240} {
    puts "FAIL johnson_correction: $outside states outside the sequence, 240 expected"
    incr failed
}

if {$failed} {
    puts "johnson_correction: $failed failed"
    exit 1
}
puts "pass johnson_correction: 240 states back within $worst clocks"
