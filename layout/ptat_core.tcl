# ptat_core layout: kit device generators, wires drawn on a fixed grid
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc ptat_core.tcl

# Metal1 stays inside the device groups, metal2 runs across, metal3 runs up and
# down. Nets that leave a group rise to their own metal3 trunk in the channel at
# x = 112 to 132, so a trunk never meets another net's metal2 at a via.

load ptat_core
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# channel trunks
array set trunk {e1 112 s2 113.8 d1 115.6 d2 117.4 ng 119.2 ncas 121 eb 122.8
    pg 124.6 pcas 126.4 y1 128.2 y2 130 dnw 131.8}

# NMOS pair and cascodes, p-well over deep n-well
# M1 (a) and M2 (b) in two rows of ABBA order, so both share one centroid in x
# and y; a dummy at each row end.
set pair {a {e1 d1} b {s2 d2} x e1}
fingers n1 nfet 25 8 8 9.6 20 {x a b b a a b b a x} $pair [slots 20 2.4 d1 3 d2 1 s2 -1 e1 -3]
fingers n2 nfet 25 8 8 9.6 53 {x b a a b b a a b x} $pair [slots 53 2.4 d1 3 d2 1 s2 -1 e1 -3]
gatebus n1_1 n1_8
gatebus n2_1 n2_8
gatepad ng n1_8
gatepad ng n2_8

# cascodes (c: xmc1, d: xmc2) in ABBA order, then xmnb between its own dummies
set n3slot [slots 86 2.4 ng 4 pg 3 d1 1 d2 0 pcas -1 eb -2 e1 -4]
fingers n3 nfet 25 2 8 3.6 86 {x c d d c c d d c x} {c {d1 ng} d {d2 pg} x e1} $n3slot
fingers nb nfet 25 8 47 9.6 86 {x n n x} {n {eb pcas} x e1} $n3slot
gatebus n3_1 n3_8
gatebus nb_1 nb_2
gatepad ng nb_2

# The cascode gate line rises above the nb gate wire before it turns right.
set x [lindex $dev(n3_8) 3]
set y [expr {[gatey n3_8] + 1.3}]
rect metal1 [expr {$x - 0.16}] [gatey n3_8] [expr {$x + 0.16}] [expr {$y + 0.22}]
via1 $x $y
lappend pads(ncas,$y) $x

# e1 buses end on the p-well ring and on the trunk, which Q1 reaches too
foreach key [array names pads e1,*] {
    lappend pads($key) 1.2
    via1 1.2 [lindex [split $key ,] 1]
}
buses

# p-well tap ring (e1) with a tap row on each side of every row, and the deep
# n-well with its own ring (dnw)
ring mvpsd mvpsc 1.2 4.5 101.2 103
foreach yc {20 53 86} {
    taprow mvpsd mvpsc [expr {$yc - 14.0}] 1.2 101.2
    taprow mvpsd mvpsc [expr {$yc + 14.3}] 1.2 101.2
}
rect dnwell -1.4 1.9 103.8 105.6
foreach {x1 y1 x2 y2} {-1.95 1.35 104.35 2.93  -1.95 104.57 104.35 106.15  -1.95 1.35 -0.37 106.15  102.77 1.35 104.35 106.15} {
    rect nwell $x1 $y1 $x2 $y2
}
ring mvnsd mvnsc -1.43 1.87 103.83 105.63
via1 103.83 4
hw metal2 4 103.83 $trunk(dnw)
tap dnw 4

# PMOS mirror, cascodes and bias leg in one n-well
# xmp1 (a) and xmp2 (b) as four 25 um fingers each, ABBA over BAAB.
set mirror {a {vdd y1} b {vdd y2} x vdd}
fingers p1 pfet 25 16 10 17.6 130 {x a b b a x} $mirror [slots 130 2.4 y1 3 y2 1 vdd -2]
fingers p2 pfet 25 16 10 17.6 163 {x b a a b x} $mirror [slots 163 2.4 y1 3 y2 1 vdd -2]
gatebus p1_1 p1_4
gatebus p2_1 p2_4
gatepad pg p1_4
gatepad pg p2_4

