package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tools post_startup.tcl]
set scratch [file join $here .. build startup_scratch]

# A run folder whose outputs stop a few cycles after the EN edge
proc stopped_run {name window} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder startup.dat] w]
    puts $channel " time v(en) i(vsin) i(vcos) i(viref) i(vio2)"
    set pi [expr {acos(-1.0)}]
    for {set step 0} {$step <= 20000} {incr step} {
        set t [expr {$step * 1e-8}]
        set enable [expr {$t < 5e-6 ? 0.0 : 3.3}]
        set swing [expr {$t > 5e-6 && $t < 2.5e-5 ? 5e-6 : 0.0}]
        set sine [expr {1e-5 + $swing * sin(2 * $pi * 1e5 * $t)}]
        set cosine [expr {1e-5 + $swing * cos(2 * $pi * 1e5 * $t)}]
        puts $channel "$t $enable $sine $cosine -5e-06 -5e-06"
    }
    close $channel
    set channel [open [file join $folder run.log] w]
    if {$window ne ""} {
        puts $channel "window_cycles = $window"
    }
    close $channel
    return $folder
}

proc post_of {folder} {
    global post
    set ::env(SIGNOFF_DIR) $folder
    catch {exec tclsh $post 2>@1} output
    return $output
}

test stopped-loop-prints-window {a loop that stops prints the run's length, which fails a 40-cycle row} -body {
    post_of [stopped_run stopped 5.000000e+01]
} -match regexp -result {cycles = 50}

test stopped-loop-other-window {the printed length follows the deck, not a constant} -body {
    post_of [stopped_run stopped_short 3.5e+01]
} -match regexp -result {cycles = 35$}

test stopped-loop-without-window-fails {no window in the log is an error, not a figure} -body {
    set output [post_of [stopped_run unknown ""]]
    list [regexp {cycles =} $output] [regexp {gives no window_cycles} $output]
} -result {0 1}

cleanupTests
