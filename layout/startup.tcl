# startup layout: kit device generators, wires drawn on a fixed grid
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc startup.tcl

# One row: the PMOS devices in their n-well, the sink chain and the clamps in a
# p-tap ring, then the MIM. Every net but the rails drops on its own metal3
# line to a metal2 bus in the channel under the row.

load startup
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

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
