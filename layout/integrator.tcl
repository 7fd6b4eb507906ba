# SIZES
# device  type  w  l  ng  drain  gate  source, as in the schematics (w is the total width in um).
# Bodies are VSS for n and VDD for p.
set sizes(integrator) {
    XMMD   p 14    2    2  mdn       mdn   VDD
    XMMC   p 14    2    2  VG        mdn   VDD
    XMSQ   p 10    4    1  isq       VG    VDD
    XMNX   p 10    4    1  OUT_NEXT  VG    VDD
    XMFB   p 10    4    1  OUT_FB    VG    VDD
    XMDT   p 10    4    1  OUT_DET   VG    VDD
    XMPN   p 20    4    2  OUT_PIN   VG    VDD
    XMSR   p 20    0.5  2  bank      RNG   VG
    XMSH   p 2     0.5  1  bank      rngn  vpre
    XMIP   p 2     0.5  1  rngn      RNG   VDD
    XMIN   n 1     0.5  1  rngn      RNG   VSS
    XMPI   n 4     4    1  IPRE      IPRE  VSS
    XMPC   n 4     4    1  vpre      IPRE  VSS
    XMRP   p 10    4    1  vpre      vpre  VDD
    XMSP   p 2     0.5  1  VG        REL   vpre
    XMSI   n 4     0.5  1  INP       reln  INN
    XMIP2  p 2     0.5  1  reln      REL   VDD
    XMIN2  n 1     0.5  1  reln      REL   VSS
}

set sizes(sqrt_cell) {
    XM1    n 1.5    4    1  IO1  IO1  VSS
    XM3    n 13.5   4    2  ND   IO1  X
    XM2    n 13.5   4    2  VDD  V2   X
    XM4    n 1.5    4    1  V2   V2   VSS
    XMI    n 30     1.5  4  I    I    VSS
    XMIT   n 30     1.5  4  X    I    VSS
    XMC    n 20     4    2  NC   NC   VSS
    XMCT   n 40     4    4  X    NC   VSS
    XMP1   p 4      4    1  ND   ND   VDD
    XMP2   p 4      4    1  V2   ND   VDD
    XMP3   p 2      4    1  NC   ND   VDD
    XMP4   p 7.524  4    2  IZ   ND   VDD
    XMO1   n 1.252  4    1  IZ   IO1  VSS
    XMOI   n 0.36   1.5  1  IZ   I    VSS
}

set sizes(muldiv) {
    XMF    n 0.59   8    1   IZ    IZ    VSS
    XMZC   n 0.3    8    1   NZ    IZ    VSS
    XMPZ   p 5      10   5   NZ    NZ    VDD
    XMIP   n 40     4    4   INP   INP   VSS
    XMIN   n 40     4    4   INN   INN   VSS
    XMIO   n 40     4    4   IO2   IO2   VSS
    XMCA   n 0.32   8    1   VCA   VCA   VSS
    XMDA   n 0.32   8    1   NDA   IZ    XA
    XMEA   n 2.25   2.5  1   NEA   VCA   XA
    XMTA   n 0.3    4    1   XA    NEA   VSS
    XMPDA  p 6      6    1   NDA   NDA   VDD
    XMPCA  p 6      6    1   VCA   NDA   VDD
    XMPEA  p 1      10   1   NEA   NZ    VDD
    XMDOA  n 1.63   8    1   OUTP  IZ    XA
    XMCOA  n 1.55   8    1   OUTP  VCA   VSS
    XMPSA  p 10     10   10  OUTP  NZ    VDD
    XMJAP  n 10     4    1   JA    INP   VSS
    XMJAO  n 10     4    1   JA    IO2   VSS
    XMJAN  n 10     4    1   KA    INN   VSS
    XMKAP  n 10     2    1   NDA   IZ    JA
    XMKAN  n 10     2    1   VCA   IZ    KA
    XMCB   n 0.32   8    1   VCB   VCB   VSS
    XMDB   n 0.32   8    1   NDB   IZ    XB
    XMEB   n 2.25   2.5  1   NEB   VCB   XB
    XMTB   n 0.3    4    1   XB    NEB   VSS
    XMPDB  p 6      6    1   NDB   NDB   VDD
    XMPCB  p 6      6    1   VCB   NDB   VDD
    XMPEB  p 1      10   1   NEB   NZ    VDD
    XMDOB  n 1.63   8    1   OUTN  IZ    XB
    XMCOB  n 1.55   8    1   OUTN  VCB   VSS
    XMPSB  p 10     10   10  OUTN  NZ    VDD
    XMJBP  n 10     4    1   JB    INN   VSS
    XMJBO  n 10     4    1   JB    IO2   VSS
    XMJBN  n 10     4    1   KB    INP   VSS
    XMKBP  n 10     2    1   NDB   IZ    JB
    XMKBN  n 10     2    1   VCB   IZ    KB
}

