# device sizes, as in the schematic
set unit_n    {w 1.5 l 3}
set unit_p    {w 3 l 2.5}
set cascode_n {w 4 l 1}
set cascode_p {w 12 l 1.5}
set switch    {w 1 l 0.15}

# fingers: cascodes one for each 5 uA, switches by tap weight
set line_cascodes   {ix 5 g0 5 g1 4 g2 3 g3 1 r0 5 r1 4 r2 3 r3 1}
set return_cascodes {g0 5 r0 5 g1 4 r1 4 g2 3 r2 3 g3 1 r3 1}
set tap_fingers     {1 3 4 5 5 4 3 1}
set gate_fingers    5

# Unit maps, top row first. A token is gate.drain: nfet drains go to the
# cascode source of that line, row or tail (ix.r0 drives r0c from ix),
# pfet drains are d (diode, r0p) or o (output, g0p). Every unit has its
# point mirror on the same gate line, so each line shares the centre.
set nfet_map {
    {-- --    --    --    --    --    --    --    --    --    --    --    --}
    {-- ix.r0 g3.t3 ix.ix g3.g3 ix.r1 ix.ix g3.g3 ix.r2 g3.g3 ix.ix --    --}
    {-- g0.t1 g2.t3 g2.g2 g0.t2 g2.r0 g2.g2 g2.t2 g0.t5 g2.g2 g2.t4 g0.t6 --}
    {-- --    g1.t2 g1.g1 g1.t3 g1.r0 g1.g1 g1.t1 g1.r1 g1.g1 g1.t4 g1.t5 --}
    {-- g0.t3 g0.g0 g0.t0 g0.g0 g0.t4 g0.g0 g0.t4 g0.g0 g0.t7 g0.g0 g0.t3 --}
    {-- g1.t5 g1.t4 g1.g1 g1.r1 g1.t6 g1.r2 g1.r0 g1.t3 g1.g1 g1.t2 --    --}
    {-- g0.t6 g2.t4 g2.g2 g0.t5 g2.t5 g2.r1 g2.r0 g0.t2 g2.g2 g2.t3 g0.t1 --}
    {-- --    ix.ix g3.g3 ix.r2 g3.r0 ix.r3 ix.r1 g3.g3 ix.ix g3.t4 ix.r0 --}
    {-- --    --    --    --    --    --    --    --    --    --    --    --}
}
set pfet_map {
    {-- --   --   --   --   --   --   --   --}
    {-- r0.o r0.d r2.d r0.d r2.d r0.d r0.o --}
    {-- r1.o r1.d r2.o r3.d r1.d r1.d r1.o --}
    {-- r1.o r1.d r1.o r3.o r2.o r1.d r1.o --}
    {-- r0.o r0.d r2.o r0.o r2.d r0.d r0.o --}
    {-- --   --   --   --   --   --   --   --}
}

# spines at the sides, inner first
set left_spines  {g0 g1 g2 g3 ix vcn ixc g0c g1c g2c g3c}
set right_spines {r0c r1c r2c r3c t0c t1c t2c t3c t4c t5c t6c t7c}
set mirror_left  {r0p g0p r1p g1p r2p g2p r3p g3p}
set mirror_right {r0 r1 r2 r3}

# routing: m2 tracks in channels, m1 stubs, m3 spines
set track_pitch 0.48
set spine_pitch 0.8

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    square m3 $x $y 0.2
}

proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc port {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
}

# tap bar: diffusion, one row of contacts and li, m1 on request
proc tap_bar {type x1 y1 x2 y2 {metal 0}} {
    set contact [dict get {p psc n nsc} $type]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]]
        set local [list [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]]
        set local [list [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]]
    }
    rect $contact {*}$cut
    rect li {*}$local
    rect [dict get {p psd n nsd} $type] $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon {*}$cut
        rect m1 $x1 $y1 $x2 $y2
    }
}

# generator geometry: finger pitch and the gate contact's distance from
# the diffusion edge
proc finger_pitch {l nf} {
    return [expr {($nf > 1 ? max($l, 0.26) : $l) + 0.29}]
}

proc diffusion_width {l nf} {
    return [expr {$nf * [finger_pitch $l $nf] + 0.29}]
}

proc contact_offset {type} {
    return [expr {[string match pfet* $type] ? 0.32 : 0.275}]
}

