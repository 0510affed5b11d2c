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
    array set half {via1 0.15 via2 0.16 via3 0.18}
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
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
# the origin, the tap ring's centre line is 0.57 outside the last contact, and the cell's
# boundary lies w/2 + 0.63 beyond the outer row centres. botc 1 mirrors the offsets in y.
proc contact_x {nf l i} { expr {($i - $nf / 2.0) * ($l + 0.29)} }
proc gate_x {nf l i} { expr {($i + 0.5 - $nf / 2.0) * ($l + 0.29)} }
proc row_y {m w k} { expr {($k - ($m - 1) / 2.0) * ($w + 0.78) - 0.155} }
proc strip_y {w} { expr {$w / 2.0 + 0.275} }
proc ring_x {nf l} { expr {$nf / 2.0 * ($l + 0.29) + 0.57} }
proc cell_half {m w} { expr {($m - 1) / 2.0 * ($w + 0.78) + $w / 2.0 + 0.63} }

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
set tail_l 20
set pair1_w 20
set pair1_l 2
set pair2_w 4
set pair2_l 1
set big_w 11.2
set big_l 2.8
set small_w 2.8
set small_l 5.6
set buffer_w 16
set buffer_l 20
set res_pitch 0.83

# FLOORPLAN
# Transistors on the left, with the tail arrays across the top, the gain stages and rectifiers
# in a column against the spine, and the input capacitors and the buffer beside them. The spine
# of vertical m3 lines follows, then the resistor arrays. Every terminal reaches its line by a
# horizontal m2 run. Every gain-stage line has quiet lines beside it, and rs and out each lie
# between the two sides of one stage, where the pickup from the two sides cancels. The
# resistors' m2 runs lie below the column's, so that runs from the two sides never share a
# height.
set array_x 0.5
set tail_cell [ring_x 1 $tail_l]
set array_right [expr {$array_x + 8 * $tail_cell}]
set spine_x [expr {$array_right + 1.8}]
set nets {la s1 lb ha s2 hb ib g1_p rs g1_n vss g2_p out g2_n vdd}
for {set i 0} {$i < [llength $nets]} {incr i} {
    set bus_x([lindex $nets $i]) [expr {$spine_x + 0.8 * $i}]
}
set column_x [expr {$array_right - 15.5}]
set base 7.2
set cap_x 16.5
set cap_offset 17.5
set bus_x(ac_p) [expr {$cap_x + 20.0}]
set bus_x(ac_n) [expr {$cap_x + 22.0}]

# GAIN STAGE PAIRS
# Each pair is one cell of four fingers, ABBA about the shared source contacts: the drain of A
# at both ends, the drain of B in the middle. The B gates are bridged on m1 and the A gates meet
# on their track, which starts at the finger away from the gates' line. Sources and drains leave
# downwards, gates upwards. The source track runs between the two drain tracks, and the gate
# tracks 1.6 um apart.
proc pair {name x y w l gate_a gate_b drain_a drain_b source} {
    global bus_x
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
    set far [expr {$bus_x($gate_a) < $x ? 3 : 0}]
    export $gate_a [expr {$x + [gate_x 4 $l $far]}] [expr {$top + 2.5}]
    export vss [expr {$x + [ring_x 4 $l]}] $y
    return [expr {$top + 2.5}]
}

