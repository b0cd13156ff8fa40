# Helpers of the record tests: writing a file, and running one record of
# benches/record.tcl on a scratch folder made by a test
proc put {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Writes the record of folder with record.tcl's command, then removes the
# folder, and returns {exit_status document_text}
proc record {command folder} {
    set doc [file join $folder out.md]
    set status [catch {exec tclsh $::script $command $folder $doc 2>@1} output]
    set text ""
    if {[file exists $doc]} {
        set channel [open $doc]
        set text [read $channel]
        close $channel
    }
    file delete -force $folder
    return [list $status $text]
}
