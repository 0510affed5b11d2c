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

# square vias no smaller than magic's contact minimum, below which the GDS gets no cut
proc vias {x y layers} {
    array set half {via1 0.15 via2 0.16 via3 0.18 via4 0.6}
    foreach layer $layers {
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
# Flipping a MIM keeps its origin, since its plate is centred too.
proc device {name gen x y flip args} {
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
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

load rccr
snap internal

# FLOORPLAN
set pitch_x 17.66
set pitch_y 13.6
set plate_w 13.86
set plate_h 12.4
set gap [expr {$pitch_x - $plate_w}]
set array_x 20.0
set array_y 20.0
set centre_x [expr {$array_x + (10 * $pitch_x - $gap) / 2.0}]

proc col_x {c} { global array_x pitch_x; expr {$array_x + ($c + 1) * $pitch_x} }
proc row_y {r} { global array_y pitch_y; expr {$array_y + ($r + 1) * $pitch_y} }
proc flipped {c} { expr {$c <= 3} }

# Each column of the 4 x 8 core carries one top plate net, mirrored about the centre. Rows 0 and
# 3 hold C_B and rows 1 and 2 the switched C_A, so every branch is symmetric about the centre
# in both directions.
set top_net {lp_p hp_p lp_n hp_n hp_n lp_n hp_p lp_p}
proc bottom_net {r c} {
    global top_net
    set top [lindex $top_net $c]
    set side [string index $top end]
    set branch [string range $top 0 1]
    if {$r == 0 || $r == 3} {
        return [expr {$branch eq "lp" ? "vss" : "na_$side"}]
    }
    return [expr {$branch eq "lp" ? "sla_$side" : "sha_$side"}]
}

# top plate centre of a unit, from the 12 um cell
proc top_centre_x {c} { expr {[col_x $c] + ([flipped $c] ? 7.66 : 6.2)} }

# C_B AND C_A ARRAY WITH A RING OF DUMMIES
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        device cu_${r}_[expr {$c + 1}] sky130_fd_pr__cap_mim_m3_1 \
            [expr {[col_x $c] + $plate_w / 2}] [expr {[row_y $r] + $plate_h / 2}] [flipped $c] \
            w 12 l 12
    }
}

# dummies: top plate shorted to the bottom plate strip, joined along the rows on m4 and up the
# end columns on m3
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 7} continue
        set x [col_x $c]
        set y [row_y $r]
        rect m4 [expr {$x + 0.02}] [expr {$y + 0.06}] [expr {$x + 13.84}] [expr {$y + 12.34}]
        if {($r == -1 || $r == 4) && $c < 8} {
            rect m4 [expr {$x + 11}] [expr {$y + 2}] [expr {[col_x [expr {$c + 1}]] + 3}] [expr {$y + 4}]
        }
        if {($c == -1 || $c == 8) && $r < 4} {
            rect m3 $x [expr {$y + $plate_h}] [expr {$x + $plate_w}] [row_y [expr {$r + 1}]]
        }
    }
}

# bottom plate tracks on m3 in the gap on each column's strip side, reached by an m4 bridge from
# the strip: the C_B net next to the column, the C_A net beyond it. LP and HP columns are drawn
# alike, so that sla, which floats in range B, sees what sha sees. A vss track on m3 and m4
# between them and the next column keeps every top plate's edge on vss.
set track_width 0.4
set tracks {}
for {set c 0} {$c <= 7} {incr c} {
    set edge [expr {[flipped $c] ? [col_x $c] : [col_x $c] + $plate_w}]
    set dir [expr {[flipped $c] ? -1 : 1}]
    foreach net [list [bottom_net 0 $c] [bottom_net 1 $c] shield] offset {0.5 1.3 2.1} {
        set x [expr {$edge + $dir * $offset - ($dir < 0 ? $track_width : 0)}]
        lappend tracks $c $net $x
    }
}
foreach x [list [expr {[col_x 3] + $plate_w + 1.3}] [expr {[col_x 4] - 1.7}]] {
    lappend tracks 3 shield $x
}

