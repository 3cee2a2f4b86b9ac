#!/usr/bin/env tclsh
# usage: tclsh benches/model/run.tcl
#
# The model bench, run by signoff at one corner with SIGNOFF_DIR,
# SIGNOFF_HEADER and SIGNOFF_NETLIST set: the block benches fill
# model_params.txt, the model calibrates and plays the 20 MHz tone and the
# fifth-mode tone, the transistors play the same tones at the code that the
# model held, and the two are compared at H2, H3 and H5 and at the fifth
# mode's in-band spur level.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches common verilate.tcl]

proc fail {message} {
    puts stderr "model: error: $message"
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

# "name = number" lines of a log; every name asked for must be there once
proc figures {log names} {
    set found [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name number]} {
            if {[dict exists $found $name]} { fail "$log prints $name twice" }
            dict set found $name $number
        }
    }
    set values {}
    foreach name $names {
        if {![dict exists $found $name]} { fail "$log prints no $name" }
        set number [dict get $found $name]
        if {![string is double -strict $number]} { fail "$log: $name is not a number: $number" }
        lappend values $number
    }
    return $values
}

proc param {paramfile name i j} {
    foreach line [split [read_text $paramfile] \n] {
        if {[lrange $line 0 2] eq [list $name $i $j]} { return [lindex $line 3] }
    }
    fail "$paramfile has no $name $i $j"
}

# a spectrum deck of benches/model on the model's wave; returns its log
proc spectrum_deck {root folder name label} {
    set deck [string map [list {$ROOT} $root] [read_text [file join $root benches model $name.spice]]]
    write_text [file join $folder $name.spice] $deck
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.spice > $name.log 2>&1"}]} {
        fail "$label failed (see [file join $folder $name.log])"
    }
    foreach line [split [read_text [file join $folder $name.log]] \n] {
        if {[regexp -nocase {^\s*error\b|\berror:} $line]} { fail "$label: $line" }
    }
    return [file join $folder $name.log]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set paramfile [file join $folder model_params.txt]
if {[catch {verilate $root fumsine_model_tb [file join $folder verilator] \
                rtl/fumsine_cal.sv model/fumsine_model.sv model/fumsine_model_tb.sv} model]} {
    fail $model
}

# block benches at this corner
if {[catch {exec tclsh [file join $root benches model blocks.tcl]} message]} {
    fail $message
}
puts $message

# model: calibration, then one settled period of the tone
if {[catch {exec sh -c "cd '$folder' && '$model' > model.log 2>&1"}]} {
    fail "the model failed (see [file join $folder model.log])"
}
lassign [figures [file join $folder model.log] {held_code sat cal_us fifth}] code sat cal_us fifth
if {$fifth != 0} { fail "the model's fifth rose with mode low" }

# model in the fifth mode: the same calibration, then one period of fclk/16
if {[catch {exec sh -c "cd '$folder' && '$model' +mode=1 +wave=model_fifth_wave.txt > model_fifth.log 2>&1"}]} {
    fail "the model failed in the fifth mode (see [file join $folder model_fifth.log])"
}
lassign [figures [file join $folder model_fifth.log] {held_code fifth}] fifth_code fifth
if {$fifth != 1} { fail "the model's fifth stayed low with mode high" }
if {$fifth_code != $code} { fail "the model held code $fifth_code in the fifth mode against $code" }

lassign [figures [spectrum_deck $root $folder model_tone "model spectrum"] {fund_mvpp sfdr_db}] fund_mvpp sfdr_db
lassign [figures [spectrum_deck $root $folder model_bandpass "model bandpass spectrum"] {tone_mvpp spur_dbc sfdr_db}] \
    bandpass_tone_mvpp bandpass_spur_dbc bandpass_sfdr_db

# transistors at the held code
set channel [open $paramfile a]
puts $channel "held_code 0 0 $code"
close $channel
if {[catch {exec tclsh [file join $root benches model block.tcl] [file join $folder blocks] \
                $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $paramfile \
                [file join $root benches model tone.spice]} message]} {
    fail "tone: $message"
}
puts $message
set transistor_sfdr [param $paramfile tone_sfdr_db 0 0]
set transistor_fund [param $paramfile tone_fund_vpp 0 0]
set transistor_bandpass_spur [param $paramfile tone_bandpass_spur_dbc 0 0]
set transistor_bandpass_tone [param $paramfile tone_bandpass_vpp 0 0]

# harmonics 2 to 17 of both tones, one by one
set model_levels [dict create]
foreach line [split [read_text [file join $folder model_tone.log]] \n] {
    if {[regexp {^harmonic_dbc (\d+) (\S+)$} $line -> harmonic level]} {
        if {[dict exists $model_levels $harmonic]} { fail "model_tone.log prints harmonic $harmonic twice" }
        dict set model_levels $harmonic $level
    }
}
set model_list {(0) (0)}
set transistor_list {(0) (0)}
for {set harmonic 2} {$harmonic <= 17} {incr harmonic} {
    if {![dict exists $model_levels $harmonic]} { fail "model_tone.log prints no harmonic $harmonic" }
    lappend model_list "([dict get $model_levels $harmonic])"
    lappend transistor_list "([param $paramfile tone_harmonic_dbc $harmonic 0])"
}
set deck [string map [list {$ROOT} $root {{$MODEL_DBC}} $model_list {{$TRANSISTOR_DBC}} $transistor_list] \
              [read_text [file join $root benches model compare.spice]]]
write_text [file join $folder compare.spice] $deck
if {[catch {exec sh -c "cd '$folder' && ngspice -b compare.spice > compare.log 2>&1"}]} {
    fail "harmonic comparison failed (see [file join $folder compare.log])"
}
set harmonic_names {}
foreach harmonic {2 3 5} {
    foreach form {model_h%d_dbc transistor_h%d_dbc h%d_diff_db h%d_error_db} {
        lappend harmonic_names [format $form $harmonic]
    }
}
set harmonic_figures [figures [file join $folder compare.log] $harmonic_names]

puts "held_code = $code"
puts "sat = $sat"
puts "cal_us = $cal_us"
puts "fund_mvpp = $fund_mvpp"
puts "sfdr_db = $sfdr_db"
puts "transistor_fund_mvpp = [format %.4f [expr {1000.0 * $transistor_fund}]]"
puts "transistor_sfdr_db = $transistor_sfdr"
puts "sfdr_error_db = [format %.4f [expr {abs($sfdr_db - $transistor_sfdr)}]]"
foreach name $harmonic_names value $harmonic_figures {
    puts "$name = [format %.4f $value]"
}
puts "model_bandpass_tone_mvpp = [format %.4f $bandpass_tone_mvpp]"
puts "model_bandpass_sfdr_db = [format %.4f $bandpass_sfdr_db]"
puts "model_bandpass_spur_dbc = [format %.4f $bandpass_spur_dbc]"
puts "transistor_bandpass_tone_mvpp = [format %.4f [expr {1000.0 * $transistor_bandpass_tone}]]"
puts "transistor_bandpass_spur_dbc = [format %.4f $transistor_bandpass_spur]"
puts "bandpass_spur_error_db = [format %.4f [expr {abs($bandpass_spur_dbc - $transistor_bandpass_spur)}]]"
