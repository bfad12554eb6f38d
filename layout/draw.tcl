# Drawing helpers

namespace eval ::draw {
    namespace export rect h v via netname pin mos at mid tap strips gate
    variable device
}

# Paint a rectangle on the 5 nm grid
proc ::draw::rect {layer x0 y0 x1 y1} {
    set grid {{value} {format %.3f [expr {round($value * 200.0) / 200.0}]}}
    box [apply $grid [expr {min($x0, $x1)}]] [apply $grid [expr {min($y0, $y1)}]] \
        [apply $grid [expr {max($x0, $x1)}]] [apply $grid [expr {max($y0, $y1)}]]
    paint $layer
}

# Wires 0.3 um wide: horizontal on odd metals, vertical on even ones
proc ::draw::h {metal y x0 x1} {
    rect $metal [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

proc ::draw::v {metal x y0 y1} {
    rect $metal [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

# Stack vias from one metal to another
# Pads are 0.3 x 0.5 um, along the metal's own direction, so a bare pad still meets the minimum area.
proc ::draw::via {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        if {$level % 2} {
            rect m$level [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        } else {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        if {$level < $high} {
            rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

proc ::draw::netname {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc ::draw::pin {name layer x0 y0 x1 y1} {
    netname $name $layer $x0 $y0 $x1 $y1
    select area label
    port make
    select clear
}

# Place a kit transistor by the lower-left corner of its channel area
# Every one has its gate contacts along the top and a via on every source and drain strip, and no guard
# ring: the rows share their taps. Options may follow, such as viasrc 0 for a small device whose source
# strip (the right one) only goes to the tap, where its Metal2 would be under the minimum area.
proc ::draw::mos {name model w l nf x y {options {}}} {
    variable device
    set dx [expr {$model eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set dy [expr {$model eq "sg13_lv_pmos" ? 0.31 : 0.18}]
    box [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x - $dx}] [expr {$y - $dy}]
    magic::gencell sg13g2::$model $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc 100 viadrn 100 doports 0 {*}$options
    select clear
    set device($name) [list $x $y $w [expr {$l + 0.38}]]
}

# Centre of source or drain strip k, and of gate k
proc ::draw::at {name k} {
    variable device
    lassign $device($name) x - - pitch
    return [expr {$x + 0.15 + $k * $pitch}]
}

proc ::draw::mid {name k} {
    return [expr {[at $name $k] + 0.5 * [lindex $::draw::device($name) 3]}]
}

# Substrate (p) or well (n) tap strip with its Metal1
proc ::draw::tap {kind x0 x1 y} {
    rect ${kind}subdiff $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect m1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect ${kind}subdiffcont [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
}

# Join source and drain strips (0, 1, ...) to wires at the given heights
# A height joins the strip through Via2 to Metal3, rising or dropping on Metal2 when it lies outside the
# channel; "tap" runs Metal1 down to the row's tap strip.
proc ::draw::strips {name heights} {
    variable device
    lassign $device($name) x y w pitch
    set strip 0
    foreach height $heights {
        set xs [expr {$x + 0.15 + $strip * $pitch}]
        if {$height eq "tap"} {
            rect m1 [expr {$xs - 0.15}] [expr {$y - 0.75}] [expr {$xs + 0.15}] [expr {$y + min(0.3, $w / 2)}]
        } elseif {$height ne "-"} {
            if {$height > $y + $w} {
                rect m2 [expr {$xs - 0.1}] [expr {$y + $w - 0.1}] [expr {$xs + 0.1}] $height
            } elseif {$height < $y} {
                rect m2 [expr {$xs - 0.1}] $height [expr {$xs + 0.1}] [expr {$y + 0.1}]
            }
            via $xs $height 2 3
        }
        incr strip
    }
}

# Join the gate to a Metal3 wire at height y above the device, tapped at x
# The tap sits 0.5 um above the channel, clear of the Metal2 of the strips below it.
proc ::draw::gate {name x y} {
    variable device
    lassign $device($name) - y0 w
    set top [expr {$y0 + $w}]
    rect m1 [expr {$x - 0.25}] [expr {$top + 0.14}] [expr {$x + 0.25}] [expr {$top + 0.65}]
    via $x [expr {$top + 0.5}] 1 2
    v m2 $x [expr {$top + 0.5}] $y
    via $x $y 2 3
}
