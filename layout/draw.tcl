# Drawing helpers shared by the layout scripts

namespace eval ::draw {
    namespace export on_grid rect pin
}

# Snap to the 5 nm grid
proc ::draw::on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ::draw::rect {layer x0 y0 x1 y1} {
    box [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
        [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
    paint $layer
}

# Draw a rectangle and label it as a port
proc ::draw::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}
