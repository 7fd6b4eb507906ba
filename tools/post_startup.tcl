# Start-up figures from the startup bench's record
source [file join [file dirname [info script]] oscillation.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {
    lassign [oscillation::record [file join $folder startup.dat]] times enable sin cos reference
    set rises [oscillation::edges $times $enable rise]
    if {[llength $rises] != 1} {
        error "[llength $rises] enable edges, one expected"
    }
    set first [lindex $rises 0]
    set end [lindex $times end]

    # A late start-up, or one that leaves too short a settled window before
    # the end of the run, prints its cycles alone, so the startup row judges
    # that value and the rows of the settled window find no figure.
    if {[catch {oscillation::stretch $times $sin $cos $reference $first $end} figures]} {
        if {![string match "settles after cycle*" $figures]
            && ![string match "fewer than * cycles after the start-up point" $figures]} {
            error $figures
        }
        puts stderr "startup: $figures"
        oscillation::say cycles [oscillation::late_cycles $times $sin $cos $first $end]
        exit 0
    }
    foreach name {cycles overshoot_pct amp_error_pct quad_error_deg period2_pct} {
        oscillation::say $name [dict get $figures $name]
    }
    oscillation::say freq_khz [expr {[dict get $figures freq_hz] / 1e3}]
} message]} {
    puts stderr "startup: $message"
    exit 1
}
