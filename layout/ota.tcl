# First integrator OTA layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Rows of kit transistors wired on Metal1 tracks and Metal2 risers. The row
# helpers below are shared with cmfb.tcl.
namespace eval ::int1_rows {
    variable ring_margin 0.31
    variable unit_gap 0.6
    variable track_pitch 0.6
    variable track_width 0.3
    variable spine_pitch 1.0
    variable rail_height 1.2
}

namespace eval ::int1_rows {
    namespace import ::draw::on_grid ::draw::rect ::draw::pin
}

# Draw a Via1 with Metal2 and, unless told otherwise, Metal1 landing pads
proc ::int1_rows::via1 {x y {m1_pad 1}} {
    if {$m1_pad} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc ::int1_rows::net_label {name layer x0 y0 x1 y1} {
    box [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    label $name c $layer
}

# Generate one transistor unit
#
# A unit is {name type w l nf strips gate ring dummy}. Rows facing down take
# their gate out on top and their source and drain risers below, rows facing
# up the reverse. The guard ring is contacted on the riser side only, so the
# gate leaves through the other side on Metal1. Gate contacts stay on both
# ends of the fingers: with one only, the ring comes within the implant
# spacing of the gate (pSD.i, pSD.j).
proc ::int1_rows::make_unit {unit facing slot} {
    lassign $unit name type w l nf
    set device [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    if {$facing eq "down"} {
        set sides {gtc 0 gbc 1}
    } else {
        set sides {gtc 1 gbc 0}
    }
    # Park each new unit apart, since Magic refuses a copy on top of another
    box [expr {-100.0 * ($slot + 1)}] -300 [expr {-100.0 * ($slot + 1)}] -300
    magic::gencell $device $name w $w l $l nf $nf m 1 guard 1 full_metal 0 \
        glc 1 grc 1 topc 1 botc 1 conn_gates 1 viagate 0 viasrc 100 viadrn 100 doports 0 {*}$sides
    select cell $name
    set size [box values]
    select clear
    return [list [expr {[lindex $size 2] - [lindex $size 0]}] \
                [expr {[lindex $size 3] - [lindex $size 1]}]]
}

# Nets that leave a row towards the channel above and below it
proc ::int1_rows::row_nets {row} {
    lassign $row facing units
    set strip_nets {}
    set gate_nets {}
    foreach unit $units {
        lassign $unit name type w l nf strips gate ring dummy
        if {$dummy} continue
        foreach net $strips {
            if {$net ne $ring && [lsearch -exact $strip_nets $net] < 0} {
                lappend strip_nets $net
            }
        }
        if {[lsearch -exact $gate_nets $gate] < 0} {
            lappend gate_nets $gate
        }
    }
    if {$facing eq "down"} {
        return [list $gate_nets $strip_nets]
    }
    return [list $strip_nets $gate_nets]
}

# Place and wire a stack of rows between an AVSS rail and an AVDD rail
#
# rows: list of {facing units} from bottom to top. left: x where the rows
# start. pins: nets labelled as pins on the top edge. options: spine_side
# (left, or right with both supply straps on the left edge), extra_width
# (room kept right of the spines) and min_height. Returns a dict with the
# cell size, the pin places, the spines and the geometry of every unit.
proc ::int1_rows::draw_stack {rows left pins {options {}}} {
    variable ring_margin
    variable unit_gap
    variable track_pitch
    variable track_width
    variable spine_pitch
    variable rail_height
    set spine_side left
    set extra_width 0
    set min_height 0
    dict with options {}

    # Generate every unit
    set sizes {}
    foreach row $rows {
        lassign $row facing units
        foreach unit $units {
            dict set sizes [lindex $unit 0] [make_unit $unit $facing [dict size $sizes]]
        }
    }

    # Collect the tracks of each channel
    set count [llength $rows]
    set channels {}
    for {set index 0} {$index <= $count} {incr index} {
        set lower {}
        set upper {}
        if {$index > 0} {
            set lower [lindex [row_nets [lindex $rows [expr {$index - 1}]]] 0]
        }
        if {$index < $count} {
            set upper [lindex [row_nets [lindex $rows $index]] 1]
        }
        lappend channels [list $lower $upper]
    }

    # Stack rows and channels from the AVSS rail up, padding the middle channel
    # when the cell must be taller
    set pad 0
    set pad_channel [expr {$count / 2}]
    foreach pass {natural padded} {
    set y $rail_height
    set track_y {}
    set row_base {}
    set row_height {}
    for {set index 0} {$index <= $count} {incr index} {
        lassign [lindex $channels $index] lower upper
        set y [expr {$y + 0.6}]
        if {$index == $pad_channel} {
            set y [expr {$y + $pad}]
        }
        foreach net $lower {
            dict set track_y $index lower $net [expr {$y + $track_width / 2.0}]
            set y [expr {$y + $track_pitch}]
        }
        # Upper group from the top down, so a gate lands on its nearest track
        set slots [llength $upper]
        set top [expr {$y + $slots * $track_pitch}]
        set slot 0
        foreach net $upper {
            dict set track_y $index upper $net \
                [expr {$top - $slot * $track_pitch - $track_pitch + $track_width / 2.0}]
            incr slot
        }
        set y [expr {$top + 0.6}]
        if {$index == $count} break
        lassign [lindex $rows $index] facing units
        set height 0
        foreach unit $units {
            set height [expr {max($height, [lindex [dict get $sizes [lindex $unit 0]] 1])}]
        }
        lappend row_base [expr {$y - $ring_margin}]
        lappend row_height $height
        set y [expr {$y - $ring_margin + $height - $ring_margin}]
    }
    set cell_height [on_grid [expr {$y + $rail_height}]]
    if {$cell_height >= $min_height} break
    set pad [expr {$min_height - $cell_height}]
    }

    # Place units and record their geometry
    set geometry {}
    set row_right 0
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] facing units
        set base [lindex $row_base $index]
        set height [lindex $row_height $index]
        set x $left
        foreach unit $units {
            lassign $unit name type w l nf
            lassign [dict get $sizes $name] width unit_height
            set y0 [expr {$facing eq "down" ? $base : $base + $height - $unit_height}]
            select cell $name
            move to [on_grid $x] [on_grid $y0]
            select clear
            dict set geometry $name [list [on_grid $x] [on_grid $y0] \
                [on_grid [expr {$x + $width}]] [on_grid [expr {$y0 + $unit_height}]]]
            set x [expr {$x + $width + $unit_gap}]
        }
        set row_right [expr {max($row_right, $x - $unit_gap)}]
    }

    # Allocate spines for nets that span channels, ring nets and pins
    set uses {}
    dict for {index groups} $track_y {
        dict for {group nets} $groups {
            foreach net [dict keys $nets] {
                dict lappend uses $net "$index $group"
            }
        }
    }
    set spine_nets {}
    foreach net [lsort [dict keys $uses]] {
        if {[llength [lsort -unique [dict get $uses $net]]] > 1 || [lsearch -exact $pins $net] >= 0} {
            lappend spine_nets $net
        }
    }
    foreach row $rows {
        foreach unit [lindex $row 1] {
            set ring [lindex $unit 7]
            if {$ring ni {AVSS AVDD} && [lsearch -exact $spine_nets $ring] < 0} {
                lappend spine_nets $ring
            }
        }
    }
    foreach net $pins {
        if {[lsearch -exact $spine_nets $net] < 0} {lappend spine_nets $net}
    }
    set spine_x {}
    set x [expr {$spine_side eq "left" ? 1.8 : $row_right + 1.2}]
    foreach net $spine_nets {
        dict set spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
    set shift [expr {$x + 0.4 - $left}]
    if {$spine_side eq "left" && $shift > 0} {
        # Rows were placed before the spines were counted: move them right
        foreach name [dict keys $geometry] {
            select cell $name
            lassign [dict get $geometry $name] x0 y0 x1 y1
            move to [on_grid [expr {$x0 + $shift}]] [on_grid $y0]
            select clear
            dict set geometry $name [list [on_grid [expr {$x0 + $shift}]] $y0 \
                [on_grid [expr {$x1 + $shift}]] $y1]
        }
        set row_right [expr {$row_right + $shift}]
    }
    if {$spine_side eq "left"} {
        set cell_width [on_grid [expr {$row_right + 2.2 + $extra_width}]]
    } else {
        set cell_width [on_grid [expr {$x + 0.2 + $extra_width}]]
    }

    # Wire each row
    set track_span {}
    set bar_lines {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] facing units
        set below_channel $index
        set above_channel [expr {$index + 1}]
        foreach unit $units {
            lassign $unit name type w l nf strips gate ring dummy
            lassign [dict get $geometry $name] x0 y0 x1 y1
            set pitch [expr {$l + 0.38}]
            set xc [expr {($x0 + $x1) / 2.0}]
            set yc [expr {($y0 + $y1) / 2.0}]
            set yd $yc
            if {$facing eq "down"} {
                set bar [expr {$y0 + $ring_margin + 0.15}]
                set inward 1
                set strip_channel $below_channel
                set strip_group upper
                set gate_channel $above_channel
                set gate_group lower
                set gate_inner [expr {$yd + $w / 2.0 + 0.14}]
                set gate_outer [expr {$yd + $w / 2.0 + 0.30}]
                set gate_ring_mid [expr {$y1 - $ring_margin - 0.15}]
            } else {
                set bar [expr {$y1 - $ring_margin - 0.15}]
                set inward -1
                set strip_channel $above_channel
                set strip_group lower
                set gate_channel $below_channel
                set gate_group upper
                set gate_inner [expr {$yd - $w / 2.0 - 0.14}]
                set gate_outer [expr {$yd - $w / 2.0 - 0.30}]
                set gate_ring_mid [expr {$y0 + $ring_margin + 0.15}]
            }
            dict lappend bar_lines $index [list $ring $x0 $x1 $bar $inward]

            # Join the side bars of the ring to the bar line
            foreach xr [list [expr {$x0 + $ring_margin + 0.07}] [expr {$x1 - $ring_margin - 0.23}]] {
                rect m1 $xr [expr {min($bar - 0.15 * $inward, $bar + 0.35 * $inward)}] \
                    [expr {$xr + 0.16}] [expr {max($bar - 0.15 * $inward, $bar + 0.35 * $inward)}]
            }

            # Metal1 of a narrow source, drain or spare gate contact is below the
            # minimum area (M1.d): widen it where there is room
            if {$w < 0.4 && $nf == 1} {
                foreach k {0 1} side {-1 1} {
                    set xs [expr {$xc + ($k - 0.5) * $pitch}]
                    rect m1 [expr {min($xs + 0.085 * $side, $xs + 0.245 * $side)}] [expr {$yd - 0.13}] \
                        [expr {max($xs + 0.085 * $side, $xs + 0.245 * $side)}] [expr {$yd + 0.13}]
                }
            }
            if {$nf == 1} {
                set pad_inner [expr {$yd - $inward * ($w / 2.0 + 0.14)}]
                set pad_outer [expr {$yd - $inward * ($w / 2.0 + 0.32)}]
                rect m1 [expr {$xc - 0.255}] [expr {min($pad_inner, $pad_outer)}] \
                    [expr {$xc + 0.255}] [expr {max($pad_inner, $pad_outer)}]
            }

            # Source and drain risers
            for {set k 0} {$k <= $nf} {incr k} {
                set net [lindex $strips $k]
                set xs [expr {$xc + ($k - $nf / 2.0) * $pitch}]
                if {$net eq $ring} {
                    # The bar line stays narrow on the inner side, clear of the gate contacts
                    set target [expr {$bar - 0.035 * $inward}]
                    rect m2 [expr {$xs - 0.1}] [expr {min($yd, $target)}] \
                        [expr {$xs + 0.1}] [expr {max($yd, $target)}]
                    via1 $xs $target 0
                    continue
                } else {
                    set target [dict get $track_y $strip_channel $strip_group $net]
                    dict lappend track_span "$strip_channel $strip_group $net" $xs
                }
                rect m2 [expr {$xs - 0.1}] [expr {min($yd, $target)}] \
                    [expr {$xs + 0.1}] [expr {max($yd, $target)}]
                via1 $xs $target
            }

            # Gate
            if {$dummy} {
                # Tie the dummy gate to the ring's side bar on Metal1
                set xe [expr {$xc + ($nf / 2.0) * $pitch}]
                set xr [expr {$x1 - $ring_margin - 0.15 + 0.08}]
                rect m1 $xe [expr {min($gate_inner, $gate_outer)}] $xr [expr {max($gate_inner, $gate_outer)}]
                continue
            }
            set nets [dict get $track_y $gate_channel $gate_group]
            set target [dict get $nets $gate]
            dict lappend track_span "$gate_channel $gate_group $gate" $xc
            set nearest [lindex [dict keys $nets] 0]
            if {$gate eq $nearest} {
                rect m1 [expr {$xc - 0.15}] [expr {min($gate_inner, $target)}] \
                    [expr {$xc + 0.15}] [expr {max($gate_inner, $target)}]
            } else {
                # Hop over the nearer gate tracks on Metal2
                rect m1 [expr {$xc - 0.15}] [expr {min($gate_inner, $gate_ring_mid)}] \
                    [expr {$xc + 0.15}] [expr {max($gate_inner, $gate_ring_mid)}]
                via1 $xc $gate_ring_mid
                rect m2 [expr {$xc - 0.15}] [expr {min($gate_ring_mid, $target)}] \
                    [expr {$xc + 0.15}] [expr {max($gate_ring_mid, $target)}]
                via1 $xc $target
            }
        }
    }

    # Bar lines join the rings of a row and run to their supply or spine
    set spine_taps {}
    set supply_reach {}
    dict for {index lines} $bar_lines {
        set ring [lindex $lines 0 0]
        set bar [lindex $lines 0 3]
        set inward [lindex $lines 0 4]
        set x0 [expr {[lindex $lines 0 1] + $ring_margin}]
        set x1 [expr {[lindex $lines end 2] - $ring_margin}]
        if {$ring eq "AVSS"} {
            set x0 0
            dict lappend supply_reach AVSS $bar
        } elseif {$ring eq "AVDD"} {
            if {$spine_side eq "left"} {
                set x1 $cell_width
            } else {
                set x0 0
            }
            dict lappend supply_reach AVDD $bar
        } elseif {$spine_side eq "left"} {
            set x0 [expr {[dict get $spine_x $ring] - 0.15}]
            dict lappend spine_taps $ring $bar
        } else {
            set x1 [expr {[dict get $spine_x $ring] + 0.15}]
            dict lappend spine_taps $ring $bar
        }
        rect m1 $x0 [expr {min($bar - 0.15 * $inward, $bar + 0.08 * $inward)}] \
            $x1 [expr {max($bar - 0.15 * $inward, $bar + 0.08 * $inward)}]
    }

    # Tracks, extended to their spines
    dict for {key xs} $track_span {
        lassign $key index group net
        set y [dict get $track_y $index $group $net]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine_x $net]} {
            set x0 [expr {min($x0, [dict get $spine_x $net])}]
            set x1 [expr {max($x1, [dict get $spine_x $net])}]
            dict lappend spine_taps $net $y
        }
        rect m1 [expr {$x0 - 0.15}] [expr {$y - $track_width / 2.0}] \
            [expr {$x1 + 0.15}] [expr {$y + $track_width / 2.0}]
    }

    # Spines, with vias onto their tracks and pins on the top edge
    set pin_places {}
    foreach net $spine_nets {
        set xs [dict get $spine_x $net]
        set taps {}
        if {[dict exists $spine_taps $net]} {
            set taps [dict get $spine_taps $net]
        }
        foreach y $taps {
            via1 $xs $y
        }
        set low [expr {[llength $taps] ? [tcl::mathfunc::min {*}$taps] : $cell_height - 1.0}]
        set high [expr {[llength $taps] ? [tcl::mathfunc::max {*}$taps] : $low}]
        if {$net eq "AVSS"} {
            set low [expr {$rail_height / 2.0}]
            via1 $xs $low
        } elseif {$net eq "AVDD"} {
            set high [expr {$cell_height - $rail_height / 2.0}]
            via1 $xs $high
        }
        if {[lsearch -exact $pins $net] >= 0} {
            set high $cell_height
        }
        rect m2 [expr {$xs - 0.15}] [expr {$low - 0.15}] [expr {$xs + 0.15}] $high
        if {[lsearch -exact $pins $net] >= 0} {
            pin $net m2 [expr {$xs - 0.3}] [expr {$cell_height - 0.6}] [expr {$xs + 0.3}] $cell_height
            dict set pin_places $net [list [on_grid [expr {$xs - 0.3}]] [on_grid [expr {$cell_height - 0.6}]] \
                [on_grid [expr {$xs + 0.3}]] $cell_height]
        }
    }

    # Supply rails and the edge straps that reach the bar lines
    rect m1 0 0 $cell_width $rail_height
    rect m1 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height
    if {[dict exists $supply_reach AVSS]} {
        set top [tcl::mathfunc::max {*}[dict get $supply_reach AVSS]]
        rect m1 0 0 1.0 [expr {$top + 0.15}]
    }
    if {[dict exists $supply_reach AVDD]} {
        set bottom [tcl::mathfunc::min {*}[dict get $supply_reach AVDD]]
        if {$spine_side eq "left"} {
            rect m1 [expr {$cell_width - 1.0}] [expr {$bottom - 0.15}] $cell_width $cell_height
        } else {
            rect m1 0 [expr {$bottom - 0.15}] 1.0 $cell_height
        }
    }
    pin AVSS m1 0 0 $cell_width $rail_height
    pin AVDD m1 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height
    dict set pin_places AVSS [list 0 0 $cell_width [on_grid $rail_height]]
    dict set pin_places AVDD [list 0 [on_grid [expr {$cell_height - $rail_height}]] $cell_width $cell_height]

    # Wells of the PMOS rows, one per row or per run of rows on one ring
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] facing units
        if {[lindex $units 0 1] ne "p"} continue
        set x0 [lindex [dict get $geometry [lindex $units 0 0]] 0]
        set x1 [lindex [dict get $geometry [lindex $units end 0]] 2]
        set y0 [lindex $row_base $index]
        set y1 [expr {$y0 + [lindex $row_height $index]}]
        set next [expr {$index + 1}]
        if {$next < $count && [lindex $rows $next 1 0 1] eq "p" \
                && [lindex $rows $next 1 0 7] eq [lindex $units 0 7]} {
            set y1 [expr {[lindex $row_base $next] + 0.31}]
        }
        rect nwell $x0 $y0 $x1 $y1
    }

    return [dict create width $cell_width height $cell_height pins $pin_places \
        spines $spine_x tracks $track_y geometry $geometry row_base $row_base \
        row_height $row_height spine_right $x]
}

