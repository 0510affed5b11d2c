# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc stack {x y half layers} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Square vias no smaller than magic's contact minimum, below which the GDS gets no cut, each with
# metal pads 0.05 um past it on every side: magic wants metal beyond the contact region, and the
# kit's deck 0.085 um of enclosure on two adjacent sides.
proc vias {x y layers} {
    array set half {via1 0.15 via2 0.16}
    array set metals {via1 {m1 m2} via2 {m2 m3}}
    foreach layer $layers {
        stack $x $y [expr {$half($layer) + 0.05}] $metals($layer)
        stack $x $y $half($layer) $layer
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# The generators put the lower-left of the cell's fixed boundary at the box, so the instance is
# moved until its origin sits at x y. A resistor has no fixed boundary, but its cell is centred.
proc device {name gen x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set bounds [cellname property [instance list celldef $name] FIXED_BBOX]
    if {$bounds eq ""} {
        set b [box values]
        set ox [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}]
        set oy [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}]
    } else {
        set ox [expr {-[lindex $bounds 0] * 0.005}]
        set oy [expr {-[lindex $bounds 1] * 0.005}]
    }
    box ${ox}um ${oy}um ${ox}um ${oy}um
    move to ${x}um ${y}um
    select clear
}

# GENERATOR GEOMETRY
# Offsets inside an nfet cell with its gate contacts on top (topc 1 botc 0), as the kit's script
# draws it: contacts repeat every l + 0.29, rows every w + 0.78, the diffusion sits 0.155 below
# the origin, and the tap ring's centre line is 0.57 outside the last contact. botc 1 mirrors the
# offsets in y.
proc contact_x {nf l i} { expr {($i - $nf / 2.0) * ($l + 0.29)} }
proc gate_x {nf l i} { expr {($i + 0.5 - $nf / 2.0) * ($l + 0.29)} }
proc row_y {m w k} { expr {($k - ($m - 1) / 2.0) * ($w + 0.78) - 0.155} }
proc strip_y {w} { expr {$w / 2.0 + 0.275} }
proc ring_x {nf l} { expr {$nf / 2.0 * ($l + 0.29) + 0.57} }

# m1 riser as wide as a contact
proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# A run on m2 from a via on a terminal to the net's line in the spine. Each line is drawn at the
# end over the span of its runs.
proc export {net x y {first via1}} {
    global bus_x reach
    if {$first ne ""} {
        vias $x $y $first
    }
    track $x $bus_x($net) $y
    vias $bus_x($net) $y via2
    lappend reach($net) $y
}

load leveldet
snap internal

# DEVICE SIZES
set tail_w 1
set tail_l 20
set pair1_w 2
set pair1_l 0.5
set pair2_w 4
set pair2_l 1
set big_w 8
set big_l 2
set small_w 2
set small_l 4
set buffer_w 16
set buffer_l 20
set res_pitch 0.83

# FLOORPLAN
# Transistors on the left, the spine of vertical m3 lines in the middle, the resistor arrays on the
# right. Every terminal reaches its line by a horizontal m2 run. A quiet line separates the two
# sides of each differential net.
set spine_x 45.0
set nets {s1 s2 out la lb ha hb rect in_p ib in_n g1_p vss g1_n g2_p vdd g2_n}
for {set i 0} {$i < [llength $nets]} {incr i} {
    set bus_x([lindex $nets $i]) [expr {$spine_x + 0.8 * $i}]
}
set column_x 22.0