# Draws one device from the kit's generator with its diffusion centred on
# x, y and returns the x of every diffusion stripe and of every gate. The
# generator draws at the origin of its own cell, which is then copied flat
# into the array. It centres its bounding box, so the diffusion sits off
# centre by half the poly contact's reach.
proc mos {type size x y {extra {}}} {
    global drawn
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        {guard 0 topc 1 botc 0 polycov 50 viagate 50 min_effl 0.26 min_allc 0} $size $extra]
    set cell [string map {. p} ${type}_[join [dict values [dict filter $params key w l nf topc botc]] _]]
    if {![info exists drawn($cell)]} {
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}_draw $params
        load fumsine_array
        set drawn($cell) 1
    }
    set reach [expr {[contact_offset $type] + 0.165}]
    set top [expr {[dict get $params topc] ? $reach : 0.13}]
    set bottom [expr {[dict get $params botc] ? $reach : 0.13}]
    dump $cell child 0 0 parent [um $x] [um [expr {$y + ($top - $bottom) / 2.0}]]

    set nf [dict get $params nf]
    set pitch [finger_pitch [dict get $params l] $nf]
    set start [expr {$x - $nf * $pitch / 2.0}]
    set stripes {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$start + $i * $pitch}]
        if {$i < $nf} {
            lappend gates [expr {$start + ($i + 0.5) * $pitch}]
        }
    }
    return [list $stripes $gates]
}

# Channels hold one m2 track for each net. A hook is a stub's via on its
# net's track; tracks and spines are painted last, from the hooks.
proc channel {name y nets} {
    global track track_pitch
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

# A stub that lands within 0.6 um of another on the same track shares its
# via through a short m1 bridge, because two vias that close break via.2.
proc hook {name net x {from {}}} {
    global track hooks
    set y $track($name,$net)
    if {$from ne {}} {
        stub $x $from [expr {$from > $y ? $y - 0.16 : $y + 0.16}]
    }
    if {[info exists hooks($name,$net)]} {
        foreach other $hooks($name,$net) {
            if {abs($other - $x) < 0.6} {
                rect m1 $x [expr {$y - 0.16}] $other [expr {$y + 0.16}]
                return
            }
        }
    }
    via1 $x $y
    lappend hooks($name,$net) $x
}

proc spines {x step nets} {
    global spine
    foreach net $nets {
        set spine($net) $x
        set x [expr {$x + $step}]
    }
    return [expr {$x - $step}]
}

proc draw_tracks {} {
    global track hooks spine spine_hooks
    foreach key [array names hooks] {
        lassign [split $key ,] name net
        set y $track($key)
        set xs $hooks($key)
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via2 $spine($net) $y
            lappend spine_hooks($net) $y
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
    }
    foreach net [array names spine_hooks] {
        set x $spine($net)
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$spine_hooks($net)] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$spine_hooks($net)] + 0.2}]
    }
}

# Unit array: a tap rail under every row, the units, and the row's
# channel above it. Sources run down to the rail, gates and drains up to
# their tracks, and dummies tie every terminal to the rail. Real rows all
# get the widest channel, so the units sit on a regular grid. Returns the
# top of the last rail.
proc unit_array {prefix type size map pitch x0 y0 tap nets_of rail_left rail_right} {
    global track_pitch
    set w [dict get $size w]

    # tracks of each row, gates first
    set widest 0
    set rows {}
    foreach row $map {
        set gates {}
        set drains {}
        foreach token $row {
            if {$token ne "--"} {
                lassign [$nets_of $token] gate drain
                lappend gates $gate
                lappend drains $drain
            }
        }
        set nets [concat [lsort -unique $gates] [lsort -unique $drains]]
        lappend rows $nets
        set widest [expr {max($widest, [llength $nets])}]
    }

    set y $y0
    set r 0
    foreach row [lreverse $map] nets [lreverse $rows] {
        tap_bar $tap $rail_left $y $rail_right [expr {$y + 0.41}] 1
        set bottom [expr {$y + 0.76}]
        set contact [expr {$bottom + $w + [contact_offset $type]}]
        set first [expr {$contact + 0.515}]
        channel $prefix$r $first $nets
        set x [expr {$x0 + $pitch / 2.0}]
        foreach token $row {
            lassign [mos $type $size $x [expr {$bottom + $w / 2.0}]] stripes gates
            lassign $stripes drain source
            stub $source [expr {$y + 0.2}] [expr {$bottom + 0.3}]
            if {$token eq "--"} {
                stub $drain [expr {$bottom + $w - 0.3}] [expr {$contact + 0.13}]
                stub $source [expr {$bottom + $w - 0.3}] [expr {$contact + 0.13}]
                rect m1 $drain [expr {$contact - 0.13}] $source [expr {$contact + 0.13}]
            } else {
                lassign [$nets_of $token] gate_net drain_net
                hook $prefix$r $gate_net [lindex $gates 0] $contact
                hook $prefix$r $drain_net $drain [expr {$bottom + $w - 0.3}]
            }
            set x [expr {$x + $pitch}]
        }
        if {[llength $nets] > 0} {
            set y [expr {$first + ($widest - 1) * $track_pitch + 0.5}]
        } else {
            set y $first
        }
        incr r
    }
    tap_bar $tap $rail_left $y $rail_right [expr {$y + 0.41}] 1
    return [expr {$y + 0.41}]
}