# BOTTOM BUSES
# lines from the array down, each signal line between two vss lines; the switched nodes float in
# range B, where a line shared by sla and sha would couple lp to hp through C_A
set lines {vss sla_p vss sha_p vss sla_n vss sha_n vss na_p na_n vss}
proc line_y {net {index -1}} {
    global lines
    if {$index < 0} { set index [lsearch $lines $net] }
    expr {18.6 - 0.7 * $index}
}
foreach {c net x} $tracks {
    set key [string map {sha sla shield vss} $net]
    lappend reach($key) $x [expr {$x + $track_width}]
}
foreach net {sla_p sla_n na_p na_n} {
    set span($net) [list [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]]
}
set span(sha_p) $span(sla_p)
set span(sha_n) $span(sla_n)
set span(vss) [list 20.5 [expr {[col_x 8] + 13.4}]]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set net [lindex $lines $i]
    set y [line_y $net $i]
    rect m2 [lindex $span($net) 0] $y [lindex $span($net) 1] [expr {$y + 0.4}]
}

# TRACKS AND BRIDGES
set rail_y(na_p) 120.0
set rail_y(na_n) 121.2
foreach {c net x} $tracks {
    if {$net eq "shield"} {
        rect m3 $x [line_y vss] [expr {$x + $track_width}] [expr {[row_y 4] + $plate_h}]
        rect m4 $x [row_y -1] [expr {$x + $track_width}] [expr {[row_y 4] + $plate_h}]
        rect via2 $x [line_y vss] [expr {$x + $track_width}] [expr {[line_y vss] + 0.4}]
        rect via3 $x [row_y -1] [expr {$x + $track_width}] [expr {[row_y -1] + 0.4}]
        continue
    }
    set low [line_y $net]
    switch -glob $net {
        na_* { set high [expr {$rail_y($net) + 0.6}] }
        vss { set high [expr {[row_y 3] + 7.0}] }
        default { set high [expr {[row_y 2] + 7.0}] }
    }
    rect m3 $x $low [expr {$x + $track_width}] $high
    rect via2 $x $low [expr {$x + $track_width}] [expr {$low + 0.4}]
    if {[string match na_* $net]} {
        rect via2 $x $rail_y($net) [expr {$x + $track_width}] [expr {$rail_y($net) + 0.6}]
    }
    for {set r 0} {$r <= 3} {incr r} {
        if {[bottom_net $r $c] ne $net} continue
        set y [expr {[row_y $r] + 5.7}]
        if {[flipped $c]} {
            rect m4 $x $y [expr {[col_x $c] + 0.5}] [expr {$y + 1.0}]
        } else {
            rect m4 [expr {[col_x $c] + 13.36}] $y [expr {$x + $track_width}] [expr {$y + 1.0}]
        }
        rect via3 $x $y [expr {$x + $track_width}] [expr {$y + 1.0}]
    }
}

# vss from the bottom lines into the dummy corner
rect m2 21.0 2.8 21.6 19.6
rect m3 [col_x -1] 19.0 [expr {[col_x -1] + $plate_w}] [row_y -1]
rect via2 21.0 19.1 21.6 19.6

# TOP PLATE STRAPS AND LP/HP BUSES
# All four buses have the same length, and every strap crosses every bus, so each of lp and hp
# sees the same wire and the same coupling to the other three. vss lines shield the buses.
set bus_order {vss lp_p vss hp_p vss lp_n vss hp_n vss}
set y [expr {[row_y 4] + $plate_h + 1.5}]
foreach net $bus_order {
    if {$net eq "vss"} {
        rect m4 [expr {[col_x -1] + 0.4}] $y [expr {[col_x 8] + 13.46}] [expr {$y + 0.6}]
        set y [expr {$y + 1.1}]
    } else {
        set bus_y($net) $y
        rect m4 [col_x 0] $y [expr {[col_x 7] + $plate_w}] [expr {$y + 1.6}]
        set y [expr {$y + 2.1}]
    }
}

