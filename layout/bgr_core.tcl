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
set unit_width 1.0
set unit_pitch 2.0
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

# Bring a chain end out of its head on metal1 and up to metal3, clear of the row
proc escape {pad band} {
    lassign $pad x y end
    set edge [expr {$band == 0 ? 0.45 : 1.71}]
    if {$end eq "bottom"} {
        set target [expr {$y - $edge - 1.2}]
    } else {
        set target [expr {$y + $edge + 1.2}]
    }
    wire metal1 0.5 $x $y $x $target
    via_stack $x $target 3
    return [list $x $target]
}

# Main resistor array
# Rtop of both branches alternates unit by unit in three rows of 59. The nulling
# resistor starts the bottom row and Rptat sits in the middle of the middle row.
# The Rtop chains step between rows at the row ends, so the top row swaps the
# column parity to give each chain 83 units.
set main_columns 59
set main_rows {}
for {set row 0} {$row < 3} {incr row} {
    set chains {}
    for {set column 1} {$column <= $main_columns} {incr column} {
        if {$row == 0 && $column <= 3} {
            lappend chains RZ
        } elseif {$row == 1 && $column >= 26 && $column <= 33} {
            lappend chains RP
        } elseif {($column + ($row == 2)) % 2 == 0} {
            lappend chains RTA
        } else {
            lappend chains RTB
        }
    }
    lappend main_rows $chains
}
set main_x 6.0
set main_y 70.0
set main [resistor_array $main_x $main_y 20 $main_rows \
              {RTA bottom RTB bottom RP top RZ bottom} {RTA 0 RTB 1 RP 1 RZ 0}]
set main_right [expr {$main_x + ($main_columns + 1) * $unit_pitch + $unit_width}]
set main_top [expr {$main_y + 3 * [unit_height 20] + 2 * $row_gap}]
guard_ring [expr {$main_x - 3.0}] [expr {$main_y - 3.0}] [expr {$main_right + 3.0}] [expr {$main_top + 3.0}]
puts "main array $main"

# Output divider
set divider_y 10.0
set rdt_x 190.0
set rdt [resistor_array $rdt_x $divider_y 20 [list [lrepeat 22 RDT]] {RDT bottom} {RDT 0}]
set rdt_right [expr {$rdt_x + 23 * $unit_pitch + $unit_width}]
guard_ring [expr {$rdt_x - 3.0}] [expr {$divider_y - 3.0}] [expr {$rdt_right + 3.0}] [expr {$divider_y + [unit_height 20] + 3.0}]
set rdb_x 250.0
set rdb [resistor_array $rdb_x $divider_y 200 [list [lrepeat 74 RDB]] {RDB bottom} {RDB 0}]
set rdb_right [expr {$rdb_x + 75 * $unit_pitch + $unit_width}]
guard_ring [expr {$rdb_x - 3.0}] [expr {$divider_y - 3.0}] [expr {$rdb_right + 3.0}] [expr {$divider_y + [unit_height 200] + 3.0}]

# pnp array
set pnp_x 145.0
set pnp_y 90.0
set pnp [pnp_array $pnp_x $pnp_y]
set pnp_span [lindex $pnp 4]
guard_ring [expr {$pnp_x - 2.5}] [expr {$pnp_y - 2.5}] [expr {$pnp_x + $pnp_span + 2.5}] [expr {$pnp_y + $pnp_span + 2.5}]

# Write the layout
select top cell

gds write bgr_core.gds
puts "bgr_core written"
quit -noprompt
