# First integrator, top cell

random seed 1
set layout_dir [file dirname [file normalize [info script]]]
foreach part {ota cmfb caps switches} {
    source [file join $layout_dir $part.tcl]
}
namespace eval ::int1 {
    namespace import ::draw::*
}

puts "int1: drawing the blocks"
::ota::draw
::cmfb::draw
::caps::draw
::switches::draw

# The OTA on the left with the CMFB over it, the switches beside the array. The switches and the array
# share their heights, and overlap by 0.3 um so that their pins meet. A channel along the bottom carries
# ground and EN.
proc ::int1::draw {} {
    load int1
    box -100 -100 300 300
    select area
    delete
    select clear
    snap internal

    set ota_x 2.4
    set ota_y 30.4
    set cmfb_y 95.6
    set switch_x 48.4
    set caps_x 75.5
    set base 1.8
    set top [expr {$base + 148.86}]

    foreach {cell name x y} [list int1_ota xota $ota_x $ota_y int1_cmfb xcmfb $ota_x $cmfb_y \
            int1_switches xsw $switch_x $base int1_caps xcaps $caps_x $base] {
        box $x $y $x $y
        getcell $cell child 0 0 parent $x $y
        identify $name
    }
    select clear
    puts "int1: routing"

    # OTA outputs down to the switches' shorting band, inputs to the Cr bands either side of the centre
    set gap [expr {$ota_x + 43.9}]
    foreach {net x from to} [list \
            X1P $gap [expr {$ota_y + 28.7}] [expr {$base + 22.995}] \
            X1N [expr {$gap + 0.6}] [expr {$ota_y + 29.3}] [expr {$base + 23.595}] \
            VGN $gap [expr {$ota_y + 43.1}] [expr {$base + 66.22}] \
            VGP [expr {$gap + 0.6}] [expr {$ota_y + 42.5}] [expr {$base + 80.24}]] {
        h m3 $from [expr {$ota_x + 42.6}] $x
        via $x $from 3 4
        v m4 $x $from $to
        via $x $to 3 4
        h m3 $to $x [expr {$switch_x + 0.3}]
    }
    v m4 $gap 0 [expr {$ota_y + 28.7}]
    v m4 [expr {$gap + 0.6}] 0 [expr {$ota_y + 29.3}]

    # OTA to CMFB across the strip between them
    foreach {net x0 x1 y} {OUTN 9.06 32.65 92.5 OUTP 7.33 9.33 93.3 VBCM 2.23 3.4 93.9} {
        set from [expr {$ota_x + $x0}]
        set to [expr {$ota_x + $x1}]
        v m4 $from [expr {$ota_y + 61.3}] $y
        via $from $y 3 4
        h m3 $y $from $to
        via $to $y 3 4
        v m4 $to $y [expr {$cmfb_y + 0.3}]
    }

    # CMC from the OTA's left edge round to the CMFB
    set cmc_y [expr {$ota_y + 9.55}]
    h m3 $cmc_y 0.4 [expr {$ota_x + 0.3}]
    via 0.4 $cmc_y 3 4
    v m4 0.4 $cmc_y 94.5
    via 0.4 94.5 3 4
    h m3 94.5 0.4 [expr {$ota_x + 20.99}]
    via [expr {$ota_x + 20.99}] 94.5 3 4
    v m4 [expr {$ota_x + 20.99}] 94.5 [expr {$cmfb_y + 0.3}]

    # IB out to the left edge
    set ib_x [expr {$ota_x + 16.19}]
    v m4 $ib_x [expr {$ota_y + 61.3}] 95.1
    via $ib_x 95.1 3 4
    h m3 95.1 0.15 $ib_x
    pin IB m3 0 94.95 0.6 95.25

    # CMFB phases and VCM: P1B and P2B to the top edge, the others joined to the switches' buses
    foreach {net x} {P1B 0.4 P2B 1.6} {
        v m4 [expr {$ota_x + $x}] [expr {$cmfb_y + 38.3}] $top
        pin $net m4 [expr {$ota_x + $x - 0.15}] [expr {$top - 0.6}] [expr {$ota_x + $x + 0.15}] $top
    }
    foreach {net x bus y} {P1 1.0 1.65 146.0 P2 2.2 2.25 146.6 VCM 2.8 3.45 147.2} {
        set from [expr {$ota_x + $x}]
        v m4 $from [expr {$cmfb_y + 38.3}] $y
        via $from $y 3 4
        h m3 $y $from [expr {$switch_x + $bus}]
        via [expr {$switch_x + $bus}] $y 3 4
    }

    # Ports on the switches' buses at the top edge
    foreach {net x} {
        P2DB 0.45 P2D 1.05 P1 1.65 P2 2.25 VCMI 2.85 VCM 3.45 X2N 4.05 X2P 4.65
        VREFN 5.25 VREFP 5.85 INP 6.45 P1D 7.05 P1DB 7.65 INN 8.25
    } {
        set x [expr {$switch_x + $x}]
        pin $net m4 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top
    }

    # Bottom channel: logic inputs, DVDD, EN and the OTA's outputs
    foreach {net x} {BS 13.395 BSB 16.755 RUN 24.435} {
        set x [expr {$switch_x + $x}]
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$base + 0.3}]
        pin $net m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.6
    }
    foreach {net x} {BZ 10.7 DVDD 26.8} {
        set x [expr {$switch_x + $x}]
        v m4 $x 0 [expr {$base + 0.3}]
        pin $net m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    }
    set en_x [expr {$ota_x + 29.34}]
    set logic_en [expr {$switch_x + 23.475}]
    v m4 $en_x 0 [expr {$ota_y + 0.3}]
    via $en_x 1.05 3 4
    h m3 1.05 $en_x $logic_en
    rect m2 [expr {$logic_en - 0.1}] 0.9 [expr {$logic_en + 0.1}] [expr {$base + 0.3}]
    via $logic_en 1.05 2 3
    pin EN m4 [expr {$en_x - 0.15}] 0 [expr {$en_x + 0.15}] 0.6
    pin X1P m4 [expr {$gap - 0.15}] 0 [expr {$gap + 0.15}] 0.6
    pin X1N m4 [expr {$gap + 0.45}] 0 [expr {$gap + 0.75}] 0.6

    # AVSS: the OTA's and CMFB's rails on a strap at the left edge, joined to the switches' strap along the
    # bottom channel
    foreach y [list $ota_y $cmfb_y] {
        rect m1 0.7 $y $ota_x [expr {$y + 0.6}]
        via 1.0 [expr {$y + 0.3}] 1 2
    }
    v m2 1.0 0.45 [expr {$cmfb_y + 0.3}]
    via 1.0 0.45 2 3
    h m3 0.45 1.0 [expr {$switch_x + 10.2}]
    v m2 [expr {$switch_x + 10.2}] 0.45 [expr {$base + 2.4}]
    via [expr {$switch_x + 10.2}] 0.45 2 3
    pin AVSS m3 1.0 0.3 1.6 0.6

    # AVDD: the OTA's rail and the CMFB's well tap on a strap, joined to the switches' strap above the bands
    set avdd_x [expr {$ota_x + 37.4}]
    rect m1 [expr {$ota_x + 31.0}] [expr {$ota_y + 61.0}] [expr {$avdd_x + 0.3}] [expr {$ota_y + 61.6}]
    rect m1 [expr {$ota_x + 36.5}] [expr {$cmfb_y + 4.1}] [expr {$avdd_x + 0.3}] [expr {$cmfb_y + 4.4}]
    via $avdd_x [expr {$ota_y + 61.3}] 1 2
    via $avdd_x [expr {$cmfb_y + 4.25}] 1 2
    v m2 $avdd_x [expr {$ota_y + 61.3}] 121.8
    via $avdd_x 121.8 2 3
    h m3 121.8 $avdd_x [expr {$switch_x + 26.6}]
    via [expr {$switch_x + 26.6}] 121.8 2 3
    pin AVDD m3 [expr {$avdd_x + 1.0}] 121.65 [expr {$avdd_x + 1.6}] 121.95

    select top cell
    save int1
    gds write int1.gds
    lassign [box values] x0 y0 x1 y1
    puts "int1: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
}

::int1::draw
quit -noprompt
