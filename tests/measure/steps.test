# Tests of benches/measure/steps.tcl
source [file join [file dirname [info script]] synth.tcl]
namespace import tcltest::test

# Pieces are {en mode drive_dbm length_ns pout_dbm shape}, the shape being
# {final kick_mv kick_ns peak_mv peak_ns back_ns}. With the 20 mV band:
#   drive_up 1.30 to 1.36 V, 30 mV over at 12 ns, back at 22 ns: leaves the
#     band for the last time at 12 + 10 * 10/30 = 15.33 ns
#   hp_to_lp 1.36 to 1.20 V, 15 mV under at 20 ns: enters the band at
#     20 * 0.14/0.175 = 16.0 ns and stays, ringing 15 mV
#   lp_to_hp 1.20 to 1.36 V, 40 mV over at 10 ns, back at 50 ns: 30.0 ns
#   hp_to_off 1.36 to 0 V in 30 ns: 30 * 1.34/1.36 = 29.56 ns, no ringing
#   off_to_hp 0 to 1.36 V, 25 mV over at 20 ns, back at 45 ns: 25.0 ns
#   drive_down 1.36 to 1.30 V, 5 mV up at 3 ns, 12 mV under at 15 ns: enters
#     the band at 3 + 12 * 0.045/0.077 = 10.01 ns, ringing 12 mV
# The kicks against the step are larger than the ringing that follows, so
# a step read in the wrong direction gives 70 mV and 77 mV instead. A ripple
# of 8 mV at 2 f0 rides on every state and must be read apart from the
# ringing. The mean over a period rounds the corners of the line, which
# lowers a peak by less than 0.5 mV.
proc known_pieces {args} {
    set pieces {
        {1 1 8 80 11 {1.30}}
        {1 1 12 80 12.5 {1.36 10 2 30 12 22}}
        {1 0 12 80 5 {1.20 0 0 15 20 40}}
        {1 1 12 80 12.5 {1.36 0 0 40 10 50}}
        {0 1 12 80 -60 {0.0 0 0 0 30 30}}
        {1 1 12 80 12.5 {1.36 0 0 25 20 45}}
        {1 1 8 80 11 {1.30 5 3 12 15 25}}
    }
    foreach {index piece} $args {
        lset pieces $index $piece
    }
    return $pieces
}

set folder [synth::folder steps]
synth::steps [file join $folder run.txt] [known_pieces] ripple_mv 8

test steps-1.1 {settling of each step} -body {
    lassign [synth::run steps $folder --vdd 1.5 run.txt] status output
    list $status \
        [synth::near [synth::figure $output drive_up_settle_ns] 15.33 0.05] \
        [synth::near [synth::figure $output hp_to_lp_settle_ns] 16.0 0.05] \
        [synth::near [synth::figure $output lp_to_hp_settle_ns] 30.0 0.05] \
        [synth::near [synth::figure $output hp_to_off_settle_ns] 29.56 0.05] \
        [synth::near [synth::figure $output off_to_hp_settle_ns] 25.0 0.05] \
        [synth::near [synth::figure $output drive_down_settle_ns] 10.01 0.05]
} -result {0 ok ok ok ok ok ok}

test steps-1.2 {ringing of each step, in its own direction} -body {
    lassign [synth::run steps $folder --vdd 1.5 run.txt] status output
    list $status \
        [synth::near [synth::figure $output drive_up_ring_mv] 30.0 0.5] \
        [synth::near [synth::figure $output hp_to_lp_ring_mv] 15.0 0.5] \
        [synth::near [synth::figure $output lp_to_hp_ring_mv] 40.0 0.5] \
        [synth::near [synth::figure $output hp_to_off_ring_mv] 0.0 0.5] \
        [synth::near [synth::figure $output off_to_hp_ring_mv] 25.0 0.5] \
        [synth::near [synth::figure $output drive_down_ring_mv] 12.0 0.5]
} -result {0 ok ok ok ok ok ok}

test steps-1.3 {steps found at the pin and drive crossings} -body {
    lassign [synth::run steps $folder --vdd 1.5 run.txt] status output
    list $status \
        [string match "*note: drive_up at 80.00 ns, cgh from 1.3000 V to 1.3600 V\n*" $output] \
        [string match "*note: hp_to_lp at 160.00 ns, cgh from 1.3600 V to 1.2000 V\n*" $output] \
        [string match "*note: hp_to_off at 320.00 ns*" $output] \
        [string match "*note: off_to_hp at 400.00 ns*" $output] \
        [string match "*note: drive_down at 480.00 ns, cgh from 1.3600 V to 1.3000 V\n*" $output]
} -result {0 1 1 1 1 1}

test steps-1.4 {final level and output power of each state} -body {
    lassign [synth::run steps $folder --vdd 1.5 run.txt] status output
    list $status \
        [synth::near [synth::figure $output hp_to_lp_final_v] 1.20 1e-4] \
        [synth::near [synth::figure $output hp_to_off_final_v] 0.0 1e-4] \
        [synth::near [synth::figure $output drive_up_pout_dbm] 12.5 0.01] \
        [synth::near [synth::figure $output hp_to_lp_pout_dbm] 5.0 0.01] \
        [synth::near [synth::figure $output hp_to_off_pout_dbm] -60.0 0.01] \
        [synth::near [synth::figure $output drive_down_ripple_mv] 8.0 0.05] \
        [synth::figure $output unsettled_steps]
} -result {0 ok ok ok ok ok ok 0}

