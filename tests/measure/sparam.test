# Tests of benches/measure/sparam.tcl
source [file join [file dirname [info script]] synth.tcl]
namespace import tcltest::test

# Known two-ports
#
# S11 = S22 = 0.5, S21 = 2 and S12 = 0.1 give Delta = 0.25 - 0.2 = 0.05 and
# K = (1 - 0.25 - 0.25 + 0.0025) / 0.4 = 1.25625. With S12 = -0.1 the loop
# adds instead: Delta = 0.45 and K = 1.75625. A matched port pair with
# S21 = 2 and S12 = 0.1 gives Delta = 0.2 and K = 2.6.
set matched   {{0 0} {0.1 0} {2 0} {0 0}}
set mismatched {{0.5 0} {0.1 0} {2 0} {0.5 0}}
set reversed  {{0.5 0} {-0.1 0} {2 0} {0.5 0}}
set unstable  {{0.9 0} {0.6 0} {2 0} {0.9 0}}

proc points {frequencies twoport} {
    lmap frequency $frequencies {list $frequency {*}$twoport}
}

set folder [synth::folder sparam]
synth::sparam [file join $folder matched.txt] [points {0.5e9 1e9 8e9} $matched]
synth::sparam [file join $folder mismatched.txt] [points {0.5e9 2e9 8e9} $mismatched]
synth::sparam [file join $folder reversed.txt] [points {0.5e9 2e9 8e9} $reversed]

test sparam-1.1 {K and Delta of a matched two-port} -body {
    lassign [synth::run sparam $folder matched.txt] status output
    list $status [synth::near [synth::figure $output k_min] 2.6 1e-4] \
        [synth::near [synth::figure $output delta_max] 0.2 1e-4]
} -result {0 ok ok}

test sparam-1.2 {sign of the loop gain} -body {
    lassign [synth::run sparam $folder reversed.txt] status output
    list $status [synth::near [synth::figure $output k_min] 1.75625 1e-4] \
        [synth::near [synth::figure $output delta_max] 0.45 1e-4]
} -result {0 ok ok}

test sparam-2.1 {worst K in the second file} -body {
    lassign [synth::run sparam $folder matched.txt mismatched.txt] status output
    list $status [synth::near [synth::figure $output k_min] 1.25625 1e-4] \
        [synth::near [synth::figure $output delta_max] 0.2 1e-4]
} -result {0 ok ok}

test sparam-2.2 {worst K in the first file} -body {
    lassign [synth::run sparam $folder mismatched.txt matched.txt] status output
    list $status [synth::near [synth::figure $output k_min] 1.25625 1e-4] \
        [synth::near [synth::figure $output delta_max] 0.2 1e-4]
} -result {0 ok ok}

test sparam-2.3 {worst point last in frequency} -setup {
    synth::sparam [file join $folder late.txt] \
        [concat [points {0.5e9 4e9} $matched] [points 8e9 $unstable]]
} -body {
    lassign [synth::run sparam $folder late.txt] status output
    set k [expr {(1 - 0.81 - 0.81 + 0.1521) / 2.4}]
    list $status [synth::near [synth::figure $output k_min] $k 1e-4] \
        [synth::near [synth::figure $output delta_max] 0.39 1e-4]
} -result {0 ok ok}

test sparam-2.4 {points outside 0.5 to 8 GHz are not judged} -setup {
    synth::sparam [file join $folder outside.txt] \
        [concat [points 0.4e9 $unstable] [points {1e9 8e9} $matched] [points 9e9 $unstable]]
} -body {
    lassign [synth::run sparam $folder outside.txt] status output
    list $status [synth::near [synth::figure $output k_min] 2.6 1e-4]
} -result {0 ok}

test sparam-3.1 {missing file} -body {
    lassign [synth::run sparam $folder absent.txt] status output
    list $status [synth::figure $output k_min]
} -result {1 {}}

test sparam-3.2 {no file given} -body {
    lassign [synth::run sparam $folder] status output
    list $status [string match "*usage*" $output]
} -result {1 1}

