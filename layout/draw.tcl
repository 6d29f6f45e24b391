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

# Metal1 bus over the gate strips of a run of fingers.
proc gatebus {first last} {
    global dev
    set x1 [expr {[lindex $dev($first) 3] - [lindex $dev($first) 6] / 2.0 + 0.02}]
    set x2 [expr {[lindex $dev($last) 3] + [lindex $dev($last) 6] / 2.0 - 0.02}]
    set gy [gatey $first]
    rect metal1 $x1 [expr {$gy - 0.115}] $x2 [expr {$gy + 0.4}]
}

# Label a net on metal, as a port when asked.
proc name {net layer x y {port 0}} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port} { port make }
}
