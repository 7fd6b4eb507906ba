# Figures of one enabled stretch of the two output currents
source [file join [file dirname [info script]] measure.tcl]

namespace eval oscillation {
    variable band 0.05        ;# start-up band around the final amplitude
    variable window 15        ;# settled cycles judged for each figure
    variable latest 45        ;# last cycle by which the outputs must settle
    variable tail 6           ;# cycles that give the final amplitude after a step
}

# Times at which a logic waveform rises through half of its swing.
proc oscillation::edges {times values {sense rise}} {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high - $low < 0.5} {
        return {}
    }
    set level [expr {($high + $low) / 2.0}]
    if {$sense eq "rise"} {
        return [measure::rising $times $values $level]
    }
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [measure::rising $times $negated [expr {-$level}]]
}

proc oscillation::slice {times values start end} {
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            lappend t $time
            lappend v $value
        }
    }
    return [list $t $v]
}

# Cycles of one output from start to its start-up point. Returns
# {count settling cycles period centre}.
proc oscillation::start_up {times values start end} {
    variable band
    lassign [slice $times $values $start $end] t v
    lassign [measure::cycles $t $v] centre cycles
    set settling [measure::settling [measure::amplitudes $cycles] $band]
    set period [measure::mean [lrange [measure::periods $cycles] end-9 end]]
    set point [dict get $settling point]
    if {$point < 0} {
        set done [dict get [lindex $cycles 0] start]
    } else {
        set done [dict get [lindex $cycles $point] end]
    }
    return [list [expr {($done - $start) / $period}] $settling $cycles $period $centre]
}

# Analyses one output from the enable edge at start to end. Returns a dict
# of period, cycles (to the start-up point), overshoot, amplitude (final),
# period2 (over the settled window), centre and the settled cycles' span.
proc oscillation::output {times values start end} {
    variable window
    variable latest

    lassign [start_up $times $values $start $end] count settling cycles period centre
    set point [dict get $settling point]
    if {$count > $latest} {
        error "settles after cycle $latest ([format %.1f $count] cycles)"
    }
    if {[llength $cycles] - $point - 1 < $window} {
        error "fewer than $window cycles after the start-up point"
    }

    set settled [lrange $cycles end-[expr {$window - 1}] end]
    set highs {}
    set lows {}
    foreach cycle $settled {
        lappend highs [expr {[dict get $cycle max] - $centre}]
        lappend lows [expr {$centre - [dict get $cycle min]}]
    }
    set period2 [expr {max([measure::period_two $highs], [measure::period_two $lows])}]
    return [dict create period $period cycles $count overshoot [dict get $settling overshoot] \
                amplitude [measure::mean [measure::amplitudes $settled]] period2 $period2 centre $centre \
                from [dict get [lindex $settled 0] start] to [dict get [lindex $settled end] end]]
}

# Cycles from start to the start-up point of the slower output, with no
# limit on how late it comes and no settled window after it. A start-up
# that settles after cycle latest still gets this figure, which fails the
# start-up row on its own value.
proc oscillation::late_cycles {times sin cos start end} {
    set worst 0.0
    foreach values [list $sin $cos] {
        set worst [expr {max($worst, [lindex [start_up $times $values $start $end] 0])}]
    }
    return $worst
}

# Times at which a pin current steps through the middle of its span between
# start and end. A span under a tenth of the largest value holds no step.
# The window must leave out the enable edges, whose kick into the pin's
# source capacitance reads as spikes far larger than the steps.
proc oscillation::steps {times values start end sense} {
    lassign [slice $times $values $start $end] t v
    if {[llength $v] < 2} {
        return {}
    }
    set high [tcl::mathfunc::max {*}$v]
    set low [tcl::mathfunc::min {*}$v]
    if {$high - $low < 0.1 * max(abs($high), abs($low))} {
        return {}
    }
    set level [expr {($high + $low) / 2.0}]
    if {$sense eq "rise"} {
        return [measure::rising $t $v $level]
    }
    return [measure::falling $t $v $level]
}

