# SIZES
# Width of one finger and length, in um
set pair      {5 2}        ;# M1, M2: four fingers each
set tail      {5 3}        ;# MT1, MT2: eight fingers each
set load      {5 4}        ;# MP1, MP2: eight fingers each
set load_bias {6.65 4}     ;# MPB
set mirror    {5 3}        ;# MREF (two fingers), MNB, MTA, MTB
set cross     {2 2}        ;# MX1, MX2
set cross_tail {2 3}       ;# MXT1, MXT2
set sense     {4 1}        ;# MA1, MA2, MB1, MB2
set cmfb      {4 1}        ;# MC1, MC2
set cmfb_diode {2 1}       ;# MCD, MCX
set r1        {1 12.35}
set rx        {0.5 225}

# FLOORPLAN
set gap 1.0                ;# between device cells
set group_gap 2.5          ;# between the NMOS and PMOS groups
set track_pitch 0.7
set track_top -1.0         ;# first routing track, below the gate contacts
set ptap_y 6.0
set ntap_y 7.8
set bridge_y 9.2

# Routing tracks on Metal3, from the devices down
set tracks {IB PB OUTP OUTN CMC CMX SP SN INP INN VCM TA TB XP XN}

load lpf_gm

# PRIMITIVES
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# A single cut with a 0.3 um pad on both metals
proc via {cut x y} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    foreach metal $metals {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track_y {net} {
    global tracks track_top track_pitch
    return [expr {$track_top - [lsearch $tracks $net] * $track_pitch}]
}

# Every landing on a track widens the track's span
proc land {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) low high
    set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# DEVICES
# Gate contacts face the tracks below. A strip on a supply rises on Metal1 to
# its tap, and any other strip drops on Metal2 to its track. The offsets are
# the generator's: a PMOS cell's diffusion starts 0.31 in (its NWell), a
# contact strip's centre is 0.15 in from the diffusion edge, and the strip
# pitch is l + 0.38.
proc device {name type size nf gate nets} {
    global cursor gap ptap_y ntap_y
    lassign $size w l
    box values [format %.3fum $cursor] 0 [format %.3fum $cursor] 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf topc 0 botc 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    set left [expr {$type eq "sg13_lv_pmos" ? $cursor + 0.31 : $cursor}]
    set tap [expr {$type eq "sg13_lv_pmos" ? $ntap_y : $ptap_y}]
    set pitch [expr {$l + 0.38}]

    set k 0
    foreach net $nets {
        set x [expr {$left + 0.15 + $k * $pitch}]
        if {$net in {VSS VDD}} {
            rect m1 [expr {$x - 0.13}] [expr {$w + 0.2}] [expr {$x + 0.13}] [expr {$tap + 0.3}]
        } else {
            set y [track_y $net]
            via via1 $x 0.59
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] 0.74
            via via2 $x $y
            land $net $x
        }
        incr k
    }

    if {$gate eq "VSS"} {
        rect m1 [expr {$left + 0.02}] 0.07 [expr {$left + 0.28}] 0.5
    } else {
        set x [expr {$left + 0.15 + $pitch / 2}]
        set y [track_y $gate]
        rect m1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] 0.15
        via via1 $x $y
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        via via2 $x $y
        land $gate $x
    }
    set cursor [expr {[lindex [instance list abutment $name] 2] + $gap}]
}

# Two-finger units of a matched pair in the order given by a pattern of A and B
proc array {prefix type size pattern gate_a nets_a gate_b nets_b} {
    set k 0
    foreach unit [split $pattern {}] {
        if {$unit eq "A"} {
            device ${prefix}a$k $type $size 2 $gate_a $nets_a
        } else {
            device ${prefix}b$k $type $size 2 $gate_b $nets_b
        }
        incr k
    }
}

proc tap {kind x0 x1 y} {
    rect ${kind}diff $x0 $y $x1 [expr {$y + 0.5}]
    rect m1 $x0 [expr {$y + 0.05}] $x1 [expr {$y + 0.45}]
    rect ${kind}diffcont [expr {$x0 + 0.17}] [expr {$y + 0.17}] [expr {$x1 - 0.17}] [expr {$y + 0.33}]
}

# SENSE PAIRS AND CROSS PAIR
set cursor 0
device ma1 sg13_lv_nmos $sense 1 OUTP {CMX TA}
device ma2 sg13_lv_nmos $sense 1 VCM {TA CMC}
device mb2 sg13_lv_nmos $sense 1 VCM {CMC TB}
device mb1 sg13_lv_nmos $sense 1 OUTN {TB CMX}
device mx1 sg13_lv_nmos $cross 1 OUTN {OUTP XP}
device mx2 sg13_lv_nmos $cross 1 OUTP {XN OUTN}
set sense_end [expr {$cursor - $gap}]
tap psub 0 $sense_end $ptap_y

