# vref_buffer layout: kit device generators, wires drawn on a fixed grid
# Run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc vref_buffer.tcl

# Three regions from the top: the vdd n-well with the output source, the tail
# and the cascode; the input pair in its own n-well on the tail; the NMOS row
# with the mirror load, the second stage, the preset devices and Rz. Cc lies
# over the output source. Metal2 runs along the rows, metal3 trunks left of Cc
# join them, and cz comes down from Cc's top plate on metal4.

load vref_buffer
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Sizes as in spice/vref_buffer.spice: total w, l and fingers. A change there
# goes here too; rows, rings and wells follow from these.
array set size {
    pair    {300 3 12}
    load    {70 6 4}
    second  {100 1 4}
    tail    {60 16 3}
    source  {240 16 12}
    cascode {200 4 10}
}
# Rz folded in an even number of legs, so both heads are at the bottom. A folded
# body extracts a little short at each bend: 18.84 um legs extract as 75.00 um.
set rz_legs 4
set rz_leg 18.84
set cc_side 50

proc fw {device} { global size; lassign $size($device) w l n; expr {double($w) / $n} }
proc fl {device} { global size; lindex $size($device) 1 }
proc fn {device} { global size; lindex $size($device) 2 }
proc pitch {device} { expr {[fl $device] + 0.9} }

# Common-centroid order: ABBA repeated, a dummy at each end
proc abba {fingers} {
    if {$fingers % 2} { error "an ABBA row needs an even finger count, not $fingers" }
    set order x
    for {set i 0} {$i < $fingers / 2} {incr i} { lappend order a b b a }
    lappend order x
}

# Groups along a row: each starts 0.9 um of diffusion spacing after the last.
proc group {prefix kind device order role slot yc} {
    global cursor
    set l [fl $device]
    set x0 [expr {$cursor + $l / 2.0 + 0.29}]
    fingers $prefix $kind [fw $device] $l $x0 [pitch $device] $yc $order $role $slot
    set cursor [expr {$x0 + ([llength $order] - 1) * [pitch $device] + $l / 2.0 + 0.29 + 0.9}]
}

# Trunks left of Cc
array set trunk {pg 4 tail 12 d1 20 y7 30 d2 46}

# heights: the NMOS row on the substrate ring, then the pair's ring and the
# vdd well's ring 2 um of well spacing apart
set wn [tcl::mathfunc::max [fw load] [fw second] 12]
set wt [fw pair]
set wp [fw source]
if {[fw tail] != $wp || [fw cascode] != $wp} { error "the vdd well's rows need one finger width" }
if {[fn source] % 2 || $rz_legs % 2} { error "xm7's fingers and Rz's legs must be even in number" }
set yn [expr {$wn / 2.0 + 1.0}]
set n_top [expr {$yn + $wn / 2.0 + 1.0}]
set t_bottom [expr {$n_top + 1.8}]
set yt [expr {$t_bottom + $wt / 2.0 + 1.0}]
set t_top [expr {$yt + $wt / 2.0 + 1.0}]
set p_bottom [expr {$t_top + 3.4}]
set yp3 [expr {$p_bottom + $wp / 2.0 + 1.0}]
set yp2 [expr {$yp3 + $wp + 2.0}]
set yp1 [expr {$yp2 + $wp + 2.0}]
set ypd [expr {$yp1 + $wp / 2.0 + 2.21}]
set p_top [expr {$ypd + 1.21}]

# NMOS row: mirror load (a: xm3, b: xm4), xm6, the preset's xmds and xmdd, Rz
set nslot [slots $yn 2.4 vss -3 d1 -2 d2 -1 vref 0]
set cursor 0
group n nfet load [abba [fn load]] {a {vss d1} b {vss d2} x vss} $nslot $yn
gatebus n_1 n_[expr {2 * [fn load]}]
gatepad d1 n_2
set order {}
for {set i 0} {$i < [fn second]} {incr i} { lappend order a }
group m6 nfet second $order {a {vss vref}} $nslot $yn
gatebus m6_0 m6_[expr {[fn second] - 1}]
gatepad d2 m6_0

