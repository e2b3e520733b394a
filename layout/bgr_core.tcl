# Bandgap core layout

units internal
snap internal
drc off
load bgr_core -silent
box values 0 0 0 0

# Geometry helpers, all in um
proc units {value} {
    return [expr {round($value * 200)}]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [units [expr {min($x0, $x1)}]] [units [expr {min($y0, $y1)}]] \
        [units [expr {max($x0, $x1)}]] [units [expr {max($y0, $y1)}]]
    paint $layer
}

# Draw a horizontal or vertical wire of the given width along its centre line
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        paint_rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        paint_rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Stack vias from metal1 up to the given metal at one point
proc via_stack {x y top} {
    if {$top >= 2} {
        paint_rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        paint_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    if {$top >= 3} {
        paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        paint_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    if {$top >= 4} {
        paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        paint_rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    }
}

# Contact li to metal1 over a rectangle of li
proc li_contact {x y} {
    paint_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Place a kit device with its fixed outline's lower-left corner at x y
proc place {device name x y args} {
    box values [units $x] [units $y] [units $x] [units $y]
    magic::gencell sky130::$device $name {*}$args
    select clear
}

# Label a port on metal in the top cell
proc port_label {name layer x0 y0 x1 y1} {
    paint_rect $layer $x0 $y0 $x1 $y1
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    label $name c $layer
    port make
}

# Substrate guard ring of p+ tap with its metal1, inside x0 y0 x1 y1
proc guard_ring {x0 y0 x1 y1} {
    set inner 0.8
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $inner}] \
                           $x0 [expr {$y1 - $inner}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + $inner}] $y1 \
                           [expr {$x1 - $inner}] $y0 $x1 $y1] {
        paint_rect psubdiff $a $b $c $d
    }
    set middle [expr {$inner / 2.0}]
    set left [expr {$x0 + $middle}]
    set right [expr {$x1 - $middle}]
    set bottom [expr {$y0 + $middle}]
    set top [expr {$y1 - $middle}]
    foreach {a b c d} [list $left $bottom $right $bottom $left $top $right $top \
                           $left $bottom $left $top $right $bottom $right $top] {
        wire psubdiffcont 0.17 $a $b $c $d
        wire locali 0.5 $a $b $c $d
        wire metal1 0.5 $a $b $c $d
    }
    for {set x [expr {$left + 0.6}]} {$x < $right - 0.5} {set x [expr {$x + 0.6}]} {
        li_contact $x $bottom
        li_contact $x $top
    }
    for {set y [expr {$bottom + 0.6}]} {$y < $top - 0.5} {set y [expr {$y + 0.6}]} {
        li_contact $left $y
        li_contact $right $y
    }
}

# pnp array
# The nine devices sit in a 3 x 3 common centroid with Q1 in the middle and a ring of
# sixteen dummies around them, at the kit's own step so that the collector rings abut.
set pnp_step 6.44
set pnp_size 6.7

proc pnp_array {x0 y0} {
    global pnp_step pnp_size
    set count 5
    set span [expr {($count - 1) * $pnp_step + $pnp_size}]

    # place the devices, active ones in the inner 3 x 3
    set dummy 0
    set active 1
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            set x [expr {$x0 + $column * $pnp_step}]
            set y [expr {$y0 + $row * $pnp_step}]
            set inner [expr {$row >= 1 && $row <= 3 && $column >= 1 && $column <= 3}]
            if {$row == 2 && $column == 2} {
                set name Q1
            } elseif {$inner} {
                incr active
                set name Q$active
            } else {
                incr dummy
                set name QD$dummy
            }
            place sky130_fd_pr__pnp_05v5_W3p40L3p40 $name $x $y

            # tie base to collector on li at the top and bottom of the base ring
            paint_rect locali [expr {$x + 3.0}] [expr {$y + 5.5}] [expr {$x + 3.7}] [expr {$y + 6.2}]
            paint_rect locali [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.2}]

            # tie a dummy's emitter outwards to the collector grid
            if {!$inner} {
                set centre [expr {$pnp_size / 2.0}]
                if {$row == 0} {
                    wire metal1 0.6 [expr {$x + $centre}] [expr {$y + 0.38}] [expr {$x + $centre}] [expr {$y + 2.2}]
                } elseif {$row == $count - 1} {
                    wire metal1 0.6 [expr {$x + $centre}] [expr {$y + 4.5}] [expr {$x + $centre}] [expr {$y + 6.32}]
                } elseif {$column == 0} {
                    wire metal1 0.6 [expr {$x + 0.38}] [expr {$y + $centre}] [expr {$x + 2.2}] [expr {$y + $centre}]
                } else {
                    wire metal1 0.6 [expr {$x + 4.5}] [expr {$y + $centre}] [expr {$x + 6.32}] [expr {$y + $centre}]
                }
            }
        }
    }

    # collector grid on the shared tap rings, tied to VSS
    set lines [list [list 0.3825 0.505 0.4]]
    for {set index 1} {$index < $count} {incr index} {
        lappend lines [list [expr {$index * $pnp_step + 0.13}] 1.01 0.6]
    }
    lappend lines [list [expr {($count - 1) * $pnp_step + 6.3175}] 0.505 0.4]
    foreach line $lines {
        lassign $line offset tap metal
        set along0 0.13
        set along1 [expr {$span - 0.13}]
        wire locali $tap [expr {$x0 + $along0}] [expr {$y0 + $offset}] [expr {$x0 + $along1}] [expr {$y0 + $offset}]
        wire locali $tap [expr {$x0 + $offset}] [expr {$y0 + $along0}] [expr {$x0 + $offset}] [expr {$y0 + $along1}]
        wire metal1 $metal [expr {$x0 + $along0 + 0.2}] [expr {$y0 + $offset}] [expr {$x0 + $along1 - 0.2}] [expr {$y0 + $offset}]
        wire metal1 $metal [expr {$x0 + $offset}] [expr {$y0 + $along0 + 0.2}] [expr {$x0 + $offset}] [expr {$y0 + $along1 - 0.2}]
        for {set cell 0} {$cell < $count} {incr cell} {
            for {set step 0} {$step < 7} {incr step} {
                set along [expr {$cell * $pnp_step + 1.55 + 0.6 * $step}]
                li_contact [expr {$x0 + $along}] [expr {$y0 + $offset}]
                li_contact [expr {$x0 + $offset}] [expr {$y0 + $along}]
            }
        }
    }

    # ve8 ring through the eight outer emitters, leaving downwards
    set low [expr {$pnp_step + $pnp_size / 2.0}]
    set high [expr {3 * $pnp_step + $pnp_size / 2.0}]
    set middle [expr {2 * $pnp_step + $pnp_size / 2.0}]
    foreach {a b c d} [list $low $low $high $low $high $low $high $high \
                           $high $high $low $high $low $high $low $low] {
        wire metal2 1.0 [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]
    }
    foreach {a b} [list $low $low $middle $low $high $low $high $middle $high $high \
                       $middle $high $low $high $low $middle] {
        via_stack [expr {$x0 + $a}] [expr {$y0 + $b}] 2
    }

    # va from the middle emitter, leaving upwards on metal3
    via_stack [expr {$x0 + $middle}] [expr {$y0 + $middle}] 3

    return [list [expr {$x0 + $middle}] [expr {$y0 + $low}] [expr {$x0 + $middle}] [expr {$y0 + $middle}] $span]
}

# Resistor arrays
# Each unit is a p+ poly body 1 um wide between two contact heads. Magic's generator
# offers only the characterised widths, so the unit is drawn here, and extraction
# gives the generic res_high_po with the drawn w. The body is drawn 0.16 um short,
# because extraction adds that length back.
# Units stand 0.4 um apart, above the 0.21 um of poly.2, and the resistor implant
# closes over the gaps.
set unit_width 1.0
set unit_pitch 1.4
set head_length 2.16
set row_gap 3.0

