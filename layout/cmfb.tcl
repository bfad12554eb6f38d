# First integrator CMFB

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ::cmfb {
    namespace import ::draw::*
}

# Six MIM columns of four units over a row of transmission gates. The columns are mirrored about the
# centre, CCP CCN CSP | CSN CCP CCN, so every P capacitor has its N twin at the same distance. Each gate's
# NMOS and PMOS are stacked, and Metal4 rises from their strips to the plate wires below the columns.
proc ::cmfb::draw {} {
    load int1_cmfb
    box -100 -100 200 200
    select area
    delete
    select clear
    snap internal

    set yn 1.05
    set yp 5.0
    set yb 15.0
    set width 38.8
    set height 38.6
    array set gate {P2 3.55 P1 4.15 P2B 7.5 P1B 8.1}
    array set wire {VCM 8.7 VBCM 9.3 TP 9.9 TN 9.9 BP 10.5 BN 10.5 CMC 11.1 OUTP 11.7 OUTN 12.3}

    # Columns (top plate, bottom plate) and their centres
    set columns {{OUTP CMC} {OUTN CMC} {TP BP} {TN BN} {OUTP CMC} {OUTN CMC}}
    set cx {6.415 12.245 18.075 23.905 29.735 35.565}

    # Gates, each {name centre strips n-gate p-gate}, clear of the Metal4 that leaves each column at its
    # centre (top plate) and 1.4 um to the right (bottom plate)
    set switches {
        xbpt 5.015 {OUTP TP} P1 P1B
        xbpb 10.845 {CMC BP} P1 P1B
        xapb 15.16 {VBCM BP} P2 P2B
        xapt 16.675 {VCM TP} P2 P2B
        xant 22.505 {TN VCM} P2 P2B
        xanb 26.82 {BN VBCM} P2 P2B
        xbnb 28.335 {BN CMC} P1 P1B
        xbnt 34.165 {TN OUTN} P1 P1B
    }

    foreach {name x nets ngate pgate} $switches {
        mos ${name}_n sg13_lv_nmos 2 0.13 1 [expr {$x - 0.405}] $yn
        mos ${name}_p sg13_lv_pmos 2 0.13 1 [expr {$x - 0.405}] $yp
        strips ${name}_n [list [expr {$yn + 0.6}] [expr {$yn + 1.4}]]
        strips ${name}_p [list [expr {$yp + 0.6}] [expr {$yp + 1.4}]]
        gate ${name}_n [at ${name}_n 0] $gate($ngate)
        gate ${name}_p [at ${name}_p 0] $gate($pgate)
        foreach net $nets k {0 1} offset {0.6 1.4} {
            set xs [at ${name}_n $k]
            v m4 $xs [expr {$yn + $offset}] $wire($net)
            foreach y [list [expr {$yn + $offset}] [expr {$yp + $offset}] $wire($net)] {
                via $xs $y 3 4
            }
        }
    }
    tap p 5.5 36.5 [expr {$yn - 0.75}]
    tap n 5.5 36.5 [expr {$yp - 0.75}]
    rect nwell 5.26 [expr {$yp - 1.14}] 36.74 [expr {$yp + 2.31}]

    # Phase wires, each rising on the left edge to its pin
    foreach {net x} {P1B 0.4 P1 1.0 P2B 1.6 P2 2.2} {
        h m3 $gate($net) $x [at [expr {[string match P2* $net] ? "xanb_n" : "xbnt_n"}] 0]
        v m4 $x $gate($net) $height
        via $x $gate($net) 3 4
        pin $net m4 [expr {$x - 0.15}] [expr {$height - 0.6}] [expr {$x + 0.15}] $height
    }

    # Columns, each plate taken down to its wire: the top plate on TopMetal1 to an island of Metal5, the
    # bottom plate from a tab
    foreach column $columns x $cx count {0 1 2 3 4 5} {
        lassign $column top bottom
        box [expr {$x - 2.615}] [expr {$yb + 17.79}] [expr {$x - 2.615}] [expr {$yb + 17.79}]
        magic::gencell sg13g2::cap_cmim mim$count w 4.03 l 4.03 nx 1 ny 4 doports 0
        select clear

        rect m6 [expr {$x - 0.82}] [expr {$yb - 3.2}] [expr {$x + 0.82}] [expr {$yb + 1.1}]
        rect via5 [expr {$x - 0.31}] [expr {$yb - 2.81}] [expr {$x + 0.31}] [expr {$yb - 2.19}]
        rect m5 [expr {$x - 0.42}] [expr {$yb - 2.92}] [expr {$x + 0.42}] [expr {$yb - 2.08}]
        rect via4 [expr {$x - 0.1}] [expr {$yb - 2.6}] [expr {$x + 0.1}] [expr {$yb - 2.4}]
        v m4 $x [expr {$yb - 2.5}] $wire($top)
        via $x $wire($top) 3 4

        set xb [expr {$x + 1.4}]
        rect m5 [expr {$xb - 0.3}] [expr {$yb - 1.5}] [expr {$xb + 0.3}] [expr {$yb + 0.4}]
        rect via4 [expr {$xb - 0.1}] [expr {$yb - 1.3}] [expr {$xb + 0.1}] [expr {$yb - 1.1}]
        v m4 $xb [expr {$yb - 1.2}] $wire($bottom)
        via $xb $wire($bottom) 3 4
    }

    # Plate and switch wires
    h m3 $wire(VCM) 2.8 [at xant_n 1]
    h m3 $wire(VBCM) 3.4 [at xanb_n 1]
    h m3 $wire(TP) [at xbpt_n 1] [lindex $cx 2]
    h m3 $wire(TN) [at xant_n 0] [at xbnt_n 0]
    h m3 $wire(BP) [at xbpb_n 1] [expr {[lindex $cx 2] + 1.4}]
    h m3 $wire(BN) [expr {[lindex $cx 3] + 1.4}] [at xbnb_n 0]
    h m3 $wire(CMC) [expr {[lindex $cx 0] + 1.4}] [expr {[lindex $cx 5] + 1.4}]
    h m3 $wire(OUTP) [at xbpt_n 0] [lindex $cx 4]
    h m3 $wire(OUTN) [lindex $cx 1] [lindex $cx 5]
    foreach {net x} {CMTP 9.9 CMBP 10.5} {
        netname $net m3 [expr {[at xapt_n 1] - 0.15}] [expr {$x - 0.15}] [expr {[at xapt_n 1] + 0.15}] [expr {$x + 0.15}]
    }
    foreach {net x} {CMTN 9.9 CMBN 10.5} {
        netname $net m3 [expr {[at xanb_n 0] - 0.15}] [expr {$x - 0.15}] [expr {[at xanb_n 0] + 0.15}] [expr {$x + 0.15}]
    }

    # Pins: VCM up the left edge, the amplifier's nets down to the bottom edge
    v m4 2.8 $wire(VCM) $height
    via 2.8 $wire(VCM) 3 4
    pin VCM m4 2.65 [expr {$height - 0.6}] 2.95 $height
    foreach {net x} {VBCM 3.4 OUTP 9.33 CMC 20.99 OUTN 32.65} {
        v m4 $x 0 $wire($net)
        via $x $wire($net) 3 4
        pin $net m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    }
    rect m1 0 0 $width 0.6
    pin AVSS m1 0 0 $width 0.6
    pin AVDD m1 5.5 [expr {$yp - 0.9}] 36.5 [expr {$yp - 0.6}]

    select top cell
    save int1_cmfb
    writeall force {*}[cellname list children int1_cmfb]
    puts "int1_cmfb: $width x $height um"
}
