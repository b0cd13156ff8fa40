# Tests of `record.tcl mismatch` (benches/record.tcl)
# the scratch folder and its clean-up come from the measurement tests
source [file join [file dirname [info script]] .. measure synth.tcl]
source [file join [file dirname [info script]] folder.tcl]
namespace import tcltest::test

set script [file join $synth::root benches record.tcl]

# A folder as make stress-mismatch leaves it: the design stamp and one run
# folder for each entry of runs, {label hv_max_v post_by_signoff}; an empty
# hv_max_v leaves the run without a measurement.
proc make_folder {runs} {
    set folder [synth::folder mismatch[incr ::made]]
    file mkdir [file join $folder runs spec stress]
    put [file join $folder design] "abc1234"
    foreach run $runs {
        lassign $run label hv by_signoff
        set path [file join $folder runs spec stress $label]
        file mkdir $path
        put [file join $path run.log] "No. of Data Rows : 10"
        if {$hv eq ""} {
            continue
        }
        put [file join $path post.log] [join [list "lv_max_v = 1.17" "hv_max_v = $hv" \
            "note: worst lv x72 vgs = 1.170 V at 30.5 ns (89 lv instances)" \
            "note: worst hv x56 vds = $hv V at 90.3 ns (200 hv instances)"] \n]
        if {$by_signoff} {
            put [file join $path post.log.cmd] "tclsh benches/measure/stress.tcl"
        }
    }
    return $folder
}

# unequal worst values in both orders; the run without mismatch is higher
# than every sample and must not be taken as their worst
test mismatch-1.1 {worst sample, the larger value second} -body {
    lassign [record mismatch [make_folder {{fast_cold 2.99 1} {fast_cold_sample_1 2.70 1} {fast_cold_sample_2 2.90 1}}]] status text
    list $status [regexp {worst sg13_hv voltage is 2\.900 V, in sample 2\.} $text]
} -result {0 1}

test mismatch-1.2 {worst sample, the larger value first} -body {
    lassign [record mismatch [make_folder {{fast_cold 2.99 1} {fast_cold_sample_1 2.90 1} {fast_cold_sample_2 2.70 1}}]] status text
    list $status [regexp {worst sg13_hv voltage is 2\.900 V, in sample 1\.} $text]
} -result {0 1}

test mismatch-2.1 {runs measured outside signoff are named, the others not} -body {
    lassign [record mismatch [make_folder {{fast_cold 2.8 1} {fast_cold_sample_1 2.85 0} {fast_cold_sample_2 2.70 1} {fast_cold_sample_10 2.75 0}}]] status text
    list $status [regexp {Samples 1, 10 got no measurement in that run and were run again outside signoff} $text] \
        [regexp {Sample 2 } $text]
} -result {0 1 0}

test mismatch-2.2 {every run measured by signoff: no such sentence} -body {
    lassign [record mismatch [make_folder {{fast_cold 2.8 1} {fast_cold_sample_1 2.85 1}}]] status text
    regexp {run again outside signoff} $text
} -result 0

test mismatch-3.1 {a run without a measurement fails the record} -body {
    lassign [record mismatch [make_folder {{fast_cold 2.8 1} {fast_cold_sample_1 {} 1}}]] status text
    list $status [regexp {These runs gave no figures: fast_cold_sample_1\.} $text]
} -result {1 1}

test mismatch-3.2 {a folder without the design stamp fails} -body {
    set folder [make_folder {{fast_cold 2.8 1}}]
    file delete [file join $folder design]
    lindex [record mismatch $folder] 0
} -result 1

synth::finish
