# Frequency drift at one trim code from the drift bench's records
source [file join [file dirname [info script]] oscillation.tcl]

namespace eval drift {
    variable periods 10       ;# last periods that give the frequency
    variable points 100       ;# fewest samples a cycle
}

# Frequency of the sine over its last periods after the enable edge.
proc drift::frequency {path} {
    variable periods
    variable points
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set enable [measure::column $table v(en)]
    set sin [measure::column $table i(vsin)]
    set rises [oscillation::edges $times $enable rise]
    if {[llength $rises] != 1} {
        error "[llength $rises] enable edges in [file tail $path], one expected"
    }
    lassign [oscillation::slice $times $sin [lindex $rises 0] [lindex $times end]] t v
    lassign [measure::cycles $t $v] centre cycles
    if {[llength $cycles] < $periods + 2} {
        error "[llength $cycles] cycles in [file tail $path], [expr {$periods + 2}] or more needed"
    }
    set last [lrange $cycles end-[expr {$periods - 1}] end]
    set start [dict get [lindex $last 0] start]
    set end [dict get [lindex $last end] end]
    set samples 0
    foreach time $t {
        if {$time >= $start && $time <= $end} {
            incr samples
        }
    }
    if {$samples < $points * $periods} {
        error "[file tail $path] has [expr {$samples / $periods}] samples a cycle, $points needed"
    }
    return [expr {$periods / ($end - $start)}]
}

proc drift::figures {folder} {
    set base [frequency [file join $folder drift_base.dat]]
    set cold [frequency [file join $folder drift_cold.dat]]
    set hot [frequency [file join $folder drift_hot.dat]]
    return [dict create freq_base_khz [expr {$base / 1e3}] freq_cold_khz [expr {$cold / 1e3}] \
                freq_hot_khz [expr {$hot / 1e3}] drift_cold_pct [expr {100.0 * ($cold - $base) / $base}] \
                drift_hot_pct [expr {100.0 * ($hot - $base) / $base}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {drift::figures $folder} figures]} {
        puts stderr "drift: $figures"
        exit 1
    }
    dict for {name value} $figures {
        oscillation::say $name $value
    }
}