test steps-1.5 {supply voltage from the sign-off environment} -body {
    set ::env(SIGNOFF_VDD) 1.5
    lassign [synth::run steps $folder run.txt] status output
    list $status [synth::near [synth::figure $output lp_to_hp_settle_ns] 30.0 0.05]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {0 ok}

# Worst step at either end

proc two_steps {first second} {
    list {1 1 8 80 11 {1.30}} [list 1 1 12 80 12.5 $first] [list 1 1 8 80 11 $second]
}

test steps-2.1 {slowest and largest ringing first} -setup {
    synth::steps [file join $folder first.txt] [two_steps {1.36 0 0 40 10 50} {1.30 0 0 25 5 10}]
} -body {
    lassign [synth::run steps $folder --vdd 1.5 first.txt] status output
    list $status [synth::near [synth::figure $output settle_ns] 30.0 0.05] \
        [synth::near [synth::figure $output ring_mv] 40.0 0.5] \
        [string match "*slowest settling after drive_up, largest ringing after drive_up*" $output]
} -result {0 ok ok 1}

test steps-2.2 {slowest and largest ringing last} -setup {
    synth::steps [file join $folder last.txt] [two_steps {1.36 0 0 25 5 10} {1.30 0 0 40 10 50}]
} -body {
    lassign [synth::run steps $folder --vdd 1.5 last.txt] status output
    list $status [synth::near [synth::figure $output settle_ns] 30.0 0.05] \
        [synth::near [synth::figure $output ring_mv] 40.0 0.5] \
        [string match "*slowest settling after drive_down, largest ringing after drive_down*" $output]
} -result {0 ok ok 1}

test steps-2.3 {slowest and largest ringing in different steps} -setup {
    # the first step rings 30 mV and settles at 5 + 20 * 10/30 = 11.67 ns,
    # the second stops 15 mV short of its final value at 50 ns, so it does
    # not ring and enters the band at 50 * 40/45 = 44.44 ns
    synth::steps [file join $folder split.txt] [two_steps {1.36 0 0 30 5 25} {1.30 0 0 -15 50 60}]
} -body {
    lassign [synth::run steps $folder --vdd 1.5 split.txt] status output
    list $status [synth::near [synth::figure $output settle_ns] 44.44 0.05] \
        [synth::near [synth::figure $output ring_mv] 30.0 0.5] \
        [string match "*slowest settling after drive_down, largest ringing after drive_up*" $output]
} -result {0 ok ok 1}

test steps-2.4 {a step still moving in its final window} -setup {
    synth::steps [file join $folder open.txt] [two_steps {1.60 0 0 0 80 80} {1.30}]
} -body {
    lassign [synth::run steps $folder --vdd 1.5 open.txt] status output
    list $status [synth::figure $output unsettled_steps] \
        [string match "*note: drive_up at 80.00 ns*still outside the band in the final window*" $output]
} -result {0 1 1}

test steps-2.5 {a step back to the same level rings either way} -setup {
    # HP to LP leaves cgh at 1.30 V after a 25 mV dip at 5 ns and a 10 mV
    # bump at 20 ns, so it leaves the band for the last time at
    # 5 + 15 * 5/35 = 7.14 ns. LP to HP is the mirror image.
    synth::steps [file join $folder level.txt] {
        {1 1 12 80 12.5 {1.30}}
        {1 0 12 80 5 {1.30 25 5 10 20 30}}
        {1 1 12 80 12.5 {1.30 -25 5 -10 20 30}}
    }
} -body {
    lassign [synth::run steps $folder --vdd 1.5 level.txt] status output
    list $status [synth::near [synth::figure $output hp_to_lp_ring_mv] 25.0 0.5] \
        [synth::near [synth::figure $output lp_to_hp_ring_mv] 25.0 0.5] \
        [synth::near [synth::figure $output hp_to_lp_settle_ns] 7.14 0.05]
} -result {0 ok ok ok}

# Broken inputs

test steps-3.1 {missing file} -body {
    lassign [synth::run steps $folder --vdd 1.5 absent.txt] status output
    list $status [string match "*missing input*" $output] [synth::figure $output settle_ns]
} -result {1 1 {}}

test steps-3.2 {no cgh column} -setup {
    synth::write_table [file join $folder nocgh.txt] {time out env en mode} \
        [lmap i {0 1 2 3} {list [expr {$i * 1e-11}] 0 1 1.5 1.5}]
} -body {
    lassign [synth::run steps $folder --vdd 1.5 nocgh.txt] status output
    list $status [string match "*has no column 'cgh'*" $output]
} -result {1 1}

test steps-3.3 {garbled row} -setup {
    set channel [open [file join $folder run.txt]]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 500 [string map {e- x-} [lindex $lines 500]]
    set channel [open [file join $folder garbled.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
} -body {
    lassign [synth::run steps $folder --vdd 1.5 garbled.txt] status output
    list $status [string match "*line 501: non-numeric field*" $output]
} -result {1 1}

test steps-3.4 {a state too short for its final window} -setup {
    synth::steps [file join $folder short.txt] [known_pieces 3 {1 1 12 30 12.5 {1.36}}]
} -body {
    lassign [synth::run steps $folder --vdd 1.5 short.txt] status output
    list $status [string match "*the state lp_to_hp lasts 30.00 ns from 240.00 ns, less than twice*" $output]
} -result {1 1}

test steps-3.5 {no step in the run} -setup {
    synth::steps [file join $folder flat.txt] {{1 1 8 80 11 {1.30}} {1 1 8 80 11 {1.30}}}
} -body {
    lassign [synth::run steps $folder --vdd 1.5 flat.txt] status output
    list $status [string match "*no drive step and no EN or MODE edge*" $output]
} -result {1 1}

test steps-3.6 {no supply voltage} -body {
    lassign [synth::run steps $folder run.txt] status output
    list $status [string match "*no supply voltage*" $output]
} -result {1 1}

synth::finish
