# Waveform measurements for the ARASO benches
namespace eval measure {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# READING

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# a header line of vector names, then rows of numbers. Returns a dict of
# name -> list. Any short, long or non-numeric row is an error.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values for [llength $names] names"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    return $table
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "no vector $name among [dict keys $table]"
    }
    return [dict get $table $key]
}

# Keeps the samples from time start on.
proc measure::window {times values start} {
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend t $time
            lappend v $value
        }
    }
    return [list $t $v]
}

# CYCLES

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Time-weighted mean from start to end, by the trapezoid rule, so that the
# dense samples of a fast edge carry no extra weight.
proc measure::average {times values start end} {
    set area 0.0
    set span 0.0
    set previous_t {}
    foreach time $times value $values {
        if {$previous_t ne {} && $time > $start && $previous_t < $end} {
            set step [expr {min($time, $end) - max($previous_t, $start)}]
            set area [expr {$area + 0.5 * ($value + $previous_v) * $step}]
            set span [expr {$span + $step}]
        }
        set previous_t $time
        set previous_v $value
    }
    if {$span <= 0.0} {
        error "no samples between $start and $end"
    }
    return [expr {$area / $span}]
}

# Rising crossings of level, linearly interpolated.
proc measure::rising {times values level} {
    set crossings {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_v < $level && $value >= $level} {
            set fraction [expr {($level - $previous_v) / ($value - $previous_v)}]
            lappend crossings [expr {$previous_t + $fraction * ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return $crossings
}

# Falling crossings of level, linearly interpolated.
proc measure::falling {times values level} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [rising $times $negated [expr {-$level}]]
}

# The cycles of an oscillation about its centre, which is taken as the
# mean over the last whole cycles. Each cycle runs from one rising
# crossing to the next and is a dict of start, end, max and min.
proc measure::cycles {times values} {
    set level [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2.0}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set crossings [rising $times $values $level]
        if {[llength $crossings] < 4} {
            error "no oscillation: [llength $crossings] rising crossings"
        }
        set last [expr {min(10, [llength $crossings] - 1)}]
        lassign [window $times $values [lindex $crossings end-$last]] t v
        set inside {}
        foreach time $t value $v {
            if {$time <= [lindex $crossings end]} {
                lappend inside $value
            }
        }
        set level [mean $inside]
    }

    set result {}
    set index 0
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        while {[lindex $times $index] < $start} {
            incr index
        }
        set high -1e300
        set low 1e300
        while {$index < [llength $times] && [lindex $times $index] <= $end} {
            set value [lindex $values $index]
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
            incr index
        }
        lappend result [dict create start $start end $end max $high min $low]
    }
    return [list $level $result]
}

proc measure::periods {cycles} {
    set result {}
    foreach cycle $cycles {
        lappend result [expr {[dict get $cycle end] - [dict get $cycle start]}]
    }
    return $result
}

proc measure::amplitudes {cycles} {
    set result {}
    foreach cycle $cycles {
        lappend result [expr {([dict get $cycle max] - [dict get $cycle min]) / 2.0}]
    }
    return $result
}

# ENVELOPE AND START-UP

# Index of the last amplitude outside the band around final, -1 if none.
proc measure::last_outside {amplitudes final band} {
    set point -1
    set index 0
    foreach amplitude $amplitudes {
        if {abs($amplitude - $final) > $band * $final} {
            set point $index
        }
        incr index
    }
    return $point
}

# Start-up of an envelope sampled once a cycle. The final amplitude is the
# mean of the last ten cycles; the start-up point is the last cycle whose
# amplitude lies outside the band (a fraction of the final amplitude).
# Returns a dict of final, point (cycle index, -1 if none lies outside)
# and overshoot (fraction above final, 0 if none).
proc measure::settling {amplitudes band} {
    if {[llength $amplitudes] < 12} {
        error "[llength $amplitudes] cycles are too few to judge settling"
    }
    set final [mean [lrange $amplitudes end-9 end]]
    if {$final <= 0} {
        error "no final amplitude"
    }
    set point [last_outside $amplitudes $final $band]
    set overshoot [expr {max(0.0, [tcl::mathfunc::max {*}$amplitudes] / $final - 1.0)}]
    return [dict create final $final point $point overshoot $overshoot]
}

# Settling of an envelope after a step, with the final amplitude taken as
# the mean of the last tail cycles. The point is the last cycle outside the
# band. A point inside the tail means the envelope has not settled before
# the record ends, and is an error. Returns a dict of final and point.
proc measure::settled {amplitudes band tail} {
    if {[llength $amplitudes] < $tail + 2} {
        error "[llength $amplitudes] cycles are too few to judge settling"
    }
    set final [mean [lrange $amplitudes end-[expr {$tail - 1}] end]]
    if {$final <= 0} {
        error "no final amplitude"
    }
    set point [last_outside $amplitudes $final $band]
    if {$point >= [llength $amplitudes] - $tail} {
        error "still outside the band in the last $tail cycles"
    }
    return [dict create final $final point $point]
}