set vcr_y 117.6
set stack_y [expr {$vcr_y - 0.155}]
rect m4 [expr {[col_x -1] + 0.4}] [expr {[row_y 4] + 1}] [expr {[col_x -1] + 12.0}] [expr {$vcr_y - 0.4}]
rect m4 [expr {[col_x 8] + 1.86}] [expr {[row_y 4] + 1}] [expr {[col_x 8] + 13.46}] [expr {$vcr_y - 0.4}]

for {set c 0} {$c <= 7} {incr c} {
    set net [lindex $top_net $c]
    set x [top_centre_x $c]
    rect m5 [expr {$x - 1.5}] [expr {[row_y 0] + 4.7}] [expr {$x + 1.5}] [expr {$stack_y + 0.8}]
    for {set r 0} {$r <= 3} {incr r} {
        set yc [expr {[row_y $r] + 6.2}]
        rect via4 [expr {$x - 1.0}] [expr {$yc - 1.0}] [expr {$x + 1.0}] [expr {$yc + 1.0}]
    }
    rect via4 [expr {$x - 1.2}] [expr {$bus_y($net) + 0.2}] [expr {$x + 1.2}] [expr {$bus_y($net) + 1.4}]
}

# VCR ROW
# One unit above each column in the same order (lpp hpp lpn hpn hpn lpn hpp lpp), a dummy above
# each end column, the right half mirrored. A unit's outer end lands on its column's strap, so lp
# and hp reach their VCRs by the same wire; the inner end goes to node a (LP) or vss (HP).
# Extraction names the left end of a unit its source, so the mirror also gives each VCR one unit
# of each naming, as the schematic has it.
set width [expr {2 * $centre_x}]
rect m1 1.875 [expr {$vcr_y - 0.995}] [expr {$width - 1.875}] [expr {$vcr_y - 0.765}]
foreach c {-1 8} x [list [expr {[col_x -1] + 1.5}] [expr {[col_x 8] + 12.36}]] {
    stack $x [expr {$vcr_y - 0.88}] 0.3 {m1 m2 m3}
    vias $x [expr {$vcr_y - 0.88}] {via1 via2 via3}
}

# pins of the 0.5/5 unit with its tap ring, gate contact on top, as the generator draws it
for {set c -1} {$c <= 8} {incr c} {
    set s [expr {$c >= 4 ? -1 : 1}]
    set x [expr {[top_centre_x $c] + 2.865 * $s}]
    set vcr_x($c) $x
    device vcr_[expr {$c + 1}] sky130_fd_pr__nfet_01v8_lvt $x $vcr_y 0 \
        w 0.5 l 5 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    rect m1 [expr {$x - 3.2}] [expr {$vcr_y - 0.405}] [expr {$x - 2.53}] [expr {$vcr_y + 0.095}]
    rect m1 [expr {$x + 2.53}] [expr {$vcr_y - 0.405}] [expr {$x + 3.2}] [expr {$vcr_y + 0.095}]
    rect m1 [expr {$x - 0.2}] [expr {$vcr_y + 0.255}] [expr {$x + 0.2}] [expr {$vcr_y + 1.7}]

    if {$c < 0 || $c > 7} {
        rect m1 [expr {$x - 3.19}] [expr {$vcr_y - 0.765}] [expr {$x - 2.9}] [expr {$vcr_y - 0.405}]
        rect m1 [expr {$x + 2.9}] [expr {$vcr_y - 0.765}] [expr {$x + 3.19}] [expr {$vcr_y - 0.405}]
        rect m1 [expr {$x + 0.2 * $s}] [expr {$vcr_y + 1.4}] [expr {$x - 4.0 * $s}] [expr {$vcr_y + 1.7}]
        rect m1 [expr {$x - 3.7 * $s}] [expr {$vcr_y - 0.995}] [expr {$x - 4.0 * $s}] [expr {$vcr_y + 1.7}]
        continue
    }

    set outer [expr {$x - 2.865 * $s}]
    set inner [expr {$x + 2.865 * $s}]
    stack $outer $stack_y 0.3 {m2 m3}
    stack $outer $stack_y 0.7 {m4}
    vias $outer $stack_y {via1 via2 via3 via4}
    rect via1 [expr {$x - 0.13}] [expr {$vcr_y + 1.3}] [expr {$x + 0.13}] [expr {$vcr_y + 1.56}]
    if {[string match lp* [lindex $top_net $c]]} {
        set net na_[string index [lindex $top_net $c] end]
        stack $inner $stack_y 0.3 {m2}
        vias $inner $stack_y {via1 via2}
        rect m3 [expr {$inner - 0.3}] [expr {$stack_y - 0.3}] [expr {$inner + 0.3}] [expr {$rail_y($net) + 0.6}]
        rect via2 [expr {$inner - 0.3}] $rail_y($net) [expr {$inner + 0.3}] [expr {$rail_y($net) + 0.6}]
    } else {
        rect m1 [expr {$x + 2.9 * $s}] [expr {$vcr_y - 0.765}] [expr {$x + 3.19 * $s}] [expr {$vcr_y - 0.405}]
    }
}