# xmds sits on the vss slot and hands dds to xmdd's source by a metal1 bridge
set yds [dict get $nslot vss]
set xds [expr {$cursor + 0.54}]
finger mds nfet 2 0.5 $xds $yds
pad vss [left mds] $yds
set xdd [expr {[right mds] + 0.145 + 0.9 + 0.79}]
finger mdd nfet 12 1 $xdd [dict get $nslot d2]
diode mdd
pad d2 [right mdd] [dict get $nslot d2]
rect metal1 [expr {[right mds] - 0.115}] [expr {$yds - 0.2}] [expr {[left mdd] + 0.115}] [expr {$yds + 0.2}]
set su_off_y [expr {[gatey mds] + 0.14}]
via1 $xds $su_off_y
via2 $xds $su_off_y

# Rz, d2 on the left head and cz on the right one
set rz_x [expr {[right mdd] + 0.145 + 1.5 + 2.92}]
place rz sky130_fd_pr__res_high_po_0p69 $rz_x $yn [list w 1 l $rz_leg wmax 1 nx $rz_legs snake 1 guard 0]
select cell rz
lassign [box values] bx1 by1 bx2 by2
select clear
set head_y [expr {$by1 / 200.0 + 1.28}]
set head_d2 [expr {$bx1 / 200.0 + 0.7}]
set head_cz [expr {$bx2 / 200.0 - 0.7}]
foreach x [list $head_d2 $head_cz] {
    mcon [expr {$x - 0.085}] [expr {$head_y - 0.8}] [expr {$x + 0.085}] [expr {$head_y + 0.8}]
}
pad d2 $head_d2 $head_y
via1 $head_cz $head_y
via2 $head_cz $head_y
via3 $head_cz $head_y

# pair (a: xm1 on fb, b: xm2 on inp), fb on the top gate strips, inp on the bottom ones
set tslot [slots $yt 2.4 tail -3 d1 -1 d2 1]
set cursor 0
group p pfet pair [abba [fn pair]] {a {tail d1} b {tail d2} x tail} $tslot $yt
set i 0
foreach k [abba [fn pair]] {
    if {$k eq "a"} { gatepad fb p_$i }
    if {$k eq "b"} { gatepad inp p_$i bottom }
    incr i
}

# vdd well: xm7 in two rows, then xm5 (tail) and xm8 (cascode) side by side
set pslot [slots $yp3 3 vdd -2 y7 -1 tail 0 vref 1]
set half [expr {[fn source] / 2}]
set order {}
for {set i 0} {$i < $half} {incr i} { lappend order s }
foreach {row y} [list s1 $yp1 s2 $yp2] {
    set cursor 0
    group $row pfet source $order {s {vdd y7}} [slots $y 3 vdd -2 y7 -1] $y
    gatebus ${row}_0 ${row}_[expr {$half - 1}]
    gatepad pg ${row}_0
}
set cursor 0
set order {}
for {set i 0} {$i < [fn tail]} {incr i} { lappend order t }
group m5 pfet tail $order {t {vdd tail}} $pslot $yp3
gatebus m5_0 m5_[expr {[fn tail] - 1}]
gatepad pg m5_0
set order {}
for {set i 0} {$i < [fn cascode]} {incr i} { lappend order c }
group m8 pfet cascode $order {c {y7 vref}} $pslot $yp3
gatebus m8_0 m8_[expr {[fn cascode] - 1}] bottom
gatepad pcas m8_0 bottom

# xmpd on its own strip along the top of the well, drain on the d2 trunk
set xpd [expr {$trunk(d2) - 10.145}]
finger mpd pfet 0.42 20 $xpd $ypd
pad d2 [right mpd] $ypd

# width of the widest row, rings and the edges where the ports leave
set width 0
foreach name [array names dev] {
    set width [expr {max($width, [right $name] + 0.145)}]
}
set ring_left -0.71
set ring_right [expr {$width + 0.71}]
set sub_left [expr {$ring_left - 1.8}]
set sub_right [expr {$ring_right + 1.8}]
set sub_top [expr {$p_top + 1.8}]
set edge_left $sub_left
set edge_bottom 0

