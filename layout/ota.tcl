# First integrator OTA

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ::ota {
    namespace import ::draw::*
}

# Rows from the bottom: NMOS sources and bias (1), NMOS cascodes, boosters and clamps (2), PMOS cascodes,
# bias and clamps (3), PMOS sources and the bias mirror (4), and the input quad in its own well on the
# right (rows a and b). Gates are tapped above each row onto Metal3 wires, sources and drains onto Metal3
# wires across the row, and Metal4 runs between rows.
# Magic extracts every finger as its own device, so fingers are few and wide.
proc ::ota::draw {} {
    load int1_ota
    box -100 -100 200 200
    select area
    delete
    select clear
    snap internal

    set y1 1.05
    set y2 11.0
    set y3 25.8
    set y4 43.8
    set ya 30.0
    set yb 43.9
    set width 43.0
    set height 61.6

    # Wire heights in each row and above it
    array set r1 {FP 2.05 FN 2.65 pad 2.05}
    array set g1 {CMC 9.55 NB 9.55 VBCM 10.15 NCX 10.15}
    array set r2 {clamp 11.25 pad 11.5 FP 12.1 FN 12.7 VBCM 13.3 NB 13.9 NCX 14.5 boost 18.8}
    array set g2 {NGP 23.5 FN 23.5 EN 23.5 NGN 24.1 FP 24.1 NC 24.7 ENB 25.3}
    array set r3 {pad 26.3 L2P 26.9 SP 27.5 SN 28.1 OUTP 28.7 OUTN 29.3}
    array set g3 {PC 42.3 IB 42.9 EN 43.5}
    array set r4 {SP 44.3 pad 44.3 SN 44.9 TAIL 45.5}
    array set g4 {IB 60.3}
    array set qa {FP 30.5 TAIL 30.5 FN 31.1 INP 42.5 INN 43.1}
    array set qb {TAIL 45.5 FP 46.1 FN 46.7 INN 56.4 INP 57.0}

    # Row 1: the current sources of both halves interdigitated ABBA, each pair on one gate
    mos mnl2 sg13_lv_nmos 4 1 1 1.1 $y1
    mos mnk sg13_lv_nmos 8 1 4 3.6 $y1
    mos mns sg13_lv_nmos 8 1 4 10.2 $y1
    mos mnl1 sg13_lv_nmos 4 1 1 16.84 $y1
    mos mnl5 sg13_lv_nmos 8 0.5 1 19.32 $y1
    mos mnl4 sg13_lv_nmos 2 1 1 21.3 $y1
    tap p 0 23.2 [expr {$y1 - 0.75}]

    strips mnl2 [list $r1(pad) tap]
    strips mnk [list $r1(FN) tap $r1(FP) tap $r1(FN)]
    strips mns [list $r1(FP) tap $r1(FN) tap $r1(FP)]
    strips mnl1 [list $r1(pad) tap]
    strips mnl5 [list $r1(pad) tap]
    strips mnl4 [list $r1(pad) tap]
    h m3 $r1(FP) [at mnk 2] [at mns 4]
    h m3 $r1(FN) [at mnk 0] [at mns 2]

    gate mnl2 [mid mnl2 0] $g1(VBCM)
    gate mnk [mid mnk 0] $g1(CMC)
    gate mns [mid mns 1] $g1(NB)
    gate mnl1 [mid mnl1 0] $g1(NB)
    gate mnl5 [mid mnl5 0] $g1(NCX)
    gate mnl4 [mid mnl4 0] $g1(NB)
    h m3 $g1(CMC) 0 [mid mnk 0]
    h m3 $g1(NB) [mid mns 1] [mid mnl4 0]
    h m3 $g1(VBCM) [mid mnl2 0] 2.23
    h m3 $g1(NCX) [at mnl5 0] [mid mnl5 0]

    # Row 2: the NMOS cascodes ABBA between their boosters, bias legs and the power-down clamps
    # The boosters' outputs NGP and NGN are kept short, because a few femtofarads there cost nanoseconds of
    # settling: their clamps join them at the bottom of the boosters, and Metal4 leaves from the top.
    mos mnl2c sg13_lv_nmos 12 0.6 1 1.1 $y2
    mos mnbp sg13_lv_nmos 8 0.5 1 4.4 $y2
    mos mncp_a sg13_lv_nmos 12 0.6 1 6.2 $y2
    mos mncn sg13_lv_nmos 12 0.6 2 7.93 $y2
    mos mncp_b sg13_lv_nmos 12 0.6 1 10.79 $y2
    mos mnbn sg13_lv_nmos 8 0.5 1 12.67 $y2
    mos mnl1c sg13_lv_nmos 12 0.6 1 15.86 $y2
    mos mnl3 sg13_lv_nmos 6 0.6 1 18.34 $y2
    tap p 0.1 29.6 [expr {$y2 - 0.75}]

    # Power-down clamps: drain up to its node, source down to the tap, gate tapped above the source.
    # Metal1 of a 0.3 um drain strip is below the minimum area, so it is widened outwards.
    foreach {name w x node gate} [list \
        mnxp 0.5 2.98 $r2(clamp) $g2(ENB) mnxn 0.5 14.45 $r2(clamp) $g2(ENB) \
        mnxf 0.3 20.22 $r2(FP) $g2(ENB) mnxg 0.3 21.63 $r2(FN) $g2(ENB) \
        mnxb 0.5 23.04 $r2(NB) $g2(ENB) mnxc 0.5 24.45 $g2(NC) $g2(ENB) \
        mnxv 0.5 25.86 $r2(VBCM) $g2(ENB) mnxd 0.5 27.27 $r2(NCX) $g2(ENB) \
        mni 0.3 28.68 $g2(ENB) $g2(EN)] {
        mos $name sg13_lv_nmos $w 0.13 1 $x $y2 {viasrc 0}
        strips $name [list $node tap]
        gate $name [at $name 1] $gate
        if {$w < 0.5} {
            rect m1 [expr {[at $name 0] - 0.3}] [expr {$y2 + 0.045}] [expr {[at $name 0] + 0.15}] [expr {$y2 + 0.255}]
        }
    }

    strips mnl2c [list $r2(pad) $r2(VBCM)]
    strips mnbp [list $r2(boost) tap]
    strips mncp_a [list $r2(FP) $r2(pad)]
    strips mncn [list $r2(FN) $r2(pad) $r2(FN)]
    strips mncp_b [list $r2(pad) $r2(FP)]
    strips mnbn [list tap $r2(boost)]
    strips mnl1c [list $r2(NB) $r2(pad)]
    strips mnl3 [list $r2(pad) $r2(NCX)]
    h m3 $r2(clamp) [at mnxp 0] [at mnbp 0]
    h m3 $r2(clamp) [at mnbn 1] [at mnxn 0]
    via [at mnbp 0] $r2(clamp) 2 3
    via [at mnbn 1] $r2(clamp) 2 3
    h m3 $r2(FP) [at mncp_a 0] 36.99
    h m3 $r2(FN) [at mncn 0] 37.89
    h m3 $r2(VBCM) 2.23 [at mnxv 0]
    h m3 $r2(NB) [at mnl1c 0] 29.99
    h m3 $r2(NCX) [at mnl3 1] [at mnxd 0]

    gate mnl2c [mid mnl2c 0] $g2(NC)
    gate mnbp [mid mnbp 0] $g2(FP)
    gate mncp_a [mid mncp_a 0] $g2(NGP)
    gate mncn [mid mncn 0] $g2(NGN)
    gate mncp_b [mid mncp_b 0] $g2(NGP)
    gate mnbn [mid mnbn 0] $g2(FN)
    gate mnl1c [mid mnl1c 0] $g2(NC)
    gate mnl3 [mid mnl3 0] $g2(NC)
    h m3 $g2(NGP) [at mnbp 0] [mid mncp_b 0]
    h m3 $g2(FN) 13.11 [mid mnbn 0]
    h m3 $g2(FP) [mid mnbp 0] 6.51
    h m3 $g2(NGN) [mid mncn 0] [at mnbn 1]
    h m3 $g2(NC) [mid mnl2c 0] [at mnxc 0]
    h m3 $g2(ENB) [at mnxp 1] [at mni 0]

    # Row 3: the PMOS cascodes ABBA over the NMOS ones, drains in line
    mos mpl2c sg13_lv_pmos 8 0.3 1 1.4 $y3
    mos mpbp sg13_lv_pmos 8 1 1 4.4 $y3
    mos mpca sg13_lv_pmos 16 0.3 1 6.5 $y3
    mos mpcb sg13_lv_pmos 16 0.3 2 8.23 $y3
    mos mpca2 sg13_lv_pmos 16 0.3 1 10.79 $y3
    mos mpbn sg13_lv_pmos 8 1 1 12.17 $y3
    mos mpl3 sg13_lv_pmos 8 1 1 18.34 $y3
    mos mpl4 sg13_lv_pmos 2 2 1 21.3 $y3
    tap n 1.0 28.3 [expr {$y3 - 0.75}]

    strips mpl2c [list $r3(L2P) $r3(pad)]
    strips mpbp [list $r3(pad) tap]
    strips mpca [list $r3(SP) $r3(OUTP)]
    strips mpcb [list $r3(SN) $r3(OUTN) $r3(SN)]
    strips mpca2 [list $r3(OUTP) $r3(SP)]
    strips mpbn [list tap $r3(pad)]
    strips mpl3 [list $r3(pad) tap]
    strips mpl4 [list $g3(PC) tap]
    h m3 $r3(OUTP) [at mpca 1] [expr {$width - 0.15}]
    h m3 $r3(OUTN) [at mpcb 1] [expr {$width - 0.15}]
    h m3 $r3(SP) [at mpca 0] [at mpca2 1]
    h m3 $r3(SN) [at mpcb 0] [at mpcb 2]

    gate mpl2c [mid mpl2c 0] $g3(PC)
    gate mpbp [mid mpbp 0] $g3(IB)
    gate mpca [mid mpca 0] $g3(PC)
    gate mpcb [mid mpcb 0] $g3(PC)
    gate mpca2 [mid mpca2 0] $g3(PC)
    gate mpbn [mid mpbn 0] $g3(IB)
    gate mpl3 [mid mpl3 0] $g3(IB)
    gate mpl4 [mid mpl4 0] $g3(PC)
    foreach {name w x node} [list mpxc 0.5 24.58 $g3(PC) mpxb 0.5 25.99 $g3(IB) mpi 0.3 27.4 $r3(pad)] {
        mos $name sg13_lv_pmos $w 0.13 1 $x $y3 {viasrc 0}
        strips $name [list $node tap]
        gate $name [at $name 1] $g3(EN)
    }
    rect m1 [expr {[at mpi 0] - 0.3}] [expr {$y3 + 0.045}] [expr {[at mpi 0] + 0.15}] [expr {$y3 + 0.255}]
    h m3 $g3(PC) [mid mpl2c 0] [at mpxc 0]
    h m3 $g3(IB) [mid mpbp 0] [at mpxb 0]
    h m3 $g3(EN) [at mpxc 1] 29.34

    # Row 4: PMOS sources ABBA, and the mirror with its diode at the left end and the NB leg at the right
    mos mpl2 sg13_lv_pmos 16 1 1 1.4 $y4
    mos mps sg13_lv_pmos 16 1 8 3.9 $y4
    mos mpt sg13_lv_pmos 16 1 10 16.04 $y4
    tap n 1.0 30.1 [expr {$y4 - 0.75}]

    strips mpl2 [list $r4(pad) tap]
    strips mps [list tap $r4(SP) tap $r4(SN) tap $r4(SN) tap $r4(SP) tap]
    strips mpt [list $r4(pad) tap $r4(TAIL) tap $r4(TAIL) tap $r4(TAIL) tap $r4(TAIL) tap $r4(pad)]
    h m3 $r4(SP) [at mps 1] [at mps 7]
    h m3 $r4(SN) [at mps 3] [at mps 5]

    gate mpl2 [mid mpl2 0] $g4(IB)
    gate mps [mid mps 0] $g4(IB)
    gate mpt [mid mpt 0] $g4(IB)
    h m3 $g4(IB) [mid mpl2 0] [mid mpt 0]

    # Input quad: ABBA over BAAB with a dummy at each end, A the INP device (drain FN)
    set unit 1.68
    foreach row {a b} y [list $ya $yb] order {{A B B A} {B A A B}} {
        mos q${row}0 sg13_lv_pmos 12 0.4 1 32.7 $y
        foreach device $order k {1 2 3 4} {
            mos q$row$k sg13_lv_pmos 12 0.4 1 [expr {32.7 + $k * $unit}] $y
        }
        mos q${row}5 sg13_lv_pmos 12 0.4 1 [expr {32.7 + 5 * $unit}] $y
        tap n 32.6 42.3 [expr {$y - 0.75}]

        # Dummies: both strips on the tap, gate tied to the left strip on Metal1
        foreach k {0 5} {
            strips q$row$k {tap tap}
            set x [at q$row$k 0]
            set top [expr {$y + 12}]
            rect m1 [expr {$x - 0.15}] [expr {$top - 0.1}] [expr {$x + 0.15}] [expr {$top + 0.3}]
            rect m1 [expr {$x - 0.15}] [expr {$top + 0.14}] [expr {$x + 0.57}] [expr {$top + 0.3}]
        }
    }
    array set drain {A FN B FP}
    array set input {A INP B INN}
    foreach row {a b} order {{A B B A} {B A A B}} {
        set wire [array get q$row]
        foreach device $order k {1 2 3 4} {
            set y [dict get $wire $drain($device)]
            strips q$row$k [expr {$k < 3 ? [list tap $y] : [list $y tap]}]
            gate q$row$k [mid q$row$k 0] [dict get $wire $input($device)]
        }
    }
    h m3 $qa(FP) [at qa2 1] [at qa3 0]
    h m3 $qa(FN) [at qa1 1] [at qa4 0]
    h m3 $qb(FP) [at qb1 1] [at qb4 0]
    h m3 $qb(FN) [at qb2 1] [at qb3 0]
    h m3 $qa(INP) [mid qa1 0] [expr {$width - 0.15}]
    h m3 $qa(INN) [mid qa2 0] [expr {$width - 0.15}]
    h m3 $qb(INN) [mid qb1 0] [mid qb4 0]
    h m3 $qb(INP) [mid qb1 0] [mid qb3 0]
    h m3 $r4(TAIL) [at mpt 2] [at qb5 1]
    foreach k {0 5} {
        foreach s {0 1} {via [at qb$k $s] $r4(TAIL) 2 3}
    }
    foreach k {1 2} {via [at qb$k 0] $r4(TAIL) 2 3}
    foreach k {3 4} {via [at qb$k 1] $r4(TAIL) 2 3}

    # Wells: AVDD under rows 3 and 4, TAIL under the quad
    rect nwell 0.76 [expr {$y3 - 1.14}] 30.45 [expr {$y4 + 16.31}]
    rect nwell 32.3 [expr {$ya - 1.14}] 42.55 [expr {$yb + 12.31}]

    # Metal4 between rows, each with its vias
    foreach {net x stops} [list \
        L2 1.25 [list $r1(pad) $r2(pad)] \
        VBCM 2.23 [list $g1(VBCM) $r2(VBCM) $r3(pad) $height] \
        NGP 4.55 [list $r2(boost) $g2(NGP) $r3(pad)] \
        FP 6.51 [list $r1(FP) $r2(FP) $g2(FP)] \
        OUTP 7.33 [list $r2(pad) $r3(OUTP) $height] \
        OUTN 9.06 [list $r2(pad) $r3(OUTN) $height] \
        OUTP 10.94 [list $r2(pad) $r3(OUTP)] \
        FN 13.11 [list $r1(FN) $r2(FN) $g2(FN)] \
        NGN 13.7 [list $r2(boost) $g2(NGN) $r3(pad)] \
        NB 16.01 [list $g1(NB) $r2(NB)] \
        L1 16.99 [list $r1(pad) $r2(pad)] \
        NC 18.49 [list $r2(pad) $g2(NC) $r3(pad)] \
        NCX 19.47 [list $r1(pad) $g1(NCX) $r2(NCX)] \
        PC 21.45 [list $r1(pad) $g3(PC)] \
        ENB 27.55 [list $g2(ENB) $r3(pad)] \
        EN 29.34 [list 0 $g2(EN) $g3(EN)] \
        NB 29.99 [list $r2(NB) $r4(pad)] \
        L2P 1.55 [list $r3(L2P) $r4(pad)] \
        SP 6.65 [list $r3(SP) $r4(SP)] \
        SN 9.74 [list $r3(SN) $r4(SN)] \
        IB 16.19 [list $g3(IB) $r4(pad) $g4(IB) $height] \
        TAIL 32.85 [list $qa(TAIL) $r4(TAIL)] \
        FP 36.99 [list $r2(FP) $qa(FP) $qb(FP)] \
        FN 37.89 [list $r2(FN) $qa(FN) $qb(FN)] \
        INP [mid qa1 0] [list $qa(INP) $qb(INP)] \
        INN [mid qa4 0] [list $qa(INN) $qb(INN)]] {
        v m4 $x [lindex $stops 0] [lindex $stops end]
        foreach y $stops {
            if {$y != $height && $y != 0} {via $x $y 3 4}
        }
    }
    via 32.85 $qa(TAIL) 2 3

    # Supplies: AVSS rail at the bottom, AVDD at the top, each strapped to its taps on the left edge
    rect m1 0 0 23.2 0.6
    rect m1 0.1 [expr {$y3 - 0.9}] 1.0 [expr {$y3 - 0.6}]
    rect m1 0.1 [expr {$y4 - 0.9}] 1.0 [expr {$y4 - 0.6}]
    rect m1 0 [expr {$height - 0.6}] 31.0 $height
    v m2 0.35 0.3 [expr {$y2 - 0.75}]
    v m2 0.35 [expr {$y3 - 0.75}] [expr {$height - 0.3}]
    foreach y [list 0.3 [expr {$y2 - 0.75}] [expr {$y3 - 0.75}] [expr {$y4 - 0.75}] [expr {$height - 0.3}]] {
        via 0.35 $y 1 2
    }

    # Pins
    pin AVSS m1 0 0 23.2 0.6
    pin AVDD m1 0 [expr {$height - 0.6}] 31.0 $height
    pin CMC m3 0 [expr {$g1(CMC) - 0.15}] 0.6 [expr {$g1(CMC) + 0.15}]
    foreach {net y} [list OUTP $r3(OUTP) OUTN $r3(OUTN) INP $qa(INP) INN $qa(INN)] {
        pin $net m3 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    foreach {net x} {VBCM 2.23 OUTP 7.33 OUTN 9.06 IB 16.19} {
        pin $net m4 [expr {$x - 0.15}] [expr {$height - 0.6}] [expr {$x + 0.15}] $height
    }
    pin EN m4 29.19 0 29.49 0.6

    select top cell
    save int1_ota
    writeall force {*}[cellname list children int1_ota]
    puts "int1_ota: $width x $height um"
}