# Interleave two drain nets over a row of shared sources, ABBA by pairs
proc ::int1_rows::abba_strips {source first second count} {
    set strips [list $source]
    set pattern [list $first $second $second $first]
    for {set index 0} {$index < $count} {incr index} {
        lappend strips [lindex $pattern [expr {$index % 4}]] $source
    }
    return $strips
}

# Draw the OTA of the first integrator (ota at s=4) as cell int1_ota
proc int1_ota {} {
    load int1_ota
    select top cell
    select area
    delete
    select clear

    # NMOS current sources, one row per pair
    set sources_nb [list mnsnb n 1 1 32 [::int1_rows::abba_strips AVSS FP FN 16] NB AVSS 0]
    set sources_cmc [list mnscmc n 1 1 32 [::int1_rows::abba_strips AVSS FP FN 16] CMC AVSS 0]

    # Boosted NMOS cascodes, two units each, ABBA
    set cascode_n {}
    foreach {tag side} {a P b N b N a P} {
        lappend cascode_n [list mncas_$tag[llength $cascode_n] n 6 0.6 2 \
            [list F$side OUT$side F$side] NG$side AVSS 0]
    }

    # NMOS bias legs, boosters and power-down clamps
    set bias_n [list \
        [list mnl1c n 3 0.6 4 {L1 NB L1 NB L1} NC AVSS 0] \
        [list mnl1 n 1 1 4 {AVSS L1 AVSS L1 AVSS} NB AVSS 0] \
        [list mnl2c n 3 0.6 4 {L2 VBCM L2 VBCM L2} NC AVSS 0] \
        [list mnl2 n 1 1 4 {AVSS L2 AVSS L2 AVSS} VBCM AVSS 0] \
        [list mnl3 n 1.5 0.6 4 {NCX NC NCX NC NCX} NC AVSS 0] \
        [list mnl5 n 2 0.5 4 {AVSS NCX AVSS NCX AVSS} NCX AVSS 0]]
    set boost_n [list \
        [list mnbp n 2 0.5 4 {AVSS NGP AVSS NGP AVSS} FP AVSS 0] \
        [list mnbn n 2 0.5 4 {AVSS NGN AVSS NGN AVSS} FN AVSS 0] \
        [list mnl4 n 0.5 1 4 {AVSS PC AVSS PC AVSS} NB AVSS 0] \
        [list mni n 0.3 0.13 1 {ENB AVSS} EN AVSS 0] \
        [list mnxf n 0.3 0.13 1 {FP AVSS} ENB AVSS 0] \
        [list mnxg n 0.3 0.13 1 {FN AVSS} ENB AVSS 0] \
        [list mnxbc n 0.5 0.13 2 {NB AVSS NC} ENB AVSS 0] \
        [list mnxvd n 0.5 0.13 2 {VBCM AVSS NCX} ENB AVSS 0] \
        [list mnxpn n 0.5 0.13 2 {NGP AVSS NGN} ENB AVSS 0]]

    # PMOS bias legs and clamps, the IB-gated ones interleaved between dummies
    set bias_p [list \
        [list mpd0 p 2 1 2 {AVDD AVDD AVDD} AVDD AVDD 1] \
        [list mpleg p 2 1 12 {AVDD NC AVDD NGP AVDD NGN AVDD NGN AVDD NGP AVDD NC AVDD} IB AVDD 0] \
        [list mpd1 p 2 1 2 {AVDD AVDD AVDD} AVDD AVDD 1] \
        [list mpl2c p 2 0.3 4 {L2P VBCM L2P VBCM L2P} PC AVDD 0] \
        [list mpl4 p 0.5 2 4 {AVDD PC AVDD PC AVDD} PC AVDD 0] \
        [list mpi p 0.3 0.13 1 {ENB AVDD} EN AVDD 0] \
        [list mpxbc p 0.5 0.13 2 {IB AVDD PC} EN AVDD 0]]

    # PMOS cascodes, two units each, ABBA
    set cascode_p {}
    foreach {tag side} {a P b N b N a P} {
        lappend cascode_p [list mpcas_$tag[llength $cascode_p] p 4 0.3 4 \
            [list S$side OUT$side S$side OUT$side S$side] PC AVDD 0]
    }

    # PMOS current sources between dummies
    set sources_p [list \
        [list mpsd0 p 4 1 2 {AVDD AVDD AVDD} AVDD AVDD 1] \
        [list mps p 4 1 32 [::int1_rows::abba_strips AVDD SP SN 16] IB AVDD 0] \
        [list mpsd1 p 4 1 2 {AVDD AVDD AVDD} AVDD AVDD 1]]

    # Bias mirror row: tail, diode and leg devices interleaved
    set mirror_drains {TAIL TAIL TAIL TAIL IB TAIL TAIL NB TAIL TAIL L2P
                       L2P TAIL TAIL NB TAIL TAIL IB TAIL TAIL TAIL TAIL}
    set mirror_strips [list AVDD]
    foreach net $mirror_drains {lappend mirror_strips $net AVDD}
    set mirror [list \
        [list mpmd0 p 4 1 2 {AVDD AVDD AVDD} AVDD AVDD 1] \
        [list mpmirror p 4 1 44 $mirror_strips IB AVDD 0] \
        [list mpmd1 p 4 1 2 {AVDD AVDD AVDD} AVDD AVDD 1]]

    # Input pair, a common-centroid quad in one well on TAIL
    set pair {}
    foreach row {{1 2 2 1} {2 1 1 2}} {
        set units [list [list mpq[llength $pair]d0 p 6 0.4 2 {TAIL TAIL TAIL} TAIL TAIL 1]]
        foreach device $row {
            set drain [expr {$device == 1 ? "FN" : "FP"}]
            set gate [expr {$device == 1 ? "INP" : "INN"}]
            lappend units [list mpq[llength $pair]u[llength $units] p 6 0.4 2 \
                [list TAIL $drain TAIL] $gate TAIL 0]
        }
        lappend units [list mpq[llength $pair]d1 p 6 0.4 2 {TAIL TAIL TAIL} TAIL TAIL 1]
        lappend pair $units
    }

    set rows [list \
        [list down [list $sources_nb]] \
        [list down [list $sources_cmc]] \
        [list down $cascode_n] \
        [list down $bias_n] \
        [list down $boost_n] \
        [list up $bias_p] \
        [list up $cascode_p] \
        [list up $sources_p] \
        [list up $mirror] \
        [list up [lindex $pair 0]] \
        [list up [lindex $pair 1]]]
    set result [::int1_rows::draw_stack $rows 2.0 {INP INN OUTP OUTN CMC VBCM IB EN}]

    select top cell
    save int1_ota
    writeall force {*}[cellname list children int1_ota]
    return $result
}
