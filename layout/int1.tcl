# First integrator, top cell

random seed 1
set layout_dir [file dirname [file normalize [info script]]]
foreach part {ota cmfb caps switches} {
    source [file join $layout_dir $part.tcl]
}

namespace eval int1 {
    variable segments {}
    variable columns {}
}

namespace eval int1 {
    namespace import ::draw::on_grid ::draw::rect
}

# Stack vias from one metal to another
# The pads are 0.3 x 0.5 um, upright, to meet the minimum metal area where a pad carries no wire.
proc int1::stack {x y low high} {
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.25}] \
            [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] \
            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Run Metal3 and record it for the checks
proc int1::metal3 {net y x0 x1} {
    variable segments
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    lappend segments [list $net $y [expr {$x0 - 0.15}] [expr {$x1 + 0.15}]]
}

proc int1::metal4 {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc int1::port_label {name layer x0 y0 x1 y1} {
    box [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    label $name c $layer
    port make
}

proc int1::net_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# Find a subcell's pin centre
proc int1::pin {instance name} {
    findlabel $instance/$name
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc int1::size {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Place a subcell by its lower-left corner
# Magic puts the untransformed lower-left corner on the given point, so a turned cell is offset by its size.
proc int1::place {cell name orient x y} {
    lassign [size $cell] width height
    load int1
    switch $orient {
        0 {set px $x; set py $y}
        h {set px [expr {$x + $width}]; set py $y}
        v {set px $x; set py [expr {$y + $height}]}
        180 {set px [expr {$x + $width}]; set py [expr {$y + $height}]}
    }
    box 0 0 0 0
    select cell [getcell $cell $orient child ll parent [on_grid $px] [on_grid $py]]
    identify $name
    select clear
    return [list $width $height]
}

# Check Metal3 spacing between nets
proc int1::check_segments {} {
    variable segments
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] net_a y_a x0_a x1_a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] net_b y_b x0_b x1_b
            if {$net_a eq $net_b} continue
            if {abs($y_a - $y_b) < 0.55 && $x0_a < $x1_b + 0.25 && $x0_b < $x1_a + 0.25} {
                error "int1: Metal3 of $net_a and $net_b too close at y $y_a"
            }
        }
    }
}

# Check that no bottom plate crosses Cr's top plates
proc int1::check_crossings {} {
    variable segments
    variable columns
    set top_plates {RTOPP RTOPN}
    set bottom_plates {BOTP BOTN RBOTP RBOTN X1P X1N}
    foreach column $columns {
        lassign $column net_v x y0 y1
        foreach segment $segments {
            lassign $segment net_h y x0 x1
            if {$net_v eq $net_h} continue
            if {$x <= $x0 || $x >= $x1 || $y <= min($y0, $y1) || $y >= max($y0, $y1)} continue
            if {($net_v in $top_plates && $net_h in $bottom_plates)
                    || ($net_h in $top_plates && $net_v in $bottom_plates)} {
                error "int1: $net_h crosses $net_v at [on_grid $x] [on_grid $y]"
            }
        }
    }
}

# Draw the subcells
puts "int1: drawing the subcells"
int1_ota
int1_cmfb
int1_caps
int1_switches

load int1
box -1000 -1000 1000 1000
select area
delete
select clear
snap internal

# Place the OTA and CMFB around a shared gap
# The OTA is mirrored and the CMFB turned, so that their pins face each other at the gap's right end.
set left 2.0
set gap_nets {VGN VGP X1P X1N EN CMC VBCM VCM P2 P1}
set channel_nets {DVDD EN X1P VGN VGP}
set pitch 0.8

lassign [int1::place int1_ota xota h $left 0] ota_width ota_height
set ota_right [expr {$left + $ota_width}]
set index 0
foreach net $gap_nets {
    set track_y($net) [expr {$ota_height + 0.9 + $pitch * $index}]
    incr index
}
set cmfb_y [expr {$track_y(P1) + 0.9}]
lassign [int1::size int1_cmfb] cmfb_width cmfb_height
set cmfb_x [expr {$ota_right - $cmfb_width}]
int1::place int1_cmfb xcmfb 180 $cmfb_x $cmfb_y
set top [expr {$cmfb_y + $cmfb_height}]