proc unit_height {length} {
    global head_length
    return [expr {$length - 0.16 + 2 * $head_length}]
}

proc resistor_unit {x y length} {
    global unit_width head_length
    set body [expr {$length - 0.16}]
    set right [expr {$x + $unit_width}]
    set top_head [expr {$y + $head_length + $body}]
    paint_rect xpc $x $y $right [expr {$y + $head_length}]
    paint_rect xhrpoly $x [expr {$y + $head_length}] $right $top_head
    paint_rect xpc $x $top_head $right [expr {$top_head + $head_length}]
}

# Centre height of a contact band in the bottom or top head of a unit
proc band_y {y length end band} {
    global head_length
    if {$end eq "bottom"} {
        return [expr {$y + ($band == 0 ? 0.45 : 1.71)}]
    }
    set top [expr {$y + [unit_height $length]}]
    return [expr {$top - ($band == 0 ? 0.45 : 1.71)}]
}

proc unit_pad {x y} {
    global unit_width
    paint_rect metal1 $x [expr {$y - 0.25}] [expr {$x + $unit_width}] [expr {$y + 0.25}]
    li_contact [expr {$x + $unit_width / 2.0 - 0.2}] $y
    li_contact [expr {$x + $unit_width / 2.0 + 0.2}] $y
}

# Draw an array of resistor rows and chain its units.
# rows lists the chain of every inner position of each row, bottom row first. Rows
# are walked in turn, left to right then right to left. starts maps a chain to the
# head (bottom or top) where it begins, and bands maps it to its contact band.
# Neighbours of a chain one unit apart are strapped on metal1 in the chain's band;
# longer straps and the steps between rows go over the other units on metal2, or
# on metal3 for band 1. Returns, for each chain, x, y and head of its first and of
# its last pad.
proc resistor_array {x0 y0 length rows starts bands} {
    global unit_width unit_pitch row_gap
    set height [unit_height $length]
    set columns [expr {[llength [lindex $rows 0]] + 2}]
    array set last {}
    array set first {}
    array set finish {}

    for {set row 0} {$row < [llength $rows]} {incr row} {
        set y [expr {$y0 + $row * ($height + $row_gap)}]
        set chains [lindex $rows $row]

        # draw every unit, end dummies included
        for {set column 0} {$column < $columns} {incr column} {
            resistor_unit [expr {$x0 + $column * $unit_pitch}] $y $length
        }

        # tie each end dummy, both heads, to the guard ring beside it
        foreach column [list 0 [expr {$columns - 1}]] {
            set x [expr {$x0 + $column * $unit_pitch}]
            foreach end {bottom top} {
                set low [band_y $y $length $end 0]
                set high [band_y $y $length $end 1]
                unit_pad $x $low
                unit_pad $x $high
                set bottom [expr {min($low, $high) - 0.25}]
                set top [expr {max($low, $high) + 0.25}]
                if {$column == 0} {
                    paint_rect metal1 [expr {$x0 - 2.6}] $bottom [expr {$x + $unit_width}] $top
                } else {
                    paint_rect metal1 $x $bottom [expr {$x + $unit_width + 2.6}] $top
                }
            }
        }

        # walk the row and chain each unit to the one before it
        set order {}
        for {set index 0} {$index < [llength $chains]} {incr index} {
            lappend order [expr {$row % 2 == 0 ? $index : [llength $chains] - 1 - $index}]
        }
        foreach index $order {
            set chain [lindex $chains $index]
            set x [expr {$x0 + ($index + 1) * $unit_pitch}]
            set centre [expr {$x + $unit_width / 2.0}]
            set band [dict get $bands $chain]
            set layer [expr {$band == 0 ? "metal2" : "metal3"}]
            set level [expr {$band == 0 ? 2 : 3}]
            if {![info exists last($chain)]} {
                set in [dict get $starts $chain]
                set first($chain) [list $centre [band_y $y $length $in $band] $in]
            } else {
                lassign $last($chain) last_row last_x last_out
                set last_centre [expr {$last_x + $unit_width / 2.0}]
                if {$last_row == $row} {
                    set in $last_out
                    set strap_y [band_y $y $length $in $band]
                    if {abs($x - $last_x) <= 2 * $unit_pitch + 0.01} {
                        paint_rect metal1 [expr {min($x, $last_x)}] [expr {$strap_y - 0.25}] \
                            [expr {max($x, $last_x) + $unit_width}] [expr {$strap_y + 0.25}]
                    } else {
                        via_stack $centre $strap_y 2
                        via_stack $last_centre $strap_y 2
                        wire metal2 0.5 $centre $strap_y $last_centre $strap_y
                    }
                } else {
                    # step up a row through the gap between the rows
                    set in bottom
                    set last_y [expr {$y0 + $last_row * ($height + $row_gap)}]
                    set from [band_y $last_y $length $last_out $band]
                    set to [band_y $y $length bottom $band]
                    set jog [expr {$y - $row_gap / 2.0 + ($band == 0 ? -0.5 : 0.5)}]
                    via_stack $last_centre $from $level
                    via_stack $centre $to $level
                    wire $layer 0.6 $last_centre $from $last_centre $jog
                    wire $layer 0.6 $last_centre $jog $centre $jog
                    wire $layer 0.6 $centre $jog $centre $to
                }
            }
            set out [expr {$in eq "bottom" ? "top" : "bottom"}]
            unit_pad $x [band_y $y $length $in $band]
            unit_pad $x [band_y $y $length $out $band]
            set last($chain) [list $row $x $out]
            set finish($chain) [list $centre [band_y $y $length $out $band] $out]
        }
    }

    set result {}
    foreach chain [lsort [array names first]] {
        dict set result $chain [concat $first($chain) $finish($chain)]
    }
    return $result
}

# Bring a chain end out of its head and up to metal3, clear of the row. A pad in
# band 1 crosses the band 0 straps on its way out, so it leaves on metal2 unless
# a long metal2 strap runs over it.
proc escape {pad band layer} {
    lassign $pad x y end
    set edge [expr {$band == 0 ? 0.45 : 1.71}]
    if {$end eq "bottom"} {
        set target [expr {$y - $edge - 1.2}]
    } else {
        set target [expr {$y + $edge + 1.2}]
    }
    if {$layer eq "metal2"} {
        via_stack $x $y 2
    }
    wire $layer 0.5 $x $y $x $target
    via_stack $x $target 3
    return [list $x $target]
}

# MOS devices
# Each device is placed by the kit's generator with its tap ring, gate contacts on top
# only, and its outline's lower-left corner at x y. The generator puts the ring on
# the outline, the drain and source stripes at a pitch of l + 0.29 um, the stripes
# 0.475 um above the outline and the gate contact bar 0.51 um below its top.
array set devices {}

proc mos {name model x y w l nf} {
    global devices

    # cover a tenth of a long gate with its contact, because a contact bar along the
    # whole 20 um gate loads the mirror node with several femtofarads a device
    set cover [expr {$l >= 10 ? 10 : 100}]
    place $model $name $x $y w $w l $l nf $nf guard 1 topc 1 botc 0 polycov $cover \
        viagb 0 viagt 0 viagl 0 viagr 0
    set def [instance list celldef $name]
    lassign [cellname list property $def FIXED_BBOX] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    set devices($name) [list $x $y $width $height $l $nf]
    return [expr {$x + $width}]
}

proc stripe_x {name index} {
    global devices
    lassign $devices($name) x y width height l nf
    return [expr {$x + $width / 2.0 + ($index - $nf / 2.0) * ($l + 0.29)}]
}

# Source and drain levels below a row: body rail, source strap, drain strap
set rail_drop 0.8
set source_drop 1.6
set drain_drop 2.4

