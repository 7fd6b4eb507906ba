package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools post_thd_bottom.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build thd_bottom_scratch]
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

# THD AT THE BOTTOM OF THE HIGH RANGE

test bottom-known {2% second harmonic on the cosine reads -34 dB} -body {
    set figures [thd_bottom::figures [record bottom 50e3 45 0.01 0.02 1]]
    list [format %.1f [dict get $figures thd_db]] [format %.1f [dict get $figures freq_khz]]
} -result {-34.0 50.0}

test bottom-other-output {the worse output counts when it is the sine} -body {
    format %.1f [dict get [thd_bottom::figures [record bottom2 50e3 45 0.02 0.01 1]] thd_db]
} -result -34.0

test bottom-landing {landing is signed against 50 kHz, IO2 from the pin} -body {
    set figures [thd_bottom::figures [record bottom3 48.5e3 45 0.01 0.0 1]]
    list [format %.2f [dict get $figures land_pct]] [format %.3f [dict get $figures io2_ua]]
} -result {-3.00 0.970}

test bottom-low-range {a record from the low range fails} -body {
    thd_bottom::figures [record bottom4 50e3 45 0.01 0.0 0]
} -returnCodes error -match glob -result {*not from the high range}

test bottom-missing {a missing record fails} -body {
    thd_bottom::figures [file join $cases nothing_here.dat]
} -returnCodes error -match glob -result {cannot read*}

test bottom-garbled {a garbled record fails} -body {
    thd_bottom::figures [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