# RAILS ABOVE THE VCR ROW
pin vctrl m2 [expr {$vcr_x(0) - 0.5}] [expr {$vcr_y + 1.15}] [expr {$vcr_x(7) + 0.5}] [expr {$vcr_y + 1.65}]
proc col_centre {c} { global plate_w; expr {[col_x $c] + $plate_w / 2} }
set ck_x(na_p) [expr {($vcr_x(-1) + $vcr_x(0)) / 2}]
set ck_x(na_n) [expr {($vcr_x(1) + $vcr_x(2)) / 2}]
rect m2 15.85 $rail_y(na_p) [expr {[col_x 7] + 2}] [expr {$rail_y(na_p) + 0.6}]
rect m2 [expr {$ck_x(na_n) - 2.5}] $rail_y(na_n) [expr {$width - 15.85}] [expr {$rail_y(na_n) + 0.6}]

# LP VCR PHASE COMPENSATION
# each MIM sits in the gap beside an LP unit, top plate on that unit's strap, bottom plate on
# node a
foreach name {ck_p ck_n} c {0 2} net {na_p na_n} {
    set x $ck_x($net)
    device $name sky130_fd_pr__cap_mim_m3_1 $x $vcr_y 1 w 2.2 l 2.2
    rect m4 [expr {$x + 1.0}] [expr {$vcr_y - 0.5}] [expr {[top_centre_x $c] - 0.5}] [expr {$vcr_y + 0.3}]
    rect m3 [expr {$x - 2.03}] [expr {$vcr_y + 1.3}] [expr {$x + 2.03}] [expr {$rail_y($net) + 0.6}]
    rect via2 [expr {$x - 1.0}] $rail_y($net) [expr {$x + 1.0}] [expr {$rail_y($net) + 0.6}]
}

# COUPLING CAPACITORS
# six 28.5 um units a side, bottom plates merged on node a, top plates joined up each column to
# the input rail
set cc_pitch 31.86
set cc_x [expr {$centre_x - (6 * $cc_pitch - 1.5) / 2.0}]
set cc_y 127.0
for {set j 0} {$j < 6} {incr j} {
    set x [expr {$cc_x + $j * $cc_pitch + 15.18}]
    for {set r 0} {$r < 2} {incr r} {
        device cc_${r}_$j sky130_fd_pr__cap_mim_m3_1 $x [expr {$cc_y + $r * 30.4 + 14.45}] 0 w 28.5 l 28.5
    }
    rect m4 [expr {$x - 14.785}] [expr {$cc_y + 28.505}] [expr {$x + 13.325}] [expr {$cc_y + 30.795}]
    rect m4 [expr {$x - 14.785}] [expr {$cc_y + 58.905}] [expr {$x + 13.325}] [expr {$cc_y + 60.4}]
}
foreach side {p n} first {0 3} {
    set x1 [expr {$cc_x + $first * $cc_pitch}]
    set x2 [expr {$x1 + 3 * $cc_pitch - 1.5}]
    rect m3 $x1 [expr {$cc_y - 1.3}] $x2 [expr {$cc_y + 59.3}]
    pin in_$side m4 [expr {$x1 + 0.395}] [expr {$cc_y + 60.4}] [expr {$x2 - 1.6}] [expr {$cc_y + 61.6}]
}
foreach x [list $ck_x(na_p) [col_centre 1] [col_centre 3]] {
    rect m3 [expr {$x - 0.5}] $rail_y(na_p) [expr {$x + 0.5}] $cc_y
    rect via2 [expr {$x - 0.5}] $rail_y(na_p) [expr {$x + 0.5}] [expr {$rail_y(na_p) + 0.6}]
}
foreach x [list [col_centre 4] [col_centre 6] [col_centre 8]] {
    rect m3 [expr {$x - 0.5}] $rail_y(na_n) [expr {$x + 0.5}] $cc_y
    rect via2 [expr {$x - 0.5}] $rail_y(na_n) [expr {$x + 0.5}] [expr {$rail_y(na_n) + 0.6}]
}

