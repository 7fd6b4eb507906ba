# THD at the bottom of the high range from the thd_bottom bench's record
source [file join [file dirname [info script]] post_thd_ends.tcl]

namespace eval thd_bottom {}

proc thd_bottom::figures {path} {
    if {[thd_ends::range $path] != 1} {
        error "record is not from the high range"
    }
    set one [thd_ends::end $path]
    set target [lindex [dict get $thd_ends::targets 1] 0]
    return [dict create thd_db [dict get $one thd_db] \
                freq_khz [expr {[dict get $one freq_hz] / 1e3}] \
                land_pct [expr {100.0 * ([dict get $one freq_hz] - $target) / $target}] \
                io2_ua [expr {[dict get $one io2] * 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {thd_bottom::figures [file join $folder thd_bottom.dat]} figures]} {
        puts stderr "thd_bottom: $figures"
        exit 1
    }
    dict for {name value} $figures {
        oscillation::say $name $value
    }
}