# Run each stripe down to its strap and join the straps on metal2. Stripes 0, 2, ...
# form terminal s and stripes 1, 3, ... terminal d. Returns the strap points.
proc mos_straps {name} {
    global devices source_drop drain_drop
    lassign $devices($name) x y width height l nf
    set top [expr {$y + 0.475 + 0.3}]
    set points {}
    foreach terminal {s d} first {0 1} drop [list $source_drop $drain_drop] {
        set level [expr {$y - $drop}]
        set xs {}
        for {set index $first} {$index <= $nf} {incr index 2} {
            set stripe [stripe_x $name $index]
            lappend xs $stripe
            paint_rect metal1 [expr {$stripe - 0.115}] [expr {$level - 0.25}] [expr {$stripe + 0.115}] $top
            paint_rect metal1 [expr {$stripe - 0.13}] [expr {$level - 0.25}] [expr {$stripe + 0.13}] [expr {$level + 0.25}]
            paint_rect via1 [expr {$stripe - 0.13}] [expr {$level - 0.13}] [expr {$stripe + 0.13}] [expr {$level + 0.13}]
            paint_rect metal2 [expr {$stripe - 0.13}] [expr {$level - 0.25}] [expr {$stripe + 0.13}] [expr {$level + 0.25}]
        }
        wire metal2 0.5 [lindex $xs 0] $level [lindex $xs end] $level
        lappend points $terminal [list [lindex $xs 0] [lindex $xs end] $level]
    }
    return $points
}

# Join the gate bars and bring the gate up to metal2 above the ring
proc mos_gate {name} {
    global devices
    lassign $devices($name) x y width height l nf
    set bar [expr {$y + $height - 0.51}]
    set first [expr {[stripe_x $name 0] + ($l + 0.29) / 2.0}]
    set last [expr {[stripe_x $name $nf] - ($l + 0.29) / 2.0}]
    if {$nf > 1} {
        paint_rect metal1 $first [expr {$bar - 0.115}] $last [expr {$bar + 0.115}]
    }
    set level [expr {$y + $height + 0.6}]
    paint_rect metal1 [expr {$first - 0.15}] $bar [expr {$first + 0.15}] $level
    via_stack $first $level 2
    return [list $first $level]
}

# Tie the gate to the tap ring, for dummies
proc mos_gate_to_ring {name} {
    global devices
    lassign $devices($name) x y width height l nf
    set bar [expr {$y + $height - 0.51}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set centre [expr {[stripe_x $name $finger] + ($l + 0.29) / 2.0}]
        paint_rect metal1 [expr {$centre - 0.15}] $bar [expr {$centre + 0.15}] [expr {$y + $height}]
        paint_rect metal1 [expr {$centre - 0.25}] [expr {$y + $height - 0.15}] [expr {$centre + 0.25}] [expr {$y + $height + 0.15}]
        li_contact $centre [expr {$y + $height}]
    }
}

# Tie the rings on both sides of a gap to the row's body rail
set ring_gap 0.8

proc ring_tap {x y} {
    global rail_drop ring_gap
    set half [expr {$ring_gap / 2.0 + 0.085}]
    paint_rect locali [expr {$x - $half}] [expr {$y + 0.3}] [expr {$x + $half}] [expr {$y + 0.5}]
    li_contact $x [expr {$y + 0.4}]
    paint_rect metal1 [expr {$x - 0.13}] [expr {$y - $rail_drop - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.55}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - $rail_drop - 0.13}] [expr {$x + 0.13}] [expr {$y - $rail_drop + 0.13}]
}

# Place a row of devices side by side and draw the body rail. The rings are kept
# apart by a small gap, because rings that overlap put their contacts too close.
# Each entry is name model w l nf. Returns the row's right edge and tallest height.
proc mos_row {x y entries} {
    global devices rail_drop ring_gap
    set left $x
    set tallest 0
    set x [expr {$x + $ring_gap / 2.0}]
    foreach entry $entries {
        lassign $entry name model w l nf
        ring_tap [expr {$x - $ring_gap / 2.0}] $y
        set x [expr {[mos $name $model $x $y $w $l $nf] + $ring_gap}]
        set tallest [expr {max($tallest, [lindex $devices($name) 3])}]
    }
    set x [expr {$x - $ring_gap / 2.0}]
    ring_tap $x $y
    wire metal2 0.5 $left [expr {$y - $rail_drop}] $x [expr {$y - $rail_drop}]
    return [list $x $tallest]
}

# Connect a strap point up to the body rail
proc to_rail {x level y} {
    global rail_drop
    wire metal2 0.26 $x $level $x [expr {$y - $rail_drop}]
}

# Channel routing
# Every net of the amplifier has a vertical trunk on metal4 at the left of the block.
# Each row drops its drain and source straps on metal2 to a track of the channel
# below it, and lifts its gates to a track of the channel above it. Tracks run on
# metal3 to the trunk of their net.
set track_pitch 1.2
array set track_y {}
array set track_span {}
array set trunk_span {}
set trunk_nets {VSS VDD en enb kick low sense nbias pbias ib_core div_s ab}
array set trunk_x {}
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {4.0 + 1.6 * $index}]
    incr index
}

# Keep the trunks of the first stage over the middle of the input pair, and the
# output's near the middle of its loads, so that their tracks stay short. They sit
# clear of the metal4 that comes down from the arrays. vb's trunk is the farthest
# from x's: beside it vb took 6.6 fF from x, three trunks away 2.6 fF.
set index 0
foreach net {x d1 tail va vb} {
    set trunk_x($net) [expr {96.0 + 1.6 * $index}]
    incr index
}
set trunk_x(out) 88.0