# GAIN STAGE PAIRS
# Each pair is one cell of four fingers, ABBA about the shared source contacts: the drain of A
# at both ends, the drain of B in the middle. The B gates are bridged on m1 and the A gates meet
# on their track; sources and drains leave downwards, gates upwards. The source track runs between
# the two drain tracks, and the gate tracks 1.2 um apart.
proc pair {name x y w l gate_a gate_b drain_a drain_b source} {
    device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 4 m 1 guard 1 topc 1 botc 0 viagr 100
    set bottom [expr {$y - 0.155 - $w / 2.0}]
    set strip [expr {$y - 0.155 + [strip_y $w]}]
    set top [expr {$strip + 0.5}]

    # sources and drains
    set down [list $drain_a $source $drain_b $source $drain_a]
    set depth [dict create $drain_b 1.35 $source 2.15 $drain_a 2.95]
    for {set i 0} {$i <= 4} {incr i} {
        set net [lindex $down $i]
        set cx [expr {$x + [contact_x 4 $l $i]}]
        set ty [expr {$bottom - [dict get $depth $net]}]
        riser $cx $bottom $ty
        vias $cx $ty via1
    }
    foreach net [list $source $drain_b $drain_a] index {1 2 0} {
        export $net [expr {$x + [contact_x 4 $l $index]}] [expr {$bottom - [dict get $depth $net]}]
    }

    # gates
    set g1 [expr {$x + [gate_x 4 $l 1]}]
    set g2 [expr {$x + [gate_x 4 $l 2]}]
    rect m1 [expr {$g1 - $l / 2.0 + 0.02}] [expr {$strip - 0.115}] [expr {$g2 + $l / 2.0 - 0.02}] [expr {$strip + 0.115}]
    riser $x $strip [expr {$top + 0.9}]
    export $gate_b $x [expr {$top + 0.9}]
    foreach i {0 3} {
        set gx [expr {$x + [gate_x 4 $l $i]}]
        riser $gx $strip [expr {$top + 2.5}]
        vias $gx [expr {$top + 2.5}] via1
    }
    export $gate_a [expr {$x + [gate_x 4 $l 0]}] [expr {$top + 2.5}]
    export vss [expr {$x + [ring_x 4 $l]}] $y
    return [expr {$top + 2.5}]
}

# RECTIFIERS
# Each set is a row of four cells on shared ring sides: pair A (large, small) on the left and pair
# B mirrored on the right, the small devices meeting on their rect contacts. At each joint the
# two contacts are bridged on m1 across the ring; sources and drains leave downwards, gates
# upwards.
proc rectifier {prefix y gate_p gate_n tail_a tail_b} {
    global column_x big_w big_l small_w small_l
    set cells [list \
        [list $big_w $big_l $gate_p] \
        [list $small_w $small_l $gate_n] \
        [list $small_w $small_l $gate_p] \
        [list $big_w $big_l $gate_n]]
    set width 0
    foreach c $cells {
        set width [expr {$width + 2 * [ring_x 1 [lindex $c 1]]}]
    }
    set low [expr {$y - 0.155 - $big_w / 2.0 - 0.56}]
    set high [expr {$y - 0.155 + $big_w / 2.0 + 0.87}]
    set depth [dict create $tail_a 0.8 $tail_b 1.6 rect 2.4 vdd 3.2]
    set height [dict create $gate_p 0.8 $gate_n 2.4]

    # cells and gates
    set x [expr {$column_x - $width / 2.0}]
    set joints {}
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $cells $i] w l gate
        set half [ring_x 1 $l]
        set x [expr {$x + $half}]
        set extra [expr {$i == 3 ? {viagr 100} : {}}]
        device ${prefix}_$i sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 1 m 1 guard 1 topc 1 botc 0 {*}$extra

        set strip [expr {$y - 0.155 + [strip_y $w]}]
        set ty [expr {$high + [dict get $height $gate]}]
        riser $x $strip $ty
        if {$i < 2} {
            export $gate $x $ty
        } else {
            vias $x $ty via1
        }
        set x [expr {$x + $half}]
        lappend joints $x
    }

    # sources and rect at the joints
    foreach joint [lrange $joints 0 2] {
        rect m1 [expr {$joint - 0.685}] [expr {$y - 0.5}] [expr {$joint + 0.685}] [expr {$y - 0.1}]
    }
    foreach net [list $tail_a rect $tail_b] x [list \
            [expr {[lindex $joints 0] + 0.57}] [lindex $joints 1] [expr {[lindex $joints 2] - 0.57}]] {
        set ty [expr {$low - [dict get $depth $net]}]
        riser $x [expr {$y - 0.3}] $ty
        export $net $x $ty
    }

    # outer drains and ring
    set bottom [expr {$y - 0.155 - $big_w / 2.0}]
    set ty [expr {$low - [dict get $depth vdd]}]
    set outer [list [expr {$column_x - $width / 2.0 + 0.57}] [expr {[lindex $joints 3] - 0.57}]]
    foreach x $outer {
        riser $x $bottom $ty
    }
    vias [lindex $outer 1] $ty via1
    export vdd [lindex $outer 0] $ty
    export vss [lindex $joints 3] $y
    return $high
}