# Place the switches and the array
# The switches sit at the height where RTOPN runs straight into the array.
set index 0
foreach net $channel_nets {
    set column($net) [expr {$ota_right + 1.0 + $pitch * $index}]
    incr index
}
set switch_x [expr {$column(VGP) + 1.0}]
lassign [int1::size int1_switches] switch_width switch_height
set z_left [expr {$switch_x + $switch_width + 1.0}]
set z_count 13
set caps_x [expr {$z_left + $pitch * ($z_count - 1) + 1.0}]
int1::place int1_caps xcaps 0 $caps_x 0
int1::place int1_switches xsw 0 $switch_x 0
set switch_y [expr {[lindex [int1::pin xcaps RTOPN] 1] - [lindex [int1::pin xsw RTOPN] 1]}]
select cell xsw
delete
int1::place int1_switches xsw 0 $switch_x $switch_y
puts "int1: switches at [int1::on_grid $switch_x] [int1::on_grid $switch_y], array at [int1::on_grid $caps_x] 0, routing"

# Join the switches to the array
# The pins come in the same order on both sides. The column order keeps Cr's top plates from crossing
# any bottom plate. Grounded columns stand between RTOPP and its neighbours RBOTP and VGN, whose
# columns would otherwise run beside it for 8 to 13 um. The array's Cr pins sit next to their
# bottom-plate pins, so those nets enter their pins 0.2 um off centre, away from each other.
set z_nets {BOTP TOPP X1P VGN RTOPP RBOTP RBOTN RTOPN VGP TOPN BOTN}
set z_order {X1N BOTN TOPN VGP RTOPN RBOTP SHIELD BOTP TOPP RTOPP SHIELD2 VGN X1P RBOTN}
set approach [dict create RTOPP -0.2 RBOTP 0.2 RBOTN -0.2]
foreach net $z_nets {
    set from($net) [lindex [int1::pin xsw $net] 1]
    set to($net) [lindex [int1::pin xcaps $net] 1]
    if {[dict exists $approach $net]} {set to($net) [expr {$to($net) + [dict get $approach $net]}]}
}
set index 0
foreach net $z_order {
    if {$net in $z_nets && abs($to($net) - $from($net)) < 0.01} continue
    set z_column($net) [expr {$z_left + $pitch * $index}]
    incr index
}
if {$index > $z_count} {error "int1: $index array columns, room for $z_count"}
set switch_pin_x [expr {$switch_x + $switch_width - 0.4}]
set caps_pin_x [expr {$caps_x + 0.6}]
foreach net $z_nets {
    int1::stack $switch_pin_x $from($net) 2 3
    set start [expr {[info exists column($net)] ? $column($net) : $switch_pin_x}]
    if {![info exists z_column($net)]} {
        int1::metal3 $net $from($net) $start $caps_pin_x
        continue
    }
    set x $z_column($net)
    int1::metal3 $net $from($net) $start $x
    int1::stack $x $from($net) 3 4
    int1::metal4 $x $from($net) $to($net)
    lappend int1::columns [list $net $x $from($net) $to($net)]
    int1::stack $x $to($net) 3 4
    int1::metal3 $net $to($net) $x $caps_pin_x
}

# Route the OTA and CMFB pins
set ota_pins {CMC CMC EN EN IB IB INN VGN INP VGP OUTN X1N OUTP X1P VBCM VBCM}
set cmfb_pins {CMC CMC OUTN X1N OUTP X1P PA P2 PAB P2B PB P1 PBB P1B VBCM VBCM VCM VCM}
foreach {instance pins} [list xota $ota_pins xcmfb $cmfb_pins] {
    foreach {pin net} $pins {
        lassign [int1::pin $instance $pin] x y
        int1::stack $x $y 2 4
        if {[info exists track_y($net)]} {
            int1::metal4 $x $y $track_y($net)
            int1::stack $x $track_y($net) 3 4
            lappend track_x($net) $x
        } else {
            int1::metal4 $x $y $top
            int1::port_label $net metal4 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top
        }
    }
}

# Bring switch buses to the top edge
set bus_ports {P1D P1DB P2DB P1 P2 P2D VREFP VREFN INP INN X2N X2P VCM VCMI X1N}
foreach net $bus_ports {
    lassign [int1::pin xsw $net] x y
    int1::stack $x $y 2 4
    int1::metal4 $x $y $top
    int1::port_label $net metal4 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top
    if {[info exists track_y($net)]} {
        int1::stack $x $track_y($net) 3 4
        lappend track_x($net) $x
    }
}

