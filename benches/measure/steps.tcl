# Settling and ringing of CGH after drive steps and EN or MODE edges
source [file join [file dirname [info script]] wave.tcl]

set usage "usage: steps.tcl \[--vdd V\] \[--band V\] \[--window NS\] \[--f0 HZ\] \[--rl OHM\] FILE"

proc state_name {en mode} {
    if {!$en} {
        return off
    }
    return [expr {$mode ? "hp" : "lp"}]
}

# EN and MODE edges as {time name}, timed where the pin that changed crosses
# the threshold. A MODE edge while EN is low changes no state.
proc pin_events {times en mode threshold} {
    set high_en [lmap v $en {expr {$v > $threshold}}]
    set high_mode [lmap v $mode {expr {$v > $threshold}}]
    set state [state_name [lindex $high_en 0] [lindex $high_mode 0]]
    set events {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set next [state_name [lindex $high_en $i] [lindex $high_mode $i]]
        if {$next eq $state} {
            continue
        }
        set pin [expr {[lindex $high_en $i] != [lindex $high_en $i-1] ? $en : $mode}]
        set crossing [wave::interpolate $threshold [lindex $pin $i-1] [lindex $times $i-1] \
            [lindex $pin $i] [lindex $times $i]]
        lappend events [list $crossing ${state}_to_$next]
        set state $next
    }
    return $events
}

# Drive steps as {time name}, timed where the envelope crosses the middle
# of the levels on either side of its ramp.
proc drive_events {times env} {
    set largest [tcl::mathfunc::max {*}[lmap v $env {expr {abs($v)}}]]
    set tolerance [expr {1e-6 * $largest + 1e-12}]
    set count [llength $env]
    set events {}
    set i 1
    while {$i < $count} {
        if {abs([lindex $env $i] - [lindex $env $i-1]) <= $tolerance} {
            incr i
            continue
        }
        set last $i
        while {$last + 1 < $count && abs([lindex $env $last+1] - [lindex $env $last]) > $tolerance} {
            incr last
        }
        set from [lindex $env $i-1]
        set to [lindex $env $last]
        if {abs($to - $from) > $tolerance} {
            set middle [expr {0.5 * ($from + $to)}]
            for {set k $i} {$k <= $last} {incr k} {
                if {([lindex $env $k] - $middle) * ($from - $middle) <= 0} {
                    break
                }
            }
            set crossing [wave::interpolate $middle [lindex $env $k-1] [lindex $times $k-1] \
                [lindex $env $k] [lindex $times $k]]
            lappend events [list $crossing [expr {$to > $from ? "drive_up" : "drive_down"}]]
        }
        set i [expr {$last + 1}]
    }
    return $events
}

# Mean over one period of f0 centred on each sample, shortened at the ends.
proc period_mean {values step f0} {
    set width [expr {max(1, int(round(1.0 / ($f0 * $step))))}]
    set half [expr {$width / 2}]
    set count [llength $values]
    set sums [list 0.0]
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + $x}]
        lappend sums $sum
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set low [expr {max(0, $i - $half)}]
        set high [expr {min($count, $i - $half + $width)}]
        lappend result [expr {([lindex $sums $high] - [lindex $sums $low]) / ($high - $low)}]
    }
    return $result
}

# First and last sample index with begin <= t < end.
proc span {times begin end} {
    set first [lsearch -sorted -real -bisect $times $begin]
    if {$first < 0 || [lindex $times $first] < $begin} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $times $end]
    if {$last >= 0 && [lindex $times $last] >= $end} {
        incr last -1
    }
    return [list $first $last]
}

# Output power over the whole periods at the end of a span.
proc final_power {out first last step f0 rl} {
    set per_period [expr {1.0 / ($f0 * $step)}]
    set periods [expr {int(($last - $first + 1) / $per_period)}]
    if {$periods < 1} {
        error "the final window holds no whole period of f0"
    }
    set count [expr {int(round($periods * $per_period))}]
    set amplitude [lindex [wave::harmonics $out [expr {$last + 1 - $count}] $count $step $f0 1] 0]
    return [wave::dbm [expr {$amplitude * $amplitude / (2.0 * $rl)}]]
}

