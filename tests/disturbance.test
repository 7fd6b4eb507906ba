package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools post_disturbance.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build disturbance_scratch]
file mkdir $scratch  ;# build/ is not committed
set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORDS

# Writes a disturbance record from a list of stretches, each a dict of
# en (0 or 1), iref and io2 (pin currents), frequency, and sin and cos, the
# amplitude of each cycle (a stretch with EN low gives a duration instead).
# The outputs sit on 2 iref. Each cycle starts two samples before the
# sine's rising crossing, so the crossing after a pin step or an EN edge
# is seen and each cycle reads exactly its own amplitude. Pin steps and
# EN edges are one sample long.
proc record {name stretches} {
    global scratch pi
    set path [file join $scratch $name.dat]
    set channel [open $path w]
    puts $channel " time v(en) i(vsin) i(vcos) i(viref) i(vio2)"
    set t 0.0
    puts $channel "0.0 0.0 1e-05 1e-05 -5e-06 -5e-06"
    set t 1e-6
    foreach stretch $stretches {
        set enable [expr {3.3 * [dict get $stretch en]}]
        set reference [dict get $stretch iref]
        set io2 [dict get $stretch io2]
        if {![dict get $stretch en]} {
            set end [expr {$t + [dict get $stretch duration]}]
            for {} {$t < $end} {set t [expr {$t + 1e-8}]} {
                puts $channel "$t 0.0 0.0 0.0 [expr {-$reference}] [expr {-$io2}]"
            }
            continue
        }
        set period [expr {1.0 / [dict get $stretch frequency]}]
        set step [expr {$period / 100.0}]
        foreach a [dict get $stretch sin] b [dict get $stretch cos] {
            for {set k -2} {$k < 98} {incr k} {
                set angle [expr {2.0 * $pi * $k / 100.0}]
                set sine [expr {2.0 * $reference + $a * sin($angle)}]
                set cosine [expr {2.0 * $reference + $b * cos($angle)}]
                puts $channel "$t $enable $sine $cosine [expr {-$reference}] [expr {-$io2}]"
                set t [expr {$t + $step}]
            }
        }
    }
    close $channel
    return $path
}

# Amplitudes of count cycles: the listed ones first, then final.
proc cycles {count final args} {
    set result [lrange $args 0 end]
    while {[llength $result] < $count} {
        lappend result $final
    }
    return $result
}

proc stretch {en iref io2 frequency sin {cos {}}} {
    if {$cos eq {}} {
        set cos $sin
    }
    return [dict create en $en iref $iref io2 $io2 frequency $frequency sin $sin cos $cos]
}

proc pulse {duration} {
    return [dict create en 0 iref 5e-6 io2 5e-6 duration $duration]
}

# The bench's order: IREF 5 to 4 uA and back at 250 kHz, IO2 5 to 1 uA and
# back, then a 3 us EN-low pulse. The IREF-down stretch undershoots 4 uA by
# 8% in cycles 3 and 4 and is inside 5% from cycle 5. IREF up dips to 3 uA,
# overshoots 5 uA by 6% and is inside from cycle 9. Both IO2 steps settle
# after 4 cycles, the down step with a 14% dip. The restart grows from 4 uA
# and overshoots by 3% in cycle 3.
proc bench {name {iref_down {}} {iref_up {}} {sin_worse {}}} {
    if {$iref_down eq {}} {
        set iref_down [cycles 24 4e-6 5e-6 4.5e-6 4.1e-6 3.68e-6 3.68e-6 3.9e-6]
    }
    if {$iref_up eq {}} {
        set iref_up [cycles 24 5e-6 3e-6 3.5e-6 4e-6 4.4e-6 4.7e-6 5.3e-6 5.3e-6 5.2e-6 4.7e-6]
    }
    set io2_down [cycles 16 5e-6 4.4e-6 4.3e-6 4.6e-6 4.7e-6]
    set io2_up [cycles 20 5e-6 5.4e-6 5.3e-6 5.2e-6 5.3e-6]
    set restart [cycles 24 5e-6 4e-6 4.6e-6 5e-6 5.15e-6 5.1e-6]
    set stretches [list \
        [stretch 1 5e-6 5e-6 250e3 [cycles 12 5e-6]] \
        [stretch 1 4e-6 5e-6 280e3 $iref_down] \
        [stretch 1 5e-6 5e-6 250e3 $iref_up {*}$sin_worse] \
        [stretch 1 5e-6 1e-6 50e3 $io2_down] \
        [stretch 1 5e-6 5e-6 250e3 $io2_up] \
        [pulse 3e-6] \
        [stretch 1 5e-6 5e-6 250e3 $restart]]
    return [record $name $stretches]
}

set reference [disturbance::figures [bench known]]

# KNOWN RECORD

test iref-down-overshoot {an 8% undershoot after IREF falls counts} -body {
    format %.2f [dict get $reference iref_down_overshoot_pct]
} -result 8.00

test iref-up-overshoot {a 6% overshoot after IREF rises counts, its 40% dip does not} -body {
    list [format %.2f [dict get $reference iref_up_overshoot_pct]] [format %.1f [dict get $reference iref_up_dip_pct]]
} -result {6.00 40.0}

