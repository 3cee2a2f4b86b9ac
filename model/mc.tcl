#!/usr/bin/env tclsh
# usage: tclsh model/mc.tcl [draws] [samples] [jobs]
#
# Calibration over mismatch draws with the model, at tt, ss_cold and
# ff_hot. The block benches give each corner's values and, in the kit's
# mismatch runs at tt, the spread of each value. Each corner's own values
# first play the tone at 20, 5 and 1 MHz. Every draw then calibrates, plays
# the 20 MHz tone at the code it held and at code 32, and is judged against
# the rows that the model can speak to. Writes build/model-mc.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches common verilate.tcl]

set draws [expr {[llength $argv] > 0 ? [lindex $argv 0] : 1000}]
set samples [expr {[llength $argv] > 1 ? [lindex $argv 1] : 20}]
set jobs [expr {[llength $argv] > 2 ? [lindex $argv 2] : 3}]
set seed 1
set corners {tt ss_cold ff_hot}
set out [file join $root build model-mc]

proc fail {message} {
    puts stderr "model-mc: error: $message"
    exit 1
}

proc read_params {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set values [dict create]
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 4} { fail "$path: unreadable line: $line" }
        lassign $line name i j value
        dict set values "$name $i $j" $value
    }
    close $channel
    return $values
}

proc write_params {path values} {
    set channel [open $path w]
    dict for {entry value} $values { puts $channel "$entry $value" }
    close $channel
}

proc spread {numbers} {
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set sum 0.0
    foreach number $numbers { set sum [expr {$sum + ($number - $mean) ** 2}] }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# standard normal numbers from Tcl's seeded generator
proc normal {} {
    set first [expr {max(rand(), 1e-300)}]
    set second [expr {rand()}]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * $second)}]
}

proc signoff_sim {args} {
    global root
    if {[catch {exec sh -c "cd '$root' && signoff sim signoff/fumsine.toml model_blocks $args" 2>@1} message]} {
        fail "signoff sim model_blocks $args: $message"
    }
}

# block values at each corner, and the kit's mismatch runs at tt; runs
# left by an earlier call from the same circuits and benches are taken again
file mkdir $out
set sources [lsort [concat [glob -directory [file join $root spice] *.spice] \
                        [glob -directory [file join $root layout] *.tcl] \
                        [glob -directory [file join $root benches model] *] \
                        [glob -directory [file join $root meas] model_*.ctl] \
                        [file join $root signoff fumsine.toml]]]
set digest [lindex [exec sh -c "cat [join $sources] | md5sum"] 0]
set stamp [file join $out blocks_digest]
set reuse 0
if {[file exists $stamp]} {
    set channel [open $stamp]
    set reuse [expr {[string trim [read $channel]] eq $digest}]
    close $channel
}
if {!$reuse} {
    file delete $stamp
    foreach corner $corners {
        signoff_sim --corner $corner --samples 0 -j 1 --out [file join $out nominal_$corner]
    }
    signoff_sim --corner tt --samples $samples -j $jobs --out [file join $out mismatch]
    set channel [open $stamp w]
    puts $channel $digest
    close $channel
}
foreach corner $corners {
    set nominal($corner) [read_params [file join $out nominal_$corner spec model_blocks $corner model_params.txt]]
}
set runs {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    lappend runs [read_params [file join $out mismatch spec model_blocks tt_sample_$sample model_params.txt]]
}

# spreads: relative for currents, absolute for times and the offset
proc values_of {runs entry} {
    set numbers {}
    foreach run $runs { lappend numbers [dict get $run $entry] }
    return $numbers
}

# A deviation that every tap or every edge of a sample shares only scales
# or shifts the tone, so each sample's deviations are split into their
# mean over the taps or edges and what is left of each, and the two parts
# are drawn apart.
proc split_spread {table keys} {
    upvar $table values
    set samples [llength [dict get $values [lindex $keys 0]]]
    set commons {}
    set residuals [dict create]
    for {set sample 0} {$sample < $samples} {incr sample} {
        set deviations {}
        foreach key $keys { lappend deviations [lindex [dict get $values $key] $sample] }
        set common [expr {[tcl::mathop::+ {*}$deviations] / double([llength $keys])}]
        lappend commons $common
        foreach key $keys deviation $deviations { dict lappend residuals $key [expr {$deviation - $common}] }
    }
    set result [dict create common [lindex [spread $commons] 1]]
    foreach key $keys { dict set result $key [lindex [spread [dict get $residuals $key]] 1] }
    return $result
}

set report [open [file join $out sigmas.txt] w]
puts $report "# unit spreads from $samples kit mismatch runs of the block benches at tt"

