package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools oscillation.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build measure_scratch]
file mkdir $scratch  ;# build/ is not committed
set pi [expr {acos(-1.0)}]

# SYNTHETIC RECORDS

# Writes a bench record: enable rising at enable_at, then
# sin = 10u + a(t) sin(w t) (+ h2 of the second harmonic) and
# cos = 10u + b(t) sin(w t + shift), with a and b lambdas of the time since
# the edge. Before the edge both outputs sit at 10u.
proc record {name frequency duration enable_at a b {shift 90.0} {h2 0.0}} {
    global scratch pi
    set path [file join $scratch $name.dat]
    set channel [open $path w]
    puts $channel " time v(en) i(vsin) i(vcos) i(viref) i(vio2)"
    set step [expr {1.0 / $frequency / 200.0}]
    set w [expr {2.0 * $pi * $frequency}]
    set phase [expr {$shift * $pi / 180.0}]
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        if {$t < $enable_at} {
            puts $channel "$t 0.0 1e-05 1e-05 -5e-06 -3e-06"
            continue
        }
        set since [expr {$t - $enable_at}]
        set amplitude_a [apply $a $since]
        set amplitude_b [apply $b $since]
        set sine [expr {1e-5 + $amplitude_a * (sin($w * $since) + $h2 * sin(2.0 * $w * $since))}]
        set cosine [expr {1e-5 + $amplitude_b * sin($w * $since + $phase)}]
        puts $channel "$t 3.3 $sine $cosine -5e-06 -3e-06"
    }
    close $channel
    return $path
}

proc constant {value} {
    return [list t "expr {$value}"]
}

# Envelope that rises from a start fraction to 5u with a time constant,
# the way an amplitude loop brings a preset state to its set point.
proc growing {start tau} {
    return [list t "expr {5e-6 * (1.0 - (1.0 - $start) * exp(-\$t / $tau))}"]
}

proc stretch_of {path} {
    lassign [oscillation::record $path] times enable sin cos reference
    set edge [lindex [oscillation::edges $times $enable rise] 0]
    return [oscillation::stretch $times $sin $cos $reference $edge [lindex $times end]]
}

# READING

test read-garbled {a non-numeric value fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test read-short-row {a short row fails} -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*has 5 values for 6 names}

test read-no-header {a record without its header fails} -body {
    measure::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header line}

test read-missing-file {a missing record fails} -body {
    measure::read_table [file join $cases nothing_here.dat]
} -returnCodes error -match glob -result {cannot read*}

test read-missing-vector {a record without the cosine fails} -body {
    oscillation::record [file join $cases no_cosine.dat]
} -returnCodes error -match glob -result {no vector i(vcos)*}

# PERIOD AND CROSSINGS

test period-known {the period of a 150 kHz record} -body {
    set path [record period 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6]]
    format %.3f [expr {[dict get [stretch_of $path] freq_hz] / 1e3}]
} -result 150.000

test period-low {a 30 kHz record is not read at twice or half its frequency} -body {
    set path [record slow 30e3 1.2e-3 2e-6 [constant 5e-6] [constant 5e-6]]
    format %.2f [expr {[dict get [stretch_of $path] freq_hz] / 1e3}]
} -result 30.00

test edges-sense {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 3 3 0 0}
    list [oscillation::edges $times $values rise] [oscillation::edges $times $values fall]
} -result {1.5 3.5}

test no-oscillation {a flat record fails} -body {
    set path [record flat 150e3 60e-6 1e-6 [constant 0.0] [constant 0.0]]
    stretch_of $path
} -returnCodes error -match glob -result {no oscillation*}

# AMPLITUDE, START-UP AND OVERSHOOT

test amplitude-error {amplitude 4.6u against 5u reference} -body {
    set path [record small 150e3 200e-6 1e-6 [constant 4.6e-6] [constant 4.6e-6]]
    format %.2f [dict get [stretch_of $path] amp_error_pct]
} -result 8.00

test amplitude-worst-order-1 {the worse output counts, sine worse} -body {
    set path [record worst1 150e3 200e-6 1e-6 [constant 4.7e-6] [constant 4.9e-6]]
    format %.2f [dict get [stretch_of $path] amp_error_pct]
} -result 6.00

test amplitude-worst-order-2 {the worse output counts, cosine worse} -body {
    set path [record worst2 150e3 200e-6 1e-6 [constant 4.9e-6] [constant 4.7e-6]]
    format %.2f [dict get [stretch_of $path] amp_error_pct]
} -result 6.00

