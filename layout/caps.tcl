# First integrator capacitor array

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ::caps {
    namespace import ::draw::*
}

# One 25 fF unit at a 5.47 um pitch, ten columns in rows, with a dummy ring, a dummy row on each side of
# the two Cr rows, and a grounded Metal5 plane under the Cr rows. Each P capacitor's rows mirror its N
# twin's about the centre line: Ci1P takes rows 1, 2, 9 and 10 above the centre and 4 to 7 below it, two
# sets with equal sums, so its centroid is at the centre and no Ci1P row lies beside a Ci1N row. The Cs
# rows are split at the centre column, P on one side and N on the other, so both Cs keep their centroid at
# the centre too.
proc ::caps::draw {} {
    load int1_caps
    box -100 -100 200 200
    select area
    delete
    select clear
    snap internal
    set unit [magic::gencell_makecell sg13g2::cap_cmim w 4.03 l 4.03]

    set width 82.76
    set height 148.86
    set ring_x 18.115
    set right_x 80.145
    set column_x {25.445 30.915 36.385 41.855 47.325 52.795 58.265 63.735 69.205 74.675}
    set x0 [lindex $column_x 0]
    set x4 [lindex $column_x 4]
    set x5 [lindex $column_x 5]
    set x9 [lindex $column_x 9]

    # Rows from the bottom: name, height, top and bottom plate nets of the left and right halves
    set rows {
        ring_bottom 2.615 {} {}
        d10 8.085 {VGP X1N} {VGP X1N}
        d9 13.555 {VGP X1N} {VGP X1N}
        d8 19.025 {TOPN BOTN} {TOPP BOTP}
        d7 24.495 {VGN X1P} {VGN X1P}
        d6 29.965 {VGN X1P} {VGN X1P}
        d5 35.435 {VGN X1P} {VGN X1P}
        d4 40.905 {VGN X1P} {VGN X1P}
        d3 46.375 {TOPN BOTN} {TOPP BOTP}
        d2 51.845 {VGP X1N} {VGP X1N}
        d1 57.315 {VGP X1N} {VGP X1N}
        shield_low 63.145 {} {}
        cr_low 71.695 {} {}
        cr_high 77.165 {} {}
        shield_high 85.715 {} {}
        u1 91.545 {VGN X1P} {VGN X1P}
        u2 97.015 {VGN X1P} {VGN X1P}
        u3 102.485 {TOPP BOTP} {TOPN BOTN}
        u4 107.955 {VGP X1N} {VGP X1N}
        u5 113.425 {VGP X1N} {VGP X1N}
        u6 118.895 {VGP X1N} {VGP X1N}
        u7 124.365 {VGP X1N} {VGP X1N}
        u8 129.835 {TOPP BOTP} {TOPN BOTN}
        u9 135.305 {VGN X1P} {VGN X1P}
        u10 140.775 {VGN X1P} {VGN X1P}
        ring_top 146.245 {} {}
    }

    # Metal4 buses left of the array, each 0.9 um wide
    array set bus {BOTP 4.85 TOPP 6.25 X1P 7.65 VGN 9.05 VGP 10.45 X1N 11.85 TOPN 13.25 BOTN 14.65}

    # Units
    puts "int1_caps: placing units"
    foreach {name y left right} $rows {
        foreach x [concat $ring_x $column_x $right_x] k {l 0 1 2 3 4 5 6 7 8 9 r} {
            box $x $y $x $y
            getcell $unit child 0 0 parent $x $y
            identify ${name}_$k
        }
    }
    select clear

    # Ring and dummies: Metal5 frame, TopMetal1 straps tied to it, and the plane under the Cr rows on its
    # ground bus
    rect m5 [expr {$ring_x - 2.615}] 0 [expr {$ring_x + 2.615}] $height
    rect m5 [expr {$right_x - 2.615}] 0 [expr {$right_x + 2.615}] $height
    rect m5 [expr {$ring_x - 2.615}] 0 [expr {$right_x + 2.615}] 5.23
    rect m5 [expr {$ring_x - 2.615}] [expr {$height - 5.23}] [expr {$right_x + 2.615}] $height
    rect m5 2.0 60.53 [expr {$right_x + 2.615}] 88.33
    rect m6 [expr {$right_x - 1.815}] 0.8 [expr {$right_x + 1.815}] [expr {$height - 0.8}]
    foreach {low high} {0.8 64.96 69.88 78.98 83.9 148.06} {
        rect m6 [expr {$ring_x - 1.815}] $low [expr {$ring_x + 1.815}] $high
    }
    foreach y {2.615 63.145 85.715 146.245} {
        rect m6 [expr {$ring_x - 1.815}] [expr {$y - 1.815}] [expr {$right_x + 1.815}] [expr {$y + 1.815}]
    }
    foreach y {2.615 71.695 146.245} {
        rect via5 21.47 [expr {$y - 0.31}] 22.09 [expr {$y + 0.31}]
    }
    rect m4 2.8 60.83 3.8 88.03
    for {set y 61.53} {$y < 87.5} {set y [expr {$y + 2.0}]} {
        rect via4 3.2 [expr {$y - 0.1}] 3.4 [expr {$y + 0.1}]
    }

    # Capacitor rows: straps, then each half's plates down to Metal3 wires at 0.61 um above the row (top
    # plate) and 2.1 um below it (bottom plate)
    puts "int1_caps: strapping rows"
    foreach {name y left right} $rows {
        if {$left eq ""} continue
        if {$left eq $right} {
            rect m5 [expr {$x0 - 2.615}] [expr {$y - 2.615}] [expr {$x9 + 2.615}] [expr {$y + 2.615}]
            rect m6 [expr {$x0 - 3.875}] [expr {$y - 1.815}] [expr {$x9 + 1.815}] [expr {$y + 1.815}]
        } else {
            rect m5 [expr {$x0 - 2.615}] [expr {$y - 2.615}] [expr {$x4 + 2.615}] [expr {$y + 2.615}]
            rect m6 [expr {$x0 - 3.875}] [expr {$y - 1.815}] [expr {$x4 + 1.815}] [expr {$y + 1.815}]
            rect m5 [expr {$x5 - 2.615}] [expr {$y - 2.615}] [expr {$x9 + 2.615}] [expr {$y + 2.615}]
            rect m6 [expr {$x5 - 1.815}] [expr {$y - 1.815}] [expr {$x9 + 1.815}] [expr {$y + 1.815}]
        }
        lassign $left top bottom

        # Top plate through an island of Metal5 beside the row
        set track [expr {$y + 0.61}]
        rect m5 [expr {$x0 - 3.555}] [expr {$y - 0.31}] [expr {$x0 - 2.935}] [expr {$track + 0.15}]
        rect via5 [expr {$x0 - 3.555}] [expr {$y - 0.31}] [expr {$x0 - 2.935}] [expr {$y + 0.31}]
        rect m4 [expr {$x0 - 4.15}] [expr {$track - 0.15}] [expr {$x0 - 3.095}] [expr {$track + 0.15}]
        rect via4 [expr {$x0 - 3.345}] [expr {$track - 0.1}] [expr {$x0 - 3.145}] [expr {$track + 0.1}]
        rect via3 [expr {$x0 - 4.1}] [expr {$track - 0.1}] [expr {$x0 - 3.9}] [expr {$track + 0.1}]
        h m3 $track $bus($top) [expr {$x0 - 4.0}]
        via $bus($top) $track 3 4

        # Bottom plate from a tab, its via 0.81 um clear of the MIM
        set track [expr {$y - 2.1}]
        rect m5 [expr {$x0 - 3.075}] [expr {$y - 2.615}] [expr {$x0 - 2.615}] [expr {$y - 1.6}]
        rect m4 [expr {$x0 - 4.15}] [expr {$track - 0.15}] [expr {$x0 - 2.775}] [expr {$track + 0.15}]
        rect via4 [expr {$x0 - 3.025}] [expr {$track - 0.1}] [expr {$x0 - 2.825}] [expr {$track + 0.1}]
        rect via3 [expr {$x0 - 4.1}] [expr {$track - 0.1}] [expr {$x0 - 3.9}] [expr {$track + 0.1}]
        h m3 $track $bus($bottom) [expr {$x0 - 4.0}]
        via $bus($bottom) $track 3 4

        # The right half of a Cs row returns over the left half: its top plate on TopMetal2 to an island
        # over its bus, its bottom plate on Metal2 under the left half, far below its twin's plate, and
        # Metal3 to its bus
        if {$left ne $right} {
            lassign $right top bottom
            set xv [expr {$x5 + 2.735}]
            rect via6 [expr {$xv - 0.95}] [expr {$y - 0.95}] [expr {$xv + 0.95}] [expr {$y + 0.95}]
            rect m7 [expr {$bus($top) - 1.0}] [expr {$y - 1.0}] [expr {$xv + 1.0}] [expr {$y + 1.0}]
            rect via6 [expr {$bus($top) - 0.95}] [expr {$y - 0.95}] [expr {$bus($top) + 0.95}] [expr {$y + 0.95}]
            rect m6 [expr {$bus($top) - 0.95}] [expr {$y - 0.95}] [expr {$bus($top) + 0.95}] [expr {$y + 0.95}]
            rect via5 [expr {$bus($top) - 0.31}] [expr {$y - 0.31}] [expr {$bus($top) + 0.31}] [expr {$y + 0.31}]
            rect m5 [expr {$bus($top) - 0.42}] [expr {$y - 0.42}] [expr {$bus($top) + 0.42}] [expr {$y + 0.42}]
            rect via4 [expr {$bus($top) - 0.1}] [expr {$y - 0.1}] [expr {$bus($top) + 0.1}] [expr {$y + 0.1}]

            set track [expr {$y - 1.4}]
            rect via4 [expr {$x5 - 0.1}] [expr {$track - 0.1}] [expr {$x5 + 0.1}] [expr {$track + 0.1}]
            via $x5 $track 2 4
            h m2 $track [expr {$x0 - 4.0}] $x5
            via [expr {$x0 - 4.0}] $track 2 3
            h m3 $track $bus($bottom) [expr {$x0 - 4.0}]
            via $bus($bottom) $track 3 4
        }
    }

    # Cr: one unit in each Cr row, its bottom plate cut out of the plane and its top plate out along a
    # channel of its own over the plane, so it passes no bottom plate but its own
    puts "int1_caps: drawing Cr"
    foreach {y x direction} [list 71.695 $x4 -1 77.165 $x5 1] {
        rect m6 [expr {$ring_x - 1.815}] [expr {$y - 1.815}] [expr {$x - 3.655}] [expr {$y + 1.815}]
        rect m6 [expr {$x + 3.655}] [expr {$y - 1.815}] [expr {$right_x + 1.815}] [expr {$y + 1.815}]
        box [expr {$x - 2.855}] [expr {$y - 2.855}] [expr {$x + 2.855}] [expr {$y + 2.855}]
        erase m5
        box [expr {$x - 0.54}] [expr {$y + $direction * 2.615}] [expr {$x + 0.54}] [expr {$y + $direction * 3.315}]
        erase m5
        rect m5 [expr {$x - 2.615}] [expr {$y - 2.615}] [expr {$x + 2.615}] [expr {$y + 2.615}]
        rect m5 [expr {$x - 0.3}] [expr {$y + $direction * 2.615}] [expr {$x + 0.3}] [expr {$y + $direction * 3.075}]

        # Top plate along its channel to the left edge
        set near [expr {$y + $direction * 3.455}]
        set far [expr {$y + $direction * 5.095}]
        set wire [expr {$y + $direction * 4.275}]
        rect m6 [expr {$x - 0.82}] [expr {$y + $direction * 1.815}] [expr {$x + 0.82}] $near
        rect m6 0.3 $near [expr {$x + 0.82}] $far
        rect m5 0.3 [expr {$wire - 0.31}] 1.31 [expr {$wire + 0.31}]
        rect via5 0.69 [expr {$wire - 0.31}] 1.31 [expr {$wire + 0.31}]
        rect m4 0.05 [expr {$wire - 0.15}] 0.6 [expr {$wire + 0.15}]
        rect via4 0.35 [expr {$wire - 0.1}] 0.55 [expr {$wire + 0.1}]
        rect via3 0.1 [expr {$wire - 0.1}] 0.3 [expr {$wire + 0.1}]
        rect m3 0 [expr {$wire - 0.4}] 1.0 [expr {$wire + 0.4}]

        # Bottom plate on Metal4 under the plane, to Metal2 under a grounded Metal3 shield
        set line [expr {$y + $direction * 2.925}]
        rect via4 [expr {$x - 0.1}] [expr {$line - 0.1}] [expr {$x + 0.1}] [expr {$line + 0.1}]
        h m4 $line [expr {$x0 - 4.0}] $x
        rect via3 [expr {$x0 - 4.1}] [expr {$line - 0.1}] [expr {$x0 - 3.9}] [expr {$line + 0.1}]
        rect m3 [expr {$x0 - 4.8}] [expr {$line - 0.15}] [expr {$x0 - 3.85}] [expr {$line + 0.15}]
        rect via2 [expr {$x0 - 4.7}] [expr {$line - 0.1}] [expr {$x0 - 4.5}] [expr {$line + 0.1}]
        rect m2 0.45 [expr {$line - 0.15}] [expr {$x0 - 4.45}] [expr {$line + 0.15}]
        rect via2 0.5 [expr {$line - 0.1}] 0.7 [expr {$line + 0.1}]
        rect m3 0 [expr {$line - 0.4}] 1.0 [expr {$line + 0.4}]
        rect m3 2.4 [expr {$line - 1.2}] 16.0 [expr {$line + 1.2}]
        rect via3 3.2 [expr {$line - 0.1}] 3.4 [expr {$line + 0.1}]
    }

    # Buses, from the lowest to the highest wire each, and pins on the left edge where the switches meet them
    foreach {net low high} {
        BOTP 17.625 127.735 TOPP 19.025 130.445 X1P 22.395 138.675 VGN 25.105 141.385
        VGP 8.695 124.975 X1N 5.985 122.265 TOPN 19.635 129.835 BOTN 16.925 128.435
    } {
        rect m4 [expr {$bus($net) - 0.45}] [expr {$low - 0.3}] [expr {$bus($net) + 0.45}] [expr {$high + 0.3}]
    }
    foreach {net y} {
        X1P 22.995 X1N 23.595 BOTP 24.195 BOTN 25.705 BOTP 36.645 BOTP 42.115 TOPP 53.055 VGN 53.655
        TOPN 90.045 VGP 90.645 BOTN 96.715 BOTN 109.165
    } {
        h m3 $y 0.15 $bus($net)
        via $bus($net) $y 3 4
        pin $net m3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
    h m3 62.0 0.15 3.3
    rect via3 3.2 61.9 3.4 62.1
    pin AVSS m3 0 61.85 0.6 62.15
    foreach {net y} {RTOPP 67.42 RBOTP 68.77 RBOTN 80.09 RTOPN 81.44} {
        pin $net m3 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
    }

    select top cell
    save int1_caps
    writeall force $unit
    puts "int1_caps: $width x $height um"
}
