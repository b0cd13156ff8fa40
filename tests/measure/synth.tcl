# Synthetic ngspice outputs for the measurement tests

package require tcltest

namespace eval synth {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pi [expr {acos(-1.0)}]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        libpa-measure-[pid]]
}

array unset ::env SIGNOFF_*
file mkdir $synth::scratch
tcltest::configure -tmpdir $synth::scratch

proc synth::finish {} {
    variable scratch
    tcltest::cleanupTests
    file delete -force $scratch
}

proc synth::script {name} {
    variable root
    return [file join $root benches measure $name.tcl]
}

proc synth::case {name} {
    variable root
    return [file join $root tests cases measure $name]
}

# Runs a measurement script in folder and returns {status output}, the
# output holding stdout and stderr.
proc synth::run {name folder args} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [script $name] {*}$args 2>@1} output options]
    unset ::env(SIGNOFF_DIR)
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $status $output]
}

# Value of "name = number" in a script's output, or "" when absent.
proc synth::figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc synth::near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "no number: '$value'"
    }
    if {abs($value - $expected) > $tolerance} {
        return "$value, expected $expected +- $tolerance"
    }
    return ok
}

proc synth::folder {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Writes a table as wrdata does, each number to nine digits.
proc synth::write_table {file names rows} {
    set channel [open $file w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }] "
    foreach row $rows {
        puts $channel "[join [lmap value $row {format {% .8e} $value}] { }] "
    }
    close $channel
}

# Power sweep

# Writes a drive staircase. Each level is a dictionary with pin (dBm),
# gain (dB), de (%), h2 (dBc), swing (V, the amplitude of the vlp
# column) and optionally phase (degrees of out against sin(2 pi f0 t), 0.3
# rad when absent). A level holds settle periods of wrong output before hold periods
# of the right one, and the levels are joined by ramps of ramp periods.
# Columns adds more columns, name -> mean value on every level, each with a
# ripple at f0; they read three times that while a level settles.
proc synth::staircase {file levels args} {
    variable pi
    set settings [dict merge {f0 2.44e9 per_period 64 settle 4 hold 8 ramp 2 idd 0.01 drain_sign 1
        columns {}} $args]
    dict with settings {}
    set extra [dict keys $columns]
    set step [expr {1.0 / ($f0 * $per_period)}]
    set omega [expr {2.0 * $pi * $f0}]

    set segments {}
    set env_previous 0.0
    lappend segments [list 0.0 0.0 0.0 1e-3 0.0 [expr {2 * $per_period}] 0 0.3]
    foreach level $levels {
        set phase [expr {0.3 * 180.0 / $pi}]
        dict with level {}
        set radians [expr {$phase * $pi / 180.0}]
        set env [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $pin / 10.0))}]
        set pout [expr {1e-3 * pow(10.0, ($pin + $gain) / 10.0)}]
        set a1 [expr {sqrt(2.0 * 50.0 * $pout)}]
        set a2 [expr {$a1 * pow(10.0, $h2 / 20.0)}]
        set ipa [expr {$drain_sign * $pout / ($de / 100.0) / 1.5}]
        lappend segments [list ramp $env_previous $env [expr {$ramp * $per_period}]]
        lappend segments [list $env [expr {2.0 * $a1}] $a2 [expr {2.0 * $ipa}] $swing [expr {$settle * $per_period}] 0 $radians]
        lappend segments [list $env $a1 $a2 $ipa $swing [expr {$hold * $per_period}] 1 $radians]
        set env_previous $env
    }

    set rows {}
    set i 0
    foreach segment $segments {
        if {[lindex $segment 0] eq "ramp"} {
            lassign $segment - from to count
            for {set k 0} {$k < $count} {incr k} {
                set t [expr {$i * $step}]
                set env [expr {$from + ($to - $from) * ($k + 0.5) / $count}]
                lappend rows [concat [list $t $env [expr {0.1 * sin($omega * $t)}] 1.5 1e-3 1.5 $idd 1.2] \
                    [lrepeat [llength $extra] 0.0]]
                incr i
            }
            continue
        }
        lassign $segment env a1 a2 ipa swing count right radians
        set scale [expr {$right ? 1.0 : 3.0}]
        for {set k 0} {$k < $count} {incr k} {
            set t [expr {$i * $step}]
            set x [expr {$omega * $t}]
            lappend rows [concat [list $t $env \
                [expr {$a1 * sin($x + $radians) + $a2 * sin(2.0 * $x + 1.1)}] \
                1.5 [expr {$ipa * (1.0 + 0.5 * cos(2.0 * $x))}] 1.5 $idd \
                [expr {1.2 + $swing * sin($x)}]] \
                [lmap mean [dict values $columns] {expr {$scale * $mean * (1.0 + 0.8 * sin($x - 0.7))}}]]
            incr i
        }
    }
    write_table $file [concat {time env out vpa ipa vdd idd vlp} $extra] $rows
}