test startup-growing {a growing-then-settled envelope settles where computed} -body {
    # From 50% with a 4-cycle time constant, 5% is reached after ln(10) tau,
    # 9.2 cycles; the last cycle outside the band ends near cycle 9 to 10.
    set period [expr {1.0 / 150e3}]
    set path [record grow 150e3 [expr {60 * $period}] 1e-6 [growing 0.5 [expr {4 * $period}]] [growing 0.5 [expr {4 * $period}]]]
    set cycles [dict get [stretch_of $path] cycles]
    expr {$cycles > 8.5 && $cycles < 10.5}
} -result 1

test startup-slow-fails {an envelope that settles after cycle 45 prints no figure} -body {
    set period [expr {1.0 / 150e3}]
    set path [record slowgrow 150e3 [expr {90 * $period}] 1e-6 [growing 0.2 [expr {20 * $period}]] [growing 0.2 [expr {20 * $period}]]]
    stretch_of $path
} -returnCodes error -match glob -result {settles after cycle 45*}

test startup-slow-cycles {a late start-up still gives its cycle count} -body {
    # From 20% with a 20-cycle time constant the envelope reaches 5% of its
    # end value after 20 ln(16), 55 cycles, so the last cycle outside the
    # band ends near cycle 55.
    set period [expr {1.0 / 150e3}]
    set path [record slowgrow2 150e3 [expr {90 * $period}] 1e-6 [growing 0.2 [expr {20 * $period}]] [growing 0.2 [expr {20 * $period}]]]
    lassign [oscillation::record $path] times enable sin cos reference
    set edge [lindex [oscillation::edges $times $enable rise] 0]
    set cycles [oscillation::late_cycles $times $sin $cos $edge [lindex $times end]]
    expr {$cycles > 50 && $cycles < 58}
} -result 1

test startup-late-worse {the slower output sets the late cycle count, in either order} -body {
    set period [expr {1.0 / 150e3}]
    set fast [growing 0.5 [expr {4 * $period}]]
    set slow [growing 0.2 [expr {20 * $period}]]
    set counts {}
    foreach {name a b} [list lateab $fast $slow lateba $slow $fast] {
        set path [record $name 150e3 [expr {90 * $period}] 1e-6 $a $b]
        lassign [oscillation::record $path] times enable sin cos reference
        set edge [lindex [oscillation::edges $times $enable rise] 0]
        lappend counts [expr {[oscillation::late_cycles $times $sin $cos $edge [lindex $times end]] > 50}]
    }
    set counts
} -result {1 1}

test overshoot-known {an envelope with 8% overshoot} -body {
    set period [expr {1.0 / 150e3}]
    set bump [list t "expr {5e-6 * (1.0 + 0.08 * exp(-(((\$t - 10 * $period) / (3 * $period)) ** 2)))}"]
    set path [record bump 150e3 [expr {60 * $period}] 1e-6 $bump [constant 5e-6]]
    # Each cycle's amplitude averages the bump over that cycle, so it reads
    # a little under its 8% crest.
    set overshoot [dict get [stretch_of $path] overshoot_pct]
    expr {$overshoot > 7.5 && $overshoot <= 8.0}
} -result 1

test settling-unit {settling on a list: last index outside the band} -body {
    set envelope {0.5 0.7 0.9 0.94 0.97 1.06 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0}
    set result [measure::settling $envelope 0.05]
    list [dict get $result point] [format %.2f [dict get $result overshoot]]
} -result {5 0.06}

# PERIOD TWO

test period-two-waveform {alternating peaks of 1.0 and 0.97} -body {
    format %.4f [measure::period_two {1.0 0.97 1.0 0.97 1.0 0.97}]
} -result 0.0305

test period-two-order {the largest jump counts wherever it sits} -body {
    list [format %.3f [measure::period_two {1.0 1.0 1.0 1.1}]] [format %.3f [measure::period_two {1.1 1.0 1.0 1.0}]]
} -result {0.098 0.098}

test period-two-record {a period-two record is seen in the bench figure} -body {
    set period [expr {1.0 / 150e3}]
    set alternate [list t "expr {5e-6 * (1.0 + 0.02 * (int(\$t / $period) % 2))}"]
    set path [record twoperiod 150e3 [expr {40 * $period}] 1e-6 $alternate $alternate]
    expr {[dict get [stretch_of $path] period2_pct] > 1.5}
} -result 1