wave::main steps {
    set defaults {vdd {} band 0.02 window 20 f0 2.44e9 rl 50}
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
    foreach key {vdd band window f0 rl} {
        set $key [wave::positive $options $key]
    }
    set window [expr {1e-9 * $window}]

    set table [wave::read_table [lindex $files 0]]
    set times [wave::column $table time]
    set raw [wave::column $table cgh]
    set out [wave::column $table out]
    set step [wave::time_step $times]
    wave::window_length $step $f0 1

    # The line is judged on its mean over each carrier period, so that its
    # ripple at f0 and 2 f0 (about 16 mV at +12 dBm) is not read as ringing.
    set line [period_mean $raw $step $f0]
    set events [lsort -real -index 0 [concat \
        [pin_events $times [wave::column $table en] [wave::column $table mode] [expr {$vdd / 2.0}]] \
        [drive_events $times [wave::column $table env]]]]
    if {[llength $events] == 0} {
        error "no drive step and no EN or MODE edge in the run"
    }

    # Unique names, in order
    set seen {}
    set named {}
    foreach event $events {
        lassign $event time name
        dict incr seen $name
        if {[dict get $seen $name] > 1} {
            append name _[dict get $seen $name]
        }
        lappend named [list $time $name]
    }

    set stop [expr {[lindex $times end] + $step}]
    set starts [concat [lindex $times 0] [lmap event $named {lindex $event 0}]]
    set results {}
    set k 0
    foreach event $named {
        lassign $event begin name
        set end [expr {$k + 1 < [llength $named] ? [lindex $named $k+1 0] : $stop}]
        set before [lindex $starts $k]
        incr k
        foreach {from to what} [list $before $begin "before $name" $begin $end $name] {
            if {$to - $from < 2.0 * $window} {
                error [format "the state %s lasts %.2f ns from %.2f ns, less than twice the %.2f ns final window" \
                    $what [expr {1e9 * ($to - $from)}] [expr {1e9 * $from}] [expr {1e9 * $window}]]
            }
        }

        lassign [span $times [expr {$begin - $window}] $begin] tail_first tail_last
        set initial [wave::mean $line $tail_first [expr {$tail_last - $tail_first + 1}]]
        lassign [span $times $begin $end] first last
        lassign [span $times [expr {$end - $window}] $end] tail_first tail_last
        set final [wave::mean $line $tail_first [expr {$tail_last - $tail_first + 1}]]
        set power [final_power $out $tail_first $tail_last $step $f0 $rl]
        set ripple 0.0
        foreach x [lrange $raw $tail_first $tail_last] y [lrange $line $tail_first $tail_last] {
            set ripple [expr {max($ripple, abs($x - $y))}]
        }

        # Settling: the first sample after the last one outside the band
        set settled $begin
        for {set i $last} {$i >= $first} {incr i -1} {
            if {abs([lindex $line $i] - $final) > $band} {
                set settled [expr {$i < $last ? [lindex $times $i+1] : $end}]
                break
            }
        }

        # Ringing: the largest excursion past the final value, in the
        # direction of the step, once the line has first reached it. A step
        # that leaves the line within the band of where it was has no
        # direction, so there every excursion counts.
        set direction [expr {$final >= $initial ? 1.0 : -1.0}]
        set level [expr {abs($final - $initial) <= $band}]
        set ring 0.0
        set crossed $level
        for {set i $first} {$i <= $last} {incr i} {
            set beyond [expr {$level ? abs([lindex $line $i] - $final) : $direction * ([lindex $line $i] - $final)}]
            if {$beyond >= 0} {
                set crossed 1
            }
            if {$crossed && $beyond > $ring} {
                set ring $beyond
            }
        }

        dict set results $name [dict create begin $begin initial $initial final $final \
            settle [expr {$settled - $begin}] ring $ring ripple $ripple power $power \
            unsettled [expr {$settled > $end - $window}]]
    }

    set open_steps 0
    foreach {name result} $results {
        wave::figure ${name}_settle_ns [expr {1e9 * [dict get $result settle]}]
        wave::figure ${name}_ring_mv [expr {1e3 * [dict get $result ring]}]
        wave::figure ${name}_ripple_mv [expr {1e3 * [dict get $result ripple]}]
        wave::figure ${name}_final_v [dict get $result final]
        wave::figure ${name}_pout_dbm [dict get $result power]
        set still [dict get $result unsettled]
        incr open_steps $still
        puts [format "note: %s at %.2f ns, cgh from %.4f V to %.4f V%s" $name [expr {1e9 * [dict get $result begin]}] \
            [dict get $result initial] [dict get $result final] \
            [expr {$still ? ", still outside the band in the final window" : ""}]]
    }

    # Worst step, the first one on a tie
    set slowest ""
    set largest ""
    foreach {name result} $results {
        if {$slowest eq "" || [dict get $result settle] > [dict get $results $slowest settle]} {
            set slowest $name
        }
        if {$largest eq "" || [dict get $result ring] > [dict get $results $largest ring]} {
            set largest $name
        }
    }
    wave::figure settle_ns [expr {1e9 * [dict get $results $slowest settle]}]
    wave::figure ring_mv [expr {1e3 * [dict get $results $largest ring]}]
    wave::figure unsettled_steps $open_steps
    puts "note: slowest settling after $slowest, largest ringing after $largest"
}
