#!/usr/bin/env tclsh
# usage: tclsh benches/model/block.tcl FOLDER HEADER CELLS PARAMS DECK
#
# Runs one block bench of the model at the corner that HEADER sets, with the
# cells of CELLS, and appends the "param NAME I J VALUE" lines that it prints
# to PARAMS. Every value already in PARAMS reaches the deck as .param
# NAME_I_J, so a later bench can use the edges or currents of an earlier one.

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc fail {message} {
    puts stderr "block: error: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# "NAME I J VALUE" lines, in order, each after prefix
proc parse_params {text source prefix} {
    set params {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp "^${prefix}(\[a-z\]\[a-z0-9_\]*)\\s+(\\d+)\\s+(\\d+)\\s+(\\S+)\$" $line -> name i j value]} {
            fail "$source: unreadable parameter line: $line"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$source: $name $i $j is not a finite number: $value"
        }
        lappend params [list $name $i $j $value]
    }
    return $params
}

if {[llength $argv] != 5} {
    fail "usage: block.tcl FOLDER HEADER CELLS PARAMS DECK"
}
lassign $argv folder header cells paramfile deck
file mkdir $folder
set name [file rootname [file tail $deck]]

set known {}
if {[file exists $paramfile]} {
    set known [parse_params [read_text $paramfile] $paramfile ""]
}
set seen [dict create]
foreach entry $known {
    lassign $entry key i j value
    dict set seen "$key $i $j" 1
}

# deck: its title, the corner, the cells, the known values, then its body
set lines [split [read_text $deck] \n]
set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
set text "[lindex $lines 0]\n"
append text ".include [file normalize $header]\n"
append text ".include [file normalize $cells]\n"
foreach entry $known {
    lassign $entry key i j value
    append text ".param ${key}_${i}_${j} = $value\n"
}
append text $body
write_text [file join $folder $name.spice] $text

write_text [file join $folder .spiceinit] [join [list \
    "set num_threads=1" \
    "set ng_nomodcheck" \
    "set norefvalue" \
    "set numdgt=10" \
    "set ngbehavior=hsa" \
    "setcs sourcepath = ( \$sourcepath '$root' )"] \n]\n

set log [file join $folder $name.log]
set status [catch {exec sh -c "cd '$folder' && ngspice -b '$name.spice' > '$name.log' 2>&1"} message]
set output [read_text $log]
if {$status} { fail "$name: ngspice failed (see $log)" }
foreach line [split $output \n] {
    if {[regexp -nocase {^\s*error\b|\berror:} $line]} { fail "$name: $line (see $log)" }
}

# new values, each once
set found {}
foreach line [split $output \n] {
    if {[regexp {^param\s} $line]} { lappend found [string trim $line] }
}
if {[llength $found] == 0} { fail "$name: printed no parameter (see $log)" }
set new [parse_params [join $found \n] $log {param\s+}]
set out ""
foreach entry $new {
    lassign $entry key i j value
    if {[dict exists $seen "$key $i $j"]} { fail "$name: $key $i $j given twice" }
    dict set seen "$key $i $j" 1
    append out "$key $i $j $value\n"
}
set channel [open $paramfile a]
puts -nonewline $channel $out
close $channel
puts "$name: [llength $new] values"

# reference pin current, where the bench takes iref
foreach line [split $output \n] {
    if {[regexp {^iref_ua\s*=\s*(\S+)\s*$} $line -> current]} {
        if {![string is double -strict $current]} { fail "$name: iref_ua is not a number: $current" }
        puts "${name}_iref_ua = [format %.4f $current]"
    }
}