# Sequence

# Writes a run of EN and MODE edges. Each piece is {en mode length_ns
# from_dbm to_dbm tau_ns}: the output amplitude moves from from_dbm to
# to_dbm with time constant tau_ns after the piece begins. The pins rise
# and fall in 1 ns ramps centred on the piece boundaries.
proc synth::sequence {file pieces args} {
    variable pi
    set settings [dict merge {f0 2.44e9 per_period 24 vdd 1.5} $args]
    dict with settings {}
    set step [expr {1.0 / ($f0 * $per_period)}]
    set omega [expr {2.0 * $pi * $f0}]

    set edges {}
    set start 0.0
    foreach piece $pieces {
        lassign $piece en mode length from to tau
        lappend edges [list [expr {$start * 1e-9}] $en $mode \
            [expr {sqrt(100.0 * 1e-3 * pow(10.0, $from / 10.0))}] \
            [expr {sqrt(100.0 * 1e-3 * pow(10.0, $to / 10.0))}] [expr {$tau * 1e-9}]]
        set start [expr {$start + $length}]
    }
    set stop [expr {$start * 1e-9}]

    set rows {}
    set index 0
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        while {$index + 1 < [llength $edges] && $t >= [lindex $edges $index+1 0]} {
            incr index
        }
        lassign [lindex $edges $index] begin - - from to tau
        set amplitude [expr {$to + ($from - $to) * exp(-($t - $begin) / $tau)}]
        set pins {}
        foreach column {1 2} {
            set level [lindex $edges 0 $column]
            foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
                set ramp [expr {min(1.0, max(0.0, ($t - [lindex $edge 0] + 0.5e-9) / 1e-9))}]
                set level [expr {$level + ([lindex $edge $column] - [lindex $previous $column]) * $ramp}]
            }
            lappend pins [expr {$vdd * $level}]
        }
        lappend rows [list $t [expr {$amplitude * sin($omega * $t)}] {*}$pins]
    }
    write_table $file {time out en mode} $rows
}

# Step responses

