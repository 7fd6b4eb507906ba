# Tuning figures from the records of the tuning5 and tuning3 benches
source [file join [file dirname [info script]] oscillation.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {
    set paths [lsort -dictionary [glob -nocomplain -directory $folder tuning_*.dat]]
    if {[llength $paths] < 3} {
        error "[llength $paths] tuning records, three or more expected"
    }
    set currents {}
    set frequencies {}
    set worst [dict create amp_error_pct 0 period2_pct 0 thd_db -200 quad_error_deg 0]
    set index 0
    foreach path $paths {
        incr index
        lassign [oscillation::record $path] times enable sin cos reference io2
        set rises [oscillation::edges $times $enable rise]
        if {[llength $rises] != 1} {
            error "[file tail $path]: [llength $rises] enable edges, one expected"
        }
        set figures [oscillation::stretch $times $sin $cos $reference [lindex $rises 0] [lindex $times end]]
        set io2 [measure::average $times $io2 [dict get $figures from] [dict get $figures to]]
        lappend currents $io2
        lappend frequencies [dict get $figures freq_hz]
        foreach name {amp_error_pct period2_pct thd_db quad_error_deg} {
            dict set worst $name [expr {max([dict get $worst $name], [dict get $figures $name])}]
        }
        oscillation::say io2_ua_$index [expr {$io2 * 1e6}]
        oscillation::say freq_khz_$index [expr {[dict get $figures freq_hz] / 1e3}]
        oscillation::say cycles_$index [dict get $figures cycles]
        oscillation::say thd_db_$index [dict get $figures thd_db]
    }
    oscillation::say lin_error_pct [expr {100.0 * [measure::linearity_error $currents $frequencies]}]
    lassign [measure::line $currents $frequencies] slope intercept
    oscillation::say k_khz_per_ua [expr {$slope * 1e-9}]
    oscillation::say period2_pct [dict get $worst period2_pct]
    oscillation::say amp_error_pct [dict get $worst amp_error_pct]
    oscillation::say span_thd_db [dict get $worst thd_db]
    oscillation::say quad_error_deg [dict get $worst quad_error_deg]
} message]} {
    puts stderr "tuning: $message"
    exit 1
}
