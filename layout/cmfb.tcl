# First integrator CMFB layout

# The row helpers live with the OTA
source [file join [file dirname [info script]] ota.tcl]

# Bring a MIM column's top plate (TopMetal1) down to Metal2 at x, above the column
proc ::int1_rows::top_plate_stack {cx top x} {
    rect m6 [expr {$cx - 0.82}] [expr {$top - 0.1}] [expr {$cx + 0.82}] [expr {$top + 2.9}]
    rect via5 [expr {$cx - 0.31}] [expr {$top + 1.9}] [expr {$cx + 0.31}] [expr {$top + 2.52}]
    rect m5 [expr {$x - 0.2}] [expr {$top + 1.9}] [expr {$cx + 0.31}] [expr {$top + 2.52}]
    stack_down $x [expr {$top + 2.21}] 1
}

# Bring a MIM column's bottom plate (Metal5) down to Metal2 at x, below the column
proc ::int1_rows::bottom_plate_stack {cx bottom x} {
    rect m5 [expr {$cx - 0.5}] [expr {$bottom - 2.0}] [expr {$cx + 0.5}] [expr {$bottom + 0.1}]
    rect m5 [expr {$cx - 0.5}] [expr {$bottom - 2.0}] [expr {$x + 0.2}] [expr {$bottom - 1.4}]
    stack_down $x [expr {$bottom - 1.7}] -1
}

# Step Via4, Via3 and Via2 by 0.6 um in y, so no two vias stack; return the Via2 y
proc ::int1_rows::stack_down {x y step} {
    for {set index 0} {$index < 3} {incr index} {
        set yv [expr {$y + $index * 0.6 * $step}]
        set cut [lindex {via4 via3 via2} $index]
        set metal [lindex {m4 m3} $index]
        rect $cut [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]
        if {$index < 2} {
            set next [expr {$yv + 0.6 * $step}]
            rect $metal [expr {$x - 0.15}] [expr {min($yv, $next) - 0.15}] \
                [expr {$x + 0.15}] [expr {max($yv, $next) + 0.15}]
        }
    }
    rect m2 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
    return $yv
}

# Draw the CMFB of the first integrator (cmfb at s=4) as cell int1_cmfb
proc int1_cmfb {} {
    load int1_cmfb
    select top cell
    select area
    delete
    select clear

    # Transmission gates: NMOS halves below, PMOS halves above
    set gates_n [list \
        [list tna1 n 2 0.13 2 {TP VCM TN} PA AVSS 0] \
        [list tna2 n 2 0.13 2 {BP VBCM BN} PA AVSS 0] \
        [list tnb1 n 2 0.13 1 {TP OUTP} PB AVSS 0] \
        [list tnb2 n 2 0.13 1 {TN OUTN} PB AVSS 0] \
        [list tnb3 n 2 0.13 2 {BP CMC BN} PB AVSS 0]]
    set gates_p [list \
        [list tpa1 p 2 0.13 2 {TP VCM TN} PAB AVDD 0] \
        [list tpa2 p 2 0.13 2 {BP VBCM BN} PAB AVDD 0] \
        [list tpb1 p 2 0.13 1 {TP OUTP} PBB AVDD 0] \
        [list tpb2 p 2 0.13 1 {TN OUTN} PBB AVDD 0] \
        [list tpb3 p 2 0.13 2 {BP CMC BN} PBB AVDD 0]]

    # MIM columns of four units: {top plate, bottom plate}
    set columns {{OUTP CMC} {OUTN CMC} {TP BP} {TN BN} {OUTN CMC} {OUTP CMC}}
    set column_width 5.23
    set column_gap 0.6
    set array_width [expr {[llength $columns] * ($column_width + $column_gap) - $column_gap}]
    set array_bottom 4.9
    set column_height 23.32

    set rows [list [list down $gates_n] [list up $gates_p]]
    set result [::int1_rows::draw_stack $rows 2.0 {OUTP OUTN VCM VBCM CMC PA PAB PB PBB} \
        [dict create spine_side right extra_width [expr {$array_width + 1.2}] \
            min_height [expr {$array_bottom + $column_height + 3.7 + 0.4 + 1.2}]]]
    set spines [dict get $result spines]

    # Plate tracks run in the row bands, where the spine region has no Metal1
    lassign [dict get $result row_base] band_n band_p
    set track_y {}
    foreach net {CMC BP BN} slot {0 1 2} {
        dict set track_y $net [expr {$band_n + 0.9 + $slot * 0.6}]
    }
    foreach net {OUTP OUTN TP TN} slot {0 1 2 3} {
        dict set track_y $net [expr {$band_p + 0.9 + $slot * 0.6}]
    }

    # Place the columns and take each plate down to its track
    set x [expr {[dict get $result spine_right] + 0.4}]
    set reach {}
    set count 0
    foreach column $columns {
        lassign $column top_net bottom_net
        set name mim$count
        incr count
        box $x $array_bottom $x $array_bottom
        magic::gencell sg13g2::cap_cmim $name w 4.03 l 4.03 nx 1 ny 4 doports 0
        select cell $name
        move to [::int1_rows::on_grid $x] $array_bottom
        set bounds [box values]
        select clear
        set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
        set top [lindex $bounds 3]
        set bottom [lindex $bounds 1]

        set xt [expr {$cx - 1.4}]
        ::int1_rows::top_plate_stack $cx $top $xt
        set yt [dict get $track_y $top_net]
        ::int1_rows::rect m2 [expr {$xt - 0.15}] $yt [expr {$xt + 0.15}] [expr {$top + 2.21 + 1.2}]
        ::int1_rows::via1 $xt $yt
        dict lappend reach $top_net $xt

        set xb [expr {$cx + 1.4}]
        ::int1_rows::bottom_plate_stack $cx $bottom $xb
        set yb [dict get $track_y $bottom_net]
        ::int1_rows::rect m2 [expr {$xb - 0.15}] [expr {$bottom - 1.7 - 1.2}] [expr {$xb + 0.15}] $yb
        ::int1_rows::via1 $xb $yb
        dict lappend reach $bottom_net $xb

        set x [expr {$x + $column_width + $column_gap}]
    }

    # Plate tracks back to the spines
    dict for {net xs} $reach {
        set xs_spine [dict get $spines $net]
        set y [dict get $track_y $net]
        ::int1_rows::rect m1 [expr {$xs_spine - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
        ::int1_rows::via1 $xs_spine $y
    }

    # Name the inner plate nets, which a testbench forces
    foreach net {TP TN BP BN} {
        set xs_spine [dict get $spines $net]
        set y [dict get $track_y $net]
        ::int1_rows::net_label $net m2 [expr {$xs_spine - 0.15}] [expr {$y - 0.15}] \
            [expr {$xs_spine + 0.15}] [expr {$y + 0.15}]
    }

    select top cell
    save int1_cmfb
    writeall force {*}[cellname list children int1_cmfb]
    return $result
}