# COLUMN
# From the bottom: stage 2 and its rectifier next to the load tracks, then stage 1 and its
# rectifier, then the tail array, so that the gain-stage outputs have the shortest lines.
set top 0.4
set y [expr {$top + 3.2 + 0.56 + 0.155 + $big_w / 2.0}]
set top [expr {[rectifier rect2 $y g2_p g2_n ha hb] + 2.4}]
set y [expr {$top + 0.8 + 2.95 + 0.155 + $pair2_w / 2.0}]
set top [pair pair2 $column_x $y $pair2_w $pair2_l g1_p g1_n g2_n g2_p s2]
set y [expr {$top + 0.8 + 2.95 + 0.155 + $pair1_w / 2.0}]
set top [pair pair1 $column_x $y $pair1_w $pair1_l in_p in_n g1_n g1_p s1]
set y [expr {$top + 0.8 + 3.2 + 0.56 + 0.155 + $big_w / 2.0}]
set top [expr {[rectifier rect1 $y g1_p g1_n la lb] + 2.4}]

# TAIL AND BIAS ARRAY
# Each row is one 0.25 uA unit, its lower device in the left column and its upper device in the
# right. The units are not drawn as two-finger stacks, whose middle diffusion would sit 20 um
# from any tap (LU.2): the columns share a ring side, and the middle node crosses it on m1. The
# order is mirrored about the centre with the rectifier tails exchanged, so that every group has
# its centroid there, and a dummy row closes each end.
set half {s1 s2 out s1 s2 ib s2 s1 ib out s2 s1 ha la}
set rows [list dummy {*}$half]
foreach net [lreverse $half] {
    lappend rows [string map {la lb ha hb} $net]
}
lappend rows dummy
set m [llength $rows]
set pitch [expr {$tail_w + 0.78}]
set tails_y [expr {$top + 0.8 + ($m - 1) * $pitch / 2.0 + 1.215}]
set cell [ring_x 1 $tail_l]
device tails_lower sky130_fd_pr__nfet_01v8 [expr {$column_x - $cell}] $tails_y \
    w $tail_w l $tail_l nf 1 m $m guard 1 topc 1 botc 0
device tails_upper sky130_fd_pr__nfet_01v8 [expr {$column_x + $cell}] $tails_y \
    w $tail_w l $tail_l nf 1 m $m guard 1 topc 1 botc 0 viagr 100

set left [expr {$column_x - 2 * $cell + 0.57}]
set right [expr {$column_x + 2 * $cell - 0.57}]
set ring [expr {$column_x + 2 * $cell}]
set gate_lines [list [expr {$column_x - $cell}] [expr {$column_x + $cell}]]
for {set k 0} {$k < $m} {incr k} {
    set net [lindex $rows $k]
    set y [expr {$tails_y + [row_y $m $tail_w $k]}]
    set gate [expr {$y + [strip_y $tail_w]}]

    # source of the lower device to the ring on li, middle node across the shared side
    rect li [expr {$left - 0.6}] [expr {$y - 0.3}] [expr {$left + 0.08}] [expr {$y + 0.3}]
    rect m1 [expr {$column_x - 0.685}] [expr {$y - 0.2}] [expr {$column_x + 0.685}] [expr {$y + 0.2}]

    if {$net eq "dummy"} {
        # every contact, both gates and the ring on one m1 strip
        rect m1 [expr {$left - 0.115}] [expr {$y - 0.2}] [expr {$ring + 0.115}] [expr {$y + 0.2}]
        rect m1 [expr {$column_x - 0.9}] $y [expr {$column_x + 0.9}] [expr {$gate + 0.115}]
        continue
    }
    export $net $right $y
    foreach x $gate_lines {
        vias $x $gate {via1 via2}
    }
}