proc via23 {x y} {
    paint_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via34 {x y} {
    paint_rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Lay out the tracks of a channel, first net nearest the row, going away from it
proc channel {name start direction nets} {
    global track_y track_pitch
    set index 0
    foreach net $nets {
        set track_y($name,$net) [expr {$start + $direction * $index * $track_pitch}]
        incr index
    }
    return [expr {$start + $direction * ($index - 1) * $track_pitch}]
}

# Drop a point on metal2 to the net's track in a channel
proc drop {x y name net} {
    global track_y track_span
    set level $track_y($name,$net)
    wire metal2 0.3 $x $y $x $level
    via23 $x $level
    lappend track_span($name,$net) $x
}

# Extend a trunk over a height
proc trunk_reach {net y} {
    global trunk_span
    lappend trunk_span($net) $y
}

# Draw every track out to its trunk, then every trunk
proc draw_tracks {} {
    global track_y track_span trunk_x
    foreach key [array names track_span] {
        lassign [split $key ,] name net
        set level $track_y($key)
        set xs $track_span($key)
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            via34 $trunk_x($net) $level
            trunk_reach $net $level
        }
        wire metal3 0.6 [tcl::mathfunc::min {*}$xs] $level [tcl::mathfunc::max {*}$xs] $level
    }
}

proc draw_trunks {} {
    global trunk_span trunk_x
    foreach net [array names trunk_span] {
        set ys $trunk_span($net)
        wire metal4 0.8 $trunk_x($net) [tcl::mathfunc::min {*}$ys] $trunk_x($net) [tcl::mathfunc::max {*}$ys]
    }
}

# Connect a row's body rail to its supply trunk
proc rail_to_trunk {y net left} {
    global trunk_x rail_drop
    set level [expr {$y - $rail_drop}]
    set x $trunk_x($net)
    wire metal2 0.5 $x $level $left $level
    via23 $x $level
    via34 $x $level
    trunk_reach $net $level
}

# Wire a placed device: the row's supply to the body rail, other nets, the other
# supply among them, to the channels
proc mos_wire {name source drain gate below above supply} {
    global devices
    lassign $devices($name) x y
    set straps [mos_straps $name]
    foreach terminal {s d} net [list $source $drain] {
        lassign [dict get $straps $terminal] first last level
        if {$net eq $supply} {
            to_rail $first $level $y
        } elseif {$net ne ""} {
            drop $first $level $below $net
        }
    }
    if {$gate eq "VDD" || $gate eq "VSS"} {
        mos_gate_to_ring $name
    } else {
        lassign [mos_gate $name] gate_x gate_y
        drop $gate_x $gate_y $above $gate
    }
    return $straps
}

# Draw a row of the amplifier: open the channel below it, place it, open the channel
# above it and wire every device. Each entry is name model w l nf source drain gate.
# Returns the top of the channel above.
proc amplifier_row {row x y entries below_nets above_nets supply} {
    global devices drain_drop amp_right
    channel ${row}_sd [expr {$y - $drain_drop - 1.2}] -1 $below_nets
    set placed {}
    foreach entry $entries {
        lappend placed [lrange $entry 0 4]
    }
    lassign [mos_row $x $y $placed] right tallest
    set amp_right [expr {max($amp_right, $right)}]
    rail_to_trunk $y $supply $x

    # merge the wells of a pfet row into one
    if {$supply eq "VDD"} {
        paint_rect nwell [expr {$x - 0.4}] [expr {$y - 0.45}] [expr {$right + 0.4}] [expr {$y + $tallest + 0.45}]
    }
    set top [channel ${row}_gate [expr {$y + $tallest + 1.8}] 1 $above_nets]
    foreach entry $entries {
        lassign $entry name model w l nf source drain gate
        mos_wire $name $source $drain $gate ${row}_sd ${row}_gate $supply
    }
    return [list $top $right]
}

# Depth of the channel below a row with this many tracks
proc channel_depth {count} {
    global drain_drop track_pitch
    return [expr {$drain_drop + 1.2 + ($count - 1) * $track_pitch + 1.0}]
}

# Amplifier
puts "drawing the amplifier"
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
set amp_x 36.0
set amp_right 0

# bias, start-up and second-stage nfets
set row0 [list \
    [list MDIV $nfet 1 0.5 1 VSS div_s en] \
    [list MENN $nfet 0.5 0.15 1 VSS enb en] \
    [list MXOFF $nfet 0.42 1 1 VSS x enb] \
    [list MKICK $nfet 0.42 1 1 kick_s x kick] \
    [list MKG $nfet 0.42 1 1 VSS kick_s low] \
    [list MDPL $nfet 0.42 1 1 d1_up VDD low] \
    [list MDPK $nfet 0.42 8 1 d1 d1_up en] \
    [list MKN $nfet 0.42 1 1 VSS kick sense] \
    [list MLN $nfet 0.42 2 1 low_s low out] \
    [list MLEN $nfet 2 0.5 1 VSS low_s en] \
    [list MSN $nfet 2 2 1 VSS sense x] \
    [list MSR $nfet 2 2 1 VSS sense nbias] \
    [list MNB0 $nfet 2 2 2 VSS nbias nbias] \
    [list MNB1 $nfet 2 2 7 VSS pbias nbias] \
    [list M5 $nfet 2 2 8 VSS out x] \
    [list MAB1 $nfet 2 2 1 VSS ab x]]
set below0 {div_s enb x kick_s VDD d1_up d1 kick low low_s sense nbias pbias out ab}
set y [expr {2.0 + [channel_depth [llength $below0]]}]
lassign [amplifier_row r0 $amp_x $y $row0 $below0 {en out enb kick low sense x nbias} VSS] top right

# Mirror load, one series stack to a row with a dummy at each end, M3 in the outer
# rows and M4 in the inner ones
set load_width 1.5
set load_length 15
set load_stack 4

proc load_entries {names} {
    global nfet load_width load_length load_stack
    set entries {}
    foreach name $names {
        if {[string match MLD* $name]} {
            lappend entries [list $name $nfet $load_width $load_length 1 VSS VSS VSS]
            continue
        }
        for {set index 1} {$index <= $load_stack} {incr index} {
            set source [expr {$index == 1 ? ([string match M3* $name] ? "d1" : "x") : ""}]
            set drain [expr {$index == $load_stack ? "VSS" : ""}]
            lappend entries [list ${name}$index $nfet $load_width $load_length 1 $source $drain d1]
        }
    }
    return $entries
}

# Join one stack member's lower end to the next member's upper end, and name the net
# as the schematic does, so that the benches' nodesets reach it in the extracted core
proc stack_link {upper lower net} {
    global devices source_drop drain_drop
    lassign $devices($upper) x y
    set from [stripe_x $upper 1]
    set to [stripe_x $lower 0]
    set level [expr {$y - $drain_drop}]
    wire metal2 0.5 $from $level $to $level
    wire metal2 0.26 $to $level $to [expr {$y - $source_drop}]
    box values [units $to] [units $level] [units $to] [units $level]
    label $net c metal2
}

foreach row {r1 r2 r3 r4} names {{MLD1 M3A MLD2} {MLD3 M4A MLD4} {MLD5 M4B MLD6} {MLD7 M3B MLD8}} {
    # Keep the channel three tracks deep, so that an x track stays 3.4 um from the d1
    # gate track of the row below.
    set y [expr {$top + [channel_depth 3]}]
    set stack [lindex $names 1]
    set drain [expr {[string match M3* $stack] ? "d1" : "x"}]
    lassign [amplifier_row $row $amp_x $y [load_entries $names] [list $drain] {d1} VSS] top right
    for {set index 1} {$index < $load_stack} {incr index} {
        stack_link $stack$index $stack[expr {$index + 1}] [string tolower $stack]_$index
    }
}

# Input pair, ABBA over BAAB with dummies at the row ends
proc pair_entries {names} {
    global lvt
    set entries {}
    foreach name $names {
        if {[string match MPD* $name]} {
            lappend entries [list $name $lvt 25 20 1 VDD VDD VDD]
        } elseif {[string match M1* $name]} {
            lappend entries [list $name $lvt 25 20 1 tail d1 vb]
        } else {
            lappend entries [list $name $lvt 25 20 1 tail x va]
        }
    }
    return $entries
}

foreach row {r5 r6} names {{MPD1 M1A M2A M2B M1B MPD2} {MPD3 M2C M1C M1D M2D MPD4}} {
    set y [expr {$top + [channel_depth 3]}]
    lassign [amplifier_row $row $amp_x $y [pair_entries $names] {x d1 tail} {va vb} VDD] top right
}

# Bias mirrors, switches and the output stage
set row7 [list \
    [list MLP $pfet 0.42 1 1 VDD low out] \
    [list MKP $pfet 0.42 1 1 VDD kick sense] \
    [list MSOFF $pfet 0.42 1 1 VDD sense en] \
    [list MPOFF $pfet 0.42 1 1 VDD pbias en] \
    [list MENP $pfet 1 0.15 1 VDD enb en] \
    [list M6 $pfet 2 1.5 32 VDD out pbias] \
    [list MSC $pfet 2 1.5 4 VDD sense pbias] \
    [list MPL0 $pfet 2 1.5 2 VDD pbias pbias] \
    [list MAB3 $pfet 2 1.5 3 VDD pbias ab] \
    [list MAB2 $pfet 2 1.5 1 VDD ab ab] \
    [list MSA $pfet 2 0.5 1 aux_m nbias enb] \
    [list MBA $pfet 1.5 1.5 1 VDD aux_m ib_core] \
    [list MB0A $pfet 1.5 1.5 1 VDD "" ib_core] \
    [list MB0B $pfet 1.5 1.5 1 "" "" ib_core] \
    [list MB0C $pfet 1.5 1.5 1 "" "" ib_core] \
    [list MB0D $pfet 1.5 1.5 1 "" ib_core ib_core] \
    [list MBT $pfet 1.5 1.5 5 VDD tail_m ib_core] \
    [list MST $pfet 2 0.5 1 tail_m tail enb]]
# Keep ib_core's tracks away from out and x. The 26 nA diode leaves ib_core near a
# megohm, and 4 fF between ib_core and out cost about 2 degrees of phase margin at ff.
set below7 {out sense kick low pbias ab tail_m tail aux_m nbias ib_core enb}
set y [expr {$top + [channel_depth [llength $below7]]}]
lassign [amplifier_row r7 $amp_x $y $row7 $below7 {out en ab sense enb pbias ib_core} VDD] top right
foreach {upper lower net} {MB0A MB0B mb0_1 MB0B MB0C mb0_2 MB0C MB0D mb0_3} {
    stack_link $upper $lower $net
}
set amp_top $top

draw_tracks

# Global band
# Nets between the blocks run on metal3 tracks in a band above the amplifier. Each
# block reaches down to its tracks on metal4, which crosses the arrays freely.
puts "routing the band between the blocks"
set band_nets {x va ve8 VSS vb VDD tap0 tap63 fb xc div_s out vbg}
array set band_y {}
array set band_span {}
set index 0
foreach net $band_nets {
    set band_y($net) [expr {$amp_top + 2.0 + 1.5 * $index}]
    incr index
}
set band_top [expr {$amp_top + 2.0 + 1.5 * ($index - 1)}]

# Reach a net's band track from a metal3 point above it, or below it
proc band_link {net x y} {
    global band_y band_span
    via34 $x $y
    via34 $x $band_y($net)
    wire metal4 0.8 $x $y $x $band_y($net)
    lappend band_span($net) $x
}

proc draw_band {} {
    global band_y band_span trunk_x
    foreach net [array names band_span] {
        set xs $band_span($net)
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            via34 $trunk_x($net) $band_y($net)
            trunk_reach $net $band_y($net)
        }
        wire metal3 0.6 [tcl::mathfunc::min {*}$xs] $band_y($net) [tcl::mathfunc::max {*}$xs] $band_y($net)
    }
}

