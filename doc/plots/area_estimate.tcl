#!/usr/bin/env tclsh
# usage: tclsh doc/plots/area_estimate.tcl
#
# Area estimate of the blocks that are not drawn. Each device or resistor
# body of a schematic counts as (W + 1 um) x (L + 1 um), scaled by the
# drawn array's own ratio of drawn area to that footprint; kit logic cells
# count at their LEF size. Prints one line a block.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set array_drawn 13522.0

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set lef [read_text [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]

proc cell_area {cell} {
    global lef
    if {![regexp "MACRO sky130_fd_sc_hd__$cell\\s.*?SIZE (\\S+) BY (\\S+)" $lef -> width height]} {
        error "no size for sky130_fd_sc_hd__$cell"
    }
    return [expr {$width * $height}]
}

# footprint of the devices, and area of the kit cells, of each subcircuit
# of a file; an instance of another subcircuit of the file adds its areas
proc areas {path top} {
    set bodies [dict create]
    set current ""
    foreach line [split [string map {"\n+" " "} [read_text $path]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set bodies $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^x\S*\s} $line]} {
            dict lappend bodies $current $line
        }
    }
    return [subcircuit_areas $bodies $top]
}

proc subcircuit_areas {bodies name} {
    set footprint 0.0
    set cells 0.0
    foreach line [dict get $bodies $name] {
        set line [lindex [split $line \$] 0]
        set parameters [dict create m 1]
        foreach {- key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)} $line] {
            dict set parameters [string tolower $key] $value
        }
        set count [dict get $parameters m]
        set model [lindex [regexp -all -inline {[^\s=]+(?=\s|$)} [regsub -all {\w+=\S+} $line ""]] end]
        if {[regexp {sky130_fd_pr__(n|p)fet} $line]} {
            set width [expr {[dict get $parameters w] + 1.0}]
            set length [expr {[dict get $parameters l] + 1.0}]
        } elseif {[regexp {sky130_fd_pr__res_high_po_(\d+)p(\d+)} $line -> whole fraction]} {
            set width [expr {"$whole.$fraction" + 1.0}]
            set length [expr {[dict get $parameters l] + 1.0}]
        } elseif {[regexp {sky130_fd_sc_hd__(\w+)} $line -> cell]} {
            set cells [expr {$cells + [cell_area $cell]}]
            continue
        } elseif {[dict exists $bodies $model]} {
            lassign [subcircuit_areas $bodies $model] inner inner_cells
            set footprint [expr {$footprint + $inner * $count}]
            set cells [expr {$cells + $inner_cells * $count}]
            continue
        } else {
            continue
        }
        set footprint [expr {$footprint + $width * $length * $count}]
    }
    return [list $footprint $cells]
}

lassign [areas [file join $root spice fumsine_array.spice] fumsine_array] footprint -
set ratio [expr {$array_drawn / $footprint}]
puts [format "array: footprint %.0f um2, drawn %.0f um2, ratio %.2f" $footprint $array_drawn $ratio]
set total 0.0
set bare 0.0
foreach block {drive bias loads comp} {
    lassign [areas [file join $root spice fumsine_$block.spice] fumsine_$block] footprint cells
    set estimate [expr {$footprint * $ratio + $cells}]
    set total [expr {$total + $estimate}]
    set bare [expr {$bare + $footprint + $cells}]
    puts [format "%s: footprint %.0f um2, kit cells %.0f um2, estimate %.0f um2" $block $footprint $cells $estimate]
}
puts [format "not drawn: footprint and cells %.0f um2, estimate %.0f um2" $bare $total]