# tap gains over ix, relative to their mean; each sample's ix points follow
# its own trim legs, so the gain is what spreads
set deviations [dict create]
for {set tap 0} {$tap < 8} {incr tap} {
    set gains {}
    foreach run $runs {
        lappend gains [expr {[dict get $run "tap_current $tap 2"] / [dict get $run "array_ix 2 0"]}]
    }
    lassign [spread $gains] mean
    foreach gain $gains { dict lappend deviations $tap [expr {$gain / $mean - 1.0}] }
}
set tap_spread [split_spread deviations {0 1 2 3 4 5 6 7}]
puts $report "tap_current common relative [dict get $tap_spread common]"
for {set tap 0} {$tap < 8} {incr tap} {
    set tap_sigma($tap) [dict get $tap_spread $tap]
    puts $report "tap_current $tap relative $tap_sigma($tap)"
}
set tap_common [dict get $tap_spread common]

# edge delays, against their mean over the samples
set deviations [dict create]
set keys {}
for {set tap 0} {$tap < 8} {incr tap} {
    for {set edge 0} {$edge < 4} {incr edge} {
        set delays [values_of $runs "edge_delay $tap $edge"]
        lassign [spread $delays] mean
        foreach delay $delays { dict lappend deviations "$tap,$edge" [expr {$delay - $mean}] }
        lappend keys "$tap,$edge"
    }
}
set edge_spread [split_spread deviations $keys]
puts $report "edge_delay common seconds [dict get $edge_spread common]"
foreach key $keys {
    set edge_sigma($key) [dict get $edge_spread $key]
    puts $report "edge_delay [string map {, { }} $key] seconds $edge_sigma($key)"
}
set edge_common [dict get $edge_spread common]

set middle [expr {[dict size [dict filter [lindex $runs 0] key {load_v *}]] / 2}]
foreach side {0 1} {
    lassign [spread [values_of $runs "load_current $side $middle"]] mean sigma
    set load_sigma($side) [expr {$sigma / $mean}]
    puts $report "load_current $side relative $load_sigma($side)"
}
lassign [spread [values_of $runs "comp_offset 0 0"]] mean offset_sigma
puts $report "comp_offset volts $offset_sigma"

# trim legs: code 0, each binary leg and the half leg
set base {}
foreach run $runs { lappend base [dict get $run "trim_current 0 0"] }
lassign [spread $base] mean leg_sigma(base)
for {set bit 0} {$bit < 6} {incr bit} {
    set numbers {}
    foreach run $runs {
        lappend numbers [expr {[dict get $run "trim_current [expr {1 << $bit}] 0"] - [dict get $run "trim_current 0 0"]}]
    }
    lassign [spread $numbers] mean leg_sigma($bit)
    puts $report "trim leg $bit amperes $leg_sigma($bit)"
}
set numbers {}
foreach run $runs { lappend numbers [expr {[dict get $run "trim_current 0 1"] - [dict get $run "trim_current 0 0"]}] }
lassign [spread $numbers] mean leg_sigma(half)
puts $report "trim base amperes $leg_sigma(base)"
puts $report "trim half amperes $leg_sigma(half)"
close $report

# one draw's values
proc draw {values} {
    global tap_sigma tap_common edge_sigma edge_common load_sigma offset_sigma leg_sigma
    set tap_shared [expr {$tap_common * [normal]}]
    set edge_shared [expr {$edge_common * [normal]}]
    for {set tap 0} {$tap < 8} {incr tap} {
        set scale [expr {1.0 + $tap_shared + $tap_sigma($tap) * [normal]}]
        for {set point 0} {[dict exists $values "tap_current $tap $point"]} {incr point} {
            dict set values "tap_current $tap $point" [expr {$scale * [dict get $values "tap_current $tap $point"]}]
        }
        for {set edge 0} {$edge < 4} {incr edge} {
            dict set values "edge_delay $tap $edge" \
                [expr {[dict get $values "edge_delay $tap $edge"] + $edge_shared + $edge_sigma($tap,$edge) * [normal]}]
        }
    }
    foreach side {0 1} {
        set scale [expr {1.0 + $load_sigma($side) * [normal]}]
        for {set point 0} {[dict exists $values "load_current $side $point"]} {incr point} {
            dict set values "load_current $side $point" [expr {$scale * [dict get $values "load_current $side $point"]}]
        }
    }
    dict set values "comp_offset 0 0" [expr {[dict get $values "comp_offset 0 0"] + $offset_sigma * [normal]}]
    set shift(base) [expr {$leg_sigma(base) * [normal]}]
    set shift(half) [expr {$leg_sigma(half) * [normal]}]
    for {set bit 0} {$bit < 6} {incr bit} { set shift($bit) [expr {$leg_sigma($bit) * [normal]}] }
    for {set code 0} {$code < 64} {incr code} {
        set delta $shift(base)
        for {set bit 0} {$bit < 6} {incr bit} {
            if {$code & (1 << $bit)} { set delta [expr {$delta + $shift($bit)}] }
        }
        foreach half {0 1} {
            dict set values "trim_current $code $half" \
                [expr {[dict get $values "trim_current $code $half"] + $delta + $half * $shift(half)}]
        }
    }
    return $values
}

