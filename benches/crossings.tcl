# Short benches at the crossings of the ranges, into build/crossings/table.txt

set folder build/crossings
set jobs_at_once 2

# name, configuration, corner, extra arguments, benches
# stress runs where 1.65 V meets the weaker off LP cascode (ss) and where
# wcs resistors put the HP cascode gate limit highest (ff)
set crossings {
    ff_hot_low   signoff/libpa.toml     fast_cold   {--at vdd=1.35 --at temp=85} {xfmr quiescent hp_sweep lp_sweep}
    ss_cold_high signoff/libpa.toml     slow_cold   {--at vdd=1.65}              {stress xfmr quiescent hp_sweep lp_sweep}
    ss_bcs_cold  benches/crossings.toml ss_bcs_cold {}                           {xfmr quiescent hp_sweep lp_sweep}
    ss_bcs_hot   benches/crossings.toml ss_bcs_hot  {}                           {xfmr quiescent hp_sweep lp_sweep}
    ff_wcs_cold  benches/crossings.toml ff_wcs_cold {}                           {stress xfmr quiescent hp_sweep lp_sweep}
}

# Job queue

proc start_job {job} {
    global folder running
    lassign $job crossing config corner extra bench
    set out [file join $folder $crossing.$bench]
    set command [list signoff sim $config $bench --corner $corner {*}$extra --out $out]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create job $job text "" command $command]
    fileevent $channel readable [list read_job $channel]
}

proc read_job {channel} {
    global running finished
    set text [dict get $running $channel text][read $channel]
    dict set running $channel text $text
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set entry [dict get $running $channel]
    dict unset running $channel
    lassign [dict get $entry job] crossing - - - bench
    dict set finished $crossing.$bench [dict merge $entry [dict create status $status]]
    next_jobs
}

proc next_jobs {} {
    global queue running jobs_at_once done
    while {[dict size $running] < $jobs_at_once && [llength $queue] > 0} {
        set queue [lassign $queue job]
        start_job $job
    }
    if {[dict size $running] == 0} {
        set done 1
    }
}

# Reading one run

# The summary line is "BENCH CORNER [AT]: name=value, ..." when the bench
# gave figures, or the reason when it gave none.
proc figures_of {text bench} {
    foreach line [split $text \n] {
        if {[regexp "^$bench \[^:\]*: (.*)\$" $line -> rest]} {
            set figures {}
            foreach item [split $rest ,] {
                if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $item -> name value]} {
                    return [list {} $rest]
                }
                lappend figures $name $value
            }
            return [list $figures ""]
        }
    }
    return [list {} "no summary line from signoff sim"]
}

proc run_header {crossing bench} {
    global folder
    set decks [glob -nocomplain [file join $folder $crossing.$bench spec $bench * run.sp]]
    if {[llength $decks] != 1} {
        return "run deck not found"
    }
    set channel [open [lindex $decks 0]]
    set line [gets $channel]
    close $channel
    return [string trimleft $line "* "]
}

proc design_state {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "unknown (no git)"
    }
    if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Runs

file mkdir $folder
set queue {}
foreach {crossing config corner extra benches} $crossings {
    foreach bench $benches {
        lappend queue [list $crossing $config $corner $extra $bench]
    }
}
set total [llength $queue]
set running {}
set finished {}
set started [clock seconds]
next_jobs
vwait done

# Table

set lines [list "# Short benches at the crossings, the drawn core extracted, design [design_state]" \
    "# [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [expr {[clock seconds] - $started}] s" ""]
set rows {}
set failed {}
foreach {crossing config corner extra benches} $crossings {
    lappend lines "$crossing: signoff sim $config BENCH --corner $corner $extra"
    foreach bench $benches {
        set entry [dict get $finished $crossing.$bench]
        set text [dict get $entry text]
        set log [open [file join $folder $crossing.$bench.log] w]
        puts -nonewline $log $text
        close $log

        lassign [figures_of $text $bench] figures reason
        lappend lines [format "  %-10s %s" $bench [run_header $crossing $bench]]
        # signoff sim exits 1 on a missed row, which is a result here
        if {[llength $figures] == 0 || [dict get $entry status] ni {0 1}} {
            lappend lines [format "  %-10s %-20s %s" $bench "no figures" $reason]
            lappend failed "$crossing $bench"
        }
        foreach {name value} $figures {
            lappend lines [format "  %-10s %-20s %s" $bench $name $value]
        }
        foreach line [split $text \n] {
            if {[string match "row *" $line]} {
                lappend rows "$crossing $line"
            }
        }
    }
    lappend lines ""
}
lappend lines "# rows as signoff sim judged them (signoff/libpa.toml runs only)" {*}$rows

set channel [open [file join $folder table.txt] w]
puts $channel [join $lines \n]
close $channel
puts "wrote [file join $folder table.txt], $total runs"
if {[llength $failed] > 0} {
    puts stderr "no figures from [llength $failed] runs: [join $failed {, }]"
    exit 1
}
