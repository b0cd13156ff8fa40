# Tests of `record.tcl steps` (benches/record.tcl)
# the scratch folder and its clean-up come from the measurement tests
source [file join [file dirname [info script]] .. measure synth.tcl]
source [file join [file dirname [info script]] folder.tcl]
namespace import tcltest::test

set script [file join $synth::root benches record.tcl]
set names {drive_up hp_to_lp lp_to_hp hp_to_off off_to_hp drive_down}

# A folder as make steps leaves it: the design stamp and one run folder for
# each entry of runs, {event settle_ns ring_mv unsettled name}; name is the
# step that the measurement reports (the event's own when empty), and an
# empty settle_ns leaves the run without a measurement.
proc make_folder {runs} {
    set folder [synth::folder steps[incr ::made]]
    file mkdir [file join $folder runs spec steps]
    put [file join $folder design] "abc1234"
    foreach run $runs {
        lassign $run event settle ring unsettled name
        if {$name eq ""} {
            set name [lindex $::names $event-1]
        }
        set path [file join $folder runs spec steps fast_cold_event_$event.0]
        file mkdir $path
        put [file join $path run.sp] ".param event=1\n.param event=$event.0"
        put [file join $path run.log] "No. of Data Rows : 10"
        if {$settle eq ""} {
            continue
        }
        put [file join $path post.log] [join [list "${name}_settle_ns = $settle" "${name}_ring_mv = $ring" \
            "${name}_ripple_mv = 3.5" "${name}_final_v = 1.2$event" "${name}_pout_dbm = 11.5" \
            "settle_ns = $settle" "ring_mv = $ring" "unsettled_steps = $unsettled" \
            "note: $name at 520.50 ns, cgh from 1.3$event V to 1.2$event V[expr {$unsettled ? {, still outside the band in the final window} : {}}]" \
            "note: slowest settling after $name, largest ringing after $name"] \n]
    }
    return $folder
}

proc six {settles rings} {
    lmap event {1 2 3 4 5 6} settle $settles ring $rings {list $event $settle $ring 0}
}

test steps-1.1 {each run's step in its own row, the level before and after} -body {
    lassign [record steps [make_folder [six {100 200 300 400 450 50} {1 2 3 4 5 6}]]] status text
    list $status [regexp {\| LP to HP \| 520\.50 \| 1\.330 \| 1\.230 \| 300\.0 \| 3\.0 \| 3\.5 \| 11\.50 \|} $text] \
        [regexp {\| Disabled to HP \| 520\.50 \| 1\.350 \| 1\.250 \| 450\.0 \| 5\.0 \|} $text]
} -result {0 1 1}

# unequal worst values in both orders
test steps-2.1 {slowest and largest ringing, the larger value last} -body {
    lassign [record steps [make_folder [six {10 20 30 40 50 60} {1 2 3 4 5 9}]]] status text
    list $status [regexp {slowest step is Drive \+12 to \+8 dBm, HP, which settles in 60\.0 ns, and the largest ringing is 9\.0 mV, after Drive \+12 to \+8 dBm, HP\.} $text]
} -result {0 1}

test steps-2.2 {slowest and largest ringing, the larger value first} -body {
    lassign [record steps [make_folder [six {60 20 30 40 50 10} {9 2 3 4 5 1}]]] status text
    list $status [regexp {slowest step is Drive \+8 to \+12 dBm, HP, which settles in 60\.0 ns, and the largest ringing is 9\.0 mV, after Drive \+8 to \+12 dBm, HP\.} $text]
} -result {0 1}

test steps-2.3 {an unsettled step is counted and marked} -body {
    set runs [six {10 20 30 40 50 60} {1 2 3 4 5 6}]
    lset runs 2 3 1
    lassign [record steps [make_folder $runs]] status text
    list $status [regexp {30\.0 \(not settled\)} $text] [regexp {1 steps did not settle} $text]
} -result {0 1 1}

test steps-3.1 {a run without a measurement fails the record} -body {
    set runs [six {10 20 30 40 50 60} {1 2 3 4 5 6}]
    lset runs 3 1 {}
    lassign [record steps [make_folder $runs]] status text
    list $status [regexp {These steps gave no figures: hp_to_off\.} $text]
} -result {1 1}

test steps-3.2 {a missing run fails the record} -body {
    lassign [record steps [make_folder [lrange [six {10 20 30 40 50 60} {1 2 3 4 5 6}] 0 4]]] status text
    list $status [regexp {These steps gave no figures: drive_down\.} $text]
} -result {1 1}

test steps-3.3 {a run whose step is not its event's fails} -body {
    set runs [six {10 20 30 40 50 60} {1 2 3 4 5 6}]
    lset runs 1 4 lp_to_hp
    lindex [record steps [make_folder $runs]] 0
} -result 1

test steps-3.4 {an event outside 1 to 6 fails} -body {
    set runs [six {10 20 30 40 50 60} {1 2 3 4 5 6}]
    lappend runs {7 10 1 0 drive_up}
    lindex [record steps [make_folder $runs]] 0
} -result 1

test steps-3.5 {a folder without the design stamp fails} -body {
    set folder [make_folder [six {10 20 30 40 50 60} {1 2 3 4 5 6}]]
    file delete [file join $folder design]
    lindex [record steps $folder] 0
} -result 1

synth::finish