# PMOS LOADS AND CMFB MIRROR
set cursor [expr {$cursor - $gap + $group_gap}]
set pmos_start $cursor
device mc1 sg13_lv_pmos $cmfb 1 CMC {VDD OUTP}
device mc2 sg13_lv_pmos $cmfb 1 CMC {OUTN VDD}
device mcd sg13_lv_pmos $cmfb_diode 1 CMC {VDD CMC}
device mcx sg13_lv_pmos $cmfb_diode 1 CMX {CMX VDD}
device mpb sg13_lv_pmos $load_bias 1 PB {VDD PB}
array mp sg13_lv_pmos $load ABBAABBA PB {VDD OUTP VDD} PB {VDD OUTN VDD}
set pmos_end [expr {$cursor - $gap}]
rect nwell $pmos_start 0.06 $pmos_end [expr {$ntap_y + 0.85}]
tap nsub [expr {$pmos_start + 0.5}] [expr {$pmos_end - 0.5}] $ntap_y

# INPUT PAIR
# Common centroid ABBA with a dummy finger at each end
set cursor [expr {$cursor - $gap + $group_gap}]
set nmos_start $cursor
device dummy_left sg13_lv_nmos $pair 1 VSS {VSS VSS}
array min sg13_lv_nmos $pair ABBA INP {OUTN SP OUTN} INN {OUTP SN OUTP}
device dummy_right sg13_lv_nmos $pair 1 VSS {VSS VSS}

# TAILS AND BIAS MIRRORS
array mt sg13_lv_nmos $tail ABBAABBA IB {VSS SP VSS} IB {VSS SN VSS}
device mref sg13_lv_nmos $mirror 2 IB {VSS IB VSS}
device mnb sg13_lv_nmos $mirror 1 IB {PB VSS}
device mta sg13_lv_nmos $mirror 1 IB {VSS TA}
device mtb sg13_lv_nmos $mirror 1 IB {TB VSS}
device mxt1 sg13_lv_nmos $cross_tail 1 IB {VSS XP}
device mxt2 sg13_lv_nmos $cross_tail 1 IB {XN VSS}
set nmos_end [expr {$cursor - $gap}]
tap psub $nmos_start $nmos_end $ptap_y

# The two substrate ties meet over the PMOS group on Metal2
via via1 0.5 [expr {$ptap_y + 0.25}]
via via1 [expr {$nmos_start + 0.5}] [expr {$ptap_y + 0.25}]
rect m2 0.35 [expr {$ptap_y + 0.25}] 0.65 [expr {$bridge_y + 0.15}]
rect m2 [expr {$nmos_start + 0.35}] [expr {$ptap_y + 0.25}] [expr {$nmos_start + 0.65}] [expr {$bridge_y + 0.15}]
rect m2 0.35 [expr {$bridge_y - 0.15}] [expr {$nmos_start + 0.65}] [expr {$bridge_y + 0.15}]

# RESISTORS
# Both lie along the bottom edge, and each end rises on Metal4 to its track.
# RX is one straight bar, because Magic extracts the generator's snake rppd
# with both ends on one net.
set res_y [expr {[track_y [lindex $tracks end]] - 2.0}]
proc resistor {name size x ends} {
    global res_y
    lassign $size w l
    box values [format %.3fum $x] [format %.3fum $res_y] [format %.3fum $x] [format %.3fum $res_y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    clockwise 90
    move to [format %.3fum $x] [format %.3fum $res_y]
    lassign [instance list abutment $name] x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2}]
    foreach net $ends xc [list [expr {$x0 + 0.15}] [expr {$x1 - 0.15}]] side {-1 1} {
        set xv [expr {$xc + $side * 0.6}]
        rect m1 [expr {min($xc, $xv) - 0.15}] [expr {$yc - 0.15}] [expr {max($xc, $xv) + 0.15}] [expr {$yc + 0.15}]
        via via1 $xv $yc
        via via2 $xv $yc
        via via3 $xv $yc
        foreach metal {m2 m3} {
            rect $metal [expr {$xv - 0.3}] [expr {$yc - 0.15}] [expr {$xv + 0.3}] [expr {$yc + 0.15}]
        }
        set y [track_y $net]
        rect m4 [expr {$xv - 0.15}] [expr {$yc - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
        via via3 $xv $y
        land $net $xv
    }
    return $x1
}
set rx_end [resistor rx $rx 1.0 {XP XN}]
resistor r1 $r1 [expr {$rx_end + 2.0}] {SP SN}

# TRACKS
foreach net $tracks {
    lassign $span($net) low high
    set y [track_y $net]
    rect m3 [expr {$low - 0.6}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
}

# PORTS
proc port_label {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    select area label
    port make
}
foreach net {INP INN OUTP OUTN VCM IB} {
    port_label $net m3 [expr {[lindex $span($net) 0] - 0.4}] [track_y $net]
}
port_label VDD m1 [expr {$pmos_start + 1.0}] [expr {$ntap_y + 0.1}]
port_label VSS m1 [expr {$nmos_start + 1.0}] [expr {$ptap_y + 0.1}]

select top cell
gds write lpf_gm.gds
quit -noprompt
