package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools post_drift.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build drift_scratch]
file mkdir $scratch  ;# build/ is not committed
set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORDS

# Writes a drift record: the EN edge at 2 us, then cycles cycles of the
# sine with points samples a cycle.
proc record {name frequency cycles points} {
    global scratch pi
    set path [file join $scratch $name.dat]
    set channel [open $path w]
    puts $channel " time v(en) i(vsin)"
    set step [expr {1.0 / $frequency / $points}]
    set w [expr {2.0 * $pi * $frequency}]
    set duration [expr {2e-6 + $cycles / $frequency}]
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        if {$t < 2e-6} {
            puts $channel "$t 0.0 1e-05"
            continue
        }
        set x [expr {$w * ($t - 2e-6)}]
        puts $channel "$t 3.3 [expr {1e-5 + 5e-6 * sin($x)}]"
    }
    close $channel
    return $path
}

# DRIFT

proc drift_folder {name base cold hot {points 200}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach which {base cold hot} frequency [list $base $cold $hot] {
        file rename -force [record drift_$which $frequency 20 $points] [file join $folder drift_$which.dat]
    }
    return $folder
}

test drift-known {+20% cold and -20% hot} -body {
    set figures [drift::figures [drift_folder known 150e3 180e3 120e3]]
    list [format %.2f [dict get $figures drift_cold_pct]] [format %.2f [dict get $figures drift_hot_pct]] \
        [format %.1f [dict get $figures freq_base_khz]]
} -result {20.00 -20.00 150.0}

test drift-sign {a part slower when cold reads negative} -body {
    set figures [drift::figures [drift_folder swapped 150e3 120e3 180e3]]
    list [format %.2f [dict get $figures drift_cold_pct]] [format %.2f [dict get $figures drift_hot_pct]]
} -result {-20.00 20.00}

test drift-coarse-step {a record under 100 samples a cycle fails} -body {
    drift::figures [drift_folder coarse 150e3 180e3 120e3 80]
} -returnCodes error -match glob -result {*samples a cycle, 100 needed}

test drift-missing {a missing record fails} -body {
    set folder [drift_folder missing 150e3 180e3 120e3]
    file delete [file join $folder drift_hot.dat]
    drift::figures $folder
} -returnCodes error -match glob -result {cannot read*}

test drift-no-sine {a record without the sine fails} -body {
    set folder [drift_folder nosine 150e3 180e3 120e3]
    set channel [open [file join $folder drift_base.dat] w]
    puts $channel " time v(en) i(vcos)"
    for {set k 0} {$k < 10} {incr k} {
        puts $channel "[expr {$k * 1e-6}] 3.3 1e-05"
    }
    close $channel
    drift::figures $folder
} -returnCodes error -match glob -result {no vector i(vsin)*}

test drift-garbled {a garbled record fails} -body {
    set folder [drift_folder garbled 150e3 180e3 120e3]
    file copy -force [file join $cases garbled.dat] [file join $folder drift_cold.dat]
    drift::figures $folder
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