proc nfet_nets {token} {
    lassign [split $token .] gate drain
    return [list $gate ${drain}c]
}

proc pfet_nets {token} {
    lassign [split $token .] gate drain
    set k [string index $gate 1]
    return [list $gate [expr {$drain eq "d" ? "r${k}p" : "g${k}p"}]]
}

# Row of cascodes with its diffusion centred on y. The gates take the
# track at their contacts; even and odd stripes go up or down to their
# own channels, and % in a channel or net stands for the device's name.
proc cascode_row {type size devices y gate even odd} {
    set w [dict get $size w]
    foreach {name nf x} $devices {
        lassign [mos $type $size $x $y [list nf $nf]] stripes gates
        foreach g $gates {
            hook {*}$gate $g
        }
        set i 0
        foreach s $stripes {
            lassign [expr {$i % 2 ? $odd : $even}] channel net direction
            set from [expr {$direction eq "up" ? $y + $w / 2.0 - 0.3 : $y - $w / 2.0 + 0.3}]
            hook [string map [list % $name] $channel] [string map [list % $name] $net] $s $from
            incr i
        }
    }
}

proc row_width {l devices gap} {
    set width [expr {-$gap}]
    foreach {name nf} $devices {
        set width [expr {$width + [diffusion_width $l $nf] + $gap}]
    }
    return $width
}

