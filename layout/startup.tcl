# startup layout: kit device generators, wires drawn on a fixed grid
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc startup.tcl

# One row: the PMOS devices in their n-well, the sink chain and the clamps in a
# p-tap ring, then the MIM. Every net but the rails drops on its own metal3
# line to a metal2 bus in the channel under the row.

load startup
box 0 0 0 0

# drawing helpers, all in um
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

# Channel buses, and the pins that drop to them: a via1 on the pad, a metal2
# stub to the drop's x, then metal3 down to the bus.
array set bus {vdd -24 vss -25.6 sense -27.2 pg -28.8 ng -30.4 su_off -32
    su_offb -33.6 stop -35.2 vref -36.8}
proc drop {net x y} {
    global bus drops
    via2 $x $y
    vw metal3 $x $y $bus($net)
    via2 $x $bus($net)
    lappend drops($net) $x
}
proc pin {net x y xdrop} {
    via1 $x $y
    hw metal2 $y $x $xdrop 0.6
    drop $net $xdrop $y
}
proc gatepin {net name} {
    global dev
    set x [lindex $dev($name) 3]
    set gy [gatey $name]
    rect metal1 [expr {$x - 0.16}] $gy [expr {$x + 0.16}] [expr {$gy + 0.82}]
    pin $net $x [expr {$gy + 0.6}] $x
}

# sense copy xmsc, three 20 um fingers on pg
foreach i {0 1 2} {
    finger sc$i pfet 20 16 [expr {10 + $i * 17.6}] 0
    via1 [left sc$i] -4.6
    via1 [right sc$i] 5
}
gatebus sc0 sc2
hw metal2 5 [right sc0] 54.6
drop sense 54.6 5
set y [expr {[gatey sc2] + 0.14}]
via1 [lindex $dev(sc2) 3] $y
hw metal2 $y [lindex $dev(sc2) 3] 56 0.6
drop pg 56 $y

# injector: xmsw switches the supply to xminj, whose gate is the sense node
finger msw pfet 4 0.5 58 -4
finger minj pfet 0.42 20 72 -3
via1 [left msw] -4.6
via1 [right msw] -3
via1 [left minj] -3
hw metal2 -3 [right msw] [left minj] 0.6
gatepin su_off msw
gatepin sense minj
pin ng [right minj] -3 83.5

# pg clamp xmcp on su_offb
finger mcp pfet 2 0.5 86 -4
via1 [left mcp] -4.6
gatepin su_offb mcp
pin pg [right mcp] -3.3 87.8

# vdd line of the sources, n-well with its tap ring
hw metal2 -4.6 -0.3 [left mcp]
via1 -0.3 -4.6
ring mvnsd mvnsc -0.3 -12 90 12.5
rect nwell -1 -12.7 90.7 13.2
via1 2 -12
drop vdd 2 -12

# sink chain xms1 to xms16, gates on vdd; links alternate sides so that
# the chain runs up the stack without crossings
for {set i 0} {$i < 16} {incr i} {
    finger ms$i nfet 0.75 20 106 [expr {-18 + $i * 2.4}]
    via1 [left ms$i] [expr {-18 + $i * 2.4}]
    via1 [right ms$i] [expr {-18 + $i * 2.4}]
}
for {set i 0} {$i < 15} {incr i} {
    set x [expr {$i % 2 ? [left ms$i] : [right ms$i]}]
    vw metal2 $x [expr {-18 + $i * 2.4}] [expr {-15.6 + $i * 2.4}] 0.44
}
rect metal1 105.8 -19.62 106.2 18.765
via1 106 -19.4
drop vdd 106 -19.4
drop sense [left ms0] -18
hw metal2 18 94 [left ms15] 0.6
via1 94 18

# clamps on su_off: ng, sense, string top and VREF to vss
foreach {name w x net} {mcn 2 123 ng mcs 1 127.5 sense mds 2 132 stop mdv 4 136.5 vref} {
    finger $name nfet $w 0.5 $x -17
    pin vss [left $name] -17 [expr {$x - 1.4}]
    pin $net [right $name] -17 [expr {$x + 1.4}]
    gatepin su_off $name
}

# p-tap ring on vss, with a tap column between the chain and the clamps
ring mvpsd mvpsc 94 -21 139.5 21
rect mvpsd 118.815 -21 119.185 21
rect locali 118.915 -21 119.085 21
rect mvpsc 118.915 -20.7 119.085 20.7
via1 100 -21
drop vss 100 -21

# sense capacitor: top plate through metal4 and metal3 to sense, bottom plate to vss
place cs sky130_fd_pr__cap_mim_m3_1 156 0 {w 22 l 22}
rect metal4 150 -13.2 151 0
via3 150.5 -12.8
drop sense 150.5 -12.8
vw metal3 162 -11 $bus(vss)
via2 162 $bus(vss)
lappend drops(vss) 162

# buses
foreach net [array names drops] {
    hw metal2 $bus($net) [expr {[tcl::mathfunc::min {*}$drops($net)] - 1}] [expr {[tcl::mathfunc::max {*}$drops($net)] + 1}]
}

# ports on the buses and rings, the sense node as an inner net
proc name {net layer x y {port 0}} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port} { port make }
}
name vdd metal1 -0.3 0 1
name vss metal1 139.5 0 1
foreach net {pg ng stop vref su_off su_offb} {
    name $net metal2 [tcl::mathfunc::min {*}$drops($net)] $bus($net) 1
}
name sense metal2 [lindex $drops(sense) 0] $bus(sense)

# GDS only: a writeall would also save the kit's cells back into the PDK
select top cell
gds write startup.gds
quit -noprompt