# subcircuit instances and their port nets in the integrator
set instances {
    x1 sqrt_cell {I isq IO1 IO1 IZ iz VDD VDD VSS VSS}
    x2 muldiv    {INP INP INN INN IO2 IO2 IZ iz OUTP VG OUTN mdn VDD VDD VSS VSS}
}

# Units per device where they differ from ng. Each unit is one kit device, so
# the halves of a matched pair draw their own mismatch.
# The 1.8 and 1.89 um partners of the squaring sets stay whole: halves near
# 1 um model about 5% less drive than one whole device, which would move K.
array set unit_count {
    XMSQ 2  XMNX 2  XMFB 2  XMDT 2  XMPN 4
}

# capacitors: name  top plate  bottom plate  w = l (um)
set capacitors {
    XCH0 vch  VDD 73
    XCH1 vch  VDD 73
    XCB0 bank VDD 70.9
    XCB1 bank VDD 70.9
    XCB2 bank VDD 70.9
    XCB3 bank VDD 70.9
    XCB4 bank VDD 70.9
    XCB5 bank VDD 70.9
    XCB6 bank VDD 70.9
    XCB7 bank VDD 70.9
    XCB8 bank VDD 70.9
}

# resistor: name  ends  w  l
set resistors {
    XRZ VG vch 1 7
}