# model run and its spectrum in a folder; returns code, sat, amplitude and SFDR
set model [verilate $root fumsine_model_tb [file join $out verilator] \
               rtl/fumsine_cal.sv model/fumsine_model.sv model/fumsine_model_tb.sv]
set tone_deck [string map [list {$ROOT} $root] [read [set channel [open [file join $root benches model model_tone.spice]]]]]
close $channel

proc play {folder arguments {frequency 20e6}} {
    global model tone_deck
    if {[catch {exec sh -c "cd '$folder' && '$model' $arguments > model.log 2>&1"}]} {
        fail "model run failed in $folder"
    }
    set channel [open [file join $folder model.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^held_code = (\d+)$} $log -> code] || ![regexp -line {^sat = (\d+)$} $log -> sat]} {
        fail "model run in $folder printed no code"
    }
    set channel [open [file join $folder model_tone.spice] w]
    puts -nonewline $channel [string map [list "tone_frequency = 20e6" "tone_frequency = $frequency"] $tone_deck]
    close $channel
    if {[catch {exec sh -c "cd '$folder' && ngspice -b model_tone.spice > model_tone.log 2>&1"}]} {
        fail "spectrum failed in $folder"
    }
    set channel [open [file join $folder model_tone.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^fund_mvpp = (\S+)$} $log -> fund] || ![regexp -line {^sfdr_db = (\S+)$} $log -> sfdr]
        || ![regexp -line {^harmonic_dbc 15 (\S+)$} $log -> h15] || ![regexp -line {^harmonic_dbc 17 (\S+)$} $log -> h17]} {
        fail "spectrum in $folder printed no figures"
    }
    return [list $code $sat $fund $sfdr $h15 $h17]
}

expr {srand($seed)}
set summary [open [file join $out summary.txt] w]
puts $summary "# make model-mc: $draws draws a corner, seed $seed, spreads from $samples kit mismatch runs at tt"

# each corner's own values at 20, 5 and 1 MHz
foreach corner $corners {
    set folder [file join $out tones_$corner]
    file mkdir $folder
    write_params [file join $folder model_params.txt] $nominal($corner)
    foreach {frequency clock} {20e6 3125 5e6 12500 1e6 62500} {
        lassign [play $folder "+clock_ps=$clock" $frequency] code sat fund sfdr h15 h17
        file rename -force [file join $folder model_wave.txt] [file join $folder wave_[expr {int($frequency / 1e6)}]mhz.txt]
        puts $summary "$corner tone [expr {int($frequency / 1e6)}] MHz code $code fund_mvpp [format %.2f $fund] sfdr_db [format %.2f $sfdr] h15_dbc [format %.2f $h15] h17_dbc [format %.2f $h17]"
    }
}
foreach corner $corners {
    set folder [file join $out draws_$corner]
    file mkdir $folder
    set table [open [file join $out draws_$corner.csv] w]
    puts $table "draw,code,sat,before_mvpp,after_mvpp,sfdr_db"
    set before {}
    set after {}
    set sfdrs {}
    set misses(function) 0
    set misses(sfdr) 0
    set saturated 0
    for {set index 1} {$index <= $draws} {incr index} {
        write_params [file join $folder model_params.txt] [draw $nominal($corner)]
        lassign [play $folder ""] code sat fund sfdr
        lassign [play $folder "+hold_code=32"] - - fund32
        puts $table "$index,$code,$sat,$fund32,$fund,$sfdr"
        lappend before [expr {100.0 * ($fund32 / 400.0 - 1.0)}]
        lappend after [expr {100.0 * ($fund / 400.0 - 1.0)}]
        lappend sfdrs $sfdr
        if {$fund < 360.0 || $fund > 440.0} { incr misses(function) }
        if {$sfdr < 40.0} { incr misses(sfdr) }
        incr saturated $sat
    }
    close $table
    lassign [spread $before] before_mean before_sigma
    lassign [spread $after] after_mean after_sigma
    set sorted [lsort -real $sfdrs]
    puts $summary "$corner amplitude_error_before_pct mean [format %.3f $before_mean] sigma [format %.3f $before_sigma] min [format %.3f [tcl::mathfunc::min {*}$before]] max [format %.3f [tcl::mathfunc::max {*}$before]]"
    puts $summary "$corner amplitude_error_after_pct mean [format %.3f $after_mean] sigma [format %.3f $after_sigma] min [format %.3f [tcl::mathfunc::min {*}$after]] max [format %.3f [tcl::mathfunc::max {*}$after]]"
    puts $summary "$corner sfdr_db min [format %.2f [lindex $sorted 0]] p1 [format %.2f [lindex $sorted [expr {$draws / 100}]]] median [format %.2f [lindex $sorted [expr {$draws / 2}]]] max [format %.2f [lindex $sorted end]]"
    puts $summary "$corner yield function [expr {$draws - $misses(function)}]/$draws sfdr_20mhz [expr {$draws - $misses(sfdr)}]/$draws sat $saturated/$draws"
}
close $summary
puts [read [set channel [open [file join $out summary.txt]]]]
close $channel