# bias gates: two m3 lines over the gate contacts, joined above the array
set first [expr {$tails_y + [row_y $m $tail_w 1] + [strip_y $tail_w]}]
set ib_y [expr {$tails_y + [row_y $m $tail_w [expr {$m - 1}]] + 2.0}]
foreach x $gate_lines {
    rect m3 [expr {$x - 0.2}] [expr {$first - 0.2}] [expr {$x + 0.2}] [expr {$ib_y + 0.2}]
    vias $x $ib_y via2
}
track [lindex $gate_lines 0] [lindex $gate_lines 1] $ib_y
export ib [lindex $gate_lines 1] $ib_y ""
export vss $ring [expr {$tails_y + [row_y $m $tail_w 0]}]

# LOAD RESISTORS
# Straight segments of one length in each array, at the gencell's own 0.83 um pitch, all standing
# on one base line. The dummy at each end has its heads strapped on m1 over its body and tied to
# vss. Series joints are m1 jumpers between neighbouring heads.
set ro_count 15
set ro_columns {}
for {set i 1} {$i <= $ro_count} {incr i} {
    lappend ro_columns ro$i
}
set arrays [list \
    rc2 150 {d rc2 d} \
    rl2 140 {d rl2a1 rl2b1 rl2b2 rl2a2 d} \
    rc1 125 {d rc1a rc1b d} \
    rl1 100 {d rl1a rl1b d} \
    ro 100 [list d {*}$ro_columns d]]
set base 0.0
set x [expr {$spine_x + 0.8 * [llength $nets] + 1.5}]
foreach {array length columns} $arrays {
    set first_x($array) $x
    set cy [expr {$base + $length / 2.0 + 2.28}]
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set name [lindex $columns $c]
        if {$name eq "d"} {
            set name ${array}_d$c
            rect m1 [expr {$x - 0.115}] [expr {$cy - $length / 2.0 - 2.05}] [expr {$x + 0.115}] [expr {$cy + $length / 2.0 + 2.05}]
            lappend dummies $x
        }
        device $name sky130_fd_pr__res_high_po_0p35 $x $cy l $length guard 0
        set res_x($name) $x
        set low($name) [expr {$cy - $length / 2.0 - 2.05}]
        set high($name) [expr {$cy + $length / 2.0 + 2.05}]
        set x [expr {$x + $res_pitch}]
    }
    set x [expr {$x - $res_pitch + 2.83}]
}

proc jumper {a b end} {
    global res_x low high
    if {$end eq "top"} {
        set y $high($a)
        rect m1 [expr {$res_x($a) - 0.125}] [expr {$y - 0.5}] [expr {$res_x($b) + 0.125}] $y
    } else {
        set y $low($a)
        rect m1 [expr {$res_x($a) - 0.125}] $y [expr {$res_x($b) + 0.125}] [expr {$y + 0.5}]
    }
}

jumper rl2a1 rl2b1 bottom
jumper rl2b1 rl2b2 top
jumper rc1a rc1b bottom
jumper rl1a rl1b top
for {set i 1} {$i < $ro_count} {incr i} {
    jumper ro$i ro[expr {$i + 1}] [expr {$i % 2 ? "top" : "bottom"}]
}
if {$ro_count % 2 == 0} {
    error "an odd count of load segments keeps the load end under the buffer"
}

# stage 2 A segments joined over the B pair on m2
set y [expr {$high(rl2a1) - 0.5}]
vias $res_x(rl2a1) $y via1
vias $res_x(rl2a2) $y via1
track $res_x(rl2a1) $res_x(rl2a2) $y

