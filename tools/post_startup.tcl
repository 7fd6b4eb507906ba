# Start-up figures from the startup bench's record
source [file join [file dirname [info script]] oscillation.tcl]

# Length of the run after the EN edge in nominal cycles, from the deck's log.
proc window_cycles {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^window_cycles = ([0-9.eE+-]+)\s*$} $text -> cycles] || ![string is double -strict $cycles]} {
        error "[file tail $log] gives no window_cycles"
    }
    return $cycles
}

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
    # that value and the rows of the settled window find no figure. A loop
    # that stops before it settles has not started within the run, so it
    # prints the run's length in nominal cycles, which the deck writes.
    if {[catch {oscillation::stretch $times $sin $cos $reference $first $end} figures]} {
        if {[string match "no oscillation*" $figures]} {
            puts stderr "startup: $figures, so no start-up within the run"
            oscillation::say cycles [window_cycles [file join $folder run.log]]
            exit 0
        }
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
