# First integrator capacitor array

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ::int1_caps {
    variable pitch 5.47
    variable pad_half 1.815
    variable plate_half 2.615
    variable columns 10

    # The rows next to the plane sit 0.36 um further out, since Metal5 wider
    # than 10 um needs 0.6 um to other Metal5 (M5.f).
    variable plane_pitch 5.83
    variable channel_pitch 8.55
    variable escape_pitch 7.33
    variable ring_left 15.5

    variable bus_first 4.4
    variable bus_pitch 1.4
    variable bus_width 0.9
    variable bus_order {BOTP TOPP X1P VGN VGP X1N TOPN BOTN}
    variable avss_bus {2.8 3.8}
    variable plane_left 2.0

    # Metal3 tracks of a row, from its centre: top plate, bottom plate, pin
    variable top_track 0.61
    variable bottom_track -2.1
    variable pin_track -0.745

    # Capacitor of the rows at each distance from the centre, outward. Ci1P
    # and Ci1N take distances with equal sums and equal sums of squares, and
    # meet only once in each half, which keeps X1P and X1N rows apart.
    variable row_caps {ci1p csp ci1n ci1n ci1n ci1p ci1p ci1p csn ci1n}
    variable nets {
        ci1p {VGN X1P} ci1n {VGP X1N} csp {TOPP BOTP} csn {TOPN BOTN}
        crp {RTOPP RBOTP} crn {RTOPN RBOTN}
    }

    # Row whose free track carries each bus to its pin, P side below the
    # centre and N side above
    variable pin_rows {VGN 9 X1P 8 TOPP 7 BOTP 6 VGP 14 X1N 15 TOPN 16 BOTN 17}
}

namespace eval ::int1_caps {
    namespace import ::draw::on_grid ::draw::rect ::draw::pin
}

