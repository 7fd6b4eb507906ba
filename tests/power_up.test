package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools post_power_up.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build power_up_scratch]
file mkdir $scratch  ;# build/ is not committed
set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORDS

# Writes a power-up record: EN follows a 1 us supply ramp to 3.3 V, the
# outputs stay at 10u until held, then oscillate with envelope a(t) on the
# sine and a(t) 90 degrees later on the cosine, t counted from held.
proc record {name frequency duration held envelope} {
    global scratch pi
    set path [file join $scratch $name.dat]
    set channel [open $path w]
    puts $channel " time v(en) i(vsin) i(vcos) i(viref) i(vio2)"
    set step [expr {1.0 / $frequency / 200.0}]
    set w [expr {2.0 * $pi * $frequency}]
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        set enable [expr {min(3.3, 3.3 * $t / 1e-6)}]
        if {$t < $held} {
            puts $channel "$t $enable 1e-05 1e-05 -5e-06 -5e-06"
            continue
        }
        set since [expr {$t - $held}]
        set amplitude [apply $envelope $since]
        set sine [expr {1e-5 + $amplitude * sin($w * $since)}]
        set cosine [expr {1e-5 + $amplitude * cos($w * $since)}]
        puts $channel "$t $enable $sine $cosine -5e-06 -5e-06"
    }
    close $channel
    return $path
}

proc growing {start tau} {
    return [list t "expr {5e-6 * (1.0 - (1.0 - $start) * exp(-\$t / $tau))}"]
}

# Rings from full amplitude plus 20% down to 5u with a time constant.
proc ringing {tau} {
    return [list t "expr {5e-6 * (1.0 + 0.2 * exp(-\$t / $tau))}"]
}

# RAMP END

test ramp-end {the ramp ends where EN reaches 99% of its final level} -body {
    format %.3g [power_up::ramp_end {0 0.5e-6 0.99e-6 1e-6 2e-6} {0 1.65 3.267 3.3 3.3}]
} -result 9.9e-07

test ramp-end-no-enable {EN that never rises fails} -body {
    power_up::figures [file join $cases power_up_no_enable.dat]
} -returnCodes error -match glob -result {EN never rises*}

# FIGURES

test growing-after-a-hold {cycles count from the ramp end, across a preset hold} -body {
    # 20 us hold at 250 kHz is 5 cycles; the envelope from 50% with a
    # 4-cycle time constant takes about 9.2 more, so 14 to 15.5 in all.
    set period [expr {1.0 / 250e3}]
    set path [record hold 250e3 [expr {21e-6 + 60 * $period}] 21e-6 [growing 0.5 [expr {4 * $period}]]]
    set figures [power_up::figures $path]
    set cycles [dict get $figures cycles]
    list [expr {$cycles > 13.5 && $cycles < 15.5}] [expr {[dict get $figures overshoot_pct] < 0.5}]
} -result {1 1}

test overshoot-known {a 20% overshoot that decays in 3 cycles} -body {
    set period [expr {1.0 / 250e3}]
    set path [record ring 250e3 [expr {60 * $period}] 2e-6 [ringing [expr {3 * $period}]]]
    set overshoot [dict get [power_up::figures $path] overshoot_pct]
    expr {$overshoot > 15.0 && $overshoot <= 20.0}
} -result 1

test late-start-up {a start-up after cycle 45 prints its cycles alone} -body {
    set period [expr {1.0 / 250e3}]
    set path [record late 250e3 [expr {100 * $period}] 2e-6 [growing 0.05 [expr {25 * $period}]]]
    set figures [power_up::figures $path]
    list [dict keys $figures] [expr {[dict get $figures cycles] > 45}]
} -result {cycles 1}

test silent {outputs that never oscillate fail} -body {
    set period [expr {1.0 / 250e3}]
    set path [record silent 250e3 [expr {40 * $period}] 1 [growing 0.5 1e-6]]
    power_up::figures $path
} -returnCodes error -match glob -result {no oscillation*}

# READING

test garbled {a non-numeric value fails} -body {
    power_up::figures [file join $cases power_up_garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test missing {a missing record fails} -body {
    power_up::figures [file join $cases power_up_nothing_here.dat]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
