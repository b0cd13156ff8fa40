# State levels, margin and settling of a run with EN and MODE edges
source [file join [file dirname [info script]] wave.tcl]

set usage "usage: sequence.tcl \[--vdd V\] \[--f0 HZ\] \[--periods N\] \[--rl OHM\] \[--hp DBM\] \[--lp DBM\] \[--off DBM\] \[--band DB\] FILE"

# Output power of every whole period, as {start_time power_dbm}.
proc period_powers {out times step f0 rl} {
    set per_period [expr {1.0 / ($f0 * $step)}]
    set powers {}
    for {set k 0} {round(($k + 1) * $per_period) <= [llength $out]} {incr k} {
        set first [expr {round($k * $per_period)}]
        set count [expr {round(($k + 1) * $per_period) - $first}]
        set amplitude [lindex [wave::harmonics $out $first $count $step $f0 1] 0]
        lappend powers [list [lindex $times $first] [wave::dbm [expr {$amplitude * $amplitude / (2.0 * $rl)}]]]
    }
    return $powers
}

proc state_name {en mode} {
    if {!$en} {
        return disabled
    }
    return [expr {$mode ? "HP" : "LP"}]
}

# Edges of the decoded state, as {time state}, the first at the start of
# the record. A MODE edge while EN is low changes no state and is not an
# edge. The time is where the pin that changed crosses the threshold.
proc find_edges {times en mode threshold} {
    set high_en [lmap v $en {expr {$v > $threshold}}]
    set high_mode [lmap v $mode {expr {$v > $threshold}}]
    set state [state_name [lindex $high_en 0] [lindex $high_mode 0]]
    set edges [list [list [lindex $times 0] $state]]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set next [state_name [lindex $high_en $i] [lindex $high_mode $i]]
        if {$next eq $state} {
            continue
        }
        set pin [expr {[lindex $high_en $i] != [lindex $high_en $i-1] ? $en : $mode}]
        set crossing [wave::interpolate $threshold [lindex $pin $i-1] [lindex $times $i-1] \
            [lindex $pin $i] [lindex $times $i]]
        lappend edges [list $crossing $next]
        set state $next
    }
    return $edges
}

wave::main sequence {
    set defaults {vdd {} f0 2.44e9 periods 8 rl 50 hp 10 lp 0 off -30 band 0.5}
    if {[info exists ::env(SIGNOFF_VDD)]} {
        dict set defaults vdd $::env(SIGNOFF_VDD)
    }
    lassign [wave::parse_args $argv $defaults] options requests files
    if {[llength $files] != 1 || [llength $requests] > 0} {
        error $usage
    }
    if {[dict get $options vdd] eq ""} {
        error "no supply voltage for the logic threshold (give --vdd or set SIGNOFF_VDD)"
    }
    foreach key {vdd f0 periods rl band} {
        set $key [wave::positive $options $key]
    }
    foreach key {hp lp off} {
        set $key [dict get $options $key]
        if {![string is double -strict [set $key]]} {
            error "--$key must be a number"
        }
    }

    set table [wave::read_table [lindex $files 0]]
    set times [wave::column $table time]
    set out [wave::column $table out]
    set step [wave::time_step $times]
    wave::window_length $step $f0 $periods
    set period [expr {1.0 / $f0}]
    set powers [period_powers $out $times $step $f0 $rl]
    set edges [find_edges $times [wave::column $table en] [wave::column $table mode] [expr {$vdd / 2.0}]]
    set stop [expr {[lindex $times end] + $step}]

    set margin {}
    set settle {}
    set levels {}
    set number 0
    foreach edge $edges following [lrange $edges 1 end] {
        incr number
        lassign $edge begin state
        set end [expr {$following eq "" ? $stop : [lindex $following 0]}]

        # Whole periods of this state
        set inside {}
        foreach entry $powers {
            set start [lindex $entry 0]
            if {$start >= $begin - 1e-3 * $step && $start + $period <= $end + 1e-3 * $step} {
                lappend inside $entry
            }
        }
        if {[llength $inside] < $periods} {
            error [format "state %d (%s) from %.2f ns holds %d whole periods before the next edge, fewer than %d" \
                $number $state [expr {$begin * 1e9}] [llength $inside] $periods]
        }

        set sum 0.0
        foreach entry [lrange $inside end-[expr {int($periods) - 1}] end] {
            set sum [expr {$sum + pow(10.0, [lindex $entry 1] / 10.0)}]
        }
        set final [expr {10.0 * log10($sum / $periods)}]
        lappend levels $final
        switch $state {
            HP {lappend margin [expr {$final - $hp}]}
            LP {lappend margin [expr {$final - $lp}]}
            disabled {lappend margin [expr {$off - $final}]}
        }

        # Settling after an edge (the start of the record is not an edge)
        if {$number > 1} {
            set settled $begin
            foreach entry $inside {
                lassign $entry start power
                set held [expr {$state eq "disabled" ? $power < $off : abs($power - $final) <= $band}]
                if {!$held} {
                    set settled [expr {$start + $period}]
                }
            }
            lappend settle [expr {1e9 * ($settled - $begin)}]
        }
    }
    if {[llength $settle] == 0} {
        error "no EN or MODE edge in the run"
    }

    set worst_state [lsearch -exact $margin [tcl::mathfunc::min {*}$margin]]
    set slowest [lsearch -exact $settle [tcl::mathfunc::max {*}$settle]]
    set number 0
    foreach level $levels {
        wave::figure state[incr number]_dbm $level
    }
    wave::figure margin_db [lindex $margin $worst_state]
    wave::figure settle_ns [lindex $settle $slowest]
    puts [format "note: least margin in state %d (%s), slowest settling into state %d (%s) after the edge at %.2f ns" \
        [expr {$worst_state + 1}] [lindex $edges $worst_state 1] [expr {$slowest + 2}] \
        [lindex $edges $slowest+1 1] [expr {1e9 * [lindex $edges $slowest+1 0]}]]
}