# PLACEMENT
# One row of kit devices per line, in two columns drawn from the top down on
# either side of the spine field: p rows on the left, n rows on the right. A
# name takes the next unit of that device and "dummy" a shorted unit sized like
# its neighbour. Units left out of every row get rows of their own at the
# bottom. The multiplier's loads, tails and cascodes sit in the squaring row
# beside the devices they serve, because wire on its diode and tail nodes (VCA,
# NDA, NEA and their twins) adds excess phase to the integrator. The injection
# copies feed the cascode sources, which are low impedance, so they stay with
# their input diodes, each A copy above or below its B partner.
set rows {
    p {dummy XMPN XMSQ XMNX XMFB XMDT XMPN dummy}
    p {dummy XMPN XMDT XMFB XMNX XMSQ XMPN dummy}
    p {dummy XMMD XMMC XMMC XMMD dummy}
    p {XMRP XMSR XMSR XMSH XMIP XMSP XMIP2}
    p {dummy x1/XMP4 x1/XMP1 x1/XMP2 x1/XMP3 x1/XMP4 dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    n {dummy x1/XM3 x1/XM2 x1/XM1 x1/XMO1 x1/XM4 x1/XM2 x1/XM3 dummy}
    n {dummy x1/XMI x1/XMIT x1/XMI x1/XMIT x1/XMOI x1/XMIT x1/XMI x1/XMIT x1/XMI dummy}
    n {dummy x1/XMCT x1/XMC x1/XMCT x1/XMCT x1/XMC x1/XMCT dummy}
    n {dummy x2/XMTA x2/XMPEA x2/XMEA x2/XMCOA x2/XMCA x2/XMKAN x2/XMPCA x2/XMPDA x2/XMKAP x2/XMDA x2/XMDOA x2/XMF
       x2/XMZC x2/XMDOB x2/XMDB x2/XMKBP x2/XMPDB x2/XMPCB x2/XMKBN x2/XMCB x2/XMCOB x2/XMEB x2/XMPEB x2/XMTB dummy}
    n {dummy x2/XMIP x2/XMIN x2/XMIO x2/XMJAP x2/XMJAO x2/XMJBN x2/XMIO x2/XMIN x2/XMIP dummy}
    n {dummy x2/XMIP x2/XMIN x2/XMIO x2/XMJBP x2/XMJBO x2/XMJAN x2/XMIO x2/XMIN x2/XMIP dummy}
    n {XMIN XMIN2 XMSI XMPI XMPC XRZ}
}

set ports {INP INN IO1 IO2 IPRE REL RNG OUT_NEXT OUT_FB OUT_DET OUT_PIN VDD VSS}
set labelled {VG mdn isq iz vch bank vpre rngn reln}

# Halves of the differential signal path. Their tracks and spines are kept on
# opposite sides of every channel and of the spine field, with the other nets
# between them: 13 fF between the high-impedance nodes NEA and NEB alone added
# 1.9 degrees of excess phase at IO2 = 1 uA.
set side_a {INP VG x2_NDA x2_VCA x2_NEA x2_XA x2_JA x2_KA}
set side_b {INN mdn x2_NDB x2_VCB x2_NEB x2_XB x2_JB x2_KB}

# GRID AND PITCHES (um)
set track_pitch 0.6
set spine_pitch 1.2
set row_gap 1.0          ;# bbox edge to the first track
set channel_end 0.6      ;# last track to the next channel
set spine_clearance 3.0
set type_gap 0.35        ;# between an NMOS and a PMOS unit in one row

# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# NETLIST OF UNITS
set devices {}
proc add_device {name type w l ng drain gate source} {
    global devices device unit_count
    set units [expr {[info exists unit_count($name)] ? $unit_count($name) : $ng}]
    set unit_w [expr {round(100.0 * $w / $units) / 100.0}]
    dict set device($name) type $type
    dict set device($name) w $unit_w
    dict set device($name) l $l
    dict set device($name) units $units
    dict set device($name) used 0
    dict set device($name) nets [list $drain $gate $source]
    lappend devices $name
}

foreach {name type w l ng drain gate source} $sizes(integrator) {
    add_device $name $type $w $l $ng $drain $gate $source
}
foreach {instance cell portmap} $instances {
    foreach {name type w l ng drain gate source} $sizes($cell) {
        set nets {}
        foreach net [list $drain $gate $source] {
            if {[dict exists $portmap $net]} {
                lappend nets [dict get $portmap $net]
            } else {
                lappend nets ${instance}_$net
            }
        }
        add_device $instance/$name $type $w $l $ng {*}$nets
    }
}
foreach {name end1 end2 w l} $resistors {
    dict set device($name) type r
    dict set device($name) w $w
    dict set device($name) l $l
    dict set device($name) units 1
    dict set device($name) used 0
    dict set device($name) nets [list $end1 {} $end2]
    lappend devices $name
}

# rows: unit records {device type w l drain gate source}
proc take_unit {name} {
    global device
    if {![info exists device($name)]} {
        puts stderr "placement names $name, which no schematic table holds"
        return {}
    }
    set used [dict get $device($name) used]
    if {$used >= [dict get $device($name) units]} {
        puts stderr "placement has more units of $name than the table"
        return {}
    }
    dict set device($name) used [expr {$used + 1}]
    set record [dict get $device($name)]
    return [list $name [dict get $record type] [dict get $record w] [dict get $record l] {*}[dict get $record nets]]
}

set row_units {}
foreach {type tokens} $rows {
    set units {}
    foreach token $tokens {
        if {$token eq "dummy"} {
            lappend units dummy
        } else {
            set unit [take_unit $token]
            if {$unit ne {}} {lappend units $unit}
        }
    }
    lappend row_units [list $type $units]
}

# Units that no row placed go into rows of their own, eight to a row.
foreach type {p n r} {
    set spare {}
    foreach name $devices {
        if {[dict get $device($name) type] ne $type} continue
        while {[dict get $device($name) used] < [dict get $device($name) units]} {
            puts stderr "placing a spare unit of $name"
            lappend spare [take_unit $name]
        }
    }
    set row_type [expr {$type eq "r" ? "n" : $type}]
    for {set i 0} {$i < [llength $spare]} {incr i 8} {
        lappend row_units [list $row_type [lrange $spare $i [expr {$i + 7}]]]
    }
}

# Dummies take the size of the nearest real unit of their row.
set sized_rows {}
foreach row $row_units {
    lassign $row type units
    set sized {}
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        if {$unit eq "dummy"} {
            foreach j [list [expr {$i + 1}] [expr {$i - 1}] [expr {$i + 2}] [expr {$i - 2}]] {
                set near [lindex $units $j]
                if {$near ne "" && $near ne "dummy" && [lindex $near 1] ne "r"} break
            }
            set near_type [lindex $near 1]
            set rail [expr {$near_type eq "p" ? "VDD" : "VSS"}]
            set unit [list dummy $near_type [lindex $near 2] [lindex $near 3] $rail $rail $rail]
        }
        lappend sized $unit
    }
    lappend sized_rows [list $type $sized]
}

