# Tests of benches/measure/sequence.tcl
source [file join [file dirname [info script]] synth.tcl]
namespace import tcltest::test

# Pieces are {en mode length_ns from_dbm to_dbm tau_ns}. The output
# amplitude moves exponentially, so the time to enter a band is known:
#   HP from -45 to 11 dBm, tau 10 ns: ln((1 - 10^(-56/20)) / (1 - 10^(-0.5/20))) tau = 28.8 ns
#   LP from 11 to 1.5 dBm, tau 20 ns: ln((10^(9.5/20) - 1) / (10^(0.5/20) - 1)) tau = 70.2 ns
#   disabled from 1.5 to -60 dBm, tau 5 ns, below -30 dBm after 18.3 ns
# The band is taken around the measured final level, which for LP is
# 1.51 dBm and moves the crossing to 69.8 ns. A period is judged whole, so
# settling is checked to about one and a half periods.
proc known_pieces {args} {
    set pieces {
        {0 1 100 -45 -45 1}
        {1 1 150 -45 11 10}
        {1 0 150 11 1.5 20}
        {0 0 150 1.5 -60 5}
    }
    foreach {index piece} $args {
        lset pieces $index $piece
    }
    return $pieces
}

set folder [synth::folder sequence]
synth::sequence [file join $folder run.txt] [known_pieces]

test sequence-1.1 {state levels, margin and settling of a known run} -body {
    lassign [synth::run sequence $folder --vdd 1.5 run.txt] status output
    list $status \
        [synth::near [synth::figure $output state1_dbm] -45.0 0.01] \
        [synth::near [synth::figure $output state2_dbm] 11.0 0.01] \
        [synth::near [synth::figure $output state3_dbm] 1.5 0.02] \
        [synth::near [synth::figure $output state4_dbm] -60.0 0.01] \
        [synth::near [synth::figure $output margin_db] 1.0 0.01] \
        [synth::near [synth::figure $output settle_ns] 69.8 0.6]
} -result {0 ok ok ok ok ok ok}

test sequence-1.2 {edges found at the pin crossings, states decoded} -body {
    lassign [synth::run sequence $folder --vdd 1.5 run.txt] status output
    list $status [regexp {state 2 \(HP\).*state 3 \(LP\) after the edge at 250.00 ns} $output]
} -result {0 1}

test sequence-1.3 {supply voltage from the sign-off environment} -body {
    set ::env(SIGNOFF_VDD) 1.5
    lassign [synth::run sequence $folder run.txt] status output
    list $status [synth::near [synth::figure $output margin_db] 1.0 0.01]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {0 ok}

test sequence-1.4 {MODE read with the wrong threshold gives other states} -body {
    # With a 4 V supply the threshold is 2 V and no pin is ever high
    lassign [synth::run sequence $folder --vdd 4 run.txt] status output
    list $status [string match "*no EN or MODE edge*" $output]
} -result {1 1}

# Worst state and slowest edge at either end

test sequence-2.1 {least margin in the first state} -setup {
    synth::sequence [file join $folder first.txt] [known_pieces 0 {0 1 100 -30.5 -30.5 1}]
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 first.txt] status output
    list $status [synth::near [synth::figure $output margin_db] 0.5 0.01] \
        [string match "*least margin in state 1 (disabled)*" $output]
} -result {0 ok 1}

test sequence-2.2 {least margin in the last state} -setup {
    synth::sequence [file join $folder last.txt] [known_pieces 3 {0 0 150 1.5 -30.2 5}]
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 last.txt] status output
    list $status [synth::near [synth::figure $output margin_db] 0.2 0.01] \
        [string match "*least margin in state 4 (disabled)*" $output]
} -result {0 ok 1}

test sequence-2.3 {slowest settling after the first edge} -setup {
    # The run ends 5 tau after the edge, so the final level is 0.06 dB low and
    # the band is entered at ln((1 - 10^(-56/20)) / (1 - 10^(-0.56/20))) * 30 ns = 83.2 ns
    synth::sequence [file join $folder slow_first.txt] [known_pieces 1 {1 1 150 -45 11 30}]
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 slow_first.txt] status output
    list $status [synth::near [synth::figure $output settle_ns] 83.2 0.6] \
        [string match "*slowest settling into state 2 (HP) after the edge at 100.00 ns*" $output]
} -result {0 ok 1}

test sequence-2.4 {slowest settling after the last edge} -setup {
    # from 1.5 to -60 dBm below -30 dBm: ln((0.3758 - 0.0003) / (0.01 - 0.0003)) * 25 ns = 91.4 ns
    synth::sequence [file join $folder slow_last.txt] [known_pieces 3 {0 0 150 1.5 -60 25}]
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 slow_last.txt] status output
    list $status [synth::near [synth::figure $output settle_ns] 91.4 0.6] \
        [string match "*slowest settling into state 4 (disabled) after the edge at 400.00 ns*" $output]
} -result {0 ok 1}

test sequence-2.5 {HP below its level gives a negative margin} -setup {
    synth::sequence [file join $folder weak.txt] [known_pieces 1 {1 1 150 -45 9 10}]
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 weak.txt] status output
    list $status [synth::near [synth::figure $output margin_db] -1.0 0.01]
} -result {0 ok}

# Broken inputs

test sequence-3.1 {missing file} -body {
    lassign [synth::run sequence $folder --vdd 1.5 absent.txt] status output
    list $status [string match "*missing input*" $output]
} -result {1 1}

test sequence-3.2 {no supply voltage} -body {
    lassign [synth::run sequence $folder run.txt] status output
    list $status [string match "*no supply voltage*" $output]
} -result {1 1}

test sequence-3.3 {missing column} -setup {
    synth::write_table [file join $folder nomode.txt] {time out en} {{0 0 0} {1e-12 0 0} {2e-12 0 0}}
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 nomode.txt] status output
    list $status [string match "*no column 'mode'*" $output]
} -result {1 1}

test sequence-3.4 {a state too short to measure} -setup {
    synth::sequence [file join $folder short.txt] [known_pieces 2 {1 0 2 11 1.5 20}]
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 short.txt] status output
    list $status [string match "*state 3 (LP) from 250.00 ns holds*fewer than 8*" $output] \
        [synth::figure $output margin_db]
} -result {1 1 {}}

test sequence-3.5 {too few samples a period} -setup {
    synth::sequence [file join $folder coarse.txt] [known_pieces] per_period 8
} -body {
    lassign [synth::run sequence $folder --vdd 1.5 coarse.txt] status output
    list $status [string match "*fewer than 16*" $output]
} -result {1 1}

synth::finish