# cascodes xmpc1 (c) and xmpc2 (d) as four 20 um fingers each, so that no
# diffusion is farther than 15 um from a tap; xmpc1 drains into pl, which stays local
set p3slot [slots 207 2.4 y1 3 y2 2 pl 0 pg -2 vdd -3]
fingers p3 pfet 20 4 4 5.6 207 {x c d d c c d d c x} {c {y1 pl} d {y2 pg} x vdd} $p3slot
gatebus p3_1 p3_8
gatepad pcas p3_8

# xmpb, the pcas diode
finger mpb pfet 8 20 68 207
diode mpb
pad pcas [right mpb] 209
pad vdd [left mpb] 205

# vdd buses end on the n-well ring
foreach key [array names pads vdd,*] {
    lappend pads($key) -0.5
    via1 -0.5 [lindex [split $key ,] 1]
}
buses
ring mvnsd mvnsc -0.5 114.5 108.5 222
rect nwell -1.2 113.8 109.2 222.7
foreach {yc half} {130 12.5 163 12.5 207 10} {
    taprow mvnsd mvnsc [expr {$yc - $half - 1.5}] -0.5 108.5
    taprow mvnsd mvnsc [expr {$yc + $half + 1.8}] -0.5 108.5
}

# pnp array: Q1 at the centre, the eight Q2 units around it at the kit's pitch
set x0 145
set y0 27.71
set pitch 6.44
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set name [expr {$i == 1 && $j == 1 ? "q1" : "q2_$i$j"}]
        place $name sky130_fd_pr__pnp_05v5_W3p40L3p40 [expr {$x0 + 3.35 + $i * $pitch}] [expr {$y0 + 3.35 + $j * $pitch}] {}
    }
}
place qb sky130_fd_pr__pnp_05v5_W3p40L3p40 [expr {$x0 + 3.35 - $pitch}] [expr {$y0 + 3.35}] {}

# Base and collector are both vss: li from the base ring to the collector ring
# in every unit; the collector rings are the substrate's taps.
for {set i -1} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        if {$i < 0 && $j > 0} continue
        set cx [expr {$x0 + $i * $pitch}]
        set cy [expr {$y0 + $j * $pitch}]
        rect locali [expr {$cx + 3.0}] [expr {$cy + 0.13}] [expr {$cx + 3.7}] [expr {$cy + 1.305}]
    }
}

# emitters: a metal1 ring through the eight Q2 emitters, Q1 straight out on
# metal2, each group with one wire of its own
set lo [expr {$x0 + 3.35}]
set hi [expr {$x0 + 3.35 + 2 * $pitch}]
set ylo [expr {$y0 + 3.35}]
set yhi [expr {$y0 + 3.35 + 2 * $pitch}]
foreach {a b c d} [list $lo $ylo $hi $ylo $lo $yhi $hi $yhi $lo $ylo $lo $yhi $hi $ylo $hi $yhi] {
    rect metal1 [expr {$a - 0.5}] [expr {$b - 0.5}] [expr {$c + 0.5}] [expr {$d + 0.5}]
}
set ye1 [expr {$y0 + 3.35 + $pitch}]
via1 [expr {$x0 + 3.35 + $pitch}] $ye1
hw metal2 $ye1 [expr {$x0 + 3.35 + $pitch}] $trunk(e1)
tap e1 $ye1
via1 [expr {$x0 + 3.35 - $pitch}] $ylo
hw metal2 $ylo [expr {$x0 + 3.35 - $pitch}] $trunk(eb)
tap eb $ylo