# KIT CELLS
# One kit cell per distinct size, with the terminal points read from its labels.
# Gate contacts cover about 1.6 um of each head. Full-length heads put 5.8 fF
# on the gate of a 0.32 um by 8 um unit, against 2.8 fF this way, and the
# multiplier's diode nodes carry several such gates. The generator's botc 0
# breaks the implant rules (pSD.i, pSD.j), so both heads stay.
proc gate_head {l} {
    set cover [expr {min(100, int(round(160.0 / $l)))}]
    return [list polycov $cover viagate $cover]
}

proc kit_cell {type w l} {
    global kit
    set key $type/$w/$l
    if {[info exists kit($key)]} {return $kit($key)}
    switch $type {
        n {set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf 1 guard 1 {*}[gate_head $l]]}
        p {set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf 1 guard 1 {*}[gate_head $l]]}
        r {set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]}
    }
    load $cell
    select top cell
    set geometry [dict create cell $cell bbox [box values]]
    for {set i [port first]} {$i ne "" && $i >= 0} {set i [port $i next]} {
        set label [port $i name]
        findlabel $label
        lassign [box values] x y
        dict set geometry $label [list $x $y]
    }
    set kit($key) $geometry
    return $geometry
}

load integrator -silent
units microns
foreach row $sized_rows {
    foreach unit [lindex $row 1] {
        lassign $unit name type w l
        kit_cell $type $w $l
    }
}
load integrator
units microns

# ROW PLACEMENT
# Stubs run on Metal3 from each terminal to a track in the channel of its row:
# drain and gate above, source and body below. Each net has a Metal3 spine in
# the field between the columns. Tracks reach it on Metal4 from the left
# column and on Metal2 from the right one, so the two columns never meet.
proc row_width {units} {
    global type_gap
    set width 0
    set previous ""
    foreach unit $units {
        lassign $unit name type w l
        lassign [dict get [kit_cell $type $w $l] bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1}]
        if {$previous ne "" && ($previous eq "p") != ($type eq "p")} {
            set width [expr {$width + $type_gap}]
        }
        set previous $type
    }
    return $width
}

