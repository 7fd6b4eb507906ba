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
    XMPU   p 2     0.5  1  vpre      EN    VDD
}

set sizes(sqrt_cell) {
    XM1    n 0.75   4    1  IO1  IO1  VSS
    XM1_2  n 0.75   4    1  IO1  IO1  VSS
    XM3    n 13.5   4    2  ND   IO1  X
    XM2    n 13.5   4    2  VDD  V2   X
    XM4    n 0.75   4    1  V2   V2   VSS
    XM4_2  n 0.75   4    1  V2   V2   VSS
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
    XMF      n 0.59   8    1   IZ    IZ    VSS
    XMZC     n 0.3    8    1   NZ    IZ    VSS
    XMPZ     p 5      10   5   NZ    NZ    VDD
    XMIP     n 40     4    4   INP   INP   VSS
    XMIN     n 40     4    4   INN   INN   VSS
    XMIO     n 40     4    4   IO2   IO2   VSS
    XMCA     n 0.32   8    1   VCA   VCA   CA1
    XMCA_2   n 0.32   8    1   CA1   VCA   VSS
    XMCA_3   n 0.32   8    1   VCA   VCA   CA2
    XMCA_4   n 0.32   8    1   CA2   VCA   VSS
    XMDA     n 0.32   8    1   NDA   IZ    DA1
    XMDA_2   n 0.32   8    1   DA1   IZ    XA
    XMDA_3   n 0.32   8    1   NDA   IZ    DA2
    XMDA_4   n 0.32   8    1   DA2   IZ    XA
    XMEA     n 1.125  2.5  1   NEA   VCA   XA
    XMEA_2   n 1.125  2.5  1   NEA   VCA   XA
    XMTA     n 2      0.5  1   XA    GA    VSS
    XMPDA    p 6      6    1   NDA   NDA   VDD
    XMPCA    p 6      6    1   VCA   NDA   VDD
    XMPEA    p 1      10   1   NEA   NZ    VDD
    XMDOA    n 0.8    4    1   OUTP  IZ    DOA1
    XMDOA_2  n 0.8    4    1   DOA1  IZ    XA
    XMDOA_3  n 0.8    4    1   OUTP  IZ    DOA2
    XMDOA_4  n 0.8    4    1   DOA2  IZ    XA
    XMCOA    n 0.785  4    1   OUTP  VCA   COA1
    XMCOA_2  n 0.785  4    1   COA1  VCA   VSS
    XMCOA_3  n 0.785  4    1   OUTP  VCA   COA2
    XMCOA_4  n 0.785  4    1   COA2  VCA   VSS
    XMPSA    p 10     10   10  OUTP  NZ    VDD
    XMJAP    n 10     4    1   JA    INP   VSS
    XMJAO    n 10     4    1   JA    IO2   VSS
    XMJAN    n 10     4    1   KA    INN   VSS
    XMKAP    n 10     2    1   NDA   IZ    JA
    XMKAN    n 10     2    1   VCA   IZ    KA
    XMLA     n 1      2    1   VDD   NEA   GA
    XMLIA    n 2      2    1   GA    LD    VSS
    XMCB     n 0.32   8    1   VCB   VCB   CB1
    XMCB_2   n 0.32   8    1   CB1   VCB   VSS
    XMCB_3   n 0.32   8    1   VCB   VCB   CB2
    XMCB_4   n 0.32   8    1   CB2   VCB   VSS
    XMDB     n 0.32   8    1   NDB   IZ    DB1
    XMDB_2   n 0.32   8    1   DB1   IZ    XB
    XMDB_3   n 0.32   8    1   NDB   IZ    DB2
    XMDB_4   n 0.32   8    1   DB2   IZ    XB
    XMEB     n 1.125  2.5  1   NEB   VCB   XB
    XMEB_2   n 1.125  2.5  1   NEB   VCB   XB
    XMTB     n 2      0.5  1   XB    GB    VSS
    XMPDB    p 6      6    1   NDB   NDB   VDD
    XMPCB    p 6      6    1   VCB   NDB   VDD
    XMPEB    p 1      10   1   NEB   NZ    VDD
    XMDOB    n 0.8    4    1   OUTN  IZ    DOB1
    XMDOB_2  n 0.8    4    1   DOB1  IZ    XB
    XMDOB_3  n 0.8    4    1   OUTN  IZ    DOB2
    XMDOB_4  n 0.8    4    1   DOB2  IZ    XB
    XMCOB    n 0.785  4    1   OUTN  VCB   COB1
    XMCOB_2  n 0.785  4    1   COB1  VCB   VSS
    XMCOB_3  n 0.785  4    1   OUTN  VCB   COB2
    XMCOB_4  n 0.785  4    1   COB2  VCB   VSS
    XMPSB    p 10     10   10  OUTN  NZ    VDD
    XMJBP    n 10     4    1   JB    INN   VSS
    XMJBO    n 10     4    1   JB    IO2   VSS
    XMJBN    n 10     4    1   KB    INP   VSS
    XMKBP    n 10     2    1   NDB   IZ    JB
    XMKBN    n 10     2    1   VCB   IZ    KB
    XMLB     n 1      2    1   VDD   NEB   GB
    XMLIB    n 2      2    1   GB    LD    VSS
    XMPL     p 2      10   2   LD    NZ    VDD
    XMLD     n 2      2    1   LD    LD    VSS
}

