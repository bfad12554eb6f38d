# First integrator switches and DAC logic

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ::switches {
    namespace import ::draw::*
}

# Via1 on a kit cell's pin with Metal2 0.2 um wide, and a Metal2 stub
proc ::switches::cell_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

# Metal3 from a bus to x, with its via on the bus
proc ::switches::feed {net y x} {
    variable bus
    h m3 $y $bus($net) $x
    via $bus($net) $y 3 4
}

proc ::switches::stub {x y0 y1} {
    rect m2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}

# A column beside the array, on the array's own heights: the logic at the bottom, then bands of switches
# with the P half below the array's centre and the N half above it. Each band's wires leave on the right
# at the height of the array pin that they meet. Metal4 buses on the left carry the phases, references
# and inputs from the top edge and the logic's outputs from the bottom.
proc ::switches::draw {} {
    load int1_switches
    box -100 -100 200 200
    select area
    delete
    select clear
    snap internal
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load int1_switches

    set width 27.4
    set height 148.86
    set edge [expr {$width - 0.15}]
    set avss 10.2
    set avdd 26.6

    # Buses, each from the top edge down to its lowest tap, or from the logic up to its highest one
    variable bus
    array set bus {
        P2DB 0.45 P2D 1.05 P1 1.65 P2 2.25 VCMI 2.85 VCM 3.45 X2N 4.05 X2P 4.65
        VREFN 5.25 SELZ 5.25 VREFP 5.85 SELZB 5.85 INP 6.45 CLRB 6.45 P1D 7.05 SELPB 7.05
        P1DB 7.65 SELN 7.65 INN 8.25 CLR 8.25 SELP 8.85 SELNB 9.45
    }

    # Logic: nine kit cells in one row, inputs taken from below and outputs from above
    set yl 2.4
    set pin [expr {$yl + 1.685}]
    foreach {name cell x} {
        xnp2v sg13g2_nor2_1 11.0 xnselp sg13g2_nand2_1 12.92 xiselp sg13g2_inv_1 14.84
        xnseln sg13g2_nand2_1 16.28 xiseln sg13g2_inv_1 18.2 xnselz sg13g2_nand2_1 19.64
        xiselz sg13g2_inv_1 21.56 xnclr sg13g2_nand2_1 23.0 xiclr sg13g2_inv_1 24.92
    } {
        box $x $yl $x $yl
        getcell $cell child 0 0 parent $x $yl
        identify $name
    }
    select clear

    # Inputs from the bottom edge
    foreach {net x} {BS 13.395 BSB 16.755 EN 23.475 RUN 24.435} {
        cell_via $x $pin
        stub $x 0 $pin
        pin $net m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.6
    }

    # P2DB and P2D from their buses, P2V from the NOR to both NANDs, all below the row
    foreach {net y xs} {P2DB 1.8 {11.515} P2D 0.6 {21.075} P2V 1.2 {14.355 17.715}} {
        foreach x $xs {
            cell_via $x $pin
            stub $x $y $pin
            via $x $y 2 3
        }
    }
    feed P2DB 1.8 11.515
    feed P2D 0.6 21.075
    set x 12.02
    cell_via $x [expr {$yl + 0.9}]
    stub $x 1.2 [expr {$yl + 0.9}]
    via $x 1.2 2 3
    h m3 1.2 $x 17.715

    # BZ to both its gates from above, and down to its pin on Metal4
    foreach x {12.4125 20.115} {
        cell_via $x $pin
        stub $x $pin 7.0
        via $x 7.0 2 3
    }
    h m3 7.0 10.7 20.115
    via 10.7 7.0 3 4
    v m4 10.7 0 7.0
    pin BZ m4 10.55 0 10.85 0.6

    # Each NAND to its inverter, and every output up to its bus
    foreach {nand inverter} {13.88 15.3075 17.24 18.6675 20.6 22.0275 23.96 25.3875} {
        cell_via $nand [expr {$yl + 2.3}]
        rect m2 [expr {$nand - 0.1}] [expr {$yl + 2.2}] $inverter [expr {$yl + 2.4}]
        cell_via $inverter $pin
        stub $inverter $pin [expr {$yl + 2.4}]
    }
    foreach {net x low y} {
        SELPB 13.88 2.3 7.6 SELP 15.81 2.9 8.2 SELNB 17.24 2.3 8.8 SELN 19.17 2.9 9.4
        SELZB 20.6 2.3 10.0 SELZ 22.53 2.9 10.6 CLR 23.96 2.3 11.2 CLRB 25.89 2.9 11.8
    } {
        cell_via $x [expr {$yl + $low}]
        stub $x [expr {$yl + $low}] $y
        via $x $y 2 3
        feed $net $y $x
    }

    # Supplies of the row: DVDD down to its pin, ground to the AVSS strap
    rect m1 26.36 [expr {$yl + 3.56}] 27.05 [expr {$yl + 4.0}]
    via 26.8 [expr {$yl + 3.78}] 1 4
    v m4 26.8 0 [expr {$yl + 3.78}]
    pin DVDD m4 26.65 0 26.95 0.6
    rect m1 [expr {$avss - 0.15}] [expr {$yl - 0.22}] 11.0 [expr {$yl + 0.22}]
    via $avss $yl 1 2

    # Shared: summing-node short (CLR) and bottom-plate short (SELZ), NMOS and PMOS strips in mirror order
    set y 22.5
    mos xscx_n sg13_lv_nmos 10 0.13 2 11.4 $y
    mos xszb_n sg13_lv_nmos 10 0.13 2 13.5 $y
    mos xszb_p sg13_lv_pmos 10 0.13 2 17.0 $y
    mos xscx_p sg13_lv_pmos 10 0.13 2 19.1 $y
    strips xscx_n {22.995 23.595 22.995}
    strips xszb_n {24.195 25.705 24.195}
    strips xszb_p {25.705 24.195 25.705}
    strips xscx_p {23.595 22.995 23.595}
    h m3 22.995 0.15 $edge
    h m3 23.595 0.15 $edge
    h m3 24.195 [at xszb_n 0] $edge
    h m3 25.705 [at xszb_n 1] $edge
    foreach {name net level} {xszb_n SELZ 33.0 xszb_p SELZB 33.6 xscx_n CLR 34.2 xscx_p CLRB 34.8} {
        gate $name [mid $name 0] $level
        feed $net $level [mid $name 0]
    }
    tap p 11.0 15.3 21.75
    tap n 16.4 20.7 21.75
    rect nwell 16.16 21.36 20.94 32.81

    # DAC of each half: VREFN through the NMOS, VREFP through the PMOS
    foreach {y nmos pmos vrefn bottom vrefp ngate ngate_y pgate pgate_y} {
        35.2 xmrpn xmrpp 35.7 36.645 37.5 SELN 40.3 SELPB 39.7
        108.0 xmrnn xmrnp 108.5 109.165 109.9 SELP 113.1 SELNB 112.5
    } {
        mos $nmos sg13_lv_nmos 2 0.13 1 11.4 $y
        mos $pmos sg13_lv_pmos 4 0.13 1 17.0 $y
        strips $nmos [list $bottom $vrefn]
        strips $pmos [list $bottom $vrefp]
        gate $nmos [mid $nmos 0] $ngate_y
        gate $pmos [mid $pmos 0] $pgate_y
        h m3 $bottom [at $nmos 0] $edge
        feed VREFN $vrefn [at $nmos 1]
        feed VREFP $vrefp [at $pmos 1]
        feed $ngate $ngate_y [mid $nmos 0]
        feed $pgate $pgate_y [mid $pmos 0]
        tap p 11.0 13.0 [expr {$y - 0.75}]
        tap n 16.4 18.4 [expr {$y - 0.75}]
    }

    # Input switch of each half, PMOS strips in mirror order
    foreach {y name input in bottom p1d p1db} {
        41.0 xsip INP 41.5 42.115 51.5 52.1
        96.0 xsin INN 97.6 96.715 106.5 107.1
    } {
        mos ${name}_n sg13_lv_nmos 10 0.13 2 11.4 $y
        mos ${name}_p sg13_lv_pmos 10 0.13 2 17.0 $y
        strips ${name}_n [list $in $bottom $in]
        strips ${name}_p [list $bottom $in $bottom]
        gate ${name}_n [mid ${name}_n 0] $p1d
        gate ${name}_p [mid ${name}_p 0] $p1db
        h m3 $bottom [at ${name}_n 1] $edge
        feed $input $in [at ${name}_p 1]
        feed P1D $p1d [mid ${name}_n 0]
        feed P1DB $p1db [mid ${name}_p 0]
        tap p 11.0 13.2 [expr {$y - 0.75}]
        tap n 16.4 18.6 [expr {$y - 0.75}]
    }
    rect nwell 16.16 34.06 18.9 51.31
    rect nwell 16.16 94.86 18.9 112.31

    # Top plate of each half to VCMI in p1 and to the summing node in p2, and the clear switch
    foreach {y sample share clear top sum vcmi p1 p2 clr} {
        52.8 xmtp1 xmtp2 xmcgn 53.055 53.655 54.255 57.3 57.9 58.5
        89.5 xmtn1 xmtn2 xmcgp 90.045 90.645 91.245 93.9 94.5 95.1
    } {
        mos $sample sg13_lv_nmos 2 0.13 1 11.4 $y
        mos $share sg13_lv_nmos 2 0.13 1 12.81 $y
        mos $clear sg13_lv_nmos 4 0.13 1 14.22 $y
        strips $sample [list $top $vcmi]
        strips $share [list $top $sum]
        strips $clear [list $sum $vcmi]
        h m3 $top [at $sample 0] $edge
        h m3 $sum [at $share 1] $edge
        feed VCMI $vcmi [at $clear 1]
        foreach {name net level} [list $sample P1 $p1 $share P2 $p2 $clear CLR $clr] {
            gate $name [mid $name 0] $level
            feed $net $level [mid $name 0]
        }
        tap p 11.0 15.3 [expr {$y - 0.75}]
    }

    # Ground for the array, between the bands
    via $avss 62.0 2 3
    h m3 62.0 $avss $edge

    # Cr top plate of each half, its strips dropping to their wires below it; the summing node leaves on
    # the left, next to the centre, for the OTA
    foreach {y sample share top vcmi sum p1 p2} {
        68.2 xmrtp1 xmrtp2 67.42 66.82 66.22 69.0 69.6
        82.0 xmrtn1 xmrtn2 81.44 80.84 80.24 82.8 83.4
    } {
        mos $sample sg13_lv_nmos 0.3 0.13 1 11.4 $y
        mos $share sg13_lv_nmos 0.3 0.13 1 12.81 $y
        strips $sample [list $top $vcmi]
        strips $share [list $top $sum]
        h m3 $top [at $sample 0] $edge
        h m3 $sum 0.15 [at $share 1]
        feed VCMI $vcmi [at $sample 1]
        foreach {name net level} [list $sample P1 $p1 $share P2 $p2] {
            gate $name [mid $name 0] $level
            feed $net $level [mid $name 0]
        }

        # Metal1 of the 0.3 um strips is below the minimum area: widen each outwards
        foreach name [list $sample $share] {
            rect m1 [expr {[at $name 0] - 0.3}] [expr {$y + 0.045}] [at $name 0] [expr {$y + 0.255}]
            rect m1 [at $name 1] [expr {$y + 0.045}] [expr {[at $name 1] + 0.3}] [expr {$y + 0.255}]
        }
    }

    # Summing nodes from the top-plate bands to the Cr switches
    foreach {from to} {53.655 66.22 80.24 90.645} {
        v m4 13.47 $from $to
        via 13.47 $from 3 4
        via 13.47 $to 3 4
    }

    # Cr bottom plates: sampling x2 in p1d and resetting to VCM in p2d, both halves in one band
    set y 72.43
    foreach {name x strips gate} {
        xsrbp 11.4 {73.53 72.93} 76.93 xsrmp 12.81 {74.13 72.93} 78.13
        xsrmn 14.22 {74.13 75.33} 78.13 xsrbn 15.63 {74.73 75.33} 76.93
    } {
        mos ${name}_n sg13_lv_nmos 4 0.13 1 $x $y
        mos ${name}_p sg13_lv_pmos 4 0.13 1 [expr {$x + 6.6}] $y
        strips ${name}_n $strips
        strips ${name}_p $strips
        gate ${name}_n [mid ${name}_n 0] $gate
        gate ${name}_p [mid ${name}_p 0] [expr {$gate + 0.6}]
    }
    h m3 72.93 [at xsrbp_n 1] 24.0
    h m3 75.33 [at xsrmn_n 1] 24.6
    feed X2N 73.53 [at xsrbp_p 0]
    feed VCM 74.13 [at xsrmn_p 0]
    feed X2P 74.73 [at xsrbn_p 0]
    feed P1D 76.93 [mid xsrbn_n 0]
    feed P1DB 77.53 [mid xsrbn_p 0]
    feed P2D 78.13 [mid xsrmn_n 0]
    feed P2DB 78.73 [mid xsrmn_p 0]
    tap p 11.0 16.8 71.68
    tap n 17.4 23.3 71.68
    rect nwell 17.16 71.29 23.54 76.74

    # Cr bottom plates out to the array's pins, clear of the Cr top-plate wires
    foreach {x from to} {24.0 72.93 68.77 24.6 75.33 80.09} {
        v m4 $x $from $to
        via $x $from 3 4
        via $x $to 3 4
        h m3 $to $x $edge
    }

    # Taps to the supply straps: AVSS on the left of the switches, AVDD on the right
    foreach y {21.75 34.45 40.25 52.05 71.68 88.75 95.25 107.25} {
        rect m1 [expr {$avss - 0.15}] [expr {$y - 0.15}] 11.0 [expr {$y + 0.15}]
        via $avss $y 1 2
    }
    foreach {y from} {21.75 20.7 34.45 18.4 40.25 18.6 71.68 23.3 95.25 18.6 107.25 18.4} {
        rect m1 $from [expr {$y - 0.15}] [expr {$avdd + 0.15}] [expr {$y + 0.15}]
        via $avdd $y 1 2
    }
    v m2 $avss $yl 107.25
    v m2 $avdd 21.75 $height

    # Buses: from the top edge down, or from the logic up
    foreach {net low high} [list \
        P2DB 1.8 $height P2D 0.6 $height P1 57.3 $height P2 57.9 $height VCMI 54.255 $height \
        VCM 74.13 $height X2N 73.53 $height X2P 74.73 $height VREFN 35.7 $height VREFP 37.5 $height \
        INP 41.5 $height P1D 51.5 $height P1DB 52.1 $height INN 97.6 $height \
        SELZ 10.6 33.0 SELZB 10.0 33.6 CLRB 11.8 34.8 SELPB 7.6 39.7 SELN 9.4 40.3 CLR 11.2 95.1 \
        SELP 8.2 113.1 SELNB 8.8 112.5] {
        v m4 $bus($net) $low $high
        if {$high == $height} {
            pin $net m4 [expr {$bus($net) - 0.15}] [expr {$height - 0.6}] [expr {$bus($net) + 0.15}] $height
        }
    }

    # Other pins: the OTA's nets on the left, the array's on the right, supplies on their straps
    foreach {net y} {X1P 22.995 X1N 23.595 VGN 66.22 VGP 80.24} {
        pin $net m3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
    foreach {net y} {
        X1P 22.995 X1N 23.595 BOTP 24.195 BOTN 25.705 BOTP 36.645 BOTP 42.115 TOPP 53.055 VGN 53.655
        AVSS 62.0 RTOPP 67.42 RBOTP 68.77 RBOTN 80.09 RTOPN 81.44 TOPN 90.045 VGP 90.645 BOTN 96.715
        BOTN 109.165
    } {
        pin $net m3 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    pin AVSS m2 [expr {$avss - 0.15}] $yl [expr {$avss + 0.15}] [expr {$yl + 0.6}]
    pin AVDD m2 [expr {$avdd - 0.15}] [expr {$height - 0.6}] [expr {$avdd + 0.15}] $height

    select top cell
    save int1_switches
    writeall force {*}[cellname list children int1_switches]
    puts "int1_switches: $width x $height um"
}
