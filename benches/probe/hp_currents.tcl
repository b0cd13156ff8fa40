# HP pair drain currents, probed in a copy of an hp_sweep run
#
# usage: hp_currents.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is what `signoff sim ... hp_sweep --schematic` left (run.sp and
# cells.spice). The copy gets 0 V sources in series with the P-side CS and CG
# drains of libpa_hp_pair, so the design itself is never touched.

namespace eval probe {}

# The CG drain (DP) and the CS drain (CSP) of the P side, and the node each
# one is moved to.
set probe::drains {
    XM3 DP  DP_PROBE  vprobe_cg
    XM1 CSP CSP_PROBE vprobe_cs
}

proc probe::read_file {name} {
    if {![file exists $name]} {
        error "missing input $name"
    }
    set channel [open $name r]
    set text [read $channel]
    close $channel
    return $text
}

proc probe::write_file {name text} {
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
}

# Puts a 0 V source in series with each probed drain inside libpa_hp_pair.
proc probe::netlist {text} {
    variable drains
    # The first quantifier is lazy so that Tcl keeps the whole match lazy.
    if {![regexp -indices {(?wi)^\.subckt\s+?libpa_hp_pair\s.*?^\.ends} $text span]} {
        error "the netlist has no subcircuit libpa_hp_pair"
    }
    lassign $span start end
    set body [string range $text $start $end]
    foreach {device drain moved source} $drains {
        # signoff renames the schematic's XM3 to XMM3
        set pattern "(?ni)^(XM?[string range $device 1 end])\\s+$drain\\s"
        if {[regexp -all $pattern $body] != 1} {
            error "libpa_hp_pair has no single device $device with its drain on $drain"
        }
        regsub $pattern $body "$source $drain $moved 0\n\\1 $moved " body
    }
    return [string replace $text $start $end $body]
}

# Adds the probe columns to the deck, which keeps its .include of cells.spice.
# The deck probes the extracted core's net names (xhp_csp), and the probe
# runs the schematic, where the same net is xhp.csp.
proc probe::deck {text} {
    set text [string map {xcore.xhp_ xcore.xhp. xcore.xlp_ xcore.xlp.} $text]
    set extra_saves {v.xpa.xamp.xcore.xhp.vprobe_cg#branch v.xpa.xamp.xcore.xhp.vprobe_cs#branch}
    set extra_lets {
let icg = i(v.xpa.xamp.xcore.xhp.vprobe_cg)
let ics = i(v.xpa.xamp.xcore.xhp.vprobe_cs)
let surplus = ics - icg
let excess = 0.5*(surplus + abs(surplus))
}
    foreach {pattern replacement what} [list \
        {(?n)^(\.include\s+cells\.spice\s*)$} {\1} ".include of cells.spice" \
        {(?n)^(save\s.*)$} "\\1 $extra_saves" "save line" \
        {(?n)^(linearize\s)} "[string trim $extra_lets]\n\\1icg ics excess " "linearize line" \
        {(?n)^wrdata\s+sweep\.txt\s} "wrdata probe.txt icg ics excess " "wrdata line to sweep.txt"] {
        if {[regsub $pattern $text $replacement text] != 1} {
            error "the deck needs exactly one $what"
        }
    }
    return $text
}

# cells.spice either holds the netlists or includes them; the copy holds them.
proc probe::cells {text} {
    while {[regexp -indices {(?ni)^\.include\s+"?([^"\s]+)"?\s*$} $text line file]} {
        set name [string range $text {*}$file]
        set text [string replace $text {*}$line [read_file $name]]
    }
    return [netlist $text]
}

proc probe::main {run_folder out_folder} {
    set cells [cells [read_file [file join $run_folder cells.spice]]]
    set deck [deck [read_file [file join $run_folder run.sp]]]
    file mkdir $out_folder
    write_file [file join $out_folder cells.spice] $cells
    write_file [file join $out_folder probe.sp] $deck
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: hp_currents.tcl RUN_FOLDER OUT_FOLDER"
        exit 1
    }
    if {[catch {probe::main {*}$argv} message]} {
        puts stderr "hp_currents: $message"
        exit 1
    }
}
