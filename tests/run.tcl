#!/usr/bin/env tclsh
# Runs every tests/*/*.test file in its own interpreter

set root [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach file [lsort [glob -directory $root */*.test]] {
    set name [file join [file tail [file dirname $file]] [file tail $file]]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    # tcltest closes with "NAME: Total T Passed P Skipped S Failed F"
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed skipped file_failed]} {
        lappend broken "$name: no tcltest summary"
        continue
    }
    if {$skipped > 0} {
        lappend broken "$name: $skipped skipped"
    }
    if {$status && $file_failed == 0} {
        lappend broken "$name: exited with an error"
    }
    incr passed $file_passed
    incr failed $file_failed
}

foreach line $broken {
    puts "broken: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
