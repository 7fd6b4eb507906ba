# Power-up figures from the power_up bench's record
source [file join [file dirname [info script]] oscillation.tcl]

namespace eval power_up {}

# End of the supply ramp: the first sample at which EN, strapped to the
# supply, is within 1% of its final level.
proc power_up::ramp_end {times enable} {
    set final [lindex $enable end]
    if {$final < 1.0} {
        error "EN never rises (ends at [format %.3g $final] V)"
    }
    foreach time $times value $enable {
        if {$value >= 0.99 * $final} {
            return $time
        }
    }
}

proc power_up::figures {path} {
    lassign [oscillation::record $path] times enable sin cos reference
    set start [ramp_end $times $enable]
    set end [lindex $times end]

    # A late start-up prints its cycles alone, as in the startup bench.
    if {[catch {oscillation::stretch $times $sin $cos $reference $start $end} figures]} {
        if {![string match "settles after cycle*" $figures]} {
            error $figures
        }
        puts stderr "power_up: $figures"
        return [dict create cycles [oscillation::late_cycles $times $sin $cos $start $end]]
    }
    return [dict create cycles [dict get $figures cycles] overshoot_pct [dict get $figures overshoot_pct] \
                amp_error_pct [dict get $figures amp_error_pct] freq_khz [expr {[dict get $figures freq_hz] / 1e3}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {power_up::figures [file join $folder power_up.dat]} figures]} {
        puts stderr "power_up: $figures"
        exit 1
    }
    dict for {name value} $figures {
        oscillation::say $name $value
    }
}
