# Switch cell of the first integrator

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval switches {
    variable finger 0.51
    variable bar_pitch 0.6
    variable bar_width 0.3
    variable cache {}
    variable layout {}
}

namespace eval switches {
    namespace import ::draw::on_grid ::draw::rect
}

proc switches::via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc switches::label_port {name layer x0 y0 x1 y1} {
    box [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    label $name c $layer
    port make
}

proc switches::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label_port $name $layer $x0 $y0 $x1 $y1
}

# Generate a transistor with its gate contacts below the channel
# Only the drain strips (even) get Via1, so sources stay on Metal1 and drains rise on Metal2.
proc switches::transistor {type w nf} {
    variable cache
    set key "$type $w $nf"
    if {[dict exists $cache $key]} {return [dict get $cache $key]}
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf $nf m 1 \
        topc 0 botc 1 viasrc 0 viadrn 100 viagate 0 doports 0]
    dict set cache $key $cell
    return $cell
}

# Draw one row of transistors
# Each device is {name type w nf gate source drain}, placed from the right edge leftwards. Gate
# bars run left below the row. The source (Metal1) and drain (Metal2) bars sit above the row in
# the given order, bottom first: a source bar whose net is a left bus runs left to it, every other
# bar runs right to its exit. Returns the row's top edge and the heights of its bars.
proc switches::row {y0 devices order exits} {
    variable finger
    variable bar_pitch
    variable bar_width
    variable layout

    set right [dict get $layout column_right]
    set column_left [dict get $layout column_left]
    set xconv [dict get $layout xconv]
    set bus_x [dict get $layout bus]
    set gate_ends [dict get $layout gate_ends]

    # Place devices from the right edge
    set placed {}
    set edge $right
    set previous ""
    foreach device [lreverse $devices] {
        lassign $device name type w nf
        if {$previous ne ""} {
            set edge [expr {$edge - ($previous eq $type ? 0.7 : 1.2)}]
        }
        set half [expr {($nf * $finger + 0.3) / 2.0}]
        set center [expr {$edge - $half}]
        set placed [linsert $placed 0 [concat $device [list $center $half]]]
        set edge [expr {$center - $half}]
        set previous $type
    }
    set count [llength $placed]

    # Stack gate bars, nearest the row for the net that ends leftmost
    set gate_nets {}
    set last_device [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set gate [lindex $placed $index 4]
        if {[lsearch -exact $gate_nets $gate] < 0} {lappend gate_nets $gate}
        dict set last_device $gate $index
    }
    set gate_nets [lsort -command [list switches::by_last $last_device] $gate_nets]

    # Work out the row's heights
    set has_nmos [expr {[lsearch -index 1 $placed n] >= 0}]
    set has_pmos [expr {[lsearch -index 1 $placed p] >= 0}]
    set top_gate_bar [expr {$y0 + 0.7 + $bar_pitch * ([llength $gate_nets] - 1) + $bar_width}]
    set gate_contact [expr {$top_gate_bar + 0.38}]
    set diff_bottom [expr {$gate_contact + 0.22}]
    set widest 0
    foreach device $placed {
        set widest [expr {max($widest, [lindex $device 2])}]
    }
    set first_bar [expr {$diff_bottom + $widest + 0.35}]

    # Place the instances
    foreach device $placed {
        lassign $device name type w nf gate source drain center half
        set cell [transistor [expr {$type eq "n" ? "nmos" : "pmos"}] $w $nf]
        set cy [expr {$diff_bottom + $w / 2.0 - 0.095}]
        select cell [getcell $cell child 0 0 parent [on_grid $center] [on_grid $cy]]
        identify $name
    }

    # Draw gate bars and contact drops
    set gate_y [dict create]
    set level 0
    foreach gate $gate_nets {
        set y [expr {$top_gate_bar - $bar_pitch * $level - $bar_width / 2.0}]
        set device [lindex $placed [dict get $last_device $gate]]
        set last_x [expr {[lindex $device 7] + ([lindex $device 3] - 1) * $finger / 2.0}]
        set start [dict get $gate_ends $gate]
        rect metal1 [expr {$start - 0.15}] [expr {$y - 0.15}] [expr {$last_x + 0.13}] [expr {$y + 0.15}]
        via1 $start $y
        dict set gate_y $gate $y
        incr level
    }
    foreach device $placed {
        lassign $device name type w nf gate source drain center half
        set span [expr {($nf - 1) * $finger / 2.0 + 0.13}]
        set y [expr {[dict get $gate_y $gate] - 0.15}]
        rect metal1 [expr {$center - $span}] $y [expr {$center + $span}] [expr {$gate_contact + 0.08}]
    }

    # Raise each contact strip to its bar
    set bar_y [dict create]
    set level 0
    foreach net $order {
        dict set bar_y $net [expr {$first_bar + $bar_pitch * $level + $bar_width / 2.0}]
        incr level
    }
    set row_top [expr {$first_bar + $bar_pitch * ($level - 1) + $bar_width}]
    set strips {}
    set layer_of [dict create]
    foreach device $placed {
        lassign $device name type w nf gate source drain center half
        set middle [expr {$diff_bottom + $w / 2.0}]
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set x [expr {$center + ($strip - $nf / 2.0) * $finger}]
            if {$strip % 2 == 0} {
                set net $drain
                set layer metal2
                rect metal2 [expr {$x - 0.1}] $middle [expr {$x + 0.1}] [expr {[dict get $bar_y $net] + 0.15}]
                # Grow the narrow device's drain pad to the Metal1 minimum area
                if {$w < 1} {
                    set cy [expr {$diff_bottom + $w / 2.0 - 0.095}]
                    rect metal1 [expr {$x - 0.15}] [expr {$cy - 0.01}] [expr {$x + 0.15}] [expr {$cy + 0.3}]
                }
            } else {
                set net $source
                set layer metal1
                rect metal1 [expr {$x - 0.13}] $middle [expr {$x + 0.13}] [expr {[dict get $bar_y $net] + 0.15}]
            }
            if {[dict exists $layer_of $net] && [dict get $layer_of $net] ne $layer} {
                error "switches: $net is a source and a drain in one row"
            }
            dict set layer_of $net $layer
            lappend strips [list $x $net]
            dict lappend strip_x $net $x
        }
    }

    # Run bars to a bus, track or pin
    set span [dict create]
    foreach net $order {
        set y [dict get $bar_y $net]
        set xs [lsort -real [dict get $strip_x $net]]
        if {[dict exists $bus_x $net]} {
            if {[dict get $layer_of $net] ne "metal1"} {error "switches: $net must leave on Metal1"}
            set x0 [dict get $bus_x $net]
            set x1 [expr {[lindex $xs end] + 0.13}]
            rect metal1 [expr {$x0 - 0.15}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
            via1 $x0 $y
        } else {
            set x0 [expr {[lindex $xs 0] - 0.15}]
            set x1 [dict get $exits $net]
            if {[dict get $layer_of $net] eq "metal1"} {
                rect metal1 $x0 [expr {$y - 0.15}] $xconv [expr {$y + 0.15}]
                via1 $xconv $y
                rect metal2 $xconv [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
            } else {
                rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
            }
        }
        dict set span $net [list $x0 $x1]
    }

    # Check strips against bars
    foreach strip $strips {
        lassign $strip x net
        foreach other $order {
            if {$other eq $net} continue
            if {[dict get $layer_of $other] ne [dict get $layer_of $net]} continue
            if {[dict get $bar_y $other] > [dict get $bar_y $net]} continue
            lassign [dict get $span $other] x0 x1
            if {$x > $x0 - 0.5 && $x < $x1 + 0.5} {
                error "switches: $net strip at $x crosses the $other bar"
            }
        }
    }

    # Tie the substrate to AVSS
    if {$has_nmos} {
        set avss_x [dict get $bus_x AVSS]
        rect psubdiff $column_left $y0 $right [expr {$y0 + 0.3}]
        rect metal1 $avss_x [expr {$y0 + 0.02}] [expr {$right - 0.02}] [expr {$y0 + 0.28}]
        rect psubdiffcont [expr {$column_left + 0.07}] [expr {$y0 + 0.07}] [expr {$right - 0.07}] [expr {$y0 + 0.23}]
        via1 $avss_x [expr {$y0 + 0.15}]
    }

    # Draw n-wells and tie them to AVDD
    if {$has_pmos} {
        set wells {}
        set run {}
        foreach device [concat $placed {{end n}}] {
            if {[lindex $device 1] eq "p"} {
                set edge_left [expr {[lindex $device 7] - [lindex $device 8] - 0.31}]
                set edge_right [expr {[lindex $device 7] + [lindex $device 8] + 0.31}]
                if {$run eq ""} {set run [list $edge_left $edge_right]} else {lset run 1 $edge_right}
            } elseif {$run ne ""} {
                lappend wells $run
                set run {}
            }
        }
        set tap_y [expr {$row_top + 0.6}]
        set avdd_x [dict get $bus_x AVDD]
        foreach well $wells {
            lassign $well x0 x1
            rect nwell $x0 [expr {$diff_bottom - 0.31}] $x1 [expr {$tap_y + 0.7}]
            rect nsubdiff [expr {$x0 + 0.4}] $tap_y [expr {$x1 - 0.4}] [expr {$tap_y + 0.3}]
            rect nsubdiffcont [expr {$x0 + 0.47}] [expr {$tap_y + 0.07}] [expr {$x1 - 0.47}] [expr {$tap_y + 0.23}]
        }
        rect metal1 $avdd_x [expr {$tap_y + 0.02}] [expr {[lindex $wells end 1] - 0.42}] [expr {$tap_y + 0.28}]
        via1 $avdd_x [expr {$tap_y + 0.15}]
        set row_top [expr {$tap_y + 0.7}]
    }

    return [list $row_top $bar_y $gate_y]
}

proc switches::by_last {last_device a b} {
    return [expr {[dict get $last_device $a] - [dict get $last_device $b]}]
}

proc switches::cell_pin {cell_at name offset} {
    return [expr {[dict get $cell_at $name] + $offset}]
}

proc int1_switches {} {
    variable ::switches::layout

    load int1_switches
    box -1000 -1000 1000 1000
    select area
    delete
    select clear
    snap internal
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load int1_switches

    # Assign buses on the far side
    set buses {
        AVSS AVDD P1D P1DB P2DB P1 P2 CLR CLRB SELP SELNB P2D
        VREFP VREFN INP INN X2N X2P VCM VCMI X1N
    }
    set pinned_buses {P1D P1DB P2DB P1 P2 P2D VREFP VREFN INP INN X2N X2P VCM VCMI X1N}
    set bus_x [dict create]
    set index 0
    foreach net $buses {
        dict set bus_x $net [expr {0.6 + 0.6 * $index}]
        incr index
    }
    set column_left [expr {0.6 * $index + 1.2}]
    set column_right [expr {$column_left + 12.4}]
    set track_left [expr {$column_right + 1.2}]

    # List rows bottom up: P side, Cr switches, N side
    # Each row gives its devices and then its bars from the bottom up. The right-hand pins come out in
    # the order of the array's pins, so the top cell can join them without crossings.
    set rows {
        dac_p {
            {{xmrpp p 2 2 SELPB VREFP BOTP} {xmrpn n 2 1 SELN VREFN BOTP}}
            {VREFP BOTP VREFN}
        }
        input_p {
            {{xsip_n n 2 10 P1D INP BOTP} {xsip_p p 2 10 P1DB INP BOTP}}
            {INP BOTP}
        }
        top_p {
            {{xmtp1 n 2 1 P1 VCMI TOPP} {xmtp2 n 2 1 P2 VGN TOPP}}
            {TOPP VCMI VGN}
        }
        clear_x {
            {{xscx_n n 2 10 CLR X1N X1P} {xscx_p p 2 10 CLRB X1N X1P}}
            {X1N X1P}
        }
        clear_n {
            {{xmcgn n 2 2 CLR VCMI VGN}}
            {VCMI VGN}
        }
        cr_p {
            {{xmrtp1 n 0.3 1 P1 VCMI RTOPP} {xmrtp2 n 0.3 1 P2 VGN RTOPP}}
            {VGN VCMI RTOPP}
        }
        sample_rp {
            {{xsrbp_n n 2 2 P1D X2N RBOTP} {xsrbp_p p 2 2 P1DB X2N RBOTP}}
            {X2N RBOTP}
        }
        reset_rp {
            {{xsrmp_n n 2 2 P2D VCM RBOTP} {xsrmp_p p 2 2 P2DB VCM RBOTP}}
            {RBOTP VCM}
        }
        reset_rn {
            {{xsrmn_n n 2 2 P2D VCM RBOTN} {xsrmn_p p 2 2 P2DB VCM RBOTN}}
            {VCM RBOTN}
        }
        sample_rn {
            {{xsrbn_n n 2 2 P1D X2P RBOTN} {xsrbn_p p 2 2 P1DB X2P RBOTN}}
            {RBOTN X2P}
        }
        cr_n {
            {{xmrtn1 n 0.3 1 P1 VCMI RTOPN} {xmrtn2 n 0.3 1 P2 VGP RTOPN}}
            {RTOPN VCMI VGP}
        }
        clear_p {
            {{xmcgp n 2 2 CLR VCMI VGP}}
            {VGP VCMI}
        }
        top_n {
            {{xmtn1 n 2 1 P1 VCMI TOPN} {xmtn2 n 2 1 P2 VGP TOPN}}
            {VGP VCMI TOPN}
        }
        input_n {
            {{xsin_n n 2 10 P1D INN BOTN} {xsin_p p 2 10 P1DB INN BOTN}}
            {INN BOTN}
        }
        dac_n {
            {{xmrnp p 2 2 SELNB VREFP BOTN} {xmrnn n 2 1 SELP VREFN BOTN}}
            {VREFP BOTN VREFN}
        }
    }

    # Choose the row of each right-hand pin
    set pin_rows {
        BOTP input_p TOPP top_p X1P clear_x VGN clear_n RTOPP cr_p RBOTP sample_rp
        RBOTN sample_rn RTOPN cr_n VGP clear_p TOPN top_n BOTN input_n
    }

    # Assign tracks to nets that span rows
    set row_names [dict keys $rows]
    set net_rows [dict create]
    foreach {row spec} $rows {
        foreach net [lindex $spec 1] {
            if {[dict exists $bus_x $net]} continue
            dict lappend net_rows $net [lsearch -exact $row_names $row]
        }
    }
    set track_x [dict create]
    set columns {}
    foreach net [dict keys $net_rows] {
        set spanned [dict get $net_rows $net]
        if {[llength $spanned] < 2} continue
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column] >= [lindex $spanned 0]} {
            incr column
        }
        if {$column == [llength $columns]} {
            lappend columns [lindex $spanned end]
        } else {
            lset columns $column [lindex $spanned end]
        }
        dict set track_x $net [expr {$track_left + 0.6 * $column}]
    }
    set width [expr {$track_left + 0.6 * [llength $columns] + 0.8}]

    # Place the standard cells
    set cell_y 0.3
    set cell_x $column_left
    foreach {name cell} {
        xnclr sg13g2_nand2_1 xiclr sg13g2_inv_1 xnselp sg13g2_nand2_1
        xiselp sg13g2_inv_1 xnseln sg13g2_nand2_1 xiseln sg13g2_inv_1
    } {
        select cell [getcell $cell child 0 0 parent [switches::on_grid $cell_x] [switches::on_grid $cell_y]]
        identify $name
        dict set cell_at $name $cell_x
        set cell_x [expr {$cell_x + ($cell eq "sg13g2_nand2_1" ? 1.92 : 1.44)}]
    }
    set cells_right $cell_x
    set y_pin [expr {$cell_y + 1.685}]
    set y_low [expr {$cell_y + 2.3}]
    set y_high [expr {$cell_y + 2.9}]
    set y_p2d [expr {$cell_y + 0.9}]
    set nand_a 1.435
    set nand_b 0.475
    set nand_y 0.96
    set inv_a 0.4675
    set inv_y 0.97

    # Pin the digital inputs
    foreach {net name offset} [list EN xnclr $nand_b RUN xnclr $nand_a BS xnselp $nand_b BSB xnseln $nand_b] {
        set x [switches::cell_pin $cell_at $name $offset]
        switches::via1 $x $y_pin
        switches::pin $net metal2 [expr {$x - 0.3}] [expr {$y_pin - 0.385}] [expr {$x + 0.3}] [expr {$y_pin + 0.215}]
    }

    # Feed P2D to both DAC gates
    set p2d_x [dict get $bus_x P2D]
    set right_a [switches::cell_pin $cell_at xnseln $nand_a]
    switches::rect metal2 [expr {$p2d_x - 0.15}] [expr {$y_p2d - 0.15}] [expr {$right_a + 0.15}] [expr {$y_p2d + 0.15}]
    foreach name {xnselp xnseln} {
        set x [switches::cell_pin $cell_at $name $nand_a]
        switches::rect metal2 [expr {$x - 0.15}] $y_p2d [expr {$x + 0.15}] $y_pin
        switches::via1 $x $y_pin
    }

    # Join gates to their inverters
    foreach {nand inv} {xnclr xiclr xnselp xiselp xnseln xiseln} {
        set from [switches::cell_pin $cell_at $nand $nand_y]
        set to [switches::cell_pin $cell_at $inv $inv_a]
        switches::via1 $from $y_low
        switches::rect metal2 $from [expr {$y_low - 0.15}] $to [expr {$y_low + 0.15}]
        switches::rect metal2 [expr {$to - 0.15}] $y_pin [expr {$to + 0.15}] $y_low
        switches::via1 $to $y_pin
    }
    foreach inv {xiclr xiselp xiseln} {
        switches::via1 [switches::cell_pin $cell_at $inv $inv_y] $y_high
    }

    # Raise outputs to the buses
    set risers [dict create \
        CLR [list [switches::cell_pin $cell_at xnclr $nand_y] $y_low] \
        CLRB [list [switches::cell_pin $cell_at xiclr $inv_y] $y_high] \
        SELPB [list [switches::cell_pin $cell_at xnselp $nand_y] $y_low] \
        SELP [list [switches::cell_pin $cell_at xiselp $inv_y] $y_high] \
        SELNB [list [switches::cell_pin $cell_at xnseln $nand_y] $y_low] \
        SELN [list [switches::cell_pin $cell_at xiseln $inv_y] $y_high]]
    set line_y [expr {$cell_y + 4.55}]
    foreach net {CLR CLRB SELP SELNB} {
        lassign [dict get $risers $net] x y
        switches::rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $line_y
        switches::via1 $x $line_y
        set bus [dict get $bus_x $net]
        switches::rect metal1 $bus [expr {$line_y - 0.15}] $x [expr {$line_y + 0.15}]
        switches::via1 $bus $line_y
        dict set bus_low $net $line_y
        set line_y [expr {$line_y + 0.6}]
    }
    dict set bus_low P2D $y_p2d

    # Draw the transistor rows
    set gate_ends [dict create]
    foreach net {P1D P1DB P2D P2DB P1 P2 CLR CLRB SELP SELNB} {
        dict set gate_ends $net [dict get $bus_x $net]
    }
    dict set gate_ends SELPB [lindex [dict get $risers SELPB] 0]
    dict set gate_ends SELN [lindex [dict get $risers SELN] 0]
    set layout [dict create bus $bus_x column_left $column_left column_right $column_right \
        xconv [expr {$column_right + 0.5}] gate_ends $gate_ends]
    set y [expr {$line_y + 0.35}]
    set bar_rows [dict create]
    set gate_rows [dict create]
    foreach {row spec} $rows {
        lassign $spec devices order
        set exits [dict create]
        foreach net $order {
            if {[dict exists $bus_x $net]} continue
            if {[dict get $pin_rows $net] eq $row} {
                dict set exits $net $width
            } else {
                dict set exits $net [dict get $track_x $net]
            }
        }
        lassign [switches::row $y $devices $order $exits] top bar_y gate_y
        dict for {net level} $bar_y {
            dict lappend bar_rows $net $level
            if {[dict exists $track_x $net]} {switches::via1 [dict get $track_x $net] $level}
            if {[dict exists $pin_rows $net] && [dict get $pin_rows $net] eq $row} {
                switches::label_port $net metal2 [expr {$width - 0.8}] [expr {$level - 0.15}] \
                    $width [expr {$level + 0.15}]
            }
        }
        dict for {net level} $gate_y {
            dict lappend gate_rows $net $level
        }
        dict set row_bottom $row $y
        set y [expr {$top + 0.6}]
    }
    set height [expr {$y + 0.6}]

    # Draw the tracks
    dict for {net x} $track_x {
        set levels [lsort -real [dict get $bar_rows $net]]
        switches::rect metal1 [expr {$x - 0.15}] [expr {[lindex $levels 0] - 0.15}] \
            [expr {$x + 0.15}] [expr {[lindex $levels end] + 0.15}]
    }

    # Raise outputs to the first row
    foreach net {SELPB SELN} {
        lassign [dict get $risers $net] x low
        set top [lindex [dict get $gate_rows $net] 0]
        switches::rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $top
    }
    lassign [dict get $risers SELN] x low
    switches::label_port SELN metal2 [expr {$x - 0.15}] [expr {$low + 0.3}] [expr {$x + 0.15}] [expr {$low + 0.9}]

    # Draw buses, pinned at the top edge
    foreach net [lrange $buses 2 end] {
        set x [dict get $bus_x $net]
        set levels {}
        if {[dict exists $gate_rows $net]} {set levels [dict get $gate_rows $net]}
        if {[dict exists $bar_rows $net]} {set levels [concat $levels [dict get $bar_rows $net]]}
        if {[dict exists $bus_low $net]} {lappend levels [dict get $bus_low $net]}
        set levels [lsort -real $levels]
        set low [expr {[lindex $levels 0] - 0.15}]
        if {$net in $pinned_buses} {
            switches::rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $height
            switches::label_port $net metal2 [expr {$x - 0.15}] [expr {$height - 0.6}] [expr {$x + 0.15}] $height
        } else {
            switches::rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {[lindex $levels end] + 0.15}]
        }
    }
    set x [dict get $bus_x CLR]
    set low [dict get $bus_low CLR]
    switches::label_port CLR metal2 [expr {$x - 0.15}] [expr {$low + 0.3}] [expr {$x + 0.15}] [expr {$low + 0.9}]

    # Draw supply rails and straps
    switches::pin AVSS metal1 0 0 $width 0.6
    switches::pin AVDD metal1 0 [expr {$height - 0.6}] $width $height
    switches::pin DVDD metal1 0 [expr {$cell_y + 3.56}] $cells_right [expr {$cell_y + 4.0}]
    set x [dict get $bus_x AVSS]
    switches::rect metal2 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] [expr {[dict get $row_bottom dac_n] + 0.3}]
    switches::via1 $x 0.3
    set x [dict get $bus_x AVDD]
    switches::rect metal2 [expr {$x - 0.15}] [dict get $row_bottom dac_p] [expr {$x + 0.15}] [expr {$height - 0.15}]
    switches::via1 $x [expr {$height - 0.3}]

    save int1_switches
    foreach cell [dict values $::switches::cache] {
        load $cell
        save $cell
    }
    load int1_switches
    puts "int1_switches: [switches::on_grid $width] x [switches::on_grid $height] um"
    return [list $width $height]
}
