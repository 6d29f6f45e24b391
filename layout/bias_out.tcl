# bias_out layout: kit device generators, wires drawn on a fixed grid
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc bias_out.tcl

# One n-well on vdd. The five mirror copies sit in four rows above the row of
# their cascodes. Each copy's drain rises on its own metal3 trunk over the
# array and comes down onto its cascodes' source bus. Outputs leave on metal3
# at the bottom edge, and their filter MIMs lie over the top row between the
# trunks, bottom plates on a vss bar along the top.

load bias_out
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# mirror copies: the core's 25 um fingers, four a copy
set mirror_w 25
set mirror_l 16
set mirror_pitch 16.9
set row_pitch 27

# cascodes: four 20 um fingers a copy
set cascode_w 20
set cascode_l 4
set cascode_pitch 4.9

# output filter MIMs, one a copy
set filter_side 10

# Copies a to e are xm0 to xm3 and the test copy xm4. The rows hold each copy
# once and are point-symmetric about the array's centre, so every copy has
# the same centroid. xm0, at the ends of rows 0 and 3, takes the middle of
# rows 1 and 2, which leaves the test copy farthest out.
set orders {
    {x a b c d e x}
    {x c b a d e x}
    {x e d a b c x}
    {x e d c b a x}
}
set copies {a 0 b 1 c 2 d 3 e 4}
set outputs {ibias0 ibias1 ibias2 ibias3 tcopy}

# cascode row at y = 0, mirror rows above it, tap rows shared between rows
set cascode_y 0
set first_row [expr {$cascode_w / 2.0 + 1.0 + $row_pitch / 2.0}]
set centre_x [expr {3 * $mirror_pitch}]

# Trunks: each copy's drain over the middle of its cascodes, pg at the left edge
proc cascode_x {j} {
    global centre_x cascode_pitch
    expr {$centre_x + ($j - 10.5) * $cascode_pitch}
}
foreach {copy k} $copies {
    set trunk(y$k) [g [cascode_x [expr {2.5 + 4 * $k}]]]
}
set trunk(pg) 2

# n-well ring and the substrate ring around it, where the ports leave
set ring_left [expr {-$mirror_l / 2.0 - 1.0}]
set ring_right [expr {6 * $mirror_pitch + $mirror_l / 2.0 + 1.0}]
set ring_bottom [expr {$cascode_y - $cascode_w / 2.0 - 1.0}]
set ring_top [expr {$first_row + ([llength $orders] - 0.5) * $row_pitch}]
set sub_left [expr {$ring_left - 1.8}]
set sub_right [expr {$ring_right + 1.8}]
set sub_bottom [expr {$ring_bottom - 1.8}]
set sub_top [expr {$ring_top + 1.8}]

# mirror rows
set role {x vdd}
foreach {copy k} $copies { dict set role $copy [list vdd y$k] }
set r 0
foreach order $orders {
    set y [expr {$first_row + $r * $row_pitch}]
    fingers m$r pfet $mirror_w $mirror_l 0 $mirror_pitch $y $order $role \
        [slots $y 2.4 vdd -3 y0 -2 y1 -1 y2 0 y3 1 y4 2]
    gatebus m${r}_1 m${r}_5
    gatepad pg m${r}_1
    incr r
}
set top_row [expr {$first_row + ($r - 1) * $row_pitch}]

# cascode row: the copies side by side, a dummy at each end
set order x
foreach {copy k} $copies { lappend order $copy $copy $copy $copy }
lappend order x
set role {x vdd}
foreach {copy k} $copies { dict set role $copy [list y$k [lindex $outputs $k]] }
set slot [slots $cascode_y 4 vdd 0 ibias0 -1 ibias1 -1 ibias2 -1 ibias3 -1 tcopy -1 y0 1 y1 1 y2 1 y3 1 y4 1]
fingers c pfet $cascode_w $cascode_l [cascode_x 0] $cascode_pitch $cascode_y $order $role $slot
gatebus c_1 c_20
gatepad pcas c_1
set pcas_y [expr {[gatey c_1] + 0.14}]

# vdd buses end on the ring; pcas leaves at the left edge
foreach key [array names pads vdd,*] {
    set y [lindex [split $key ,] 1]
    lappend pads($key) $ring_left $ring_right
    via1 $ring_left $y
    via1 $ring_right $y
}
lappend pads(pcas,$pcas_y) $sub_left
buses
trunks

# outputs: from the drain bus of each copy's last cascode down to the substrate ring
foreach {copy k} $copies {
    set x [right c_[expr {4 + 4 * $k}]]
    set y [dict get $slot ibias0]
    via2 $x $y
    vw metal3 $x $y $sub_bottom
    set drop([lindex $outputs $k]) $x
}

# filter MIMs over the top row, each between its copy's trunk and the next,
# the top plate down on metal4 to its output, the bottom plate up to the vss bar
set filter_y $top_row
foreach {copy k} $copies {
    set net [lindex $outputs $k]
    set right_end [expr {$k < 4 ? $trunk(y[expr {$k + 1}]) : $ring_right}]
    set x [expr {($trunk(y$k) + $right_end) / 2.0}]
    if {abs($drop($net) - $x) > $filter_side / 2.0 - 1.0} { error "$net leaves beside its filter's top plate" }
    place f$k sky130_fd_pr__cap_mim_m3_1 $x $filter_y [list w $filter_side l $filter_side]
    vw metal3 $x $filter_y [expr {$sub_top - 1.0}] 2.0
    via3 $drop($net) [expr {$sub_bottom + 4.6}]
    vw metal4 $drop($net) [expr {$sub_bottom + 4.6}] $filter_y 1.0
    lappend bar $x
}
hw metal3 $sub_top [tcl::mathfunc::min {*}$bar] [tcl::mathfunc::max {*}$bar] 0.6
foreach x $bar {
    via1 $x $sub_top
    via2 $x $sub_top
}

# n-well with its tap ring on vdd, tap rows between the rows
ring mvnsd mvnsc $ring_left $ring_bottom $ring_right $ring_top
taprow mvnsd mvnsc [expr {$first_row - $row_pitch / 2.0}] $ring_left $ring_right
for {set i 1} {$i < [llength $orders]} {incr i} {
    taprow mvnsd mvnsc [expr {$first_row + ($i - 0.5) * $row_pitch}] $ring_left $ring_right
}
rect nwell [expr {$ring_left - 0.7}] [expr {$ring_bottom - 0.7}] [expr {$ring_right + 0.7}] [expr {$ring_top + 0.7}]

# substrate ring on vss
ring mvpsd mvpsc $sub_left $sub_bottom $sub_right $sub_top

# ports, and the copies' drains as inner nets
name vdd metal1 $ring_left [expr {$first_row + $row_pitch / 2.0}] 1
name vss metal1 $sub_left [expr {$first_row + $row_pitch / 2.0}] 1
name pg metal3 $trunk(pg) [lindex $span(pg) 0] 1
name pcas metal2 [expr {$sub_left + 0.2}] $pcas_y 1
foreach net $outputs {
    name $net metal3 $drop($net) [expr {$sub_bottom + 0.2}] 1
}
foreach {copy k} $copies {
    name y$k metal3 $trunk(y$k) [lindex $span(y$k) 0]
}

select top cell
gds write bias_out.gds
quit -noprompt