proc row_height {units} {
    set height 0
    foreach unit $units {
        lassign $unit name type w l
        lassign [dict get [kit_cell $type $w $l] bbox] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

proc ordered {nets} {
    global side_a side_b
    set first {}
    set middle {}
    set last {}
    foreach net [lsort $nets] {
        if {$net in $side_a} {
            lappend first $net
        } elseif {$net in $side_b} {
            lappend last $net
        } else {
            lappend middle $net
        }
    }
    return [concat $first $middle $last]
}

# Signal tracks keep an empty slot to the next track, so that neighbours in a
# channel couple through twice the spacing. Rails need none.
proc slots {nets} {
    set count 0
    foreach net $nets {
        incr count [expr {$net in {VDD VSS} ? 1 : 2}]
    }
    return $count
}

proc channel_nets {type units side} {
    set nets {}
    foreach unit $units {
        lassign $unit name utype w l drain gate source
        set rail [expr {$utype eq "p" ? "VDD" : "VSS"}]
        if {$side eq "top"} {
            lappend nets $drain
            if {$gate ne ""} {lappend nets $gate}
        } else {
            lappend nets $source $rail
        }
    }
    return [ordered [lsort -unique $nets]]
}

set width(left) 0
set width(right) 0
set all_nets {}
set channel_count [dict create]
set net_columns [dict create]
foreach row $sized_rows {
    lassign $row type units
    set column [expr {$type eq "p" ? "left" : "right"}]
    set width($column) [expr {max($width($column), [row_width $units])}]
    foreach side {top bottom} {
        foreach net [channel_nets $type $units $side] {
            lappend all_nets $net
            dict incr channel_count $net
            dict lappend net_columns $net $column
        }
    }
}

# A net that stays within one channel needs no spine.
proc local {net} {
    global channel_count ports labelled
    return [expr {[dict get $channel_count $net] == 1 && $net ni $ports && $net ni $labelled}]
}

# SPINE FIELD
# The capacitor nets come first, 6 um apart, so their via stacks clear each
# other. Then the nets of the left column alone, the shared ones and those of
# the right column alone, so that every track stops near its own column.
set cap_nets {VDD bank vch}
set spine_x [dict create]
set x [expr {$width(left) + $spine_clearance}]
foreach net $cap_nets {
    dict set spine_x $net $x
    set x [expr {$x + 6.0}]
}
set spine_groups {left {} both {} right {}}
foreach net [lsort -unique $all_nets] {
    if {$net in $cap_nets || [local $net]} continue
    set columns [lsort -unique [dict get $net_columns $net]]
    dict lappend spine_groups [expr {[llength $columns] > 1 ? "both" : $columns}] $net
}
foreach group {left both right} {
    foreach net [ordered [dict get $spine_groups $group]] {
        dict set spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
}
set x [expr {$x - $spine_pitch}]
set x_right_column [expr {$x + $spine_clearance}]
set spine_span [dict create]

proc extend_spine {net y} {
    global spine_span
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] y1 y2
        dict set spine_span $net [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
    } else {
        dict set spine_span $net [list $y $y]
    }
}

set cursor(left) 0.0
set cursor(right) 0.0
set row_index 0
foreach row $sized_rows {
    lassign $row type units
    set column [expr {$type eq "p" ? "left" : "right"}]
    if {$column eq "left"} {
        set track_layer metal4
        set track_via via3
        set x [expr {$width(left) - [row_width $units]}]
    } else {
        set track_layer metal2
        set track_via via2
        set x $x_right_column
    }
    set top_nets [channel_nets $type $units top]
    set bottom_nets [channel_nets $type $units bottom]
    set height [row_height $units]

    # channels and row centre line
    set track_y [dict create]
    set y_row_top [expr {$cursor($column) - $row_gap - [slots $top_nets] * $track_pitch - $channel_end}]
    set k 0
    foreach net $top_nets {
        dict set track_y top/$net [expr {$y_row_top + $row_gap + $k * $track_pitch}]
        incr k [expr {$net in {VDD VSS} ? 1 : 2}]
    }
    set y0 [snap [expr {$y_row_top - $height / 2.0}]]
    set y_row_bottom [expr {$y0 - $height / 2.0}]
    set k 0
    foreach net $bottom_nets {
        dict set track_y bottom/$net [expr {$y_row_bottom - $row_gap - $k * $track_pitch}]
        incr k [expr {$net in {VDD VSS} ? 1 : 2}]
    }
    set cursor($column) [expr {$y_row_bottom - $row_gap - [slots $bottom_nets] * $track_pitch - $channel_end}]

    # units, left to right
    set reach [dict create]
    set serial 0
    set previous ""
    foreach unit $units {
        lassign $unit name utype w l drain gate source
        set rail [expr {$utype eq "p" ? "VDD" : "VSS"}]
        set geometry [kit_cell $utype $w $l]
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2

        # An NWell edge must clear the next substrate tie by 0.62 um (NW.f1).
        if {$previous ne "" && ($previous eq "p") != ($utype eq "p")} {
            set x [expr {$x + $type_gap}]
        }
        set previous $utype
        set x0 [snap [expr {$x - $bx1}]]
        set x [expr {$x + $bx2 - $bx1}]
        box values $x0 $y0 $x0 $y0
        getcell [dict get $geometry cell] child 0 0 parent $x0 $y0
        identify [string map {/ _} ${name}_[incr serial]_r$row_index]

        # terminal points, relative to the unit centre
        if {$utype eq "r"} {
            set terminals [list top $drain {*}[dict get $geometry R1] bottom $source {*}[dict get $geometry R2]]
        } else {
            lassign [dict get $geometry D] xd yd
            lassign [dict get $geometry S] xs ys
            set yg [lindex [dict get $geometry G] 1]
            set terminals [list top $drain $xd $yd top $gate 0 $yg bottom $source $xs $ys]

            # Narrow units: the kit cell's contact stripes and short gate
            # pads fall under the minimum Metal1 and Metal2 areas, so pad
            # them away from the gate.
            set stripe [expr {$w - 0.06}]
            set pad [expr {$w < 0.5 ? 0.55 : 0.3}]
            if {$w < 1.0} {
                foreach {tx ty outward} [list $xd $yd -1 $xs $ys 1] {
                    set sx [expr {$x0 + $tx}]
                    set sy [expr {$y0 + $ty}]
                    rect metal2 [expr {$sx - 0.1 + min(0, $outward) * $pad}] [expr {$sy - $stripe / 2}] \
                        [expr {$sx + 0.1 + max(0, $outward) * $pad}] [expr {$sy + $stripe / 2}]
                }
            }
            if {$w < 0.5} {
                foreach {tx ty outward} [list $xd $yd -1 $xs $ys 1] {
                    set sx [expr {$x0 + $tx}]
                    set sy [expr {$y0 + $ty}]
                    set inner [expr {$sx - $outward * 0.07}]
                    set outer [expr {$sx + $outward * 0.25}]
                    rect metal1 [expr {min($inner, $outer)}] [expr {$sy - 0.3}] [expr {max($inner, $outer)}] [expr {$sy + 0.3}]
                }
            }
            rect metal2 [expr {$x0 - 0.14}] [expr {$y0 + $yg - 0.145}] [expr {$x0 + 0.14}] [expr {$y0 + $yg + 0.45}]
            rect metal2 [expr {$x0 - 0.14}] [expr {$y0 - $yg - 0.45}] [expr {$x0 + 0.14}] [expr {$y0 - $yg + 0.145}]
        }
        foreach {side net tx ty} $terminals {
            set sx [expr {$x0 + $tx}]
            set sy [expr {$y0 + $ty}]
            square via2 $sx $sy 0.1
            set y_track [dict get $track_y $side/$net]
            if {$side eq "top"} {
                rect metal3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$y_track + 0.15}]
            } else {
                rect metal3 [expr {$sx - 0.1}] [expr {$y_track - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.15}]
            }
            square $track_via $sx $y_track 0.1
            dict lappend reach $side/$net $sx
        }

        # body: the guard ring's lower left corner, down on Metal2 below the row
        set ring [expr {[lindex [dict get $geometry B] 1] - $by1}]
        set bx [expr {$x0 + $bx1 + $ring}]
        set by [expr {$y0 + $by1 + $ring}]
        square metal1 $bx $by 0.15
        square via1 $bx $by 0.1
        set y_via [expr {$y_row_bottom - 0.45}]
        rect metal2 [expr {$bx - 0.1}] [expr {$y_via - 0.15}] [expr {$bx + 0.1}] [expr {$by + 0.15}]
        square via2 $bx $y_via 0.1
        set y_track [dict get $track_y bottom/$rail]
        rect metal3 [expr {$bx - 0.1}] [expr {$y_track - 0.15}] [expr {$bx + 0.1}] [expr {$y_via + 0.15}]
        square $track_via $bx $y_track 0.1
        dict lappend reach bottom/$rail $bx
    }

    # tracks, each from its farthest stub to the spine
    dict for {key xs} $reach {
        set net [lindex [split $key /] 1]
        set y [dict get $track_y $key]
        if {![local $net]} {
            set xn [dict get $spine_x $net]
            lappend xs $xn
            square $track_via $xn $y 0.1
            extend_spine $net $y
        }
        rect $track_layer [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
    }
    incr row_index
}
set y_devices_bottom [expr {min($cursor(left), $cursor(right))}]

# CAPACITORS
# Plates abut, so the Metal5 bottom plates form one VDD sheet. TopMetal1 covers
# each group whole, since adjacent plates are 1.6 um apart, under the TopMetal1
# spacing.
proc cap_cell {w} {
    global kit
    if {![info exists kit(c/$w)]} {
        set kit(c/$w) [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
        load integrator
    }
    return $kit(c/$w)
}

set band 16.0
set y_cap_top [expr {$y_devices_bottom - $band}]
set groups [dict create]
foreach {name top bottom w} $capacitors {
    dict lappend groups $top [list $name $w]
}
set x_cap 0.0
set cap_extent [dict create]
set sheet {}
foreach top [lsort [dict keys $groups]] {
    set members [dict get $groups $top]
    set count [llength $members]
    set columns [expr {$count > 2 ? int(ceil($count / 2.0)) : 1}]
    set i 0
    set pitch [expr {[lindex $members 0 1] + 1.2}]
    foreach member $members {
        lassign $member name w
        set cell [cap_cell $w]
        set column [expr {$i % $columns}]
        set line [expr {$i / $columns}]
        set cx [expr {$x_cap + ($column + 0.5) * $pitch}]
        set cy [expr {$y_cap_top - ($line + 0.5) * $pitch}]
        box values [snap $cx] [snap $cy] [snap $cx] [snap $cy]
        getcell $cell child 0 0 parent [snap $cx] [snap $cy]
        identify $name
        incr i
    }
    set lines [expr {int(ceil($count / double($columns)))}]
    set x_end [expr {$x_cap + $columns * $pitch}]
    for {set line 0} {$line < $lines} {incr line} {
        set filled [expr {min($columns, $count - $line * $columns)}]
        set y1 [expr {$y_cap_top - ($line + 1) * $pitch}]
        set y2 [expr {$y_cap_top - $line * $pitch}]
        lappend sheet [list $x_cap [expr {$x_cap + $filled * $pitch}] $y1 $y2]
        set y_join [expr {$line == 0 ? $y2 - 0.8 : $y2 + 0.8}]
        rect metal6 [expr {$x_cap + 0.8}] [expr {$y1 + 0.8}] [expr {$x_cap + $filled * $pitch - 0.8}] $y_join
    }
    dict set cap_extent $top [list $x_cap $x_end [expr {$y_cap_top - $lines * $pitch}]]
    set x_cap [expr {$x_end + 3.0}]
}

# The Metal5 sheet and the TopMetal1 covers stop at the last plate of a short
# line, because an empty slot would need slits (Slt.c).
set x_sheet_end [expr {$x_cap - 3.0}]
foreach part $sheet {
    lassign $part x1 x2 y1 y2
    if {$y2 == $y_cap_top} {set x2 $x_sheet_end}
    rect metal5 $x1 $y1 $x2 $y2
}

# Via stack from a Metal3 spine end up to Metal5 or TopMetal1
proc stack {x y top} {
    square metal3 $x $y 0.15
    square via3 $x $y 0.1
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 1.15}]
    square via4 $x [expr {$y + 1.0}] 0.1
    if {$top eq "metal5"} {
        square metal5 $x [expr {$y + 1.0}] 0.3
        return [expr {$y + 1.0}]
    }
    rect metal5 [expr {$x - 0.5}] [expr {$y + 0.7}] [expr {$x + 0.5}] [expr {$y + 2.8}]
    square via5 $x [expr {$y + 2.3}] 0.31
    square metal6 $x [expr {$y + 2.3}] 1.0
    return [expr {$y + 2.3}]
}

