# Frequency, amplitude and start-up of one oscillator record after its enable edge
source [file join [file dirname [info script]] oscillation.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh point.tcl RECORD"
    exit 2
}
if {[catch {
    lassign [oscillation::record [lindex $argv 0]] times enable sin cos reference
    set rises [oscillation::edges $times $enable rise]
    if {[llength $rises] != 1} {
        error "[llength $rises] enable edges, one expected"
    }
    set figures [oscillation::stretch $times $sin $cos $reference [lindex $rises 0] [lindex $times end]]
    oscillation::say freq_hz [dict get $figures freq_hz]
    oscillation::say amplitude_sin_ua [expr {[dict get $figures amplitude_a] * 1e6}]
    oscillation::say amplitude_cos_ua [expr {[dict get $figures amplitude_b] * 1e6}]
    oscillation::say cycles [dict get $figures cycles]
    oscillation::say overshoot_pct [dict get $figures overshoot_pct]
    oscillation::say thd_db [dict get $figures thd_db]
} message]} {
    puts stderr "point: $message"
    exit 1
}