# Tie a guard ring to the VSS track from a point on its metal1
proc ring_to_vss {x y} {
    via_stack $x $y 3
    band_link VSS $x $y
}

# Main resistor array
# Rtop of both branches alternates unit by unit in three rows of 64, in the order of
# the schematic's resistor_rows(). The nulling resistor starts the bottom row and
# Rptat sits in the middle of the middle row. The Rtop chains step between rows at
# the row ends.
puts "drawing the main resistor array"
set main_columns 64
set main_rows {}
for {set row 0} {$row < 3} {incr row} {
    set chains {}
    for {set column 1} {$column <= $main_columns} {incr column} {
        if {$row == 0 && $column <= 3} {
            lappend chains RZ
        } elseif {$row == 1 && $column >= 29 && $column <= 36} {
            lappend chains RP
        } elseif {$column % 2 == 0} {
            lappend chains RTA
        } else {
            lappend chains RTB
        }
    }
    lappend main_rows $chains
}
# Raise the array, if need be, so that the tap mux beside the ladder clears the ring
# of the divider bottom, which stands under the mux from the foot of the core.
set rdb_y 3.0
set main_x 3.0
set main_y [expr {max($band_top + 7.0, $rdb_y + [unit_height 200] + 4.6)}]
set main_bands {RTA 0 RTB 1 RP 1 RZ 0}
set main [resistor_array $main_x $main_y 20 $main_rows \
              {RTA bottom RTB bottom RP bottom RZ bottom} $main_bands]
set main_right [expr {$main_x + ($main_columns + 1) * $unit_pitch + $unit_width}]
set main_top [expr {$main_y + 3 * [unit_height 20] + 2 * $row_gap}]
guard_ring [expr {$main_x - 3.0}] [expr {$main_y - 3.0}] [expr {$main_right + 3.0}] [expr {$main_top + 3.0}]
ring_to_vss [expr {$main_x - 2.6}] [expr {$main_y - 2.6}]

# bring the chain ends to the band
foreach {chain end net layer} {RTA first fb metal1 RTB first fb metal2 RZ first xc metal1
                               RZ last x metal1 RTA last va metal1 RTB last tap0 metal2
                               RP first tap63 metal1 RP last ve8 metal1} {
    set pad [dict get $main $chain]
    set pad [expr {$end eq "first" ? [lrange $pad 0 2] : [lrange $pad 3 5]}]
    band_link $net {*}[escape $pad [dict get $main_bands $chain] $layer]
}

# Trim ladder
# 63 segments of p+ poly 5.73 um wide with the heads of the 1 um units, one row for
# each length group as the schematic's ladder_rows(), inside the main array's ring
# beside its rows, with a bar of the ring between. Rows run left to right and right
# to left in turn, so that a row's last segment sits under the next row's first and
# the joint between rows is one metal2 riser. Every joint is a tap: a metal2 riser in
# the gap beside it lifts it to its own metal3 track, which runs straight to its
# input of the tap mux. The segments carry the branch current, the taps none.
puts "drawing the trim ladder"
set ladder_width 5.73
set ladder_pitch 6.73
set ladder_row_pitch 9.0
set ladder_lengths {1.66 1.54 1.43 1.32 1.22 1.12 1.03 0.95}
set ladder_segments 63

proc ladder_unit {x y length} {
    global ladder_width head_length
    set body [expr {$length - 0.16}]
    set right [expr {$x + $ladder_width}]
    set top_head [expr {$y + $head_length + $body}]
    paint_rect xpc $x $y $right [expr {$y + $head_length}]
    paint_rect xhrpoly $x [expr {$y + $head_length}] $right $top_head
    paint_rect xpc $x $top_head $right [expr {$top_head + $head_length}]
}

# Metal1 over both contact bands of a ladder head, with contacts across its width.
# Returns the pad's centre height.
proc ladder_pad {x y length end} {
    global ladder_width
    set low [band_y $y $length $end 0]
    set high [band_y $y $length $end 1]
    paint_rect metal1 $x [expr {min($low, $high) - 0.25}] [expr {$x + $ladder_width}] [expr {max($low, $high) + 0.25}]
    for {set along 0.35} {$along < $ladder_width - 0.3} {set along [expr {$along + 0.5}]} {
        li_contact [expr {$x + $along}] $low
        li_contact [expr {$x + $along}] $high
    }
    return [expr {($low + $high) / 2.0}]
}

# Lift a tap from a pad point on metal1 to its metal3 track at height track
proc ladder_tap {x y track} {
    via_stack $x $y 2
    wire metal2 0.5 $x $y $x $track
    via23 $x $track
}

proc ladder_x {column} {
    global ladder_x0 ladder_pitch
    return [expr {$ladder_x0 + $column * $ladder_pitch}]
}

set ladder_x0 [expr {$main_right + 5.2}]
set ladder_right [expr {[ladder_x 9] + $ladder_width}]
set ladder_y0 [expr {$main_y + 2.0}]
set mux_y0 [expr {$ladder_y0 - 1.0}]
set mux_pitch [expr {$ladder_row_pitch / 4.0}]

# track of tap j: the inputs of the mux's first column, two to a cell
proc tap_track {tap} {
    global mux_y0 mux_pitch
    set cell [expr {$tap / 2}]
    return [expr {$mux_y0 + $cell * $mux_pitch + ($tap % 2 == 0 ? 0.155 : 1.145)}]
}

