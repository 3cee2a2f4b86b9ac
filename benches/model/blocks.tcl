#!/usr/bin/env tclsh
# usage: tclsh benches/model/blocks.tcl
#
# The model's block benches at the corner and sample that signoff sets
# (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST), in the order in which
# later ones use the values of earlier ones. They fill
# SIGNOFF_DIR/model_params.txt.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set decks {edges trim output offset array charge}

proc fail {message} {
    puts stderr "blocks: error: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set paramfile [file join $folder model_params.txt]
file delete $paramfile

foreach deck $decks {
    if {[catch {exec tclsh [file join $root benches model block.tcl] [file join $folder blocks] \
                    $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $paramfile \
                    [file join $root benches model $deck.spice]} message]} {
        fail "$deck: $message"
    }
    puts $message
}

set count 0
set channel [open $paramfile r]
while {[gets $channel line] >= 0} { incr count }
close $channel
puts "parameters = $count"
