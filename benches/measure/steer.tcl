# Mode steering of the core: on pair's quiescent current over the off pair's
source [file join [file dirname [info script]] wave.tcl]

set usage "usage: steer.tcl FILE"
set names {hp_state_on hp_state_off lp_state_on lp_state_off}

proc read_currents {file names} {
    if {![file readable $file]} {
        error "no current file: $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    set currents [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || [lindex $line 0] ni $names} {
            error "unreadable line in $file: '$line'"
        }
        lassign $line name value
        if {![regexp "^$wave::number\$" $value]} {
            error "not a number for $name in $file: '$value'"
        }
        if {[dict exists $currents $name]} {
            error "$name given twice in $file"
        }
        dict set currents $name $value
    }
    foreach name $names {
        if {![dict exists $currents $name]} {
            error "$name missing from $file"
        }
    }
    return $currents
}

# Ratio in dB of two currents, 20 log10 as for any amplitude. The off
# current can be a leakage of either sign, so its magnitude is used.
proc ratio_db {on off state} {
    if {$on <= 0} {
        error "$state state: the on pair draws no current ($on A)"
    }
    if {$off == 0} {
        error "$state state: the off pair current is exactly zero"
    }
    return [expr {20.0 * log10($on / abs($off))}]
}

if {[llength $argv] != 1} {
    puts stderr $usage
    exit 2
}
if {[catch {
    set currents [read_currents [wave::path [lindex $argv 0]] $names]
    set hp_db [ratio_db [dict get $currents hp_state_on] [dict get $currents hp_state_off] HP]
    set lp_db [ratio_db [dict get $currents lp_state_on] [dict get $currents lp_state_off] LP]
} message]} {
    puts stderr "steer.tcl: $message"
    exit 1
}
puts [format "steer_hp_db = %.3f" $hp_db]
puts [format "steer_lp_db = %.3f" $lp_db]
puts [format "steer_db = %.3f" [expr {min($hp_db, $lp_db)}]]