# Cc against the right edge of the vdd well, its bottom plate (vref) reached
# on the rim beyond the cap, where the generator leaves 1.7 um of metal3
set cc_x [expr {$ring_right - 25.93}]
set cc_y [expr {($p_bottom + $p_top) / 2.0}]
if {$cc_x - 25.93 < $trunk(d2) + 0.9} { error "Cc reaches the d2 trunk" }
if {$head_cz > $cc_x + 23.5 || $head_cz < $cc_x - 25} { error "Rz's cz head is not under Cc's top plate" }
place cc sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y [list w $cc_side l $cc_side wmax $cc_side lmax $cc_side]
set trunk(vref) [g [expr {$cc_x + 25.1}]]
lappend span(vref) [expr {$cc_y + 24}] $edge_bottom

# cz: metal4 from the top plate down to Rz's head
vw metal4 $head_cz $head_y [expr {$cc_y - 23.8}] 1.0

# rails: the vdd buses and the pair's tail bus end on their well rings, vss on
# the substrate ring
set ends [list vss,[dict get $nslot vss] $sub_left $sub_right tail,[dict get $tslot tail] $ring_left $ring_right]
foreach key [array names pads vdd,*] { lappend ends $key $ring_left $ring_right }
foreach {key left right} $ends {
    set y [lindex [split $key ,] 1]
    lappend pads($key) $left $right
    via1 $left $y
    via1 $right $y
}

# inputs leave at the left edge
foreach net {fb inp pcas} {
    set key [array names pads $net,*]
    if {[llength $key] != 1} { error "$net has [llength $key] pad rows" }
    set port_y($net) [lindex [split $key ,] 1]
    lappend pads($key) $edge_left
}
buses
trunks

# xmpd's source and gate, drawn narrow beside its drain pad
via1 [left mpd] $ypd
hw metal2 $ypd $ring_left [left mpd] 0.32
via1 $ring_left $ypd
set su_offb_y [expr {[gatey mpd] + 0.14}]
via1 $xpd $su_offb_y
hw metal2 $su_offb_y $edge_left $xpd 0.32

# su_off leaves at the bottom edge
vw metal3 $xds $su_off_y $edge_bottom

# wells and rings: vdd well, the pair's well on tail, the substrate ring on vss
# with a tap row over the NMOS row
ring mvnsd mvnsc $ring_left $p_bottom $ring_right $p_top
for {set y [expr {$yp3 + $wp / 2.0 + 1.0}]} {$y < $ypd} {set y [expr {$y + $wp + 2.0}]} {
    taprow mvnsd mvnsc $y $ring_left $ring_right
}
rect nwell [expr {$ring_left - 0.7}] [expr {$p_bottom - 0.7}] [expr {$ring_right + 0.7}] [expr {$p_top + 0.7}]
ring mvnsd mvnsc $ring_left $t_bottom $ring_right $t_top
rect nwell [expr {$ring_left - 0.7}] [expr {$t_bottom - 0.7}] [expr {$ring_right + 0.7}] [expr {$t_top + 0.7}]
ring mvpsd mvpsc $sub_left 0 $sub_right $sub_top
taprow mvpsd mvpsc $n_top $sub_left $sub_right

# ports
name vdd metal1 $ring_left $yp2 1
name vss metal1 $sub_left $yn 1
name pg metal3 $trunk(pg) [lindex $span(pg) 0] 1
foreach net {fb inp pcas} {
    name $net metal2 [expr {$edge_left + 0.2}] $port_y($net) 1
}
name su_offb metal2 [expr {$edge_left + 0.2}] $su_offb_y 1
name su_off metal3 $xds [expr {$edge_bottom + 0.2}] 1
name vref metal3 $trunk(vref) [expr {$edge_bottom + 0.2}] 1

# inner nets
foreach net {tail d1 d2 y7} {
    name $net metal3 $trunk($net) [lindex $span($net) 0]
}
name cz metal4 $head_cz [expr {$head_y + 2}]
name dds metal1 [expr {([right mds] + [left mdd]) / 2.0}] $yds

select top cell
gds write vref_buffer.gds
quit -noprompt
