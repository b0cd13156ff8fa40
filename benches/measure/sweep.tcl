# Power sweep figures from a drive staircase
source [file join [file dirname [info script]] wave.tcl]

set usage "usage: sweep.tcl \[--f0 HZ\] \[--periods N\] \[--rs OHM\] \[--rl OHM\] \[--table FILE\] SWEEP \[SWEEP2\] NAME=SPEC ..."

# Staircase levels

# Returns {first count env} for every level: a run of constant env that
# lasts at least one period of f0. Shorter runs are ramps and levels at
# zero drive are left out.
proc find_levels {env step f0 window} {
    set peak 0.0
    foreach value $env {
        set peak [expr {max($peak, abs($value))}]
    }
    if {$peak == 0} {
        error "env is zero throughout"
    }
    set tolerance [expr {1e-6 * $peak}]
    set period [expr {1.0 / ($f0 * $step)}]
    set periods [expr {$window * $f0 * $step}]

    set levels {}
    set start 0
    set count [llength $env]
    for {set i 1} {$i <= $count} {incr i} {
        set level [lindex $env $start]
        if {$i < $count && abs([lindex $env $i] - $level) <= $tolerance} {
            continue
        }
        set length [expr {$i - $start}]
        if {$length >= $period && abs($level) > $tolerance} {
            if {$length < $window} {
                error [format "level at env = %.4g V holds %.1f periods of f0, fewer than %.0f" \
                    $level [expr {$length / $period}] $periods]
            }
            lappend levels [list [expr {$i - $window}] $window $level]
        }
        set start $i
    }
    if {[llength $levels] < 2} {
        error "found [llength $levels] drive levels, need at least two"
    }
    return $levels
}

proc measure_level {table drain core first count env options} {
    set step [dict get $options step]
    set f0 [dict get $options f0]
    set rl [dict get $options rl]
    set rs [dict get $options rs]

    set out [wave::column $table out]
    lassign [wave::harmonics $out $first $count $step $f0 {1 2}] a1 a2
    set pavail [expr {$env * $env / (8.0 * $rs)}]
    set pout [expr {$a1 * $a1 / (2.0 * $rl)}]

    set drain_w [wave::mean $drain $first $count]
    set supply_w [expr {$drain_w + [wave::mean $core $first $count]}]
    if {!($drain_w > 0)} {
        error [format "drain power is %.4g W at env = %.4g V (ipa must be the current drawn from VDDPA)" \
            $drain_w $env]
    }

    set level [dict create env $env \
        pin [wave::dbm $pavail] \
        pout [wave::dbm $pout] \
        gain [expr {[wave::dbm $pout] - [wave::dbm $pavail]}] \
        de [expr {100.0 * $pout / $drain_w}] \
        drain [expr {1e3 * $drain_w}] \
        supply [expr {1e3 * $supply_w}] \
        h2 [expr {20.0 * log10(max($a2, 1e-15 * $a1) / $a1)}] \
        phase [wave::phase $out $first $count $step $f0] \
        ipa [expr {1e3 * [wave::mean [wave::column $table ipa] $first $count]}]]

    dict for {name values} [wave::other_columns $table time] {
        set window [lrange $values $first [expr {$first + $count - 1}]]
        set low [tcl::mathfunc::min {*}$window]
        set high [tcl::mathfunc::max {*}$window]
        dict set level min:$name $low
        dict set level max:$name $high
        dict set level pp:$name [expr {$high - $low}]
        set mean [wave::mean $values $first $count]
        dict set level mean:$name $mean
        dict set level absmean:$name [expr {abs($mean)}]
        dict set level amp:$name [lindex [wave::harmonics $values $first $count $step $f0 1] 0]
    }
    return $level
}

proc read_sweep {file options} {
    set table [wave::read_table $file]
    foreach name {env out vpa ipa vdd idd} {
        wave::column $table $name
    }
    set step [wave::time_step [wave::column $table time]]
    dict set options step $step
    set f0 [dict get $options f0]
    set window [wave::window_length $step $f0 [dict get $options periods]]

    set drain [lmap v [wave::column $table vpa] i [wave::column $table ipa] {expr {$v * $i}}]
    set core [lmap v [wave::column $table vdd] i [wave::column $table idd] {expr {$v * $i}}]
    set levels {}
    foreach level [find_levels [wave::column $table env] $step $f0 $window] {
        lassign $level first count env
        lappend levels [list $env [measure_level $table $drain $core $first $count $env $options]]
    }
    return [lmap pair [lsort -real -index 0 $levels] {lindex $pair 1}]
}

# Places on the sweep, as {level fraction}

proc place_at_power {levels power} {
    for {set i 0} {$i < [llength $levels] - 1} {incr i} {
        set low [dict get [lindex $levels $i] pout]
        set high [dict get [lindex $levels $i+1] pout]
        if {($low - $power) * ($high - $power) <= 0} {
            set fraction [expr {$low == $high ? 0.0 : ($power - $low) / ($high - $low)}]
            return [list $i $fraction]
        }
    }
    set powers [lmap level $levels {dict get $level pout}]
    error [format "output power %s dBm is never reached (levels span %.2f to %.2f dBm)" \
        $power [tcl::mathfunc::min {*}$powers] [tcl::mathfunc::max {*}$powers]]
}