# RECTIFIERS
# Each set is a row of four cells on shared ring sides: pair A (large, small) on the left and pair
# B mirrored on the right, the small devices meeting on their rs contacts. At each joint the
# two contacts are bridged on m1 across the ring; sources and drains leave downwards, gates
# upwards. The set's left edge, centre line and lowest ring edge are kept for the buffer.
proc rectifier {prefix y gate_p gate_n tail_a tail_b} {
    global column_x big_w big_l small_w small_l set_left set_low set_joint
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
    set depth [dict create $tail_a 0.8 $tail_b 1.6 rs 2.4 vdd 3.2]
    set height [dict create $gate_p 0.8 $gate_n 2.4]

    # cells and gates
    set x [expr {$column_x - $width / 2.0}]
    set set_left($prefix) $x
    set set_low($prefix) $low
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
    set set_joint($prefix) [lindex $joints 1]

    # sources and rs at the joints
    foreach joint [lrange $joints 0 2] {
        rect m1 [expr {$joint - 0.685}] [expr {$y - 0.5}] [expr {$joint + 0.685}] [expr {$y - 0.1}]
    }
    foreach net [list $tail_a rs $tail_b] x [list \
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
# From the bottom: stage 2 and its rectifier next to the resistors' runs, then stage 1 and its
# rectifier, so that the gain-stage outputs have the shortest lines.
set top [expr {$base - 0.2}]
set y [expr {$top + 3.2 + 0.56 + 0.155 + $big_w / 2.0}]
set rect2_y $y
set top [expr {[rectifier rect2 $y g2_p g2_n ha hb] + 2.4}]
set y [expr {$top + 0.8 + 2.95 + 0.155 + $pair2_w / 2.0}]
set top [pair pair2 $column_x $y $pair2_w $pair2_l g1_p g1_n g2_n g2_p s2]
set y [expr {$top + 0.8 + 2.95 + 0.155 + $pair1_w / 2.0}]
set pair1_y $y
set top [pair pair1 $column_x $y $pair1_w $pair1_l ac_p ac_n g1_n g1_p s1]
set y [expr {$top + 0.8 + 3.2 + 0.56 + 0.155 + $big_w / 2.0}]
set top [expr {[rectifier rect1 $y g1_p g1_n la lb] + 2.4}]

# OUTPUT BUFFER
# XMf shares the left ring side of stage 2's rectifier, its drain bridged on m1 to the vdd
# contact there. Its gate contact is underneath, on the rs run of that set, and its source
# crosses the set on m2 at a height where the set has no m2.
set y $rect2_y
set bx [expr {$set_left(rect2) - [ring_x 1 $buffer_l]}]
device buffer sky130_fd_pr__nfet_01v8 $bx $y w $buffer_w l $buffer_l nf 1 m 1 guard 1 topc 0 botc 1
set drain [expr {$bx + [contact_x 1 $buffer_l 1]}]
set source [expr {$bx + [contact_x 1 $buffer_l 0]}]
rect m1 [expr {$drain - 0.115}] [expr {$y - 0.5}] [expr {$set_left(rect2) + 0.685}] [expr {$y - 0.1}]
export out $source [expr {$y + 3.0}]

set strip [expr {$y + 0.155 - [strip_y $buffer_w]}]
set rs_y [expr {$set_low(rect2) - 2.4}]
riser $bx [expr {$strip + 0.115}] $rs_y
vias $bx $rs_y via1
track $bx $set_joint(rect2) $rs_y

# TAIL AND BIAS ARRAYS
# Four single-finger columns on shared ring sides, so that every diffusion is within 0.6 um of
# a tap (LU.2), and the series nodes cross the shared sides on m1. A row is either one rectifier
# tail, a stack of four, or two 0.25 uA units. The left unit's drain leaves below the row's
# centre line and the right unit's above it, and the right unit's source reaches the middle ring
# side on li. The orders are mirrored about the centre, so that every group has its centroid
# there, and a dummy row closes each end. The bias gates are four m3 lines over the columns,
# through both arrays.
proc tail_array {prefix bottom w rows} {
    global array_x tail_l tail_cell
    set m [llength $rows]
    set centre [expr {$bottom + [cell_half $m $w]}]
    for {set c 0} {$c < 4} {incr c} {
        set extra [expr {$c == 3 ? {viagr 100} : {}}]
        device ${prefix}_$c sky130_fd_pr__nfet_01v8 [expr {$array_x + (2 * $c + 1) * $tail_cell}] $centre \
            w $w l $tail_l nf 1 m $m guard 1 topc 1 botc 0 {*}$extra
    }
    set sides {}
    for {set c 0} {$c <= 4} {incr c} {
        lappend sides [expr {$array_x + 2 * $c * $tail_cell}]
    }
    set gates {}

    for {set k 0} {$k < $m} {incr k} {
        set net [lindex $rows $k]
        set y [expr {$centre + [row_y $m $w $k]}]
        set gate [expr {$y + [strip_y $w]}]
        set left [expr {[lindex $sides 0] + 0.57}]
        set right [expr {[lindex $sides 4] - 0.57}]

        # source of the first device to the ring on li
        rect li [expr {$left - 0.6}] [expr {$y - 0.3}] [expr {$left + 0.08}] [expr {$y + 0.3}]

        if {$net eq "dummy"} {
            # every contact, every gate and the ring on m1
            rect m1 [expr {$left - 0.115}] [expr {$y - 0.2}] [expr {[lindex $sides 4] + 0.115}] [expr {$y + 0.2}]
            foreach side [lrange $sides 1 3] {
                rect m1 [expr {$side - 0.9}] $y [expr {$side + 0.9}] [expr {$gate + 0.115}]
            }
            continue
        }

        if {[llength $net] == 1} {
            foreach side [lrange $sides 1 3] {
                rect m1 [expr {$side - 0.685}] [expr {$y - 0.2}] [expr {$side + 0.685}] [expr {$y + 0.2}]
            }
            export $net $right $y
        } else {
            lassign $net unit_l unit_r
            set middle [lindex $sides 2]
            foreach side [list [lindex $sides 1] [lindex $sides 3]] {
                rect m1 [expr {$side - 0.685}] [expr {$y - 0.2}] [expr {$side + 0.685}] [expr {$y + 0.2}]
            }
            rect li [expr {$middle - 0.03}] [expr {$y - 0.3}] [expr {$middle + 0.65}] [expr {$y + 0.3}]
            export $unit_l [expr {$middle - 0.57}] [expr {$y - 0.3}]
            export $unit_r $right [expr {$y + 0.3}]
        }
        for {set c 0} {$c < 4} {incr c} {
            vias [expr {$array_x + (2 * $c + 1) * $tail_cell}] $gate {via1 via2}
        }
        lappend gates $gate
    }
    export vss [lindex $sides 4] [expr {$centre + [row_y $m $w 0]}]
    return [list [lindex $gates 0] [expr {$centre + [cell_half $m $w]}]]
}

set rect_tails {dummy la ha hb lb dummy}
set half {{s1 s2} {s2 ib} {s2 s1} {out s2} {s2 out} {s1 s2} {ib s2} {s2 s1}}
set units [list dummy {*}$half]
foreach row [lreverse $half] {
    lappend units [lreverse $row]
}
lappend units dummy

# The upper input capacitor may reach above the column, so the arrays start 2 um above its edge
# at the least.
set cap_top [expr {$pair1_y - 0.155 + $cap_offset + 15.2}]
lassign [tail_array tails [expr {max($top + 1.4, $cap_top + 2.0)}] 2 $rect_tails] first top
lassign [tail_array units [expr {$top + 1.6}] 1 $units] unused top

# bias gates: four m3 lines over the gate contacts, joined above the arrays
set ib_y [expr {$top + 1.0}]
set gate_lines {}
for {set c 0} {$c < 4} {incr c} {
    set x [expr {$array_x + (2 * $c + 1) * $tail_cell}]
    lappend gate_lines $x
    rect m3 [expr {$x - 0.2}] [expr {$first - 0.2}] [expr {$x + 0.2}] [expr {$ib_y + 0.2}]
    vias $x $ib_y via2
}
track [lindex $gate_lines 0] [lindex $gate_lines 3] $ib_y
export ib [lindex $gate_lines 3] $ib_y ""

# RESISTOR ARRAYS
# Straight segments of one length in each array, at the gencell's own 0.83 um pitch, all standing
# on one base line. The dummy at each end has its heads strapped on m1 over its body and tied to
# vss. Series joints are m1 jumpers between neighbouring heads. The input array holds the p half
# on the left and its mirror image, the n half, on the right. Each half runs from its ac end at
# the outer edge through cm to its in end at the centre, so that ac_p and ac_n lie 30 um apart.
proc names {prefix count} {
    set list {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend list $prefix$i
    }
    return $list
}
set ro_count 13
set seg_count 8
set input_p [list {*}[lreverse [names bp $seg_count]] {*}[lreverse [names tp $seg_count]]]
set input_n [lreverse [string map {tp tn bp bn} $input_p]]
set arrays [list \
    rc2 75 {d rc2 d} \
    rl2 140 {d rl2a rl2b d} \
    rc1 125 {d rc1a rc1b d} \
    rl1 120 {d rl1a rl1b d} \
    ro 100 [list d {*}[names ro $ro_count] d] \
    input 125 [list d {*}$input_p {*}$input_n d]]
set x [expr {$bus_x([lindex $nets end]) + 1.5}]
foreach {group length columns} $arrays {
    set cy [expr {$base + $length / 2.0 + 2.28}]
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set name [lindex $columns $c]
        if {$name eq "d"} {
            set name ${group}_d$c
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
set right_edge [expr {$x - 2.83 + 0.5}]

proc jumper {a b end} {
    global res_x low high
    set x1 [expr {min($res_x($a), $res_x($b)) - 0.125}]
    set x2 [expr {max($res_x($a), $res_x($b)) + 0.125}]
    if {$end eq "top"} {
        rect m1 $x1 [expr {$high($a) - 0.5}] $x2 $high($a)
    } else {
        rect m1 $x1 $low($a) $x2 [expr {$low($a) + 0.5}]
    }
}

# a chain of segments, its first joint at the given end, the ends alternating
proc chain {segments end} {
    for {set i 0} {$i < [llength $segments] - 1} {incr i} {
        jumper [lindex $segments $i] [lindex $segments [expr {$i + 1}]] $end
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}

jumper rl2a rl2b top
jumper rc1a rc1b bottom
jumper rl1a rl1b top
chain [names ro $ro_count] bottom
foreach prefix {tp bp tn bn} {
    chain [names $prefix $seg_count] top
}
jumper bp1 tp$seg_count bottom
jumper tn$seg_count bn1 bottom
if {$ro_count % 2 == 0 || $seg_count % 2 == 1} {
    error "the load needs an odd count of segments and the input resistors an even one"
}

# c2 from the top of rc2 to the loads' joint, over the dummies on m2
set y [expr {$high(rl2a) - 0.5}]
riser $res_x(rc2) $high(rc2) [expr {$y + 0.2}]
vias $res_x(rc2) $y via1
vias $res_x(rl2a) $y via1
track $res_x(rc2) $res_x(rl2a) $y

# Runs under the arrays, one for each net. No two gain-stage runs are neighbours, and rs lies
# between g1_p and g1_n, so that what it picks up from them cancels. cm joins the two input
# halves.
set under [dict create cm 1.0 g2_n 1.8 vss 2.6 g2_p 3.4 vdd 4.2 g1_n 5.0 rs 5.8 g1_p 6.6]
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
foreach {name net} [list rc2 vdd rl2a g2_n rl2b g2_p rl1a g1_n rl1b g1_p \
        ro$ro_count rs tp$seg_count cm bn1 cm] {
    drop $res_x($name) $low($name) $net
}
track [tcl::mathfunc::min {*}$reach_x(cm)] [tcl::mathfunc::max {*}$reach_x(cm)] [expr {$base - 1.0}]
foreach net {vss vdd g1_n g1_p g2_n g2_p rs} {
    export $net [tcl::mathfunc::max {*}$reach_x($net)] [expr {$base - [dict get $under $net]}] ""
}

# c1 over to the common-mode pair
set y [expr {$high(rc1b) + 1.2}]
riser $res_x(rl1a) $high(rl1a) [expr {$y + 0.2}]
rect m1 [expr {$res_x(rc1b) - 0.115}] [expr {$y - 0.2}] [expr {$res_x(rl1a) + 0.115}] [expr {$y + 0.2}]
riser $res_x(rc1b) $high(rc1b) [expr {$y + 0.2}]

# vdd rail over the arrays
set rail_y [expr {$high(rl2a) + 1.3}]
foreach name {rc1a ro1} {
    riser $res_x($name) $high($name) $rail_y
    vias $res_x($name) $rail_y via1
}
export vdd $res_x(ro1) $rail_y ""

# INPUT COUPLING
# The two capacitors sit one above the other, level with stage 1, and their four lines cross to
# the input array on m4 over the body of the stage 1 pair, where the column has no m2. Each
# bottom plate leaves from its strip on the right, and each top plate from the edge that faces
# the other capacitor, so that the n lines mirror the p lines about the pair's centre line.
# Stage 1 takes its gates from the bottom plate lines through two m3 stubs beside the column.
set mid [expr {$pair1_y - 0.155}]
set line_y(ac_p) [expr {$mid - 4.5}]
set line_y(in_p) [expr {$mid - 1.2}]
set line_y(in_n) [expr {$mid + 1.2}]
set line_y(ac_n) [expr {$mid + 4.5}]
set line_end(in_p) $res_x(tp1)
set line_end(ac_p) $res_x(bp$seg_count)
set line_end(ac_n) $res_x(bn$seg_count)
set line_end(in_n) $res_x(tn1)

foreach side {p n} sign {-1 1} {
    set cy [expr {$mid + $sign * $cap_offset}]
    device cap_$side sky130_fd_pr__cap_mim_m3_1 $cap_x $cy w 30 l 30
    set plate_edge [expr {$cy - $sign * 14.3}]
    set y $line_y(in_$side)
    rect m4 [expr {$cap_x + 8.0}] $plate_edge [expr {$cap_x + 13.0}] [expr {$y - $sign * 0.5}]
    rect m4 [expr {$cap_x + 8.0}] [expr {$y - 0.5}] $line_end(in_$side) [expr {$y + 0.5}]
    set y $line_y(ac_$side)
    rect m4 [expr {$cap_x + 15.43}] [expr {$y - 0.5}] $line_end(ac_$side) [expr {$y + 0.5}]
}

# m3 stubs from the lines down to the input array's free heads
foreach net {in_p ac_p ac_n in_n} {
    set x $line_end($net)
    set name [dict get {in_p tp1 ac_p bp8 ac_n bn8 in_n tn1} $net]
    set y [expr {$low($name) + 1.0}]
    vias $x $y {via1 via2}
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$line_y($net) + 0.2}]
    vias $x $line_y($net) via3
}

# stubs to stage 1's gates
foreach net {ac_p ac_n} {
    lappend reach($net) $line_y($net)
    vias $bus_x($net) $line_y($net) via3
}

# SPINE
# The quiet lines run down to the foot of the spine, so that they stand between their neighbours
# over the whole height.
set foot [tcl::mathfunc::min {*}[concat {*}[lmap net $nets {set reach($net)}]]]
foreach net {s1 s2 ib out} {
    lappend reach($net) $foot
}
foreach net [list {*}$nets ac_p ac_n] {
    set ys [lsort -real $reach($net)]
    set bottom($net) [lindex $ys 0]
    rect m3 [expr {$bus_x($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$bus_x($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# PORTS
foreach net {out ib vdd vss} {
    set x $bus_x($net)
    pin $net m3 [expr {$x - 0.2}] [expr {$bottom($net) - 0.2}] [expr {$x + 0.2}] [expr {$bottom($net) + 0.6}]
}
foreach net {in_p in_n} {
    set y $line_y($net)
    pin $net m4 [expr {$cap_x + 8.0}] [expr {$y - 0.5}] [expr {$cap_x + 13.0}] [expr {$y + 0.5}]
}

# OUTPUT
file mkdir build/layout
gds write build/layout/leveldet.gds
quit -noprompt
