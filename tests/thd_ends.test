package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools post_thd_ends.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build thd_ends_scratch]
file mkdir $scratch  ;# build/ is not committed
set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORDS

# Writes a record of cycles cycles after an EN edge at 2 us: the sine
# carries h2 of second harmonic and the cosine h2cos. With range, the
# record has the RANGE pin column of the thd_ends bench.
proc record {name frequency cycles h2 h2cos {range {}} {points 200}} {
    global scratch pi
    set path [file join $scratch $name.dat]
    set channel [open $path w]
    if {$range eq {}} {
        puts $channel " time v(en) i(vsin) i(vcos) i(viref) i(vio2)"
    } else {
        puts $channel " time v(en) v(range) i(vsin) i(vcos) i(viref) i(vio2)"
    }
    set step [expr {1.0 / $frequency / $points}]
    set w [expr {2.0 * $pi * $frequency}]
    set io2 [expr {$frequency / 50e3 * 1e-6}]
    set duration [expr {2e-6 + $cycles / $frequency}]
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        if {$t < 2e-6} {
            set enable 0.0
            set sine 1e-5
            set cosine 1e-5
        } else {
            set enable 3.3
            set x [expr {$w * ($t - 2e-6)}]
            set sine [expr {1e-5 + 5e-6 * (sin($x) + $h2 * sin(2.0 * $x))}]
            set cosine [expr {1e-5 + 5e-6 * (cos($x) + $h2cos * sin(2.0 * $x))}]
        }
        if {$range eq {}} {
            puts $channel "$t $enable $sine $cosine -5e-06 -$io2"
        } else {
            puts $channel "$t $enable [expr {3.3 * $range}] $sine $cosine -5e-06 -$io2"
        }
    }
    close $channel
    return $path
}

# THD AT THE RANGE ENDS

test ends-known {1% and 2% second harmonic read -40 and -34 dB, the worse counts} -body {
    set top [record top 250e3 45 0.01 0.0 1]
    set bottom [record bottom 50e3 45 0.0 0.02 1]
    set figures [thd_ends::figures $top $bottom]
    list [format %.1f [dict get $figures thd_top_db]] [format %.1f [dict get $figures thd_bottom_db]] \
        [format %.1f [dict get $figures thd_db]]
} -result {-40.0 -34.0 -34.0}

test ends-other-order {the worse end counts when it is the top} -body {
    set top [record top2 250e3 45 0.02 0.0 1]
    set bottom [record bottom2 50e3 45 0.01 0.0 1]
    format %.1f [dict get [thd_ends::figures $top $bottom] thd_db]
} -result -34.0

test ends-landing {landing is signed and taken against each range's ends} -body {
    set top [record top3 47.5e3 45 0.01 0.0 0]
    set bottom [record bottom3 10.3e3 45 0.01 0.0 0]
    set figures [thd_ends::figures $top $bottom]
    list [format %.2f [dict get $figures land_top_pct]] [format %.2f [dict get $figures land_bottom_pct]] \
        [format %.1f [dict get $figures freq_top_khz]] [format %.3f [dict get $figures io2_top_ua]]
} -result {-5.00 3.00 47.5 0.950}

test ends-mixed-ranges {records from two ranges fail} -body {
    thd_ends::figures [record top4 250e3 45 0.01 0.0 1] [record bottom4 10e3 45 0.01 0.0 0]
} -returnCodes error -match glob -result {*different ranges}

test ends-no-range {a record without the RANGE column fails} -body {
    thd_ends::figures [record top5 250e3 45 0.01 0.0] [record bottom5 50e3 45 0.01 0.0]
} -returnCodes error -match glob -result {no vector v(range)*}

test ends-missing {a missing end record fails} -body {
    thd_ends::figures [record top6 250e3 45 0.01 0.0 1] [file join $cases nothing_here.dat]
} -returnCodes error -match glob -result {cannot read*}

test ends-garbled {a garbled end record fails} -body {
    thd_ends::figures [file join $cases garbled.dat] [record bottom7 50e3 45 0.01 0.0 1]
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