# BIAS RESISTORS
# 400 um as eight straight 50 um segments each, joined end to end on m1, so that no bend adds
# length; the end near the array is node a, the far end vss
set rb_top 119.5
set rb_mid [expr {$rb_top - 27.28}]
foreach side {p n} {
    for {set i 0} {$i < 8} {incr i} {
        set seg_x($i) [expr {16.0 - 2.0 * $i}]
        if {$side eq "n"} { set seg_x($i) [expr {$width - $seg_x($i)}] }
        device rb_${side}_$i sky130_fd_pr__res_high_po_0p35 $seg_x($i) $rb_mid 0 l 50 guard 0
    }
    for {set i 0} {$i < 7} {incr i} {
        set y [expr {$i % 2 ? $rb_top - 1.0 : $rb_mid - 26.5}]
        set xa [expr {min($seg_x($i), $seg_x([expr {$i + 1}])) - 0.125}]
        set xb [expr {max($seg_x($i), $seg_x([expr {$i + 1}])) + 0.125}]
        rect m1 $xa $y $xb [expr {$y + 0.5}]
    }
    rect m1 [expr {$seg_x(0) - 0.2}] [expr {$rb_top - 1.1}] [expr {$seg_x(0) + 0.2}] [expr {$rb_top - 0.5}]
    rect via1 [expr {$seg_x(0) - 0.13}] [expr {$rb_top - 0.93}] [expr {$seg_x(0) + 0.13}] [expr {$rb_top - 0.67}]
    rect m2 [expr {$seg_x(0) - 0.15}] [expr {$rb_top - 1.0}] [expr {$seg_x(0) + 0.15}] [expr {$rail_y(na_$side) + 0.6}]
    rect m1 [expr {$seg_x(7) - 0.125}] [expr {$vcr_y - 0.995}] [expr {$seg_x(7) + 0.125}] [expr {$rb_top - 2.3}]
}

# RANGE SWITCHES AND INVERTER
# gate contact on top, tap ring tied on its bottom side to the vss rail; a source on vss drops
# straight onto the ring
set switch_y 5.8
set rangeb_y 9.0
set xn [expr {[col_centre 5] - 2.0}]
set xp [expr {[col_centre 5] + 2.0}]
rect m1 21.0 3.055 [expr {$xn + 1.0}] 3.285
rect m1 21.0 2.9 21.6 3.44
rect via1 21.1 3.0 21.5 3.34
rect m2 [expr {[col_centre 1] - 0.5}] $rangeb_y [expr {$xn + 2.3}] [expr {$rangeb_y + 0.4}]