# subcircuit instances and their port nets in the integrator
set instances {
    x1 sqrt_cell {I isq IO1 IO1 IZ iz VDD VDD VSS VSS}
    x2 muldiv    {INP INP INN INN IO2 IO2 IZ iz OUTP VG OUTN mdn VDD VDD VSS VSS}
}

# Units per device where they differ from ng. Each unit is one kit device, so
# the halves of a matched pair draw their own mismatch. The matched sets of the
# multiplier/divider and the square-root loop's M1 and M4 are split into units
# in their schematics, one instance a unit, and listed unit by unit above.
array set unit_count {
    XMSQ 2  XMNX 2  XMFB 2  XMDT 2  XMPN 4
}

# MATCHED STACKS
# Each half of a matched device is one or more stacks of two units in series
# with one gate. Stack k is the upper unit NAME_(2k-1), NAME itself for k = 1,
# over the lower unit NAME_(2k), as the schematic names them. A group lists
# its devices as A B pairs from the ends of its rows inwards, and every device
# of a group centres on the group's middle (see stack_row), so a ratio within
# the group shares its centroid. Each half needs one stack or an even number
# of them.
set matched_groups {
    C {x2/XMCOA x2/XMCOB x2/XMCA x2/XMCB}
    D {x2/XMDOA x2/XMDOB x2/XMDA x2/XMDB}
}

# Followers drawn with source and drain exchanged, so that GA meets MT's gate
# and the sink's drain in one channel and stays within the pair of rows.
set exchanged {x2/XMLA x2/XMLB}

# E-loop capacitors: name  top plate  bottom plate  w = l (um)  units they cover
set loop_capacitors {
    x2/XCEA x2_NEA VSS 10 {x2/XMLIA x2/XMPEA}
    x2/XCEB x2_NEB VSS 10 {x2/XMPEB x2/XMLIB}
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
    XRZ VG vch 1 11
}