# devices of a row side by side, centred on x = 0
proc in_row {l devices gap} {
    set x [expr {-[row_width $l $devices $gap] / 2.0}]
    set placed {}
    foreach {name nf} $devices {
        set width [diffusion_width $l $nf]
        lappend placed $name $nf [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return $placed
}

drc off
snap internal
load fumsine_array

dict with unit_n {set pitch_n [expr {$l + 1.0}]}
dict with unit_p {set pitch_p [expr {$l + 1.0}]}
set left_n [expr {-[llength [lindex $nfet_map 0]] * $pitch_n / 2.0}]
set left_p [expr {-[llength [lindex $pfet_map 0]] * $pitch_p / 2.0}]
set l_switch [dict get $switch l]
set w_switch [dict get $switch w]

# tap columns: dummy p fingers, the active pair on a shared tail, dummy n
set groups {}
set tap_pitch 0
foreach n $tap_fingers {
    set dummies [expr {$gate_fingers - $n}]
    set group [list active [expr {2 * $n}]]
    if {$dummies > 0} {
        set group [list dummy $dummies {*}$group dummy $dummies]
    }
    lappend groups $group
    set tap_pitch [expr {max($tap_pitch, [row_width $l_switch $group 0.3] + 0.6)}]
}
set tap_x {}
set taps [llength $tap_fingers]
for {set k 0} {$k < $taps} {incr k} {
    lappend tap_x [expr {($k - ($taps - 1) / 2.0) * $tap_pitch}]
}

# spines outside the widest row, substrate ring outside the spines
set core [expr {max(-$left_n, $taps * $tap_pitch / 2.0) + 0.8}]
set ring_left [expr {[spines [expr {-$core - 0.8}] -$spine_pitch $left_spines] - 1.2}]
set ring_right [expr {[spines [expr {$core + 0.8}] $spine_pitch $right_spines] + 1.2}]
set mirror_left_edge [spines [expr {$left_p - 0.8}] -$spine_pitch $mirror_left]
set mirror_right_edge [spines [expr {-$left_p + 0.8}] $spine_pitch $mirror_right]

# tap switches, gate contacts at the bottom
set ring_bottom 0
set contact [expr {$ring_bottom + 1.2}]
set centre [expr {$contact + 0.275 + $w_switch / 2.0}]
set rail [expr {$centre + $w_switch / 2.0 + 0.4}]
set tails [channel switches [expr {$rail + 0.86}] {outp outn tails}]
set switch_size [dict merge $switch {topc 0 botc 1 viagate 0}]
foreach k [lsearch -all $tap_fingers *] x $tap_x group $groups n $tap_fingers {
    channel tail_t$k $tails t$k
    set x [expr {$x - [row_width $l_switch $group 0.3] / 2.0}]
    set gate_of {p {} n {}}
    set side p
    foreach {kind nf} $group {
        set width [diffusion_width $l_switch $nf]
        lassign [mos nfet_01v8 $switch_size [expr {$x + $width / 2.0}] $centre [list nf $nf]] stripes gates
        set j 0
        foreach s $stripes {
            if {$kind eq "dummy"} {
                stub $s $centre [expr {$rail + 0.36}]
                rect mcon [expr {$s - 0.085}] [expr {$rail + 0.12}] [expr {$s + 0.085}] [expr {$rail + 0.29}]
            } elseif {abs($n - $j) % 2 == 0} {
                hook tail_t$k t$k $s $centre
            } else {
                hook switches [expr {$j < $n ? "outp" : "outn"}] $s $centre
            }
            incr j
        }
        set j 0
        foreach g $gates {
            if {$kind eq "active"} {
                set side [expr {$j < $n ? "p" : "n"}]
            }
            dict lappend gate_of $side $g
            incr j
        }
        set x [expr {$x + $width + 0.3}]
    }

    # Each gate's fingers join in poly below their contacts, and one
    # contact takes the port. Metal straps there ran under the ends of the
    # output stripes and near the output tracks, and tripled the
    # gate-to-output coupling.
    foreach side {p n} {
        set xs [dict get $gate_of $side]
        rect poly [expr {[lindex $xs 0] - 0.165}] [expr {$contact - 0.165}] \
            [expr {[lindex $xs end] + 0.165}] [expr {$contact + 0.085}]
        set port [expr {$side eq "p" ? [lindex $xs 0] : [lindex $xs end]}]
        square mcon $port $contact 0.085
        rect m1 [expr {$port - 0.145}] [expr {$contact - 0.115}] [expr {$port + 0.145}] [expr {$contact + 0.115}]
        stub $port $ring_bottom $contact
        port $side$k m1 $port [expr {$ring_bottom + 0.13}]
    }
}
tap_bar p $ring_left $rail $ring_right [expr {$rail + 0.41}]

# tail cascodes over their taps
dict with cascode_n {
    set rail [expr {$tails + 0.6}]
    set centre [expr {$rail + 0.76 + $w / 2.0}]
    set contact [expr {$centre + $w / 2.0 + 0.275}]
    channel tail_gates $contact vcn
    set top [channel tail_sources [expr {$contact + 0.615}] {t0c t1c t2c t3c t4c t5c t6c t7c}]
}
tap_bar p $ring_left $rail $ring_right [expr {$rail + 0.41}]
set devices {}
foreach k [lsearch -all $tap_fingers *] x $tap_x n $tap_fingers {
    lappend devices t$k $n $x
}
cascode_row nfet_01v8 $cascode_n $devices $centre {tail_gates vcn} \
    {tail_sources %c up} {tail_% % down}

# coefficient generator units
set top [unit_array n nfet_01v8 $unit_n $nfet_map $pitch_n $left_n [expr {$top + 0.6}] p nfet_nets \
    $ring_left $ring_right]

# line and row cascodes
dict with cascode_n {
    set rail [expr {[channel line_sources [expr {$top + 0.6}] {ixc g0c g1c g2c g3c r0c r1c r2c r3c}] + 0.5}]
    set centre [expr {$rail + 0.76 + $w / 2.0}]
    set contact [expr {$centre + $w / 2.0 + 0.275}]
    channel line_gates $contact vcn
    set top [channel line_drains [expr {$contact + 0.615}] {ix g0 g1 g2 g3 r0 r1 r2 r3}]
}
tap_bar p $ring_left $rail $ring_right [expr {$rail + 0.41}]
cascode_row nfet_01v8 $cascode_n [in_row [dict get $cascode_n l] $line_cascodes 0.6] $centre \
    {line_gates vcn} {line_drains % up} {line_sources %c down}

# substrate ring
set ring_top [expr {$top + 0.6}]
tap_bar p $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.41}]
tap_bar p $ring_left $ring_top $ring_right [expr {$ring_top + 0.41}] 1
tap_bar p $ring_left $ring_bottom [expr {$ring_left + 0.41}] [expr {$ring_top + 0.41}] 1
tap_bar p [expr {$ring_right - 0.41}] $ring_bottom $ring_right [expr {$ring_top + 0.41}] 1

