# Envelope figures from the disturbance bench's record
source [file join [file dirname [info script]] oscillation.tcl]

namespace eval disturbance {
    variable guard 1e-6       ;# stretches end this long before the next edge
}

# The four pin steps between the first enable edge and the EN-low pulse,
# in time order, as a list of {name time}.
proc disturbance::steps {times reference io2 start stop} {
    variable guard
    set found {}
    foreach {name values sense} [list iref_down $reference fall iref_up $reference rise \
                                     io2_down $io2 fall io2_up $io2 rise] {
        set edges [oscillation::steps $times $values [expr {$start + $guard}] [expr {$stop - $guard}] $sense]
        if {[llength $edges] != 1} {
            error "[llength $edges] edges for $name, one expected"
        }
        lappend found [list $name [lindex $edges 0]]
    }
    return [lsort -real -index 1 $found]
}

proc disturbance::figures {path} {
    variable guard
    lassign [oscillation::record $path] times enable sin cos reference io2
    set rises [oscillation::edges $times $enable rise]
    set falls [oscillation::edges $times $enable fall]
    if {[llength $rises] != 2 || [llength $falls] != 1} {
        error "[llength $rises] enable rises and [llength $falls] falls, two and one expected"
    }
    lassign $rises first restart
    set off [lindex $falls 0]
    if {$off < $first || $off > $restart} {
        error "EN falls outside the run"
    }

    # STEPS WHILE RUNNING
    set steps [disturbance::steps $times $reference $io2 $first $off]
    set figures [dict create]
    set settling 0.0
    set overshoot 0.0
    set index 0
    foreach step $steps {
        lassign $step name start
        incr index
        set end [expr {($index < [llength $steps] ? [lindex $steps $index 1] : $off) - $guard}]
        set cycles 0.0
        set over 0.0
        set dip 0.0
        foreach values [list $sin $cos] {
            set one [oscillation::response $times $values $start $end]
            set cycles [expr {max($cycles, [dict get $one cycles])}]
            set over [expr {max($over, [dict get $one overshoot])}]
            set dip [expr {max($dip, [dict get $one dip])}]
        }
        dict set figures ${name}_cycles $cycles
        dict set figures ${name}_overshoot_pct [expr {100.0 * $over}]
        dict set figures ${name}_dip_pct [expr {100.0 * $dip}]
        set settling [expr {max($settling, $cycles)}]
        set overshoot [expr {max($overshoot, $over)}]
    }
    dict set figures settling_cycles $settling
    dict set figures overshoot_pct [expr {100.0 * $overshoot}]

    # RESTART AFTER THE EN-LOW PULSE
    set cycles 0.0
    set over 0.0
    set end [lindex $times end]
    foreach values [list $sin $cos] {
        lassign [oscillation::start_up $times $values $restart $end] count settled
        set cycles [expr {max($cycles, $count)}]
        set over [expr {max($over, [dict get $settled overshoot])}]
    }
    dict set figures restart_cycles $cycles
    dict set figures restart_overshoot_pct [expr {100.0 * $over}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {disturbance::figures [file join $folder disturbance.dat]} figures]} {
        puts stderr "disturbance: $figures"
        exit 1
    }
    dict for {name value} $figures {
        oscillation::say $name $value
    }
}