array set tap_point {}
for {set row 0} {$row < 8} {incr row} {
    set length [lindex $ladder_lengths $row]
    set y [expr {$ladder_y0 + $row * $ladder_row_pitch}]
    set first [expr {$row * 8 + 1}]
    set last [expr {min($first + 7, $ladder_segments)}]
    set count [expr {$last - $first + 1}]
    set forward [expr {$row % 2 == 0}]
    # columns of the segments in order, then of the two dummies
    set columns {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend columns [expr {$forward ? $k : 9 - $k}]
    }
    set dummies [expr {$forward ? [list 0 [expr {$count + 1}]] : [list [expr {8 - $count}] 9]}]
    foreach column [concat $columns $dummies] {
        ladder_unit [ladder_x $column] $y $length
    }

    # dummies: both heads to the ring bar or the ring beside the row
    foreach column $dummies {
        set x [ladder_x $column]
        foreach end {bottom top} {
            ladder_pad $x $y $length $end
            set low [expr {min([band_y $y $length $end 0], [band_y $y $length $end 1]) - 0.25}]
            set high [expr {max([band_y $y $length $end 0], [band_y $y $length $end 1]) + 0.25}]
            if {$column < 4} {
                paint_rect metal1 [expr {$ladder_x0 - 2.6}] $low $x $high
            } else {
                paint_rect metal1 $x $low [expr {$ladder_right + 2.6}] $high
            }
        }
    }

    # segments: enter each at the bottom and at the top in turn, strap each joint
    # across the gap and lift it as a tap
    for {set k 1} {$k <= $count} {incr k} {
        set column [lindex $columns [expr {$k - 1}]]
        set x [ladder_x $column]
        set in [expr {$k % 2 == 1 ? "bottom" : "top"}]
        set out [expr {$k % 2 == 1 ? "top" : "bottom"}]
        set in_y [ladder_pad $x $y $length $in]
        set out_y [ladder_pad $x $y $length $out]
        set tap [expr {$first + $k - 2}]
        set gap [expr {$forward ? $x - 0.5 : $x + $ladder_width + 0.5}]
        if {$k == 1} {
            # the row's first tap, on a stub of the entry pad into the gap before it
            set stub [expr {$forward ? $gap - 0.3 : $gap + 0.3}]
            paint_rect metal1 $stub [expr {$in_y - 0.4}] [expr {$forward ? $x : $x + $ladder_width}] [expr {$in_y + 0.4}]
        }
        ladder_tap $gap $in_y [tap_track $tap]
        set tap_point($tap) [list $gap [tap_track $tap]]
        if {$k > 1} {
            # strap the joint between this segment and the one before it
            set before [ladder_x [lindex $columns [expr {$k - 2}]]]
            set low [expr {min([band_y $y $length $in 0], [band_y $y $length $in 1]) - 0.25}]
            set high [expr {max([band_y $y $length $in 0], [band_y $y $length $in 1]) + 0.25}]
            paint_rect metal1 [expr {min($x, $before)}] $low [expr {max($x, $before) + $ladder_width}] $high
        }
        set exit_x [expr {$x + $ladder_width / 2.0}]
        set exit_y $out_y
        set exit_column $column
    }

    if {$row < 7} {
        # the last segment's exit rises to the next row's first segment, in the same column
        set next_y [expr {$y + $ladder_row_pitch}]
        set next_length [lindex $ladder_lengths [expr {$row + 1}]]
        set next_in [expr {([band_y $next_y $next_length bottom 0] + [band_y $next_y $next_length bottom 1]) / 2.0}]
        via_stack $exit_x $exit_y 2
        via_stack $exit_x $next_in 2
        wire metal2 0.6 $exit_x $exit_y $exit_x $next_in
    } else {
        # tap 63 from a stub of the last exit into the gap after it
        set x [ladder_x $exit_column]
        set gap [expr {$forward ? $x + $ladder_width + 0.5 : $x - 0.5}]
        set stub [expr {$forward ? $gap + 0.3 : $gap - 0.3}]
        paint_rect metal1 $stub [expr {$exit_y - 0.4}] [expr {$forward ? $x + $ladder_width : $x}] [expr {$exit_y + 0.4}]
        ladder_tap $gap $exit_y [tap_track $ladder_segments]
        set tap_point($ladder_segments) [list $gap [tap_track $ladder_segments]]
    }
}
guard_ring [expr {$ladder_x0 - 3.0}] [expr {$main_y - 3.0}] [expr {$ladder_right + 3.0}] [expr {$main_top + 3.0}]

# the ends of the ladder down to the band, where Rtop and Rptat meet them, from their
# tracks beside the ladder
foreach {tap net offset} [list 0 tap0 0.5 $ladder_segments tap63 1.7] {
    set x [expr {$ladder_right + $offset}]
    set y [lindex $tap_point($tap) 1]
    band_link $net $x $y
}

# Tap mux
# A binary tree of transmission gates, one column for each level, beside the ladder.
# Each cell is a pair of gates: an n strip and a p strip, each of two devices in
# series with the output between them (input A below, input B above). Three poly
# rails run down the column and are the gates: the left one the n gates of side A,
# the middle one the n gates of side B and the p gates of side A, the right one the
# p gates of side B. A column has its substrate tap and VSS on the left, the n well
# with its tap and VDD on the right, and the level's bit inverter at its top, whose
# gate is the rail of the bit itself. Inputs come in on li from the left, the output
# leaves on li to the right, and one metal1 track in each channel joins a cell's
# output to its parent's input: parent i sits halfway between its children, so the
# spans of the track never overlap.
puts "drawing the tap mux"
set mux_column_pitch 7.0
# trim bit that drives each column, level 1 (the taps) first
set mux_bits {0 1 2 3 4 5}
set mux_x0 [expr {$ladder_right + 5.2}]

proc mux_x {level} {
    global mux_x0 mux_column_pitch
    return [expr {$mux_x0 + ($level - 1) * $mux_column_pitch}]
}

# Height of cell index of a level
proc mux_cell_y {level index} {
    global mux_y0 mux_pitch
    set span [expr {1 << ($level - 1)}]
    return [expr {$mux_y0 + $mux_pitch * ($index * $span + ($span - 1) / 2.0)}]
}

# li line along a row of diffusion contacts of centre height y, reaching 0.08 past
# them at the side named by grow (below or above) and at its ends
proc li_line {x0 x1 y {grow above}} {
    set low [expr {$y - 0.085 - ($grow eq "below" ? 0.08 : 0)}]
    set high [expr {$y + 0.085 + ($grow eq "above" ? 0.08 : 0)}]
    paint_rect locali [expr {min($x0, $x1) - 0.085}] $low [expr {max($x0, $x1) + 0.085}] $high
}

proc li_to_metal1 {x y} {
    paint_rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    li_contact $x $y
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.145}] [expr {$x + 0.15}] [expr {$y + 0.145}]
}

