# Tests of benches/measure/steer.tcl
source [file join [file dirname [info script]] synth.tcl]
namespace import tcltest::test

proc currents {file hp_on hp_off lp_on lp_off} {
    set channel [open $file w]
    puts $channel "hp_state_on $hp_on"
    puts $channel "hp_state_off $hp_off"
    puts $channel "lp_state_on $lp_on"
    puts $channel "lp_state_off $lp_off"
    close $channel
}

set folder [synth::folder steer]

test steer-1.1 {known ratios: 6 mA over 6 uA is 60 dB, 0.5 mA over 50 nA is 80 dB} -body {
    currents [file join $folder core.txt] 6e-3 6e-6 5e-4 5e-8
    lassign [synth::run steer $folder core.txt] status output
    list $status \
        [synth::near [synth::figure $output steer_hp_db] 60.0 0.001] \
        [synth::near [synth::figure $output steer_lp_db] 80.0 0.001] \
        [synth::near [synth::figure $output steer_db] 60.0 0.001]
} -result {0 ok ok ok}

test steer-1.2 {the worse state is taken when it is LP} -body {
    currents [file join $folder core.txt] 6e-3 6e-9 5e-4 5e-6
    lassign [synth::run steer $folder core.txt] status output
    synth::near [synth::figure $output steer_db] 40.0 0.001
} -result ok

test steer-1.3 {a negative leakage counts by its size} -body {
    currents [file join $folder core.txt] 6e-3 -6e-7 5e-4 5e-6
    lassign [synth::run steer $folder core.txt] status output
    list [synth::near [synth::figure $output steer_hp_db] 80.0 0.001] \
        [synth::near [synth::figure $output steer_db] 40.0 0.001]
} -result {ok ok}

test steer-1.4 {on and off swapped gives a negative ratio} -body {
    currents [file join $folder core.txt] 6e-6 6e-3 5e-4 5e-8
    lassign [synth::run steer $folder core.txt] status output
    synth::near [synth::figure $output steer_db] -60.0 0.001
} -result ok

test steer-2.1 {a missing current fails} -body {
    set channel [open [file join $folder core.txt] w]
    puts $channel "hp_state_on 6e-3\nhp_state_off 6e-6\nlp_state_on 5e-4"
    close $channel
    lassign [synth::run steer $folder core.txt] status output
    list $status [string match "*lp_state_off missing*" $output]
} -result {1 1}

test steer-2.2 {a garbled value fails} -body {
    currents [file join $folder core.txt] 6e-3 nan 5e-4 5e-8
    lassign [synth::run steer $folder core.txt] status output
    list $status [string match "*not a number for hp_state_off*" $output]
} -result {1 1}

test steer-2.3 {an on pair with no current fails} -body {
    currents [file join $folder core.txt] 0 6e-6 5e-4 5e-8
    lassign [synth::run steer $folder core.txt] status output
    list $status [string match "*HP state: the on pair draws no current*" $output]
} -result {1 1}

test steer-2.4 {no file fails} -body {
    lassign [synth::run steer $folder absent.txt] status output
    list $status [string match "*no current file*" $output]
} -result {1 1}

synth::finish