test sparam-3.3 {no point in the band} -setup {
    synth::sparam [file join $folder band.txt] [points {9e9 10e9} $matched]
} -body {
    lassign [synth::run sparam $folder band.txt] status output
    list $status [string match "*no point*" $output]
} -result {1 1}

test sparam-3.4 {garbled number} -setup {
    set channel [open [file join $folder matched.txt]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder garbled.txt] w]
    puts -nonewline $channel [regsub {2\.00000000e\+00} $text {2.0000x000e+00}]
    close $channel
} -body {
    lassign [synth::run sparam $folder garbled.txt] status output
    list $status [synth::figure $output k_min]
} -result {1 {}}

test sparam-3.5 {missing column} -setup {
    synth::write_table [file join $folder columns.txt] {frequency s_1_1 s_1_1 s_2_1 s_2_1} \
        {{1e9 0 0 2 0}}
} -body {
    lassign [synth::run sparam $folder columns.txt] status output
    list $status [synth::figure $output k_min]
} -result {1 {}}

# Table of K and |Delta|
#
# At 1 GHz, S11 = 0.6, S12 = 0.1j, S21 = 3 and S22 = 0.2j give
# Delta = 0.12j - 0.3j, so |Delta| = 0.18 and K = (1 - 0.36 - 0.04 + 0.0324) / 0.6
# = 1.054. At 3 GHz, S11 = 0.3 - 0.4j, S12 = 0.2j, S21 = 1.5j and S22 = 0.4
# give Delta = 0.42 - 0.16j, so |Delta| = sqrt(0.202) and K = 0.792 / 0.6 = 1.32.
# K and Delta hold when S12 and S21 trade places, so the case takes them
# unequal and complex to catch a transmission read as a reflection instead.
set first  {{0.6 0} {0 0.1} {3 0} {0 0.2}}
set second {{0.3 -0.4} {0 0.2} {0 1.5} {0.4 0}}
synth::sparam [file join $folder known.txt] [concat [points 1e9 $first] [points 3e9 $second]]

proc read_rows {file} {
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

test sparam-4.1 {K and Delta at each point of the table} -body {
    lassign [synth::run sparam $folder --table known_kdelta.txt known.txt] status output
    lassign [read_rows [file join $folder known_kdelta.txt]] header low high
    list $status $header [llength [concat $low $high]] [lindex $low 0] \
        [synth::near [lindex $low 1] 1e9 1] [synth::near [lindex $low 2] 1.054 1e-4] \
        [synth::near [lindex $low 3] 0.18 1e-4] \
        [synth::near [lindex $high 1] 3e9 1] [synth::near [lindex $high 2] 1.32 1e-4] \
        [synth::near [lindex $high 3] [expr {sqrt(0.202)}] 1e-4] \
        [synth::near [synth::figure $output k_min] 1.054 1e-4] \
        [synth::near [synth::figure $output delta_max] [expr {sqrt(0.202)}] 1e-4]
} -result {0 {file frequency_hz k delta} 8 known.txt ok ok ok ok ok ok ok ok}

test sparam-4.2 {one row per point in the band, files in order} -body {
    file delete [file join $folder kdelta.txt]
    lassign [synth::run sparam $folder reversed.txt outside.txt] status output
    set lines [read_rows [file join $folder kdelta.txt]]
    list $status [llength $lines] [lsort -unique [lmap line $lines {llength $line}]] \
        [lmap line [lrange $lines 1 end] {lindex $line 0}] \
        [lmap line [lrange $lines 1 end] {format %.3g [lindex $line 1]}]
} -result {0 6 4 {reversed.txt reversed.txt reversed.txt outside.txt outside.txt} {5e+08 2e+09 8e+09 1e+09 8e+09}}

test sparam-4.3 {no table from a failed run} -body {
    lassign [synth::run sparam $folder --table failed.txt known.txt absent.txt] status output
    list $status [file exists [file join $folder failed.txt]]
} -result {1 0}

synth::finish