proc ::int1_caps::set_box {x0 y0 x1 y1} {
    box [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
        [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
}

proc ::int1_caps::erase_rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    erase $layer
}

# Place a square cut of the given drawn size
proc ::int1_caps::cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::int1_caps::place {unit name x y} {
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $unit child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
    select clear
}

# Lay out the rows from the bottom: {name y kind cap}
proc ::int1_caps::row_plan {} {
    variable pitch
    variable plane_pitch
    variable channel_pitch
    variable row_caps
    variable plate_half

    set plan {}
    set y $plate_half
    lappend plan [list ring_bottom $y ring {}]
    for {set row 0} {$row < 10} {incr row} {
        set y [expr {$y + $pitch}]
        lappend plan [list row$row $y cap [lindex $row_caps [expr {9 - $row}]]]
    }
    foreach {name step kind cap} [list \
            shield_low $plane_pitch dummy {} \
            cr_low $channel_pitch cr crp \
            cr_high $pitch cr crn \
            shield_high $channel_pitch dummy {}] {
        set y [expr {$y + $step}]
        lappend plan [list $name $y $kind $cap]
    }
    for {set row 14} {$row < 24} {incr row} {
        set step [expr {$row == 14 ? $plane_pitch : $pitch}]
        set y [expr {$y + $step}]
        lappend plan [list row$row $y cap [lindex $row_caps [expr {$row - 14}]]]
    }
    lappend plan [list ring_top [expr {$y + $pitch}] ring {}]
    return $plan
}

proc ::int1_caps::draw {} {
    variable pitch
    variable pad_half
    variable plate_half
    variable columns
    variable escape_pitch
    variable ring_left
    variable bus_first
    variable bus_pitch
    variable bus_width
    variable bus_order
    variable avss_bus
    variable plane_left
    variable nets
    variable pin_rows
    variable top_track
    variable bottom_track
    variable pin_track

    # Clear what an earlier run saved, since load reads the old cell back
    load int1_caps
    set caller_snap [snap]
    snap internal
    select top cell
    select area
    delete
    select clear
    set unit [magic::gencell_makecell sg13g2::cap_cmim w 4.03 l 4.03]

    # Set the column and row coordinates
    set ring_x [expr {$ring_left + $plate_half}]
    set x0 [expr {$ring_x + $escape_pitch}]
    for {set column 0} {$column <= $columns} {incr column} {
        set column_x($column) [expr {$x0 + $column * $pitch}]
    }
    set right_x $column_x($columns)
    set width [expr {$right_x + $plate_half}]
    set plan [row_plan]
    foreach entry $plan {
        lassign $entry name y kind cap
        set row_y($name) $y
        set row_cap($name) $cap
    }
    set height [expr {$row_y(ring_top) + $plate_half}]
    set centre_y [expr {($row_y(cr_low) + $row_y(cr_high)) / 2.0}]
    set plane_bottom [expr {$row_y(shield_low) - $plate_half}]
    set plane_top [expr {$row_y(shield_high) + $plate_half}]
    set cr_column(crp) 4
    set cr_column(crn) 5

    # Place the units
    puts "int1_caps: placing units"
    foreach entry $plan {
        lassign $entry name y kind cap
        place $unit ${name}_ring_left $ring_x $y
        place $unit ${name}_ring_right $right_x $y
        for {set column 0} {$column < $columns} {incr column} {
            set instance ${name}_$column
            if {$kind eq "cr" && $column == $cr_column($cap)} {
                set instance $cap
            }
            place $unit $instance $column_x($column) $y
        }
    }

    # Draw the ring on Metal5 and TopMetal1
    set outer_left [expr {$ring_x - $plate_half}]
    set outer_right [expr {$right_x + $plate_half}]
    foreach name {ring_bottom ring_top} {
        set y $row_y($name)
        rect m5 $outer_left [expr {$y - $plate_half}] $outer_right [expr {$y + $plate_half}]
        rect m6 [expr {$ring_x - $pad_half}] [expr {$y - $pad_half}] \
            [expr {$right_x + $pad_half}] [expr {$y + $pad_half}]
    }
    foreach x [list $ring_x $right_x] {
        rect m5 [expr {$x - $plate_half}] 0 [expr {$x + $plate_half}] $height
    }
    rect m6 [expr {$right_x - $pad_half}] [expr {$row_y(ring_bottom) - $pad_half}] \
        [expr {$right_x + $pad_half}] [expr {$row_y(ring_top) + $pad_half}]

    # Break the left ring strap where the Cr channels cross it
    foreach {low high} {ring_bottom shield_low cr_low cr_high shield_high ring_top} {
        rect m6 [expr {$ring_x - $pad_half}] [expr {$row_y($low) - $pad_half}] \
            [expr {$ring_x + $pad_half}] [expr {$row_y($high) + $pad_half}]
    }

    # Draw the grounded plane under the Cr rows and channels
    rect m5 $plane_left $plane_bottom $outer_right $plane_top

    # Strap the capacitor rows and draw their escapes
    puts "int1_caps: strapping rows"
    foreach entry $plan {
        lassign $entry name y kind cap
        if {$kind ne "cap"} {continue}
        rect m5 [expr {$x0 - $plate_half}] [expr {$y - $plate_half}] \
            [expr {$column_x(9) + $plate_half}] [expr {$y + $plate_half}]
        rect m6 [expr {$x0 - 3.875}] [expr {$y - $pad_half}] \
            [expr {$column_x(9) + $pad_half}] [expr {$y + $pad_half}]

        # Drop the top plate through an island beside the row
        set track [expr {$y + $top_track}]
        rect m5 [expr {$x0 - 3.555}] [expr {$y - 0.31}] [expr {$x0 - 2.935}] [expr {$track + 0.15}]
        rect m4 [expr {$x0 - 4.15}] [expr {$track - 0.15}] [expr {$x0 - 3.095}] [expr {$track + 0.15}]
        cut via5 [expr {$x0 - 3.245}] $y 0.62
        cut via4 [expr {$x0 - 3.245}] $track 0.2
        cut via3 [expr {$x0 - 4.0}] $track 0.2

        # Drop the bottom plate from a tab, 0.81 um clear of the MIM (MIM.i)
        set track [expr {$y + $bottom_track}]
        rect m5 [expr {$x0 - 3.075}] [expr {$y - $plate_half}] [expr {$x0 - 2.615}] [expr {$y - 1.6}]
        rect m4 [expr {$x0 - 4.15}] [expr {$track - 0.15}] [expr {$x0 - 2.775}] [expr {$track + 0.15}]
        cut via4 [expr {$x0 - 2.925}] $track 0.2
        cut via3 [expr {$x0 - 4.0}] $track 0.2
    }

    # Strap the dummy rows into the ring
    foreach name {shield_low shield_high} {
        set y $row_y($name)
        rect m6 [expr {$ring_x - $pad_half}] [expr {$y - $pad_half}] \
            [expr {$right_x + $pad_half}] [expr {$y + $pad_half}]
    }

    # Split the Cr rows around their unit and cut its bottom plate out of the
    # plane. Each Cr top plate leaves over the plane in a channel of its own,
    # so it passes no bottom plate but its own.
    puts "int1_caps: drawing Cr"
    foreach {name direction} {cr_low -1 cr_high 1} {
        set y $row_y($name)
        set cap $row_cap($name)
        set x $column_x($cr_column($cap))
        rect m6 [expr {$ring_x - $pad_half}] [expr {$y - $pad_half}] \
            [expr {$x - $pitch + $pad_half}] [expr {$y + $pad_half}]
        rect m6 [expr {$x + $pitch - $pad_half}] [expr {$y - $pad_half}] \
            [expr {$right_x + $pad_half}] [expr {$y + $pad_half}]

        set edge [expr {$y + $direction * $plate_half}]
        set tab_end [expr {$y + $direction * 3.075}]
        set clear_end [expr {$y + $direction * 3.315}]
        erase_rect m5 [expr {$x - 2.855}] [expr {$y - 2.855}] [expr {$x + 2.855}] [expr {$y + 2.855}]
        erase_rect m5 [expr {$x - 0.54}] $edge [expr {$x + 0.54}] $clear_end
        rect m5 [expr {$x - $plate_half}] [expr {$y - $plate_half}] \
            [expr {$x + $plate_half}] [expr {$y + $plate_half}]
        rect m5 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] $tab_end

        # Run the top plate out along its channel
        set wire_near [expr {$y + $direction * 3.455}]
        set wire_far [expr {$y + $direction * 5.095}]
        rect m6 [expr {$x - 0.82}] [expr {$y + $direction * $pad_half}] [expr {$x + 0.82}] $wire_near
        rect m6 0.3 $wire_near [expr {$x + 0.82}] $wire_far
        set wire_y($cap) [expr {($wire_near + $wire_far) / 2.0}]

        # Run the bottom plate out on Metal4 under the plane
        set line_y [expr {$y + $direction * 2.925}]
        rect m4 [expr {$x0 - 4.15}] [expr {$line_y - 0.15}] [expr {$x + 0.15}] [expr {$line_y + 0.15}]
        set line($cap) $line_y
    }

    # Draw the buses
    set bus_x {}
    set index 0
    foreach net $bus_order {
        dict set bus_x $net [expr {$bus_first + $index * $bus_pitch}]
        incr index
    }
    foreach net $bus_order {set bus_span($net) {}}
    foreach entry $plan {
        lassign $entry name y kind cap
        if {$kind ne "cap"} {continue}
        lassign [dict get $nets $cap] top bottom
        lappend bus_span($top) [expr {$y + $top_track}]
        lappend bus_span($bottom) [expr {$y + $bottom_track}]
    }
    dict for {net row} $pin_rows {
        lappend bus_span($net) [expr {$row_y(row$row) + $pin_track}]
    }
    foreach net $bus_order {
        set ys [lsort -real $bus_span($net)]
        set x [dict get $bus_x $net]
        rect m4 $x [expr {[lindex $ys 0] - 0.3}] [expr {$x + $bus_width}] [expr {[lindex $ys end] + 0.3}]
    }
    lassign $avss_bus avss_left avss_right
    set shield_end [expr {[dict get $bus_x [lindex $bus_order end]] + $bus_width + 0.9}]
    rect m4 $avss_left [expr {$plane_bottom + 0.3}] $avss_right [expr {$plane_top - 0.3}]

    # Run each escape to its bus
    foreach entry $plan {
        lassign $entry name y kind cap
        if {$kind ne "cap"} {continue}
        foreach net [dict get $nets $cap] offset [list $top_track $bottom_track] {
            set track [expr {$y + $offset}]
            set bus [dict get $bus_x $net]
            rect m3 $bus [expr {$track - 0.15}] [expr {$x0 - 3.85}] [expr {$track + 0.15}]
            cut via3 [expr {$bus + $bus_width / 2.0}] $track 0.2
        }
    }

    # Bring each bus to its pin on the track between two escapes
    set pins {}
    dict for {net row} $pin_rows {
        set y [expr {$row_y(row$row) + $pin_track}]
        set bus [dict get $bus_x $net]
        rect m3 0 [expr {$y - 0.15}] [expr {$bus + $bus_width}] [expr {$y + 0.15}]
        cut via3 [expr {$bus + $bus_width / 2.0}] $y 0.2
        pin $net m3 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
        lappend pins $net [list m3 0 [on_grid $y]]
    }

    # Bring the Cr plates to pins at the left edge
    foreach cap {crp crn} {
        lassign [dict get $nets $cap] top bottom
        set y $line($cap)
        cut via4 $column_x($cr_column($cap)) $y 0.2
        cut via3 [expr {$x0 - 4.0}] $y 0.2
        rect m3 [expr {$x0 - 4.8}] [expr {$y - 0.15}] [expr {$x0 - 3.85}] [expr {$y + 0.15}]
        cut via2 [expr {$x0 - 4.6}] $y 0.2
        rect m2 0.45 [expr {$y - 0.15}] [expr {$x0 - 4.45}] [expr {$y + 0.15}]
        cut via2 0.6 $y 0.2
        pin $bottom m3 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
        lappend pins $bottom [list m3 0 [on_grid $y]]

        # Shield the bottom plate from the buses it passes under
        rect m3 2.4 [expr {$y - 1.2}] $shield_end [expr {$y + 1.2}]
        cut via3 [expr {($avss_left + $avss_right) / 2.0}] $y 0.2

        set y $wire_y($cap)
        rect m5 0.3 [expr {$y - 0.31}] 1.31 [expr {$y + 0.31}]
        rect m4 0.05 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
        pin $top m3 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
        lappend pins $top [list m3 0 [on_grid $y]]
        cut via5 1.0 $y 0.62
        cut via4 0.45 $y 0.2
        cut via3 0.2 $y 0.2
    }

    # Tie the dummy top plates to the ring Metal5 in the escape gap
    set tie_x [expr {($ring_x + $x0) / 2.0}]
    foreach name {ring_bottom cr_low ring_top} {
        cut via5 $tie_x $row_y($name) 0.62
    }

    # Tie the plane to the ground bus and pin it
    for {set y [expr {$plane_bottom + 1.0}]} {$y < $plane_top - 1.0} {set y [expr {$y + 2.0}]} {
        cut via4 [expr {($avss_left + $avss_right) / 2.0}] $y 0.2
    }
    pin AVSS m3 0 [expr {$centre_y - 0.4}] $avss_right [expr {$centre_y + 0.4}]
    cut via3 [expr {($avss_left + $avss_right) / 2.0}] $centre_y 0.2
    lappend pins AVSS [list m3 0 [on_grid $centre_y]]

    select top cell
    save int1_caps
    writeall force $unit
    snap $caller_snap
    puts "int1_caps: [on_grid $width] x [on_grid $height] um"
    return [dict create width [on_grid $width] height [on_grid $height] pins $pins]
}

proc int1_caps {} {
    return [::int1_caps::draw]
}
