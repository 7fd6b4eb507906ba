# Recovery of the oscillation after each range change while enabled
source [file join [file dirname [info script]] oscillation.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {
    set path [file join $folder range_switch.dat]
    lassign [oscillation::record $path] times enable sin cos reference
    set range [measure::column [measure::read_table $path] v(range)]
    set falls [oscillation::edges $times $range fall]
    set rises [oscillation::edges $times $range rise]
    if {[llength $falls] != 1 || [llength $rises] != 1} {
        error "expected one change to the low range and one back"
    }
    # The low stretch ends a microsecond before the edge back, because the
    # bank switch kicks the gate nodes during the edge and a part cycle
    # there would read as a collapsed amplitude.
    set low [oscillation::stretch $times $sin $cos $reference [lindex $falls 0] [expr {[lindex $rises 0] - 1e-6}]]
    set high [oscillation::stretch $times $sin $cos $reference [lindex $rises 0] [lindex $times end]]
    oscillation::say recover_cycles [expr {max([dict get $low cycles], [dict get $high cycles])}]
    oscillation::say amp_error_pct [expr {max([dict get $low amp_error_pct], [dict get $high amp_error_pct])}]
    oscillation::say period2_pct [expr {max([dict get $low period2_pct], [dict get $high period2_pct])}]
    oscillation::say freq_low_khz [expr {[dict get $low freq_hz] / 1e3}]
    oscillation::say freq_high_khz [expr {[dict get $high freq_hz] / 1e3}]
} message]} {
    puts stderr "range_switch: $message"
    exit 1
}