# Overshoot of an envelope that moves to a new final value after a step.
# The envelope comes from the side of its first value outside the band, and
# only later excursions past final on the other side count. An envelope that
# never leaves the band returns its largest deviation. Returns a fraction of
# final.
proc measure::overshoot {amplitudes final band} {
    if {[llength $amplitudes] == 0 || $final <= 0} {
        error "overshoot needs amplitudes and a positive final value"
    }
    set side 0
    set worst 0.0
    set largest 0.0
    foreach amplitude $amplitudes {
        set deviation [expr {($amplitude - $final) / $final}]
        set largest [expr {max($largest, abs($deviation))}]
        if {$side != 0} {
            set worst [expr {max($worst, -$side * $deviation)}]
        } elseif {abs($deviation) > $band} {
            set side [expr {$deviation > 0 ? 1 : -1}]
        }
    }
    if {$side == 0} {
        return $largest
    }
    return $worst
}

# Largest difference between successive values, relative to their mean.
proc measure::period_two {peaks} {
    if {[llength $peaks] < 2} {
        error "period-two index needs two peaks"
    }
    set worst 0.0
    foreach a [lrange $peaks 0 end-1] b [lrange $peaks 1 end] {
        set worst [expr {max($worst, abs($b - $a))}]
    }
    return [expr {$worst / abs([mean $peaks])}]
}

# SPECTRUM

# Resamples values over [start, start + span) to count points by linear
# interpolation.
proc measure::resample {times values start span count} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $span * $k / double($count)}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$time < $t0 || $time > $t1} {
            error "resampling at $time falls outside the record"
        }
        lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Harmonic k of a record that spans exactly periods whole periods:
# returns {magnitude phase}, the phase of a cosine in radians.
proc measure::harmonic {samples periods k} {
    variable pi
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set n 0
    foreach value $samples {
        set angle [expr {2.0 * $pi * $k * $periods * $n / $count}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        incr n
    }
    set re [expr {2.0 * $re / $count}]
    set im [expr {2.0 * $im / $count}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
}

# THD in dB over the last periods whole periods, with harmonics 2 to 10.
proc measure::thd {times values period periods} {
    set end [lindex $times end]
    set start [expr {$end - $period * $periods}]
    if {$start < [lindex $times 0]} {
        error "the record is shorter than $periods periods"
    }
    set samples [resample $times $values $start [expr {$period * $periods}] [expr {64 * $periods}]]
    set fundamental [lindex [harmonic $samples $periods 1] 0]
    if {$fundamental <= 0} {
        error "no fundamental"
    }
    set power 0.0
    for {set k 2} {$k <= 10} {incr k} {
        set power [expr {$power + [lindex [harmonic $samples $periods $k] 0] ** 2}]
    }
    if {$power <= 0} {
        return -200.0
    }
    return [expr {10.0 * log10($power / $fundamental ** 2)}]
}

# Phase of b against a at the fundamental, over the last periods whole
# periods, in degrees within (-180, 180].
proc measure::phase {times a b period periods} {
    variable pi
    set end [lindex $times end]
    set start [expr {$end - $period * $periods}]
    if {$start < [lindex $times 0]} {
        error "the record is shorter than $periods periods"
    }
    set count [expr {64 * $periods}]
    set span [expr {$period * $periods}]
    set phase_a [lindex [harmonic [resample $times $a $start $span $count] $periods 1] 1]
    set phase_b [lindex [harmonic [resample $times $b $start $span $count] $periods 1] 1]
    set degrees [expr {($phase_b - $phase_a) * 180.0 / $pi}]
    while {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    }
    while {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# Distance from the cosine leading the sine by 90 degrees. A lagging
# cosine reads near 180 degrees.
proc measure::quadrature_error {degrees} {
    return [expr {abs($degrees - 90.0)}]
}

# LINEARITY

# Least-squares line through the points {x y}: returns {slope intercept}.
proc measure::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points with one value each"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx == 0} {
        error "the points share one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Largest |y - line| / line, with the line taken at the same x.
proc measure::linearity_error {xs ys} {
    lassign [line $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set fit [expr {$slope * $x + $intercept}]
        if {$fit <= 0} {
            error "the fitted line is not positive at $x"
        }
        set worst [expr {max($worst, abs($y - $fit) / $fit)}]
    }
    return $worst
}