# Gain expands before it compresses, so the first level below G0 - 1 dB is
# taken, not the first level below the peak gain. A stage biased near class
# B has no small-signal gain to speak of, so p1peak reads its compression
# against the peak gain instead, from the first level after the peak.
proc place_at_p1db {levels {reference lowest}} {
    set gains [lmap level $levels {dict get $level gain}]
    set start 0
    if {$reference eq "peak"} {
        set start [lsearch -exact -real $gains [tcl::mathfunc::max {*}$gains]]
    }
    set target [expr {[lindex $gains $start] - 1.0}]
    for {set i [expr {$start + 1}]} {$i < [llength $levels]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain < $target} {
            set previous [lindex $gains $i-1]
            return [list [expr {$i - 1}] [expr {($target - $previous) / ($gain - $previous)}]]
        }
    }
    error [format "the sweep never compresses by 1 dB below its %s gain (least gain %.2f dB after it, %.2f dB at the %s level)" \
        $reference [tcl::mathfunc::min {*}[lrange $gains $start end]] [expr {$target + 1.0}] $reference]
}

# absmean:a,b,... is the largest |mean| of the listed columns. An off pair
# can draw or give back current (its drain junction conducts when the tap
# dips below ground), so its conduction is a magnitude.
proc value_at {levels place quantity} {
    if {[regexp {^absmean:(.+)$} $quantity -> names] && [string first , $names] >= 0} {
        set names [split $names ,]
        if {[lsearch -exact $names ""] >= 0} {
            error "empty column name in '$quantity'"
        }
        return [tcl::mathfunc::max {*}[lmap name $names {value_at $levels $place absmean:$name}]]
    }
    lassign $place i fraction
    set low [lindex $levels $i]
    set high [lindex $levels $i+1]
    if {![dict exists $low $quantity]} {
        error "unknown quantity '$quantity'"
    }
    set y1 [dict get $low $quantity]
    return [expr {$y1 + $fraction * ([dict get $high $quantity] - $y1)}]
}

# Requests

proc sweep_of {sweeps index} {
    if {$index eq ""} {
        set index 1
    }
    if {$index > [llength $sweeps]} {
        error "sweep $index was asked for, but [llength $sweeps] input file(s) given"
    }
    return [lindex $sweeps $index-1]
}

proc place_of {levels where} {
    if {$where eq "p1db"} {
        return [place_at_p1db $levels]
    }
    if {$where eq "p1peak"} {
        return [place_at_p1db $levels peak]
    }
    return [place_at_power $levels $where]
}

proc evaluate {sweeps spec} {
    if {[regexp {^(p1db|p1peak)(?:#([12]))?$} $spec -> where index]} {
        set levels [sweep_of $sweeps $index]
        return [value_at $levels [place_of $levels $where] pout]
    }
    if {![regexp {^(?:([^*@/]+)\*)?([^*@/]+)(?:/([^*@/]+))?@(p1db|p1peak|[-+0-9.eE]+)$} $spec -> factor top bottom where]
            || ($factor ne "" && ![string is double -strict $factor])
            || ($where ni {p1db p1peak} && ![string is double -strict $where])} {
        error "cannot read request '$spec'"
    }
    set result [expr {$factor eq "" ? 1.0 : $factor}]
    foreach term [list $top $bottom] power {1 -1} {
        if {$term eq ""} {
            continue
        }
        regexp {^(.+?)(?:#([12]))?$} $term -> quantity index
        set levels [sweep_of $sweeps $index]
        set value [value_at $levels [place_of $levels $where] $quantity]
        if {$power < 0 && $value == 0} {
            error "request '$spec' divides by zero"
        }
        set result [expr {$power > 0 ? $result * $value : $result / $value}]
    }
    return $result
}

proc write_table {sweeps name} {
    set channel [open [wave::path $name] w]
    puts $channel "sweep level env_v pavail_dbm pout_dbm gain_db de_pct drain_mw supply_mw h2_dbc phase_deg ipa_ma"
    set number 0
    foreach levels $sweeps {
        incr number
        set index 0
        foreach level $levels {
            incr index
            puts $channel [format "%d %d %.6g %.4f %.4f %.4f %.4f %.5g %.5g %.3f %.3f %.5g" $number $index \
                {*}[lmap key {env pin pout gain de drain supply h2 phase ipa} {dict get $level $key}]]
        }
    }
    close $channel
}

wave::main sweep {
    lassign [wave::parse_args $argv {f0 2.44e9 periods 8 rs 100 rl 50 table levels.txt}] \
        options requests files
    foreach key {f0 periods rs rl} {
        wave::positive $options $key
    }
    if {[llength $files] < 1 || [llength $files] > 2} {
        error $usage
    }

    set sweeps [lmap file $files {read_sweep $file $options}]
    set figures [dict map {name spec} $requests {evaluate $sweeps $spec}]
    write_table $sweeps [dict get $options table]
    dict for {name value} $figures {
        wave::figure $name $value
    }
}