# R: thirteen units side by side, the outer two dummies on vss
set xr 165
set yr 113
place rs sky130_fd_pr__res_high_po_2p85 $xr $yr {w 3 l 7.76 wmax 3 nx 13 guard 0}
proc unit {i} { global xr; expr {$xr + ($i - 6) * 3.48} }
for {set i 1} {$i < 11} {incr i} {
    set y [expr {$i % 2 ? $yr + 4.88 : $yr - 4.88}]
    rect metal1 [expr {[unit $i] - 1.48}] [expr {$y - 1.02}] [expr {[unit [expr {$i + 1}]] + 1.48}] [expr {$y + 1.02}]
}
foreach i {0 12} {
    rect metal1 [expr {[unit $i] - 1.48}] [expr {$yr - 5.9}] [expr {[unit $i] + 1.48}] [expr {$yr + 5.9}]
    via1 [unit $i] $yr
}
hw metal2 $yr [unit 0] 196

# s2 at the bottom of unit 1, e2 at the top of unit 11, down to the Q2 ring
set ys2 [expr {$yr - 4.88}]
via1 [unit 1] $ys2
hw metal2 $ys2 [unit 1] $trunk(s2)
tap s2 $ys2
set ye2 [expr {$yr + 4.88}]
via1 [unit 11] $ye2
via2 [unit 11] $ye2
vw metal3 [unit 11] $ye2 $ye1
via2 [unit 11] $ye1
hw metal2 $ye1 $hi [unit 11]
via1 $hi $ye1

# Rb, one res_high_po body folded in five legs. Magic measures the folded body
# a little short at each bend and on the grid, so the legs are drawn 31.225 um
# to extract as 156.02 um.
place rb sky130_fd_pr__res_high_po_0p69 152 86.5 {w 1 l 31.225 wmax 1 nx 5 snake 1 guard 0}
select cell rb
lassign [box values] bx1 by1 bx2 by2
select clear
set bx1 [expr {$bx1 / 200.0}]
set by1 [expr {$by1 / 200.0}]
set bx2 [expr {$bx2 / 200.0}]
set by2 [expr {$by2 / 200.0}]
set xng [expr {$bx1 + 0.7}]
set yng [expr {$by1 + 1.2}]
set xnc [expr {$bx2 - 0.7}]
set ync [expr {$by2 - 1.2}]
mcon [expr {$xng - 0.085}] [expr {$yng - 0.8}] [expr {$xng + 0.085}] [expr {$yng + 0.8}]
mcon [expr {$xnc - 0.085}] [expr {$ync - 0.8}] [expr {$xnc + 0.085}] [expr {$ync + 0.8}]
via1 $xng $yng
hw metal2 $yng $xng $trunk(ng)
tap ng $yng
via1 $xnc $ync
hw metal2 $ync $xnc $trunk(ncas)
tap ncas $ync

# xrdnw, one R unit from vdd (the n-well ring's right side) up to the dnw trunk
set xd 165
set yd 185
place rdnw sky130_fd_pr__res_high_po_2p85 $xd $yd {w 3 l 7.76 wmax 3 nx 1 guard 0}
foreach {net y x} [list dnw [expr {$yd + 4.88}] $trunk(dnw) vdd [expr {$yd - 4.88}] 108.5] {
    rect metal1 [expr {$xd - 1.48}] [expr {$y - 1.02}] [expr {$xd + 1.48}] [expr {$y + 1.02}]
    via1 $xd $y
    hw metal2 $y $x $xd
}
via1 108.5 [expr {$yd - 4.88}]
tap dnw [expr {$yd + 4.88}]

# substrate ring on vss around the whole cell
ring mvpsd mvpsc -5 -2.5 196 226
via1 196 $yr

trunks

# ports, then the inner nets that the benches read
name vdd metal1 -0.5 180 1
name vss metal1 -5 100 1
foreach net {pg pcas ng ncas} {
    name $net metal3 $trunk($net) [lindex $span($net) 0] 1
}
name pl metal2 [lindex $dev(p3_1) 1] 207 1
foreach net {d1 d2 y1 y2 e1 s2 eb dnw} {
    name $net metal3 $trunk($net) [lindex $span($net) 0]
}
name e2 metal3 [unit 11] 80

# GDS only: a writeall would also save the kit's pnp cell back into the PDK
select top cell
gds write ptat_core.gds
quit -noprompt
