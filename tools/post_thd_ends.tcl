# THD at the two ends of one range from the thd_ends bench's records
source [file join [file dirname [info script]] oscillation.tcl]

namespace eval thd_ends {
    variable targets {0 {10e3 50e3} 1 {50e3 250e3}}  ;# bottom and top of each range, Hz
}

# Range of a record, from its RANGE pin.
proc thd_ends::range {path} {
    set values [measure::column [measure::read_table $path] v(range)]
    return [expr {[tcl::mathfunc::max {*}$values] > 1.0 ? 1 : 0}]
}

# Figures of one end: thd_db (worse output), freq_hz and the IO2 pin current
# over the settled window.
proc thd_ends::end {path} {
    lassign [oscillation::record $path] times enable sin cos reference io2
    set rises [oscillation::edges $times $enable rise]
    if {[llength $rises] != 1} {
        error "[llength $rises] enable edges in [file tail $path], one expected"
    }
    set figures [oscillation::stretch $times $sin $cos $reference [lindex $rises 0] [lindex $times end]]
    return [dict create thd_db [dict get $figures thd_db] freq_hz [dict get $figures freq_hz] \
                io2 [measure::average $times $io2 [dict get $figures from] [dict get $figures to]]]
}

proc thd_ends::figures {top bottom} {
    variable targets
    set range [range $top]
    if {[range $bottom] != $range} {
        error "the two records are from different ranges"
    }
    set result [dict create]
    foreach name {bottom top} path [list $bottom $top] target [dict get $targets $range] {
        set one [end $path]
        dict set result thd_${name}_db [dict get $one thd_db]
        dict set result freq_${name}_khz [expr {[dict get $one freq_hz] / 1e3}]
        dict set result land_${name}_pct [expr {100.0 * ([dict get $one freq_hz] - $target) / $target}]
        dict set result io2_${name}_ua [expr {[dict get $one io2] * 1e6}]
    }
    dict set result thd_db [expr {max([dict get $result thd_top_db], [dict get $result thd_bottom_db])}]
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {thd_ends::figures [file join $folder thd_ends_top.dat] [file join $folder thd_ends_bottom.dat]} figures]} {
        puts stderr "thd_ends: $figures"
        exit 1
    }
    dict for {name value} $figures {
        oscillation::say $name $value
    }
}