# poly contact on a rail at height y, centred on x
proc rail_contact {x y} {
    paint_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    paint_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# x offsets in a column: rails, strips, taps and the channel track
set mux_r1 0.1
set mux_r2 1.98
set mux_r4 3.86
set mux_track 5.45

# Draw one cell at X y: its two strips, four gates and the li of its nets
proc mux_cell {X y} {
    # n strip and p strip, contacts at A, the output and B
    paint_rect ndiffusion [expr {$X + 0.54}] $y [expr {$X + 1.54}] [expr {$y + 1.3}]
    paint_rect pdiffusion [expr {$X + 2.42}] $y [expr {$X + 3.42}] [expr {$y + 1.3}]
    foreach {low high} {0.07 0.24 0.565 0.735 1.06 1.23} {
        paint_rect ndcontact [expr {$X + 0.6}] [expr {$y + $low}] [expr {$X + 1.48}] [expr {$y + $high}]
        paint_rect pdcontact [expr {$X + 2.48}] [expr {$y + $low}] [expr {$X + 3.36}] [expr {$y + $high}]
    }
    # gates: A at 0.33, B at 0.82
    paint_rect poly $X [expr {$y + 0.33}] [expr {$X + 1.67}] [expr {$y + 0.48}]
    paint_rect poly [expr {$X + 0.41}] [expr {$y + 0.82}] [expr {$X + 2.08}] [expr {$y + 0.97}]
    paint_rect poly [expr {$X + 1.88}] [expr {$y + 0.33}] [expr {$X + 3.55}] [expr {$y + 0.48}]
    paint_rect poly [expr {$X + 2.29}] [expr {$y + 0.82}] [expr {$X + 3.96}] [expr {$y + 0.97}]
    # A and B in from the left across both strips, the output out to the right
    li_line [expr {$X - 1.55}] [expr {$X + 3.375}] [expr {$y + 0.155}] below
    li_line [expr {$X - 1.55}] [expr {$X + 3.375}] [expr {$y + 1.145}] above
    li_line [expr {$X + 0.595}] [expr {$X + 5.45}] [expr {$y + 0.65}] above
    return [list [expr {$y + 0.155}] [expr {$y + 1.145}] [expr {$y + 0.65}]]
}

# Draw the bit inverter at X y. Its n and p strips share the height of the cells'
# strips; its input is the middle rail (bit) for levels 1 to 5 and the outer rails
# for level 6, whose cells read the bit inverted. Returns the port point and the
# heights of its li lines.
proc mux_inverter {X y inverted} {
    global mux_r1 mux_r2 mux_r4
    paint_rect ndiffusion [expr {$X + 0.54}] $y [expr {$X + 1.04}] [expr {$y + 0.81}]
    paint_rect pdiffusion [expr {$X + 2.42}] $y [expr {$X + 3.42}] [expr {$y + 0.81}]
    foreach {low high} {0.07 0.24 0.57 0.74} {
        paint_rect ndcontact [expr {$X + 0.6}] [expr {$y + $low}] [expr {$X + 0.98}] [expr {$y + $high}]
        paint_rect pdcontact [expr {$X + 2.48}] [expr {$y + $low}] [expr {$X + 3.36}] [expr {$y + $high}]
    }
    # sources to the supplies
    li_line [expr {$X - 0.65}] [expr {$X + 0.975}] [expr {$y + 0.155}] below
    li_to_metal1 [expr {$X - 0.65}] [expr {$y + 0.155}]
    li_line [expr {$X + 2.475}] [expr {$X + 4.55}] [expr {$y + 0.155}] below
    li_to_metal1 [expr {$X + 4.55}] [expr {$y + 0.155}]
    set top [expr {$y + 1.4}]
    if {!$inverted} {
        # gate on the middle rail; output to the outer rails
        paint_rect poly [expr {$X + 0.41}] [expr {$y + 0.33}] [expr {$X + 3.55}] [expr {$y + 0.48}]
        rail_contact [expr {$X + $mux_r1}] [expr {$y + 0.88}]
        rail_contact [expr {$X + $mux_r4}] [expr {$y + 0.88}]
        li_line [expr {$X + $mux_r1}] [expr {$X + $mux_r4}] [expr {$y + 0.655}]
        rail_contact [expr {$X + $mux_r2}] $top
        set input_x [expr {$X + $mux_r2}]
    } else {
        # gates on the outer rails; output to the middle rail
        paint_rect poly $X [expr {$y + 0.33}] [expr {$X + 1.17}] [expr {$y + 0.48}]
        paint_rect poly [expr {$X + 2.29}] [expr {$y + 0.33}] [expr {$X + 3.96}] [expr {$y + 0.48}]
        rail_contact [expr {$X + $mux_r2}] [expr {$y + 0.88}]
        li_line [expr {$X + 0.595}] [expr {$X + 3.375}] [expr {$y + 0.655}]
        rail_contact [expr {$X + $mux_r1}] $top
        rail_contact [expr {$X + $mux_r4}] $top
        li_line [expr {$X + $mux_r1}] [expr {$X + $mux_r4}] $top
        set input_x [expr {$X + $mux_r2}]
    }
    # the bit's input from a metal1 pad above
    set pad_y [expr {$top + 0.7}]
    li_line $input_x $input_x $top
    paint_rect locali [expr {$input_x - 0.085}] $top [expr {$input_x + 0.085}] $pad_y
    li_to_metal1 $input_x $pad_y
    return [list $input_x $pad_y [expr {$y + 0.155}] [expr {$y + 0.88}] $top]
}

set mux_bottom [expr {$mux_y0 - 0.6}]
set mux_top [expr {$mux_y0 + 32 * $mux_pitch + 0.5}]
array set mux_out {}
for {set level 1} {$level <= 6} {incr level} {
    set X [mux_x $level]
    set cells [expr {64 >> $level}]
    set left_lines {}
    set right_lines {}
    for {set index 0} {$index < $cells} {incr index} {
        lassign [mux_cell $X [mux_cell_y $level $index]] a b o
        lappend left_lines $a $b
        lappend right_lines $o
        set mux_out($level,$index) $o
        set mux_in($level,$index) [list $a $b]
    }
    lassign [mux_inverter $X $mux_top [expr {$level == 6}]] input_x input_y supply_low middle top
    lappend left_lines $supply_low
    lappend right_lines $supply_low

    # rails, well, substrate and well taps, supply rails
    set rail_top [expr {$level == 6 ? $top + 0.165 : $middle + 0.165}]
    foreach rail [list $mux_r1 $mux_r4] {
        paint_rect poly [expr {$X + $rail - 0.1}] $mux_bottom [expr {$X + $rail + 0.1}] $rail_top
    }
    set rail_top [expr {$level == 6 ? $middle + 0.165 : $top + 0.165}]
    paint_rect poly [expr {$X + $mux_r2 - 0.1}] $mux_bottom [expr {$X + $mux_r2 + 0.1}] $rail_top
    paint_rect nwell [expr {$X + 2.0}] [expr {$mux_bottom - 0.5}] [expr {$X + 5.0}] [expr {$top + 0.8}]
    paint_rect psubdiff [expr {$X - 0.9}] $mux_bottom [expr {$X - 0.4}] $top
    paint_rect nsubdiff [expr {$X + 4.3}] $mux_bottom [expr {$X + 4.8}] $top
    paint_rect metal1 [expr {$X - 0.9}] [expr {$mux_y0 - 1.25}] [expr {$X - 0.4}] $top
    paint_rect metal1 [expr {$X + 4.3}] [expr {$mux_y0 - 2.25}] [expr {$X + 4.8}] $top
    foreach {tap_x lines type} [list [expr {$X - 0.65}] $left_lines psubdiffcont \
                                    [expr {$X + 4.55}] $right_lines nsubdiffcont] {
        for {set y [expr {$mux_bottom + 0.3}]} {$y < $top - 0.3} {set y [expr {$y + 0.5}]} {
            set clear 1
            foreach line $lines {
                if {abs($y - $line) < 0.5} {
                    set clear 0
                }
            }
            if {$clear} {
                paint_rect $type [expr {$tap_x - 0.085}] [expr {$y - 0.085}] [expr {$tap_x + 0.085}] [expr {$y + 0.085}]
                paint_rect locali [expr {$tap_x - 0.165}] [expr {$y - 0.165}] [expr {$tap_x + 0.165}] [expr {$y + 0.165}]
                li_contact $tap_x $y
            }
        }
    }
    via_stack [expr {$X - 0.65}] [expr {$mux_y0 - 1.0}] 2
    via_stack [expr {$X + 4.55}] [expr {$mux_y0 - 2.0}] 2

    # the bit's port
    set bit [lindex $mux_bits [expr {$level - 1}]]
    port_label trim$bit metal1 [expr {$input_x - 0.25}] [expr {$input_y - 0.25}] [expr {$input_x + 0.25}] [expr {$input_y + 0.25}]

    # inputs: taps from their metal3 tracks, or the children's outputs on the channel track
    for {set index 0} {$index < $cells} {incr index} {
        lassign $mux_in($level,$index) a b
        set track [expr {$X - $mux_column_pitch + $mux_track}]
        if {$level == 1} {
            foreach y [list $a $b] {
                li_to_metal1 $track $y
                via_stack $track $y 3
            }
            continue
        }
        foreach y [list $a $b] child [list [expr {2 * $index}] [expr {2 * $index + 1}]] {
            set from $mux_out([expr {$level - 1}],$child)
            li_to_metal1 $track $y
            li_to_metal1 $track $from
            wire metal1 0.3 $track $y $track $from
        }
    }
}

# tap tracks from the ladder to the first column
for {set tap 0} {$tap <= $ladder_segments} {incr tap} {
    lassign $tap_point($tap) x y
    wire metal3 0.3 $x $y [expr {[mux_x 1] - $mux_column_pitch + $mux_track}] $y
}

# supplies along the foot of the columns: VSS to the ring, VDD to the band
set mux_right [expr {[mux_x 6] + 5.0}]
wire metal2 0.5 [expr {$ladder_right + 2.6}] [expr {$mux_y0 - 1.0}] [expr {[mux_x 6] - 0.65}] [expr {$mux_y0 - 1.0}]
via_stack [expr {$ladder_right + 2.6}] [expr {$mux_y0 - 1.0}] 2
wire metal2 0.5 [expr {[mux_x 1] + 4.55}] [expr {$mux_y0 - 2.0}] [expr {$mux_right + 2.0}] [expr {$mux_y0 - 2.0}]
via_stack [expr {$mux_right + 2.0}] [expr {$mux_y0 - 2.0}] 3
band_link VDD [expr {$mux_right + 2.0}] [expr {$mux_y0 - 2.0}]

# vb, the last level's output, to the band and on to the input pair
set vb_x [expr {[mux_x 6] + $mux_track}]
set vb_y $mux_out(6,0)
li_to_metal1 $vb_x $vb_y
via_stack $vb_x $vb_y 3
band_link vb $vb_x $vb_y

# Column right of the amplifier: the divider bottom from the foot of the core up to
# the band, and above it the tap mux, then the divider top under the pnp array.
set rdb_x [expr {$amp_right + 5.0}]
set rdt_x [expr {$mux_right + 7.5}]
set rdt_y [expr {$rdb_y + [unit_height 200] + 8.0}]
set pnp_x [expr {$rdt_x - 0.5}]
set pnp_y [expr {$rdt_y + [unit_height 20] + 8.0}]

# pnp array
puts "drawing the pnp array"
lassign [pnp_array $pnp_x $pnp_y] ve8_x ve8_y va_x va_y pnp_span
guard_ring [expr {$pnp_x - 2.5}] [expr {$pnp_y - 2.5}] [expr {$pnp_x + $pnp_span + 2.5}] [expr {$pnp_y + $pnp_span + 2.5}]
ring_to_vss [expr {$pnp_x - 2.1}] [expr {$pnp_y - 2.1}]
ring_to_vss [expr {$pnp_x - 2.1}] [expr {$pnp_y + $pnp_span / 2.0}]

# run ve8 out below the ring on metal2 and Q1's emitter down on metal4
set exit_y [expr {$pnp_y - 4.5}]
wire metal2 1.0 $ve8_x $ve8_y $ve8_x $exit_y
wire metal2 1.0 $ve8_x $exit_y [expr {$ve8_x + 3.0}] $exit_y
via_stack [expr {$ve8_x + 3.0}] $exit_y 3
band_link ve8 [expr {$ve8_x + 3.0}] $exit_y
band_link va $va_x $va_y

# Output divider
puts "drawing the output divider"
set rdt_units 21
set rdt [resistor_array $rdt_x $rdt_y 20 [list [lrepeat $rdt_units RDT]] {RDT bottom} {RDT 0}]
set rdt_right [expr {$rdt_x + ($rdt_units + 1) * $unit_pitch + $unit_width}]
guard_ring [expr {$rdt_x - 3.0}] [expr {$rdt_y - 3.0}] [expr {$rdt_right + 3.0}] [expr {$rdt_y + [unit_height 20] + 3.0}]
ring_to_vss [expr {$rdt_x - 2.6}] [expr {$rdt_y - 2.6}]

# the long divider units end at the top, just above the band
set rdb_units 74
set rdb [resistor_array $rdb_x $rdb_y 200 [list [lrepeat $rdb_units RDB]] {RDB top} {RDB 0}]
set rdb_right [expr {$rdb_x + ($rdb_units + 1) * $unit_pitch + $unit_width}]
guard_ring [expr {$rdb_x - 3.0}] [expr {$rdb_y - 3.0}] [expr {$rdb_right + 3.0}] [expr {$rdb_y + [unit_height 200] + 3.0}]
ring_to_vss [expr {$rdb_x - 2.6}] [expr {$rdb_y + 20.0}]
foreach {block end net} {rdt first out rdt last vbg rdb first vbg rdb last div_s} {
    set pad [dict get [set $block] [string toupper $block]]
    set pad [expr {$end eq "first" ? [lrange $pad 0 2] : [lrange $pad 3 5]}]
    band_link $net {*}[escape $pad 0 metal1]
}

# Miller capacitor right of the second-stage row, top plate to out and bottom plate to xc
puts "placing the Miller capacitor"
set mim_size 20
set mim_x 140.0
set mim_y 4.0
place sky130_fd_pr__cap_mim_m3_1 CC $mim_x $mim_y w $mim_size l $mim_size
lassign [cellname list property [instance list celldef CC] FIXED_BBOX] x0 y0 x1 y1
set mim_centre_x [expr {$mim_x - $x0 / 200.0}]
set mim_centre_y [expr {$mim_y - $y0 / 200.0}]

# the generator's strip of bottom-plate vias lies 1.2 um beyond the outline
set strip_x [expr {$mim_centre_x + $x1 / 200.0 + 1.2}]

# take the top plate straight up on metal4, because a via down here would meet the bottom plate
set top_x [expr {$mim_centre_x - 1.0}]
wire metal4 0.8 $top_x $mim_centre_y $top_x $band_y(out)
via34 $top_x $band_y(out)
lappend band_span(out) $top_x
set bottom_x $strip_x
wire metal4 0.8 $bottom_x $mim_centre_y $bottom_x $band_y(xc)
via34 $bottom_x $band_y(xc)
lappend band_span(xc) $bottom_x

draw_band
draw_trunks

# Names of inner nets
# Label each inner net that the benches' nodesets name on its trunk, band track or
# channel track, so that an extraction that does not match the schematic, as of a
# planted layout fault, still gives those nets their names.
proc name_net {net} {
    global trunk_x trunk_span band_y band_span track_y track_span
    if {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set y [tcl::mathfunc::min {*}$trunk_span($net)]
        set layer metal4
    } elseif {[info exists band_span($net)]} {
        set x [tcl::mathfunc::min {*}$band_span($net)]
        set y $band_y($net)
        set layer metal3
    } else {
        set key [lindex [lsort [array names track_span *,$net]] 0]
        set x [tcl::mathfunc::min {*}$track_span($key)]
        set y $track_y($key)
        set layer metal3
    }
    box values [units $x] [units $y] [units $x] [units $y]
    label $net c $layer
}
foreach net {ab aux_m d1 d1_up div_s enb kick kick_s low low_s nbias pbias sense tail tail_m
             va vb ve8 x xc} {
    name_net $net
}

# name each tap at its riser and each mux cell's output on its channel track
for {set tap 0} {$tap <= $ladder_segments} {incr tap} {
    lassign $tap_point($tap) x y
    box values [units $x] [units $y] [units $x] [units $y]
    label tap$tap c metal3
}
for {set level 1} {$level < 6} {incr level} {
    set x [expr {[mux_x $level] + $mux_track}]
    for {set index 0} {$index < (64 >> $level)} {incr index} {
        set y $mux_out($level,$index)
        box values [units $x] [units $y] [units $x] [units $y]
        label mux${level}_$index c metal1
    }
}

# Ports on metal
# Label the supplies and inputs where their trunks already end, so that no trunk is
# stretched across the band.
foreach net {VDD VSS en ib_core} {
    set port_y [tcl::mathfunc::max {*}$trunk_span($net)]
    port_label $net metal4 [expr {$trunk_x($net) - 0.4}] [expr {$port_y - 0.4}] [expr {$trunk_x($net) + 0.4}] [expr {$port_y + 0.4}]
}
foreach net {out fb vbg} {
    set xs $band_span($net)
    set left [tcl::mathfunc::min {*}$xs]
    port_label $net metal3 [expr {$left - 0.3}] [expr {$band_y($net) - 0.3}] [expr {$left + 0.3}] [expr {$band_y($net) + 0.3}]
}

# Write the layout
select top cell
gds write bgr_core.gds
puts "bgr_core written"
quit -noprompt