test period-two-clean {a clean record has no period two} -body {
    set path [record clean 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6]]
    expr {[dict get [stretch_of $path] period2_pct] < 0.05}
} -result 1

# QUADRATURE

test quadrature-exact {cosine leading by 90 degrees} -body {
    set path [record quad 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6] 90.0]
    format %.2f [dict get [stretch_of $path] quad_error_deg]
} -result 0.00

test quadrature-sense {a cosine lagging by 90 degrees is 180 degrees off} -body {
    set path [record quadneg 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6] -90.0]
    format %.2f [dict get [stretch_of $path] quad_error_deg]
} -result 180.00

test quadrature-lagging-near {a cosine lagging by 87 degrees is 177 degrees off} -body {
    set path [record quadneg87 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6] -87.0]
    format %.2f [dict get [stretch_of $path] quad_error_deg]
} -result 177.00

test quadrature-error {a 93 degree phase is 3 degrees off} -body {
    set path [record quad93 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6] 93.0]
    format %.2f [dict get [stretch_of $path] quad_error_deg]
} -result 3.00

test quadrature-small {an 87 degree phase is 3 degrees off} -body {
    set path [record quad87 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6] 87.0]
    format %.2f [dict get [stretch_of $path] quad_error_deg]
} -result 3.00

# THD

test thd-known {1% second harmonic is -40 dB} -body {
    set path [record thd1 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6] 90.0 0.01]
    format %.2f [dict get [stretch_of $path] thd_sin_db]
} -result -40.00

test thd-worse-output {the worse of the two outputs counts} -body {
    set path [record thd2 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6] 90.0 0.02]
    set figures [stretch_of $path]
    list [format %.1f [dict get $figures thd_db]] [expr {[dict get $figures thd_db] == [dict get $figures thd_sin_db]}]
} -result {-34.0 1}

test thd-pure {a pure sine has no distortion} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 4100} {incr n} {
        lappend times [expr {$n * 1e-7}]
        lappend values [expr {sin(2.0 * $pi * 25e3 * $n * 1e-7)}]
    }
    expr {[measure::thd $times $values 40e-6 10] < -80}
} -result 1

test thd-too-short {a record shorter than the window fails} -body {
    measure::thd {0 1e-6 2e-6} {0 1 0} 1e-6 10
} -returnCodes error -match glob -result {*shorter than 10 periods}

# AVERAGES

test average-dense-edge {dense samples on an edge carry no extra weight} -body {
    # 2 from 0 to 1 with one sample, then 1 for nine units with many samples
    # packed at 1.0 to 1.1: the time-weighted mean is 1.1005 while the sample
    # mean is near 1.
    set times {0 1 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.1 10}
    set values {2 2 1 1 1 1 1 1 1 1 1 1 1}
    format %.4f [measure::average $times $values 0 10]
} -result 1.1005

test average-window {only the window is averaged} -body {
    format %.3f [measure::average {0 1 2 3 4} {0 0 4 4 4} 2 4]
} -result 4.000

test average-empty {a window with no samples fails} -body {
    measure::average {0 1 2} {1 1 1} 5 6
} -returnCodes error -match glob -result {no samples*}

test reference-window {the reference is taken in the settled window} -body {
    set path [record reference 150e3 200e-6 1e-6 [constant 5e-6] [constant 5e-6]]
    format %.3g [dict get [stretch_of $path] reference]
} -result 5e-06

# LINEARITY

test line-known {a line through exact points} -body {
    lassign [measure::line {1 3 5} {50 150 250}] slope intercept
    list [format %.3f $slope] [format %.3f $intercept]
} -result {50.000 0.000}

test linearity-curved {a curved response judged at the line itself} -body {
    # 85, 150 and 250 kHz at 1, 3 and 5 uA: the line gives 79.2, 161.7 and
    # 244.2 kHz, so the worst error is 7.4% at 1 uA, not 4.7% of full scale.
    format %.2f [expr {100 * [measure::linearity_error {1 3 5} {85 150 250}]}]
} -result 7.37

test linearity-exact {a straight response has no error} -body {
    format %.4f [measure::linearity_error {1 2 3 4 5} {50 100 150 200 250}]
} -result 0.0000

test linearity-one-point {a single point fails} -body {
    measure::linearity_error {3} {150}
} -returnCodes error -match glob -result {a line needs two*}

cleanupTests