# PLACEMENT
# One row of kit devices per line, in two columns drawn from the top down on
# either side of the spine field: p rows on the left, n rows on the right. The
# letter names the column, and a row may hold units of either type: the square-
# root cell's tail diode and copies stand on the left, below its PMOS mirror,
# which evens the heights of the two columns. A name takes the next unit of
# that device, "dummy" a shorted unit sized like its neighbour, "dummy:NAME" a
# shorted unit sized like the units of NAME, "space:W" leaves W um of the row
# empty, and "group:NAME:ROW" puts one row of a matched group (see MATCHED
# STACKS). Units left out of every row get rows of their own at the bottom.
#
# A row of kind n_flipped (or p_flipped) is wired upside down: drains and gates
# leave it downwards, and sources and bodies upwards. Its drain and gate channel
# then lies against that of the next row of its column, and a net that the two
# channels alone hold is joined across them by a short Metal3 link instead of a
# spine. The multiplier's E loop and squaring sets use such a pair, so that
# everything on its diode and tail nodes (VCA, NDA, NEA, XA and their twins),
# whose wire adds excess phase to the integrator, stays within the two rows.
#
# The stacks of the multiplier stand in two matched groups over that pair,
# MCO with MC and MDO with MD, so that each output share and its squaring
# diode share a centroid. Each row of a group reads, with a dummy at
# either end and lower units outside:
#   C   MCOA MCA MCB MCOB         row 1  COA1 CA1 | CB2 COB2
#                                 row 2  COB1 CB1 | CA2 COA2
#   D   as C with MDO and MD
# where A1 is the first stack of the A half, drawn lower then upper unit, and
# the right half of a row is the mirror of its left. The units of a stack
# stand side by side, so the node between them stays in its source channel.
# The E loop of each half (sink MLI, follower ML, shunt MT, PE) stands either
# side of ME in row 1, B as the mirror of A, under its capacitor CE.
# ME's two parallel units per half are A B B A in one row, as are the square-
# root loop's M1 and M4. The injection copies feed the cascode sources, which
# are low impedance, so they stay with their input diodes, each A copy above or
# below its B partner.
set rows {
    p {dummy XMPN XMSQ XMNX XMFB XMDT XMPN dummy}
    p {dummy XMPN XMDT XMFB XMNX XMSQ XMPN dummy}
    p {dummy XMMD XMMC XMMC XMMD dummy}
    p {XMRP XMSR XMSR XMSH XMIP XMSP XMIP2 XMPU}
    p {dummy x1/XMP4 x1/XMP1 x1/XMP2 x1/XMP3 x1/XMP4 dummy}
    p {dummy x1/XMCT x1/XMC x1/XMCT x1/XMCT x1/XMC x1/XMCT dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPL x2/XMPZ x2/XMPL x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    p {dummy x2/XMPSA x2/XMPSB x2/XMPZ x2/XMPSB x2/XMPSA dummy}
    n {dummy x1/XM3 x1/XM2 dummy:x1/XM1 x1/XM1 x1/XM4 x1/XMO1 x1/XM4_2 x1/XM1_2 dummy:x1/XM1
       x1/XM2 x1/XM3 dummy}
    n {dummy x1/XMI x1/XMIT x1/XMI x1/XMIT x1/XMOI x1/XMIT x1/XMI x1/XMIT x1/XMI dummy}
    n_flipped {
       dummy x2/XMLIA x2/XMLA x2/XMTA x2/XMPEA
       dummy:x2/XMEA x2/XMEA x2/XMEB x2/XMEB_2 x2/XMEA_2 dummy:x2/XMEA
       x2/XMPEB x2/XMTB x2/XMLB x2/XMLIB dummy
       group:C:1
       x2/XMPCA x2/XMPCB
       group:D:1
       x2/XMF}
    n {
       dummy x2/XMLD dummy
       group:C:2
       x2/XMKAN x2/XMKBN
       x2/XMPDA x2/XMPDB
       group:D:2
       x2/XMKAP x2/XMKBP x2/XMZC}
    n {dummy x2/XMIP x2/XMIN x2/XMIO x2/XMJAP x2/XMJAO x2/XMJBN x2/XMIO x2/XMIN x2/XMIP dummy}
    n {dummy x2/XMIP x2/XMIN x2/XMIO x2/XMJBP x2/XMJBO x2/XMJAN x2/XMIO x2/XMIN x2/XMIP dummy}
    n {XMIN XMIN2 XMSI XMPI XMPC XRZ}
}

set ports {INP INN IO1 IO2 IPRE REL RNG EN OUT_NEXT OUT_FB OUT_DET OUT_PIN VDD VSS}
set labelled {VG mdn isq iz vch bank vpre rngn reln}

# Halves of the differential signal path. Their tracks and spines are kept on
# opposite sides of every channel and of the spine field, with the other nets
# between them: 13 fF between the high-impedance nodes NEA and NEB alone added
# 1.9 degrees of excess phase at IO2 = 1 uA.
# The nodes inside the matched stacks join their sides as the stacks are read.
set side_a {INP VG x2_NDA x2_VCA x2_NEA x2_XA x2_GA x2_JA x2_KA}
set side_b {INN mdn x2_NDB x2_VCB x2_NEB x2_XB x2_GB x2_JB x2_KB}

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
    set unit_w [expr {round(200.0 * $w / $units) / 200.0}]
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

# Stacks of a matched device, each as {upper lower}
proc unit_name {name index} {
    return [expr {$index == 1 ? $name : "${name}_$index"}]
}

proc stacks {name} {
    global device
    set result {}
    for {set k 1} {[info exists device([unit_name $name [expr {2 * $k - 1}]])]} {incr k} {
        set upper [unit_name $name [expr {2 * $k - 1}]]
        set lower [unit_name $name [expr {2 * $k}]]
        if {![info exists device($lower)]} {
            puts stderr "the stack of $upper has no lower unit $lower"
            break
        }
        lappend result [list $upper $lower]
    }
    return $result
}

foreach name $exchanged {
    lassign [dict get $device($name) nets] drain gate source
    dict set device($name) nets [list $source $gate $drain]
}

# Lower units are drawn with source and drain exchanged (the kit device is
# symmetric, and LVS permutes the two). The node between the units of a stack
# then meets both units on their source side, in one channel, and needs no
# spine.
set stack_nodes {a {} b {}}
dict for {group pairs} $matched_groups {
    foreach {name_a name_b} $pairs {
        foreach name [list $name_a $name_b] half {a b} {
            foreach stack [stacks $name] {
                lassign $stack upper lower
                lassign [dict get $device($lower) nets] drain gate source
                dict set device($lower) nets [list $source $gate $drain]
                set node [lindex [dict get $device($upper) nets] 2]
                dict lappend stack_nodes $half $node
                lappend side_$half $node
            }
        }
    }
}

# Tokens of one row of a matched group, from an alignment mark and a dummy to
# a dummy. Row 1 holds the first half of each A device's stacks on the left
# and the second half of its B partner's on the right, mirrored about the
# middle; row 2 holds the rest with A and B exchanged, at the same columns.
# Every stack stands lower unit outside, upper unit inside, so the upper units
# of each device and its lower units centre on the group's middle in both
# directions. A group with one stack a half can't be centred so, and is drawn
# A upper, B upper, B lower, A lower in row 1, which leaves the weighted
# centroids about 0.4 pitch apart.
proc stack_row {group row} {
    global matched_groups
    set pairs [dict get $matched_groups $group]
    set end dummy:[lindex $pairs 0]

    # one stack a half: A B B A in row 1 alone, upper units first
    set single 1
    foreach name $pairs {
        if {[llength [stacks $name]] != 1} {set single 0}
    }
    if {$single} {
        if {$row != 1} {return {}}
        set left {}
        set right {}
        foreach {name_a name_b} $pairs {
            lassign [lindex [stacks $name_a] 0] upper_a lower_a
            lassign [lindex [stacks $name_b] 0] upper_b lower_b
            lappend left $upper_a $upper_b
            set right [linsert $right 0 $lower_b $lower_a]
        }
        return [list $end {*}$left {*}$right $end]
    }

    set left {}
    set right {}
    foreach {name_a name_b} $pairs {
        set stacks_a [stacks $name_a]
        set stacks_b [stacks $name_b]
        set count [llength $stacks_a]
        if {$count != [llength $stacks_b] || $count % 2 != 0} {
            puts stderr "group $group: $name_a and $name_b need one stack each or the same even number"
        }
        set half [expr {$count / 2}]
        if {$row == 1} {
            set stacks_left [lrange $stacks_a 0 [expr {$half - 1}]]
            set stacks_right [lrange $stacks_b $half end]
        } else {
            set stacks_left [lrange $stacks_b 0 [expr {$half - 1}]]
            set stacks_right [lrange $stacks_a $half end]
        }
        foreach stack $stacks_left {
            lassign $stack upper lower
            lappend left $lower $upper
        }
        foreach stack $stacks_right {
            lassign $stack upper lower
            set right [linsert $right 0 $upper $lower]
        }
    }
    return [list align:$group $end {*}$left {*}$right $end]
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
foreach {kind tokens} $rows {
    set type [string index $kind 0]
    set flipped [string match *_flipped $kind]
    set expanded {}
    foreach token $tokens {
        if {[string match group:* $token]} {
            lassign [split $token :] - group row
            lappend expanded {*}[stack_row $group $row]
        } else {
            lappend expanded $token
        }
    }
    set units {}
    foreach token $expanded {
        if {$token eq "dummy"} {
            lappend units dummy
        } elseif {[string match dummy:* $token]} {
            set like [string range $token 6 end]
            set record $device($like)
            set rail [expr {[dict get $record type] eq "p" ? "VDD" : "VSS"}]
            lappend units [list dummy [dict get $record type] [dict get $record w] [dict get $record l] $rail $rail $rail]
        } elseif {[string match space:* $token]} {
            lappend units [list space gap [string range $token 6 end] 0 {} {} {}]
        } elseif {[string match align:* $token]} {
            lappend units [list [string range $token 6 end] align 0 0 {} {} {}]
        } else {
            set unit [take_unit $token]
            if {$unit ne {}} {lappend units $unit}
        }
    }
    lappend row_units [list $type $flipped $units]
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
        lappend row_units [list $row_type 0 [lrange $spare $i [expr {$i + 7}]]]
    }
}

# Plain dummies take the size of the nearest real unit of their row.
set sized_rows {}
foreach row $row_units {
    lassign $row type flipped units
    set sized {}
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        if {$unit eq "dummy"} {
            foreach j [list [expr {$i + 1}] [expr {$i - 1}] [expr {$i + 2}] [expr {$i - 2}]] {
                set near [lindex $units $j]
                if {$near ne "" && $near ne "dummy" && [lindex $near 1] ni {r gap align}} break
            }
            set near_type [lindex $near 1]
            set rail [expr {$near_type eq "p" ? "VDD" : "VSS"}]
            set unit [list dummy $near_type [lindex $near 2] [lindex $near 3] $rail $rail $rail]
        }
        if {$flipped && [lindex $unit 1] eq "r"} {
            puts stderr "a flipped row holds the resistor [lindex $unit 0], which it can't wire"
        }
        lappend sized $unit
    }
    lappend sized_rows [list $type $flipped $sized]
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

proc cap_cell {w} {
    global kit
    if {![info exists kit(c/$w)]} {
        set kit(c/$w) [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
        load integrator
    }
    return $kit(c/$w)
}

load integrator -silent
units microns
foreach row $sized_rows {
    foreach unit [lindex $row 2] {
        lassign $unit name type w l
        if {$type ni {gap align}} {kit_cell $type $w $l}
    }
}
load integrator
units microns

# ROW PLACEMENT
# Stubs run on Metal3 from each terminal to a track in a channel of its row:
# drain and gate above, source and body below (the other way round in a
# flipped row). Each net that leaves its channel has a Metal3 spine in the
# field between the columns. Tracks reach it on Metal4 from the left column
# and on Metal2 from the right one, so the two columns never meet.
proc row_width {units} {
    global type_gap
    set width 0
    set previous ""
    foreach unit $units {
        lassign $unit name type w l
        if {$type in {gap align}} {
            set width [expr {$width + $w}]
            continue
        }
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
        if {$type in {gap align}} continue
        lassign [dict get [kit_cell $type $w $l] bbox] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# ALIGNMENT
# Both rows of a matched group start it at the same x, so that each column of
# the group holds one device. Every mark becomes the empty space that brings
# its group to the farthest start among the rows that hold it. Rows of the
# left column end at the spine field, so marks there are not aligned.
set labels {}
foreach row $sized_rows {
    foreach unit [lindex $row 2] {
        if {[lindex $unit 1] eq "align" && [lindex $unit 0] ni $labels} {lappend labels [lindex $unit 0]}
    }
}
foreach label $labels {
    set marks {}
    set target 0.0
    for {set r 0} {$r < [llength $sized_rows]} {incr r} {
        lassign [lindex $sized_rows $r] type flipped units
        for {set i 0} {$i < [llength $units]} {incr i} {
            lassign [lindex $units $i] name utype
            if {$utype ne "align" || $name ne $label} continue
            set next [lrange $units [expr {$i + 1}] [expr {$i + 1}]]
            set x [expr {[row_width [concat [lrange $units 0 [expr {$i - 1}]] $next]] - [row_width $next]}]
            if {$type eq "p"} {set x 0.0}
            lappend marks [list $r $i $x]
            set target [expr {max($target, $x)}]
        }
    }
    foreach mark $marks {
        lassign $mark r i x
        lset sized_rows $r 2 $i [list space gap [expr {$target - $x}] 0 {} {} {}]
    }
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
# channel couple through twice the spacing. Rails need none, and nor do the
# nodes inside the series stacks of the multiplier, which no other device
# touches: coupling to them loads a neighbour as a rail would.
set quiet [concat VDD VSS [dict get $stack_nodes a] [dict get $stack_nodes b]]
proc slot {net} {
    global quiet
    return [expr {$net in $quiet ? 1 : 2}]
}

proc slots {nets} {
    set count 0
    foreach net $nets {
        incr count [slot $net]
    }
    return $count
}

# Nets of one side of a row's units: dg for drains and gates, sb for sources
# and bodies.
proc side_nets {units side} {
    set nets {}
    foreach unit $units {
        lassign $unit name utype w l drain gate source
        if {$utype eq "gap"} continue
        set rail [expr {$utype eq "p" ? "VDD" : "VSS"}]
        if {$side eq "dg"} {
            lappend nets $drain
            if {$gate ne ""} {lappend nets $gate}
        } else {
            lappend nets $source $rail
        }
    }
    return [ordered [lsort -unique $nets]]
}

# CHANNELS
# Each row has a channel above (ROW/above) and one below (ROW/below). The
# drain and gate channel of a flipped row and that of the next row of its
# column form one group, joined by links, and a net counts once per group.
set width(left) 0
set width(right) 0
set all_nets {}
set channel_nets [dict create]
set channel_group [dict create]
set net_groups [dict create]
set net_columns [dict create]
set links {}
set pending(left) ""
set pending(right) ""
set row_index 0
foreach row $sized_rows {
    lassign $row type flipped units
    set column [expr {$type eq "p" ? "left" : "right"}]
    set width($column) [expr {max($width($column), [row_width $units])}]
    set dg [side_nets $units dg]
    set sb [side_nets $units sb]
    dict set channel_nets $row_index/above [expr {$flipped ? $sb : $dg}]
    dict set channel_nets $row_index/below [expr {$flipped ? $dg : $sb}]
    dict set channel_group $row_index/above $row_index/above
    dict set channel_group $row_index/below $row_index/below
    if {$pending($column) ne ""} {
        if {$flipped} {puts stderr "row $row_index: a flipped row follows a flipped row"}
        dict set channel_group $row_index/above $pending($column)/below
        lappend links [list $pending($column)/below $row_index/above]
        set pending($column) ""
    }
    if {$flipped} {set pending($column) $row_index}
    foreach side {above below} {
        set id $row_index/$side
        foreach net [dict get $channel_nets $id] {
            lappend all_nets $net
            dict lappend net_groups $net [dict get $channel_group $id]
            dict lappend net_columns $net $column
        }
    }
    incr row_index
}
foreach column {left right} {
    if {$pending($column) ne ""} {puts stderr "row $pending($column) is flipped but no row follows it in its column"}
}

# A net that stays within one channel, or one linked pair of channels, needs
# no spine.
proc local {net} {
    global net_groups ports labelled
    return [expr {[llength [lsort -unique [dict get $net_groups $net]]] == 1 && $net ni $ports && $net ni $labelled}]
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
puts "columns: left [format %.2f $width(left)] um, spine field to [format %.2f $x] um, right [format %.2f $width(right)] um"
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

# Track heights, stub ends and the Metal3 stubs of every channel, keyed by
# "CHANNEL NET" and by channel.
set track_y [dict create]
set reach [dict create]
set channel_layers [dict create]
set stubs [dict create]

proc stub {channel x y1 y2} {
    global stubs
    rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    dict lappend stubs $channel [list $x $y1 $y2]
}

set cursor(left) 0.0
set cursor(right) 0.0
set placed [dict create]
set row_index 0
foreach row $sized_rows {
    lassign $row type flipped units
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
    set above $row_index/above
    set below $row_index/below
    set facing [expr {$flipped ? [list dg $below sb $above] : [list dg $above sb $below]}]
    set row_facing($row_index) $facing
    set above_nets [dict get $channel_nets $above]
    set below_nets [dict get $channel_nets $below]
    set height [row_height $units]
    dict set channel_layers $above [list $track_layer $track_via]
    dict set channel_layers $below [list $track_layer $track_via]

    # channels and row centre line
    set y_row_top [expr {$cursor($column) - $row_gap - [slots $above_nets] * $track_pitch - $channel_end}]
    set k 0
    foreach net $above_nets {
        dict set track_y "$above $net" [expr {$y_row_top + $row_gap + $k * $track_pitch}]
        incr k [slot $net]
    }
    set y0 [snap [expr {$y_row_top - $height / 2.0}]]
    set y_row_bottom [expr {$y0 - $height / 2.0}]
    set k 0
    foreach net $below_nets {
        dict set track_y "$below $net" [expr {$y_row_bottom - $row_gap - $k * $track_pitch}]
        incr k [slot $net]
    }
    set cursor($column) [expr {$y_row_bottom - $row_gap - [slots $below_nets] * $track_pitch - $channel_end}]

    # units, left to right
    set serial 0
    set previous ""
    foreach unit $units {
        lassign $unit name utype w l drain gate source
        if {$utype eq "gap"} {
            set x [expr {$x + $w}]
            continue
        }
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
        dict lappend placed $name [list $row_index [expr {$x0 + $bx1}] [expr {$x0 + $bx2}]]

        # terminal points, relative to the unit centre; a flipped row takes
        # its gate from the lower head
        if {$utype eq "r"} {
            set terminals [list dg $drain {*}[dict get $geometry R1] sb $source {*}[dict get $geometry R2]]
        } else {
            lassign [dict get $geometry D] xd yd
            lassign [dict get $geometry S] xs ys
            set yg [lindex [dict get $geometry G] 1]
            set terminals [list dg $drain $xd $yd dg $gate 0 [expr {$flipped ? -$yg : $yg}] sb $source $xs $ys]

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
            set channel [dict get $facing $side]
            set sx [expr {$x0 + $tx}]
            set sy [expr {$y0 + $ty}]
            square via2 $sx $sy 0.1
            set y_track [dict get $track_y "$channel $net"]
            if {$channel eq $above} {
                stub $channel $sx [expr {$sy - 0.15}] [expr {$y_track + 0.15}]
            } else {
                stub $channel $sx [expr {$y_track - 0.15}] [expr {$sy + 0.15}]
            }
            square $track_via $sx $y_track 0.1
            dict lappend reach "$channel $net" $sx
        }

        # body: a corner of the guard ring on the source side, out of the
        # row on Metal2
        set channel [dict get $facing sb]
        set ring [expr {[lindex [dict get $geometry B] 1] - $by1}]
        set bx [expr {$x0 + $bx1 + $ring}]
        set y_track [dict get $track_y "$channel $rail"]
        if {$channel eq $below} {
            set by [expr {$y0 + $by1 + $ring}]
            set y_via [expr {$y_row_bottom - 0.45}]
            rect metal2 [expr {$bx - 0.1}] [expr {$y_via - 0.15}] [expr {$bx + 0.1}] [expr {$by + 0.15}]
            stub $channel $bx [expr {$y_track - 0.15}] [expr {$y_via + 0.15}]
        } else {
            set by [expr {$y0 + $by2 - $ring}]
            set y_via [expr {$y_row_top + 0.45}]
            rect metal2 [expr {$bx - 0.1}] [expr {$by - 0.15}] [expr {$bx + 0.1}] [expr {$y_via + 0.15}]
            stub $channel $bx [expr {$y_via - 0.15}] [expr {$y_track + 0.15}]
        }
        square metal1 $bx $by 0.15
        square via1 $bx $by 0.1
        square via2 $bx $y_via 0.1
        square $track_via $bx $y_track 0.1
        dict lappend reach "$channel $rail" $bx
    }
    incr row_index
}
set y_devices_bottom [expr {min($cursor(left), $cursor(right))}]
puts "columns: left [format %.2f [expr {-$cursor(left)}]] um tall, right [format %.2f [expr {-$cursor(right)}]] um tall"

# STUB CLEARANCE
# 1 if no stub lies within half of x between y_low and y_high
proc column_clear {obstacles x half y_low y_high} {
    foreach obstacle $obstacles {
        lassign $obstacle ox oy1 oy2
        if {abs($x - $ox) < $half && $oy1 < $y_high && $oy2 > $y_low} {return 0}
    }
    return 1
}

# LINKS
# A local net in both channels of a linked pair crosses between its two tracks
# on Metal3, where no stub of either channel comes within 0.25 um, within the
# reach of both tracks if it can.
proc link_x {net upper lower} {
    global track_y reach stubs
    set y_top [expr {max([dict get $track_y "$upper $net"], [dict get $track_y "$lower $net"]) + 0.15}]
    set y_bottom [expr {min([dict get $track_y "$upper $net"], [dict get $track_y "$lower $net"]) - 0.15}]
    set obstacles [concat [dict get $stubs $upper] [dict get $stubs $lower]]
    set spans {}
    foreach channel [list $upper $lower] {
        set xs [dict get $reach "$channel $net"]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    lassign $spans span1 span2
    set from [expr {min([lindex $span1 0], [lindex $span2 0]) - 5.0}]
    set to [expr {max([lindex $span1 1], [lindex $span2 1]) + 5.0}]
    set middle [expr {(max([lindex $span1 0], [lindex $span2 0]) + min([lindex $span1 1], [lindex $span2 1])) / 2.0}]
    set best ""
    for {set x [snap $from]} {$x <= $to} {set x [snap [expr {$x + 0.05}]]} {
        if {![column_clear $obstacles $x 0.45 [expr {$y_bottom - 0.25}] [expr {$y_top + 0.25}]]} continue
        set extra 0.0
        foreach span $spans {
            lassign $span lo hi
            set extra [expr {$extra + max(0.0, $lo - $x) + max(0.0, $x - $hi)}]
        }
        set cost [expr {$extra + 0.001 * abs($x - $middle)}]
        if {$best eq "" || $cost < [lindex $best 1]} {set best [list $x $cost]}
    }
    if {$best eq ""} {
        puts stderr "no room for a link of $net between $upper and $lower"
        return ""
    }
    return [lindex $best 0]
}

foreach pair $links {
    lassign $pair upper lower
    lassign [dict get $channel_layers $upper] track_layer track_via
    foreach net [dict get $channel_nets $upper] {
        if {$net ni [dict get $channel_nets $lower] || ![local $net]} continue
        set x [link_x $net $upper $lower]
        if {$x eq ""} continue
        set y1 [dict get $track_y "$upper $net"]
        set y2 [dict get $track_y "$lower $net"]
        stub $upper $x [expr {$y2 - 0.15}] [expr {$y1 + 0.15}]
        dict lappend stubs $lower [list $x [expr {$y2 - 0.15}] [expr {$y1 + 0.15}]]
        square $track_via $x $y1 0.1
        square $track_via $x $y2 0.1
        dict lappend reach "$upper $net" $x
        dict lappend reach "$lower $net" $x
        puts "link $net at x [format %.2f $x], [format %.2f [expr {abs($y1 - $y2)}]] um"
    }
}

# E-LOOP CAPACITORS
# Each capacitor stands over the units of its half, its Metal5 plate on the
# VSS track of the row's source channel and its TopMetal1 plate on its node's
# track in the drain channel. The node's via stack goes down from the track,
# away from the plate, and a TopMetal1 strap brings it back.
proc clear_x {y from to centre} {
    global stubs
    set obstacles [concat {*}[dict values $stubs]]
    set best ""
    for {set x [snap $from]} {$x <= $to} {set x [snap [expr {$x + 0.05}]]} {
        if {[column_clear $obstacles $x 0.5 [expr {$y - 0.5}] [expr {$y + 0.5}]]
            && ($best eq "" || abs($x - $centre) < abs($best - $centre))} {set best $x}
    }
    return $best
}

proc track_via_stack {x y} {
    square via2 $x $y 0.1
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via3 $x $y 0.1
}

foreach {name top bottom w over} $loop_capacitors {
    set cell [cap_cell $w]
    set half [expr {$w / 2.0 + 0.6}]
    set spans {}
    foreach unit $over {
        lappend spans {*}[lrange [lindex [dict get $placed $unit] 0] 1 2]
    }
    set row [lindex [dict get $placed [lindex $over 0]] 0 0]
    set cx [snap [expr {([tcl::mathfunc::min {*}$spans] + [tcl::mathfunc::max {*}$spans]) / 2.0}]]
    set dg [dict get $row_facing($row) dg]
    set sb [dict get $row_facing($row) sb]
    set y_node [dict get $track_y "$dg $top"]
    set y_rail [dict get $track_y "$sb $bottom"]
    set toward [expr {$y_rail > $y_node ? 1 : -1}]
    set cy [snap [expr {$y_node + $toward * ($half + 0.6)}]]
    box values $cx $cy $cx $cy
    getcell $cell child 0 0 parent $cx $cy
    identify [string map {/ _} $name]

    # top plate
    set xs [dict get $reach "$dg $top"]
    set x_node [clear_x $y_node [expr {max($cx - $w / 2.0 + 1.0, [tcl::mathfunc::min {*}$xs])}] \
        [expr {min($cx + $w / 2.0 - 1.0, [tcl::mathfunc::max {*}$xs])}] $cx]
    if {$x_node eq ""} {
        set x_node [clear_x $y_node [expr {$cx - $w / 2.0 + 1.0}] [expr {$cx + $w / 2.0 - 1.0}] $cx]
    }
    if {$x_node eq ""} {
        puts stderr "no room for the top plate contact of $name"
        continue
    }
    track_via_stack $x_node $y_node
    dict lappend reach "$dg $top" $x_node
    set y_via4 [expr {$y_node - $toward * 1.0}]
    set y_via5 [expr {$y_node - $toward * 2.3}]
    rect metal4 [expr {$x_node - 0.15}] [expr {min($y_node, $y_via4) - 0.15}] [expr {$x_node + 0.15}] [expr {max($y_node, $y_via4) + 0.15}]
    square via4 $x_node $y_via4 0.1
    rect metal5 [expr {$x_node - 0.5}] [expr {min($y_via4, $y_via5) - 0.5}] [expr {$x_node + 0.5}] [expr {max($y_via4, $y_via5) + 0.3}]
    square via5 $x_node $y_via5 0.31
    rect metal6 [expr {$x_node - 1.0}] [expr {min($y_via5, $cy) - 1.0}] [expr {$x_node + 1.0}] [expr {max($y_via5, $cy) + 1.0}]

    # bottom plate
    set x_rail [clear_x $y_rail [expr {$cx - $half + 0.6}] [expr {$cx + $half - 0.6}] $cx]
    if {$x_rail eq ""} {
        puts stderr "no room for the bottom plate contact of $name"
        continue
    }
    track_via_stack $x_rail $y_rail
    set y_via4 [expr {$y_rail - $toward * 1.0}]
    rect metal4 [expr {$x_rail - 0.15}] [expr {min($y_rail, $y_via4) - 0.15}] [expr {$x_rail + 0.15}] [expr {max($y_rail, $y_via4) + 0.15}]
    square via4 $x_rail $y_via4 0.1
    set y_plate [expr {$cy + $toward * $half}]
    rect metal5 [expr {$x_rail - 0.5}] [expr {min($y_via4, $y_plate) - 0.3}] [expr {$x_rail + 0.5}] [expr {max($y_via4, $y_plate) + 0.3}]
    puts "$name at [format %.2f $cx] [format %.2f $cy], top plate contact at x [format %.2f $x_node], bottom plate at x [format %.2f $x_rail]"
}

# TRACKS
# Each track runs from its farthest stub or link to the spine of its net.
dict for {key xs} $reach {
    lassign $key channel net
    lassign [dict get $channel_layers $channel] track_layer track_via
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

# CAPACITORS
# Plates abut, so the Metal5 bottom plates form one VDD sheet. TopMetal1 covers
# each group whole, since adjacent plates are 1.6 um apart, under the TopMetal1
# spacing.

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
