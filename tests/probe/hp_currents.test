# Tests of benches/probe/hp_currents.tcl
package require tcltest
namespace import tcltest::test
source [file join [file dirname [info script]] .. .. benches probe hp_currents.tcl]

# Both pairs use the same device names, and only the HP pair is probed.
set pairs {.subckt libpa_hp_pair VDD VSS GP GN DP DN
XM3 DP CG CSP VSS sg13_hv_nmos w=800u l=0.45u ng=160 m=1
XM1 CSP GP VSS VSS sg13_lv_nmos w=600u l=0.13u ng=240 m=1
XM4 DN CG CSN VSS sg13_hv_nmos w=800u l=0.45u ng=160 m=1
.ends
.subckt libpa_lp_pair VDD VSS GP GN DP DN
XM3 DP CG CSP VSS sg13_hv_nmos w=200u l=0.45u ng=40 m=1
XM1 CSP GP VSS VSS sg13_lv_nmos w=50u l=0.13u ng=20 m=1
.ends
}

test probe-1.1 {sources in series with the HP P-side drains only} -body {
    probe::netlist $pairs
} -result {.subckt libpa_hp_pair VDD VSS GP GN DP DN
vprobe_cg DP DP_PROBE 0
XM3 DP_PROBE CG CSP VSS sg13_hv_nmos w=800u l=0.45u ng=160 m=1
vprobe_cs CSP CSP_PROBE 0
XM1 CSP_PROBE GP VSS VSS sg13_lv_nmos w=600u l=0.13u ng=240 m=1
XM4 DN CG CSN VSS sg13_hv_nmos w=800u l=0.45u ng=160 m=1
.ends
.subckt libpa_lp_pair VDD VSS GP GN DP DN
XM3 DP CG CSP VSS sg13_hv_nmos w=200u l=0.45u ng=40 m=1
XM1 CSP GP VSS VSS sg13_lv_nmos w=50u l=0.13u ng=20 m=1
.ends
}

test probe-1.4 {the device names that signoff gives the schematic} -body {
    set text [probe::netlist [string map {{XM3 DP CG CSP VSS sg13_hv_nmos w=800u} {XMM3 DP CG CSP VSS sg13_hv_nmos w=800u}} $pairs]]
    regexp {vprobe_cg DP DP_PROBE 0\nXMM3 DP_PROBE CG CSP VSS sg13_hv_nmos w=800u} $text
} -result 1

test probe-1.2 {a CS drain on another net fails} -body {
    probe::netlist [string map {{XM1 CSP GP VSS VSS sg13_lv_nmos w=600u} {XM1 CSX GP VSS VSS sg13_lv_nmos w=600u}} $pairs]
} -returnCodes error -result {libpa_hp_pair has no single device XM1 with its drain on CSP}

test probe-1.3 {a netlist without the HP pair fails} -body {
    probe::netlist [string map {libpa_hp_pair libpa_other} $pairs]
} -returnCodes error -result {the netlist has no subcircuit libpa_hp_pair}

set deck {Libpa HP power sweep
.include cells.spice
.control
save v(env) v(out)
tran 1p 10n
linearize env out
wrdata sweep.txt env out
.endc
.end
}

test probe-2.1 {probe columns go into the table} -body {
    set text [probe::deck $deck]
    list [regexp {(?n)^save v\(env\) v\(out\) v\.xpa\.xamp\.xcore\.xhp\.vprobe_cg#branch } $text] \
        [regexp {(?n)^linearize icg ics excess env out$} $text] \
        [regexp {(?n)^wrdata probe\.txt icg ics excess env out$} $text] \
        [regexp {(?n)^let excess = 0\.5\*\(surplus \+ abs\(surplus\)\)$} $text]
} -result {1 1 1 1}

test probe-2.4 {extracted net names become the schematic's} -body {
    set text [probe::deck [string map {{save v(env) v(out)} {save v(env) v(xpa.xamp.xcore.xhp_csp)}} $deck]]
    list [regexp {xcore\.xhp\.csp} $text] [regexp {xhp_csp} $text]
} -result {1 0}

test probe-2.2 {a deck that writes no sweep table fails} -body {
    probe::deck [string map {sweep.txt other.txt} $deck]
} -returnCodes error -result {the deck needs exactly one wrdata line to sweep.txt}

test probe-2.3 {a missing run folder fails} -body {
    probe::main [file join [tcltest::temporaryDirectory] no_such_run] [tcltest::temporaryDirectory]
} -returnCodes error -match glob -result {missing input *cells.spice}

tcltest::cleanupTests
