package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools post_supply_dip.tcl]
set scratch [file join $here .. build supply_dip_scratch]
file mkdir $scratch  ;# build/ is not committed
set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORDS

# Writes a supply_dip record: the IP's supply sits at 3.3 V, falls to 1.5 V
# over 1 us at dip, stays there for hold and rises back over 1 us; a dip
# beyond the run leaves it at 3.3 V throughout. The outputs oscillate at
# full amplitude before the dip, sit at zero until back, then oscillate
# with envelope a(t), t counted from back.
proc record {name frequency duration dip hold back envelope} {
    global scratch pi
    set path [file join $scratch $name.dat]
    set channel [open $path w]
    puts $channel " time v(en) i(vsin) i(vcos) i(viref) i(vio2) v(vdd_ip)"
    set step [expr {1.0 / $frequency / 200.0}]
    set w [expr {2.0 * $pi * $frequency}]
    set rise [expr {$dip + 1e-6 + $hold}]
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        if {$t < $dip} {
            set supply 3.3
        } elseif {$t < $dip + 1e-6} {
            set supply [expr {3.3 - 1.8 * ($t - $dip) / 1e-6}]
        } elseif {$t < $rise} {
            set supply 1.5
        } else {
            set supply [expr {min(3.3, 1.5 + 1.8 * ($t - $rise) / 1e-6)}]
        }
        if {$t < $dip} {
            set amplitude 5e-6
            set since $t
        } elseif {$t < $back} {
            set amplitude 0.0
            set since 0.0
        } else {
            set since [expr {$t - $back}]
            set amplitude [apply $envelope $since]
        }
        set sine [expr {1e-5 + $amplitude * sin($w * $since)}]
        set cosine [expr {1e-5 + $amplitude * cos($w * $since)}]
        if {$amplitude == 0.0} {
            set sine 0.0
            set cosine 0.0
        }
        puts $channel "$t 3.3 $sine $cosine -5e-06 -5e-06 $supply"
    }
    close $channel
    return $path
}

proc growing {start tau} {
    return [list t "expr {5e-6 * (1.0 - (1.0 - $start) * exp(-\$t / $tau))}"]
}

proc settled {level} {
    return [list t "expr {$level}"]
}

# RETURN OF THE SUPPLY

test return-known {the supply is back at the first sample past 99% of its highest level} -body {
    format %.3g [supply_dip::return_time {0 1e-6 2e-6 3e-6 4e-6 5e-6} {3.3 1.5 1.5 3.2 3.28 3.3}]
} -result 4e-06

test return-last-dip {only the last dip counts} -body {
    format %.3g [supply_dip::return_time {0 1e-6 2e-6 3e-6 4e-6 5e-6} {1.0 3.3 3.3 2.0 3.3 3.3}]
} -result 4e-06

test no-dip {a supply that never dips fails} -body {
    supply_dip::return_time {0 1e-6 2e-6} {3.3 3.3 3.3}
} -returnCodes error -match glob -result {the supply never dips*}

test not-returned {a supply still low at the end fails} -body {
    supply_dip::return_time {0 1e-6 2e-6} {3.3 1.5 1.5}
} -returnCodes error -match glob -result {the supply has not returned*}

# FIGURES

test recovery-known {cycles count from the supply's return, not from the dip} -body {
    # 20 us of presets at 250 kHz is 5 cycles; the envelope from 50% with a
    # 4-cycle time constant takes about 9.2 more, so 14 to 15.5 in all.
    set period [expr {1.0 / 250e3}]
    set dip 40e-6
    set back [expr {$dip + 12e-6 + 20e-6}]
    set path [record recovery 250e3 [expr {$back + 60 * $period}] $dip 10e-6 $back [growing 0.5 [expr {4 * $period}]]]
    set figures [supply_dip::figures $path]
    set cycles [dict get $figures cycles]
    list [expr {$cycles > 13.5 && $cycles < 15.5}] [expr {[dict get $figures amp_error_pct] < 0.5}]
} -result {1 1}

test amplitude-known {a recovery to 4 uA against the 5 uA reference reads 20%} -body {
    set period [expr {1.0 / 250e3}]
    set path [record low 250e3 [expr {100e-6 + 60 * $period}] 40e-6 10e-6 60e-6 [settled 4e-6]]
    format %.1f [dict get [supply_dip::figures $path] amp_error_pct]
} -result 20.0

test stuck {outputs that stay off after the return fail} -body {
    set period [expr {1.0 / 250e3}]
    set path [record stuck 250e3 [expr {60 * $period}] 40e-6 10e-6 1 [settled 5e-6]]
    supply_dip::figures $path
} -returnCodes error -match glob -result {no oscillation*}

test no-supply {a record without the IP's supply fails} -body {
    set path [file join $scratch no_supply.dat]
    set channel [open $path w]
    puts $channel " time v(en) i(vsin) i(vcos) i(viref) i(vio2)"
    puts $channel "0 3.3 1e-05 1e-05 -5e-06 -5e-06"
    puts $channel "1e-06 3.3 1e-05 1e-05 -5e-06 -5e-06"
    puts $channel "2e-06 3.3 1e-05 1e-05 -5e-06 -5e-06"
    close $channel
    supply_dip::figures $path
} -returnCodes error -match glob -result {no vector v(vdd_ip)*}

test missing {a missing record fails} -body {
    supply_dip::figures [file join $scratch nothing_here.dat]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
