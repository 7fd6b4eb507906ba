# Recovery figures from the supply_dip bench's record
source [file join [file dirname [info script]] oscillation.tcl]

namespace eval supply_dip {
    variable level 0.99       ;# the supply counts as back above this share of its final value
}

# Return of the supply: the first sample after the last one below level
# times the highest supply. A record whose supply never leaves that band
# holds no dip, and one still below it at the end has not returned.
proc supply_dip::return_time {times supply} {
    variable level
    set low [expr {$level * [tcl::mathfunc::max {*}$supply]}]
    set last -1
    set index 0
    foreach value $supply {
        if {$value < $low} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "the supply never dips below [format %.3g $low] V"
    }
    if {$last == [llength $supply] - 1} {
        error "the supply has not returned by the end of the run"
    }
    return [lindex $times [expr {$last + 1}]]
}

proc supply_dip::figures {path} {
    lassign [oscillation::record $path] times enable sin cos reference
    set supply [measure::column [measure::read_table $path] v(vdd_ip)]
    set start [return_time $times $supply]
    set end [lindex $times end]
    set figures [oscillation::stretch $times $sin $cos $reference $start $end]
    return [dict create cycles [dict get $figures cycles] overshoot_pct [dict get $figures overshoot_pct] \
                amp_error_pct [dict get $figures amp_error_pct] freq_khz [expr {[dict get $figures freq_hz] / 1e3}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {supply_dip::figures [file join $folder supply_dip.dat]} figures]} {
        puts stderr "supply_dip: $figures"
        exit 1
    }
    dict for {name value} $figures {
        oscillation::say $name $value
    }
}