proc riser {x y side net} {
    set far [expr {$x + 1.6 * $side}]
    rect m1 [expr {$x + 0.105 * $side}] [expr {$y - 0.2}] [expr {$x + 0.42 * $side}] [expr {$y + 0.2}]
    rect via1 [expr {$x + 0.14 * $side}] [expr {$y - 0.13}] [expr {$x + 0.4 * $side}] [expr {$y + 0.13}]
    rect m2 [expr {$x + 0.1 * $side}] [expr {$y - 0.2}] $far [expr {$y + 0.2}]
    rect via2 [expr {$far - 0.2}] [expr {$y - 0.2}] [expr {$far + 0.2}] [expr {$y + 0.2}]
    set top [line_y $net]
    rect m3 [expr {$far - 0.2}] [expr {$y - 0.2}] [expr {$far + 0.2}] [expr {$top + 0.4}]
    rect via2 [expr {$far - 0.2}] $top [expr {$far + 0.2}] [expr {$top + 0.4}]
}

# one switch under each of columns 1 to 4, clear of the tracks
foreach name {s_lp s_hp s_ln s_hn} c {1 2 3 4} source {vss na_p vss na_n} drain {sla_p sha_p sla_n sha_n} {
    set x [col_centre $c]
    device $name sky130_fd_pr__nfet_01v8 $x $switch_y 0 w 4 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    set y [expr {$switch_y - 0.155}]
    if {$source eq "vss"} {
        rect m1 [expr {$x - 0.335}] [expr {$switch_y - 2.515}] [expr {$x - 0.105}] [expr {$switch_y - 2.155}]
    } else {
        riser $x $y -1 $source
    }
    riser $x $y 1 $drain
    rect m1 [expr {$x - 0.2}] [expr {$switch_y + 2.005}] [expr {$x + 0.2}] [expr {$switch_y + 3.5}]
    rect via1 [expr {$x - 0.13}] [expr {$switch_y + 3.1}] [expr {$x + 0.13}] [expr {$switch_y + 3.36}]
    rect m2 [expr {$x - 0.15}] [expr {$switch_y + 3.05}] [expr {$x + 0.15}] [expr {$rangeb_y + 0.4}]
}

set inv_y 4.05
device inv_n sky130_fd_pr__nfet_01v8 $xn $inv_y 0 w 0.5 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
device inv_p sky130_fd_pr__pfet_01v8 $xp $inv_y 0 w 1 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
rect m1 [expr {$xn - 0.335}] [expr {$inv_y - 0.765}] [expr {$xn - 0.105}] [expr {$inv_y - 0.405}]
rect m1 [expr {$xp - 0.335}] [expr {$inv_y - 1.04}] [expr {$xp - 0.105}] [expr {$inv_y - 0.68}]
pin vdd m1 [expr {$xp - 0.765}] [expr {$inv_y - 1.27}] [expr {$xp + 0.765}] [expr {$inv_y - 1.04}]
foreach x [list $xn $xp] y [list [expr {$inv_y - 0.155}] [expr {$inv_y - 0.18}]] gate {0.255 0.525} {
    rect m1 [expr {$x + 0.105}] [expr {$y - 0.2}] [expr {$x + 0.42}] [expr {$y + 0.2}]
    rect via1 [expr {$x + 0.14}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.2}] [expr {$inv_y + $gate}] [expr {$x + 0.2}] [expr {$inv_y + 1.75}]
}
rect m2 [expr {$xn + 0.1}] [expr {$inv_y - 0.4}] [expr {$xp + 0.45}] [expr {$inv_y + 0.05}]
rect m2 [expr {$xn + 2.0}] [expr {$inv_y - 0.33}] [expr {$xn + 2.3}] [expr {$rangeb_y + 0.4}]
pin range m1 [expr {$xn - 0.2}] [expr {$inv_y + 1.45}] [expr {$xp + 0.2}] [expr {$inv_y + 1.75}]

# PORTS
foreach net {lp_p hp_p lp_n hp_n} {
    pin $net m4 [col_x 0] $bus_y($net) [expr {[col_x 0] + 2.0}] [expr {$bus_y($net) + 1.6}]
}
pin vss m4 [expr {[col_x -1] + 0.4}] [expr {[row_y 4] + 1}] [expr {[col_x -1] + 12.0}] [expr {[row_y 4] + 3}]

# OUTPUT
file mkdir build/layout
gds write build/layout/rccr.gds
quit -noprompt
