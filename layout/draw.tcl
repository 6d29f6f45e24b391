# Drawing helpers shared by the cell scripts, all in um

proc g {v} { format %.3f [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc hw {layer y x1 x2 {w 0.8}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vw {layer x y1 y2 {w 0.6}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via1 on a 0.23 um strip needs its own metal1 pad (via.5a).
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.16}] [expr {$x + 0.22}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tap ring on centre lines x1..x2, y1..y2: diffusion, li, contacts and metal1.
# The 0.37 um diffusion keeps the thick-oxide marker wide enough (hvi.1).
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.185}] [expr {$b - 0.185}] [expr {$c + 0.185}] [expr {$d + 0.185}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        if {$b == $d} {
            rect $cont [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        } else {
            rect $cont [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        }
    }
}

# Place a generated cell with its bounding box centred on (x, y).
proc place {name device x y params} {
    box position 0um 0um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]i }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]i }
    select clear
}

# One finger (nf = 1). The geometry below is the generator's: source and drain
# strips l/2 + 0.145 from the centre, gate strips w/2 + 0.275 (nfet) or
# w/2 + 0.32 (pfet) above and below it. Only the top one is wired.
proc finger {name kind w l x y} {
    global dev
    place $name sky130_fd_pr__${kind}_g5v0d10v5 $x $y [list w $w l $l nf 1 guard 0]
    set rise [expr {$kind eq "nfet" ? 0.275 : 0.32}]
    set dev($name) [list [expr {$x - $l / 2.0 - 0.145}] [expr {$x + $l / 2.0 + 0.145}] [expr {$y + $w / 2.0 + $rise}] $x $y $w $l]
}

proc left {name} { global dev; lindex $dev($name) 0 }

proc right {name} { global dev; lindex $dev($name) 1 }

proc gatey {name} { global dev; lindex $dev($name) 2 }

proc gatebottom {name} { global dev; expr {2 * [lindex $dev($name) 4] - [lindex $dev($name) 2]} }

# Metal1 bus over the top (or bottom) gate strips of a run of fingers.
proc gatebus {first last {side top}} {
    global dev
    set x1 [expr {[lindex $dev($first) 3] - [lindex $dev($first) 6] / 2.0 + 0.02}]
    set x2 [expr {[lindex $dev($last) 3] + [lindex $dev($last) 6] / 2.0 - 0.02}]
    if {$side eq "top"} {
        set gy [gatey $first]
        rect metal1 $x1 [expr {$gy - 0.115}] $x2 [expr {$gy + 0.4}]
    } else {
        set gy [gatebottom $first]
        rect metal1 $x1 [expr {$gy - 0.4}] $x2 [expr {$gy + 0.115}]
    }
}

# Label a net on metal, as a port when asked.
proc name {net layer x y {port 0}} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port} { port make }
}

proc mcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# Tap row without metal1, tied at its ends to a ring's li. Rows of taps keep
# every diffusion within 15 um of a tap (LU.2.1, LU.3).
proc taprow {diff cont y x1 x2} {
    rect $diff $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# Dummy: source, drain and gate joined on top, then to the rail.
proc short {name} {
    global dev
    lassign $dev($name) xl xr gy x y w l
    rect metal1 [expr {$xl - 0.115}] [expr {$y + $w / 2.0 - 0.5}] [expr {$xr + 0.115}] [expr {$gy + 0.115}]
}

# Gate or drain tie for diodes: gate strip to the right strip.
proc diode {name} {
    global dev
    lassign $dev($name) xl xr gy x y w l
    rect metal1 [expr {$xr - 0.6}] [expr {$y + $w / 2.0 - 0.3}] [expr {$xr + 0.115}] [expr {$gy + 0.115}]
}

# Pads on a strip, remembered by net so that the bus can be drawn afterwards.
proc pad {net x y} {
    global pads
    via1 $x $y
    lappend pads($net,$y) $x
}

# Gate pad on one finger's top (or bottom) gate strip
proc gatepad {net name {side top}} {
    global dev pads
    set x [lindex $dev($name) 3]
    if {$side eq "top"} {
        set y [expr {[gatey $name] + 0.14}]
    } else {
        set y [expr {[gatebottom $name] - 0.14}]
    }
    via1 $x $y
    lappend pads($net,$y) $x
}

# Trunks and taps on them: trunk(net) is the x of a net's metal3 trunk,
# span(net) the heights of its via2s.
proc tap {net y} {
    global trunk span
    via2 $trunk($net) $y
    lappend span($net) $y
}

# Buses: every pad row of a net runs to its trunk, or to a ring at x = end.
proc buses {} {
    global pads trunk
    foreach key [array names pads] {
        lassign [split $key ,] net y
        set xs $pads($key)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            tap $net $y
        }
        hw metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    array unset pads
}

# Metal3 trunks over the heights of their taps
proc trunks {} {
    global trunk span
    foreach net [array names span] {
        vw metal3 $trunk($net) [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]
    }
}

# A row of fingers: order lists finger kinds, role maps a kind to its
# source, drain and gate nets, or to a rail for a dummy.
proc fingers {prefix kind w l x0 pitch yc order role slot} {
    set i 0
    foreach k $order {
        set name ${prefix}_$i
        finger $name $kind $w $l [expr {$x0 + $i * $pitch}] $yc
        set nets [dict get $role $k]
        if {[llength $nets] == 1} {
            short $name
            pad $nets [left $name] [dict get $slot $nets]
        } else {
            lassign $nets source drain
            pad $source [left $name] [dict get $slot $source]
            pad $drain [right $name] [dict get $slot $drain]
        }
        incr i
    }
}

# Slot heights of a row's buses, in steps from its centre
proc slots {yc step args} {
    set d {}
    foreach {net k} $args { dict set d $net [expr {$yc + $k * $step}] }
    return $d
}