# One output's envelope from a step at start to end. Returns a dict of
# cycles (from start to the end of the last cycle outside the band, in
# periods at the new frequency), overshoot (past the new amplitude, see
# measure::overshoot), dip (lowest cycle below the new amplitude, a
# fraction), final and period.
proc oscillation::response {times values start end} {
    variable band
    variable tail
    lassign [slice $times $values $start $end] t v
    lassign [measure::cycles $t $v] centre cycles
    set amplitudes [measure::amplitudes $cycles]
    set settled [measure::settled $amplitudes $band $tail]
    set final [dict get $settled final]
    set point [dict get $settled point]
    set period [measure::mean [lrange [measure::periods $cycles] end-[expr {$tail - 1}] end]]
    if {$point < 0} {
        set done [dict get [lindex $cycles 0] start]
    } else {
        set done [dict get [lindex $cycles $point] end]
    }
    return [dict create cycles [expr {($done - $start) / $period}] \
                overshoot [measure::overshoot $amplitudes $final $band] \
                dip [expr {max(0.0, 1.0 - [tcl::mathfunc::min {*}$amplitudes] / $final)}] \
                final $final period $period]
}

# Both outputs of one enabled stretch, judged against the reference current
# averaged over the settled window. Returns a dict of worst figures:
# cycles, overshoot_pct, amp_error_pct, period2_pct, quad_error_deg, thd_db
# (worse output), freq_hz, the sine-only thd_sin_db, and the window (from, to)
# with the reference current in it.
proc oscillation::stretch {times sin cos reference start end} {
    variable window
    set a [output $times $sin $start $end]
    set b [output $times $cos $start $end]
    set period [dict get $a period]
    set reference [measure::average $times $reference [dict get $a from] [dict get $a to]]

    lassign [slice $times $sin $start [dict get $a to]] ts vs
    lassign [slice $times $cos $start [dict get $a to]] tc vc
    set periods [expr {$window - 5}]
    set thd_sin [measure::thd $ts $vs $period $periods]
    set thd_cos [measure::thd $tc $vc $period $periods]
    set phase [measure::phase $ts $vs $vc $period $periods]

    set errors {}
    foreach one [list $a $b] {
        lappend errors [expr {abs([dict get $one amplitude] - $reference) / $reference}]
    }
    return [dict create \
        cycles [expr {max([dict get $a cycles], [dict get $b cycles])}] \
        overshoot_pct [expr {100.0 * max([dict get $a overshoot], [dict get $b overshoot])}] \
        amp_error_pct [expr {100.0 * [tcl::mathfunc::max {*}$errors]}] \
        period2_pct [expr {100.0 * max([dict get $a period2], [dict get $b period2])}] \
        quad_error_deg [measure::quadrature_error $phase] \
        thd_db [expr {max($thd_sin, $thd_cos)}] \
        thd_sin_db $thd_sin \
        freq_hz [expr {1.0 / $period}] \
        amplitude_a [dict get $a amplitude] amplitude_b [dict get $b amplitude] \
        from [dict get $a from] to [dict get $a to] reference $reference]
}

# Reads a bench record and returns {times enable sine cosine reference io2},
# the last two as magnitudes of the IREF and IO2 pin currents. The IREF pin
# current equals the nominal peak output.
proc oscillation::record {path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set result [list $times]
    foreach name {v(en) i(vsin) i(vcos)} {
        lappend result [measure::column $table $name]
    }
    foreach name {i(viref) i(vio2)} {
        set magnitudes {}
        foreach value [measure::column $table $name] {
            lappend magnitudes [expr {abs($value)}]
        }
        lappend result $magnitudes
    }
    return $result
}

proc oscillation::say {name value} {
    puts [format "%s = %.6g" $name $value]
}