# Writes a run of drive steps and EN or MODE edges with a known cgh. Each
# piece is {en mode drive_dbm length_ns pout_dbm shape}. Shape is {final}
# for a flat line, or {final kick_mv kick_ns peak_mv peak_ns back_ns}: from
# the previous final value cgh moves straight to kick_mv against the step at
# kick_ns (left out when kick_ns is 0), to peak_mv past the final value at
# peak_ns and back to it at back_ns. A ripple of ripple_mv at 2 f0 rides on
# cgh. The pins and the drive change in 1 ns ramps centred on the piece
# boundaries.
proc synth::steps {file pieces args} {
    variable pi
    set settings [dict merge {f0 2.44e9 per_period 24 vdd 1.5 ripple_mv 0} $args]
    dict with settings {}
    set step [expr {1.0 / ($f0 * $per_period)}]
    set omega [expr {2.0 * $pi * $f0}]

    set starts {}
    set levels {}
    set lines {}
    set start 0.0
    set previous ""
    foreach piece $pieces {
        lassign $piece en mode drive length pout shape
        lassign $shape final kick kick_at peak peak_at back_at
        if {$previous eq ""} {
            set previous $final
        }
        set direction [expr {$final >= $previous ? 1.0 : -1.0}]
        set points [list 0.0 $previous]
        if {[llength $shape] > 1} {
            if {$kick_at > 0} {
                lappend points [expr {1e-9 * $kick_at}] [expr {$previous - $direction * 1e-3 * $kick}]
            }
            lappend points [expr {1e-9 * $peak_at}] [expr {$final + $direction * 1e-3 * $peak}] \
                [expr {1e-9 * $back_at}] $final
        } else {
            set points [list 0.0 $final]
        }
        lappend starts [expr {1e-9 * $start}]
        lappend levels [list $en $mode [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $drive / 10.0))}] \
            [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $pout / 10.0))}]]
        lappend lines $points
        set start [expr {$start + $length}]
        set previous $final
    }
    set stop [expr {1e-9 * $start}]

    set rows {}
    set index 0
    for {set i 0} {$i * $step < $stop} {incr i} {
        set t [expr {$i * $step}]
        while {$index + 1 < [llength $starts] && $t >= [lindex $starts $index+1]} {
            incr index
        }
        set local [expr {$t - [lindex $starts $index]}]
        set cgh [lindex $lines $index end]
        foreach {t1 v1} [lindex $lines $index] {t2 v2} [lrange [lindex $lines $index] 2 end] {
            if {$t2 ne "" && $local >= $t1 && $local < $t2} {
                set cgh [expr {$v1 + ($v2 - $v1) * ($local - $t1) / ($t2 - $t1)}]
                break
            }
        }

        # en, mode and drive ramp across each boundary
        set values {}
        foreach column {0 1 2} {
            set level [lindex $levels 0 $column]
            foreach boundary [lrange $starts 1 end] before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
                set ramp [expr {min(1.0, max(0.0, ($t - $boundary + 0.5e-9) / 1e-9))}]
                set level [expr {$level + ([lindex $after $column] - [lindex $before $column]) * $ramp}]
            }
            lappend values $level
        }
        lassign $values en mode env
        set amplitude [lindex $levels $index 3]
        set cgh [expr {$cgh + 1e-3 * $ripple_mv * sin(2.0 * $omega * $t)}]
        lappend rows [list $t $cgh [expr {$amplitude * sin($omega * $t)}] $env \
            [expr {$vdd * $en}] [expr {$vdd * $mode}]]
    }
    write_table $file {time cgh out env en mode} $rows
}

# Device stress

# Writes a raw file of node voltages as ngspice's write does, binary or
# ascii. Waves is a dictionary node -> command prefix called with the time.
proc synth::raw {file format waves times} {
    set names [concat time [dict keys $waves]]
    set channel [open $file w]
    fconfigure $channel -translation lf
    puts $channel "Title: * synthetic stress"
    puts $channel "Date: none"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: [llength $times]"
    puts $channel "Variables:"
    puts $channel "\t0\ttime\ttime"
    set i 0
    foreach node [dict keys $waves] {
        puts $channel "\t[incr i]\tv($node)\tvoltage"
    }
    set rows [lmap t $times {
        concat $t [lmap node [dict keys $waves] {{*}[dict get $waves $node] $t}]
    }]
    if {$format eq "binary"} {
        puts $channel "Binary:"
        fconfigure $channel -translation binary
        foreach row $rows {
            puts -nonewline $channel [binary format q* $row]
        }
    } else {
        puts $channel "Values:"
        set point 0
        foreach row $rows {
            puts $channel " $point\t[format %.15e [lindex $row 0]]"
            foreach value [lrange $row 1 end] {
                puts $channel "\t[format %.15e $value]"
            }
            incr point
        }
    }
    close $channel
}

proc synth::sine {offset amplitude frequency phase t} {
    variable pi
    return [expr {$offset + $amplitude * sin(2.0 * $pi * $frequency * $t + $phase)}]
}

# S-parameters

# Writes an sp table. Points is a list of {frequency s11 s12 s21 s22}, each
# parameter a pair {real imaginary}.
proc synth::sparam {file points} {
    set rows [lmap point $points {
        lassign $point frequency s11 s12 s21 s22
        concat $frequency $s11 $s12 $s21 $s22
    }]
    write_table $file {frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2} $rows
}