# VDD: Metal5 from the sheet up to its spine
set x [dict get $spine_x VDD]
set y_land [expr {$y_cap_top + 2.0}]
set y_m5 [stack $x $y_land metal5]
rect metal5 [expr {$x - 0.5}] $y_cap_top [expr {$x + 0.5}] [expr {$y_m5 + 0.3}]
extend_spine VDD $y_land

# top plates: TopMetal1 from each landing to its group
set landing 5.0
foreach top [lsort [dict keys $groups]] {
    set x [dict get $spine_x $top]
    set y_land [expr {$y_cap_top + $landing}]
    set y_m6 [stack $x $y_land metal6]
    lassign [dict get $cap_extent $top] gx1 gx2
    set target [expr {($gx1 + $gx2) / 2.0}]
    if {$x > $gx1 + 2.0 && $x < $gx2 - 2.0} {set target $x}
    rect metal6 [expr {min($x, $target) - 1.0}] [expr {$y_m6 - 1.0}] [expr {max($x, $target) + 1.0}] [expr {$y_m6 + 1.0}]
    rect metal6 [expr {$target - 1.0}] [expr {$y_cap_top - 2.0}] [expr {$target + 1.0}] [expr {$y_m6 + 1.0}]
    extend_spine $top $y_land
    set landing [expr {$landing + 5.0}]
}

# SPINES AND LABELS
dict for {net span} $spine_span {
    lassign $span y1 y2
    set x [dict get $spine_x $net]
    if {$y2 - $y1 < 1.0} {set y2 [expr {$y1 + 1.0}]}
    rect metal3 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    if {$net in $ports || $net in $labelled} {
        box values [snap [expr {$x - 0.1}]] [snap [expr {$y2 - 0.15}]] [snap [expr {$x + 0.1}]] [snap [expr {$y2 + 0.15}]]
        label $net center metal3
    }
}

set index 1
foreach net $ports {
    if {[catch {findlabel $net}]} {
        puts stderr "port $net has no net in the layout"
        continue
    }
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "integrator bbox [box values]"
set output build/layout
file mkdir $output
drc check
drc catchup
puts "magic drc count [drc list count total]"
gds write $output/integrator.gds

# Magic leaves EXTBlock out of the rppd it writes, and the kit's DRC and LVS need it.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
puts [exec $python layout/extblock.py $output/integrator.gds]
quit -noprompt