# return cascodes, in the n-well with the mirrors
set returns [in_row [dict get $cascode_p l] $return_cascodes 0.6]
set half_row [expr {[row_width [dict get $cascode_p l] $return_cascodes 0.6] / 2.0}]
set well_left [expr {min(-$half_row, $mirror_left_edge) - 1.6}]
set well_right [expr {max($half_row, $mirror_right_edge) + 1.6}]
set well_bottom [expr {$ring_top + 1.2}]
dict with cascode_p {
    set rail [expr {[channel return_drains [expr {$well_bottom + 1.6}] {g0 g1 g2 g3 r0 r1 r2 r3}] + 0.5}]
    set centre [expr {$rail + 0.76 + $w / 2.0}]
    set contact [expr {$centre + $w / 2.0 + 0.32}]
    channel return_gates $contact vcp
    set top [channel return_sources [expr {$contact + 0.615}] {r0p r1p r2p r3p g0p g1p g2p g3p}]
}
tap_bar n [expr {$well_left + 0.6}] $rail [expr {$well_right - 0.6}] [expr {$rail + 0.41}]
cascode_row pfet_01v8_lvt $cascode_p $returns $centre \
    {return_gates vcp} {return_drains % down} {return_sources %p up}

# return mirror units
set top [unit_array p pfet_01v8_lvt $unit_p $pfet_map $pitch_p $left_p [expr {$top + 0.6}] n pfet_nets \
    [expr {$well_left + 0.6}] [expr {$well_right - 0.6}]]
set well_top [expr {$top + 1.6}]
rect nwell $well_left $well_bottom $well_right $well_top
set inner_left [expr {$well_left + 0.6}]
set inner_right [expr {$well_right - 0.6}]
tap_bar n $inner_left [expr {$well_bottom + 0.6}] $inner_right [expr {$well_bottom + 1.01}] 1
tap_bar n $inner_left [expr {$well_top - 1.01}] $inner_right [expr {$well_top - 0.6}] 1
tap_bar n $inner_left [expr {$well_bottom + 0.6}] [expr {$inner_left + 0.41}] [expr {$well_top - 0.6}] 1
tap_bar n [expr {$inner_right - 0.41}] [expr {$well_bottom + 0.6}] $inner_right [expr {$well_top - 0.6}] 1

# outputs leave on the right, vcp on the left
lappend hooks(switches,outp) $ring_right
lappend hooks(switches,outn) $ring_right
lappend hooks(return_gates,vcp) [expr {$well_left + 0.2}]
draw_tracks

port outp m2 [expr {$ring_right - 0.1}] $track(switches,outp)
port outn m2 [expr {$ring_right - 0.1}] $track(switches,outn)
port vcp m2 [expr {$well_left + 0.1}] $track(return_gates,vcp)
port vcn m3 $spine(vcn) [tcl::mathfunc::max {*}$spine_hooks(vcn)]
port ix m3 $spine(ix) [tcl::mathfunc::max {*}$spine_hooks(ix)]
port vss m1 [expr {$ring_left + 0.2}] [expr {$ring_top / 2.0}]
port vdda m1 [expr {$inner_left + 0.2}] [expr {($well_bottom + $well_top) / 2.0}]

gds write fumsine_array.gds
quit -noprompt