# tracks under the arrays, one for each net, vss and vdd between the differential ones
set under [dict create c2 1.0 g2_n 1.8 vss 2.6 g2_p 3.4 g1_n 4.2 vdd 5.0 g1_p 5.8]
proc drop {x from net} {
    global base under reach_x
    set y [expr {$base - [dict get $under $net]}]
    riser $x $from $y
    vias $x $y via1
    lappend reach_x($net) $x
}
foreach x $dummies {
    drop $x [expr {$base + 0.23}] vss
}
foreach {name net} {rc2 c2 rl2a1 c2 rl2a2 g2_n rl2b2 g2_p rl1a g1_n rl1b g1_p ro1 vdd} {
    drop $res_x($name) $low($name) $net
}
track [tcl::mathfunc::min {*}$reach_x(c2)] [tcl::mathfunc::max {*}$reach_x(c2)] [expr {$base - 1.0}]
foreach net {vss vdd g1_n g1_p g2_n g2_p} {
    export $net [tcl::mathfunc::max {*}$reach_x($net)] [expr {$base - [dict get $under $net]}] ""
}

# c1 over to the common-mode pair
set y [expr {$high(rc1b) + 1.2}]
riser $res_x(rl1a) $high(rl1a) [expr {$y + 0.2}]
rect m1 [expr {$res_x(rc1b) - 0.115}] [expr {$y - 0.2}] [expr {$res_x(rl1a) + 0.115}] [expr {$y + 0.2}]
riser $res_x(rc1b) $high(rc1b) [expr {$y + 0.2}]

# OUTPUT BUFFER
# XMf sits on the load array with its gate contact underneath, straight over the load end, so the
# load node is a few um of m1. Its ring reaches vss through the right dummy.
set fx [expr {$first_x(ro) - 0.5 + [ring_x 1 $buffer_l] + 0.085}]
set fy [expr {$high(ro1) + 1.5 + $buffer_w / 2.0 + 0.71}]
device buffer sky130_fd_pr__nfet_01v8 $fx $fy w $buffer_w l $buffer_l nf 1 m 1 guard 1 topc 0 botc 1 viagr 100
set strip [expr {$fy + 0.155 - [strip_y $buffer_w]}]
set load_x $res_x(ro$ro_count)
riser $load_x $high(ro$ro_count) [expr {$strip + 0.115}]

set ring_right [expr {$fx + [ring_x 1 $buffer_l]}]
set dummy_x $res_x(ro_d[expr {$ro_count + 1}])
rect m1 [expr {$dummy_x - 0.115}] [expr {$high(ro1) - 0.5}] [expr {$ring_right + 0.115}] $high(ro1)
rect m1 [expr {$ring_right - 0.115}] [expr {$high(ro1) - 0.5}] [expr {$ring_right + 0.115}] [expr {$fy - 5.0}]

set contact_top [expr {$fy + 0.155 + $buffer_w / 2.0}]
set out_y [expr {$contact_top + 2.0}]
set source [expr {$fx + [contact_x 1 $buffer_l 0]}]
set drain [expr {$fx + [contact_x 1 $buffer_l 1]}]
riser $source $contact_top $out_y
export out $source $out_y

# vdd rail over the arrays
set rail_y [expr {$high(rc2) + 2.0}]
foreach x [list $res_x(rc2) $res_x(rc1a) $drain] from [list $high(rc2) $high(rc1a) $contact_top] {
    riser $x $from $rail_y
    vias $x $rail_y via1
}
export vdd $drain $rail_y ""

# SPINE
foreach net $nets {
    set ys [lsort -real $reach($net)]
    set bottom($net) [lindex $ys 0]
    rect m3 [expr {$bus_x($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$bus_x($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# PORTS
foreach net {in_p in_n rect load out ib vdd vss} {
    if {$net eq "load"} {
        pin load m1 [expr {$load_x - 0.115}] [expr {$high(ro$ro_count) + 0.2}] [expr {$load_x + 0.115}] [expr {$high(ro$ro_count) + 0.8}]
    } else {
        set x $bus_x($net)
        pin $net m3 [expr {$x - 0.2}] [expr {$bottom($net) - 0.2}] [expr {$x + 0.2}] [expr {$bottom($net) + 0.6}]
    }
}

# OUTPUT
file mkdir build/layout
gds write build/layout/leveldet.gds
quit -noprompt