# Route the channel beside the OTA
foreach net {X1P VGN VGP EN} {
    lappend track_x($net) $column($net)
    int1::stack $column($net) $track_y($net) 3 4
}
lappend track_x(X1N) $z_column(X1N)
int1::stack $z_column(X1N) $track_y(X1N) 3 4
foreach net $gap_nets {
    set xs [lsort -real $track_x($net)]
    int1::metal3 $net $track_y($net) [lindex $xs 0] [lindex $xs end]
}
foreach net {X1P VGN VGP} {
    int1::metal4 $column($net) $track_y($net) $from($net)
    int1::stack $column($net) $from($net) 3 4
}
int1::metal4 $column(X1P) $track_y(X1P) $top
int1::port_label X1P metal4 [expr {$column(X1P) - 0.15}] [expr {$top - 0.6}] [expr {$column(X1P) + 0.15}] $top
set to(X1N) [lindex [int1::pin xcaps X1N] 1]
int1::metal4 $z_column(X1N) $track_y(X1N) $to(X1N)
lappend int1::columns [list X1N $z_column(X1N) $track_y(X1N) $to(X1N)]
int1::stack $z_column(X1N) $to(X1N) 3 4
int1::metal3 X1N $to(X1N) $z_column(X1N) $caps_pin_x

# Bring digital pins to the bottom edge
lassign [int1::pin xsw EN] x y
int1::stack $x $y 2 3
int1::metal3 EN $y $column(EN) $x
int1::stack $column(EN) $y 3 4
int1::metal4 $column(EN) $track_y(EN) 0
int1::port_label EN metal4 [expr {$column(EN) - 0.15}] 0 [expr {$column(EN) + 0.15}] 0.6
foreach net {RUN BS BSB} {
    lassign [int1::pin xsw $net] x y
    int1::stack $x $y 2 4
    int1::metal4 $x $y 0
    int1::port_label $net metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
}
lassign [int1::pin xsw DVDD] x y
int1::rect metal1 $column(DVDD) [expr {$y - 0.22}] [expr {$switch_x + 0.5}] [expr {$y + 0.22}]
int1::stack $column(DVDD) $y 1 4
int1::metal4 $column(DVDD) $y 0
int1::port_label DVDD metal4 [expr {$column(DVDD) - 0.15}] 0 [expr {$column(DVDD) + 0.15}] 0.6

# Ground the array
lassign [int1::pin xcaps AVSS] x y
set strap_x [expr {$switch_x + 0.6}]
int1::metal3 AVSS $y $strap_x $caps_pin_x
int1::stack $strap_x $y 2 3
foreach shield {SHIELD SHIELD2} {
    int1::stack $z_column($shield) $y 3 4
    int1::metal4 $z_column($shield) [expr {$from(RTOPP) + 0.7}] $y
}

# Join the supply rails
set ota_inner [expr {$ota_right - 1.0}]
set switch_inner [expr {$switch_x + 1.0}]
int1::rect metal1 $ota_inner 0.2 $ota_right 1.0
int1::rect metal1 $ota_right 0.2 $switch_inner [expr {$switch_y + 0.5}]
int1::rect metal1 $ota_inner [expr {$ota_height - 1.0}] $ota_right [expr {$ota_height - 0.2}]
int1::rect metal1 $ota_right [expr {$switch_y + $switch_height - 0.5}] $switch_inner [expr {$ota_height - 0.2}]
int1::rect metal1 $cmfb_x [expr {$ota_height - 1.0}] [expr {$cmfb_x + 1.2}] [expr {$cmfb_y + 1.0}]
int1::rect metal1 0 0.2 [expr {$left + 1.0}] 1.0
int1::rect metal1 0 0 1.2 $top
int1::rect metal1 0 [expr {$top - 1.0}] [expr {$cmfb_x + 1.2}] [expr {$top - 0.2}]
int1::port_label AVSS metal1 0 0 1.2 $top
int1::port_label AVDD metal1 $ota_right [expr {$ota_height - 1.5}] $switch_inner [expr {$ota_height - 0.2}]

# Label the probed inner nets
foreach net {SELN CLR} {
    lassign [int1::pin xsw $net] x y
    int1::net_label $net metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
foreach net {VGN VGP} {
    set x $column($net)
    int1::net_label $net metal4 [expr {$x - 0.15}] [expr {$from($net) + 1.0}] [expr {$x + 0.15}] [expr {$from($net) + 1.6}]
}
set xs [lsort -real $track_x(CMC)]
int1::net_label CMC metal3 [lindex $xs 0] [expr {$track_y(CMC) - 0.15}] [expr {[lindex $xs 0] + 0.6}] [expr {$track_y(CMC) + 0.15}]

int1::check_segments
int1::check_crossings
select top cell
save int1
gds write int1.gds
puts "int1: [int1::on_grid [expr {$caps_x + [lindex [int1::size int1_caps] 0]}]] x [int1::on_grid $top] um"
quit -noprompt