test iref-settling {cycles from each IREF step to the end of the last cycle outside 5%} -body {
    # Each step comes 2.5 samples before a cycle start, so the counts are
    # whole cycles and 0.025.
    list [format %.1f [dict get $reference iref_down_cycles]] [format %.1f [dict get $reference iref_up_cycles]]
} -result {5.0 9.0}

test io2-settling {the IO2 steps count periods at the new frequency} -body {
    list [format %.1f [dict get $reference io2_down_cycles]] [format %.1f [dict get $reference io2_up_cycles]] \
        [format %.1f [dict get $reference io2_down_dip_pct]]
} -result {4.0 4.0 14.0}

test worst-step {the worst step sets the rows' figures} -body {
    list [format %.1f [dict get $reference settling_cycles]] [format %.2f [dict get $reference overshoot_pct]]
} -result {9.0 8.00}

test restart {the restart counts from the EN rise, across the shutdown} -body {
    # The outputs sit at zero during the pulse, and cycle 1 (4.6 uA) is the
    # last outside 5% of 5 uA.
    list [format %.1f [dict get $reference restart_cycles]] [format %.2f [dict get $reference restart_overshoot_pct]]
} -result {2.0 3.00}

# WORST IN BOTH ORDERS

test worst-step-swapped {a larger overshoot on IREF up now sets the figure} -body {
    set up [cycles 24 5e-6 3e-6 3.5e-6 4e-6 4.4e-6 4.7e-6 5.45e-6 5.45e-6 5.2e-6 4.7e-6]
    set figures [disturbance::figures [bench swapped {} $up]]
    list [format %.2f [dict get $figures overshoot_pct]] [format %.2f [dict get $figures iref_down_overshoot_pct]]
} -result {9.00 8.00}

test worst-output {the worse output counts, in either order} -body {
    set plain [cycles 24 5e-6 3e-6 3.5e-6 4e-6 4.4e-6 4.7e-6 5.3e-6 5.3e-6 5.2e-6 4.7e-6]
    set high [cycles 24 5e-6 3e-6 3.5e-6 4e-6 4.4e-6 4.7e-6 5.5e-6 5.3e-6 5.2e-6 4.7e-6]
    set result {}
    foreach {name sin cos} [list sinworse $high $plain cosworse $plain $high] {
        set figures [disturbance::figures [bench $name {} $sin [list $cos]]]
        lappend result [format %.2f [dict get $figures iref_up_overshoot_pct]]
    }
    set result
} -result {10.00 10.00}

# FAILURES

test unsettled {a stretch still ringing at its end fails} -body {
    set ringing {}
    for {set k 0} {$k < 24} {incr k} {
        lappend ringing [expr {4e-6 * (1.0 + 0.1 * (($k % 2) ? 1 : -1))}]
    }
    disturbance::figures [bench ringing $ringing]
} -returnCodes error -match glob -result {*still outside the band*}

test no-pulse {a record without the EN-low pulse fails} -body {
    set path [record nopulse [list [stretch 1 5e-6 5e-6 250e3 [cycles 40 5e-6]]]]
    disturbance::figures $path
} -returnCodes error -match glob -result {1 enable rises and 0 falls*}

test no-io2-step {a record whose IO2 never steps fails} -body {
    set stretches [list \
        [stretch 1 5e-6 5e-6 250e3 [cycles 12 5e-6]] \
        [stretch 1 4e-6 5e-6 280e3 [cycles 24 4e-6]] \
        [stretch 1 5e-6 5e-6 250e3 [cycles 24 5e-6]] \
        [pulse 3e-6] \
        [stretch 1 5e-6 5e-6 250e3 [cycles 24 5e-6]]]
    disturbance::figures [record noio2 $stretches]
} -returnCodes error -match glob -result {0 edges for io2_down*}

test garbled {a garbled record fails} -body {
    disturbance::figures [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test missing {a missing record fails} -body {
    disturbance::figures [file join $cases nothing_here.dat]
} -returnCodes error -match glob -result {cannot read*}

# PARTS

test overshoot-sides {overshoot is taken on the far side only, from above or below} -body {
    list [format %.2f [measure::overshoot {1.25 1.1 0.92 0.97 1.0 1.0} 1.0 0.05]] \
        [format %.2f [measure::overshoot {0.8 0.9 1.06 1.02 1.0 1.0} 1.0 0.05]] \
        [format %.2f [measure::overshoot {0.97 1.02 1.0} 1.0 0.05]]
} -result {0.08 0.06 0.03}

test steps-sense {pin steps down and up are told apart} -body {
    set times {0 1 2 3 4 5 6}
    set values {5 5 4 4 4 5 5}
    list [oscillation::steps $times $values 0 6 fall] [oscillation::steps $times $values 0 6 rise]
} -result {1.5 4.5}

test steps-flat {a pin current with no step holds none} -body {
    oscillation::steps {0 1 2 3} {5e-6 5.01e-6 5e-6 5.01e-6} 0 3 fall
} -result {}

cleanupTests
