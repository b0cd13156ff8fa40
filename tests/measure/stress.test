# Tests of benches/measure/stress.tcl
source [file join [file dirname [info script]] synth.tcl]
namespace import tcltest::test

set folder [synth::folder stress]
set f0 1e9
set times [lmap i [lsearch -all [lrepeat 257 x] x] {expr {$i / 64.0 / $f0}}]

# Listing lines in the form that ngspice's "listing e" writes
proc listing {name devices} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel "\t* synthetic stress\n"
    puts $channel "  1306 : vd d 0 1.2"
    foreach device $devices {
        lassign $device instance kind d g s b
        puts $channel "   260 : n.$instance.nsg13_${kind}_nmos $d $g $s $b $instance:sg13g2_${kind}_nmos_psp w=    1.0e-06     l=    1.3e-07     nf=    1.0e+00"
    }
    puts $channel "  1173 : n.xr.nr1 d 0 0 xr.dt xr:res_rppd l=    2.0e-06"
    puts $channel "  1068 : .end"
    close $channel
}

# Nodes swing as offset + amplitude sin(2 pi f0 t); a sample lands on each peak.
proc waves {nodes} {
    global f0
    set result {}
    foreach {node offset amplitude} $nodes {
        dict set result $node [list synth::sine $offset $amplitude $f0 0.0]
    }
    return $result
}

# The listing that ngspice wrote for a kit device two subcircuits down, with
# d = 1.0, g = 0.5 + 0.5 sin, xtop.xa.mid = 2.5 and xtop.xb.mid = -0.7.
# The largest lv figure is 1.0 V; the largest hv figure is |VGS| of xtop.xa.xh,
# 2.5 V, where g is at 0.
set nested_waves [waves {d 1.0 0 g 0.5 0.5 xtop.xa.mid 2.5 0 xtop.xb.mid -0.7 0 xtop.xa.xr.dt 0.5 0}]

test stress-1.1 {real listing with a binary raw file} -setup {
    file copy -force [synth::case nested.lst] [file join $folder stress.lst]
    synth::raw [file join $folder stress.raw] binary $nested_waves $times
} -body {
    lassign [synth::run stress $folder] status output
    list $status [synth::near [synth::figure $output lv_max_v] 1.0 1e-6] \
        [synth::near [synth::figure $output hv_max_v] 2.5 1e-6] \
        [string match "*note: worst hv xtop.xa.xh vgs = 2.5 V at 0.750 ns (4 hv instances)*" $output] \
        [string match "*(2 lv instances)*" $output]
} -result {0 ok ok 1 1}

test stress-1.2 {ascii raw file} -setup {
    synth::raw [file join $folder nested_ascii.raw] ascii $nested_waves $times
} -body {
    lassign [synth::run stress $folder [synth::case nested.lst] nested_ascii.raw] status output
    list $status [synth::near [synth::figure $output lv_max_v] 1.0 1e-6] \
        [synth::near [synth::figure $output hv_max_v] 2.5 1e-6]
} -result {0 ok ok}

# Known worst pairs
#
# m1 has VGD = (0.4 - 0.3 sin) - (1.2 + 0.5 sin), largest 1.6 V, with its
# source and bulk at 0.5 V. m2 follows one node s = 1.0 + 0.5 sin with
# d = s - 0.1 and g = s - 0.2 over a bulk at 0, so VSB is largest at 1.5 V.
# h1 is an HV device with VDB and VSB of 2.8 V, which are not judged, and
# 1.4 V on its gate pairs.
set known_waves [waves {
    d1 1.2 0.5 g1 0.4 -0.3 sb1 0.5 0
    s2 1.0 0.5 d2 0.9 0.5 g2 0.8 0.5
    dh 2.8 0 gh 1.4 0
}]
synth::raw [file join $folder known.raw] binary $known_waves $times
set m1 {xpa.xm1 lv d1 g1 sb1 sb1}
set m2 {xpa.xm2 lv d2 g2 s2 0}
set h1 {xpa.xh1 hv dh gh dh 0}

test stress-2.1 {VGD worst, worst device first} -setup {
    listing first.lst [list $m1 $m2 $h1]
} -body {
    lassign [synth::run stress $folder first.lst known.raw] status output
    list $status [synth::near [synth::figure $output lv_max_v] 1.6 1e-6] \
        [string match "*note: worst lv xpa.xm1 vgd = 1.6 V at 0.250 ns*" $output] \
        [synth::near [synth::figure $output hv_max_v] 1.4 1e-6]
} -result {0 ok 1 ok}

test stress-2.2 {VGD worst, worst device last} -setup {
    listing last.lst [list $h1 $m2 $m1]
} -body {
    lassign [synth::run stress $folder last.lst known.raw] status output
    list $status [synth::near [synth::figure $output lv_max_v] 1.6 1e-6] \
        [string match "*note: worst lv xpa.xm1 vgd*" $output]
} -result {0 ok 1}

test stress-2.3 {VSB worst} -setup {
    listing vsb.lst [list $m2 $h1]
} -body {
    lassign [synth::run stress $folder vsb.lst known.raw] status output
    list $status [synth::near [synth::figure $output lv_max_v] 1.5 1e-6] \
        [string match "*note: worst lv xpa.xm2 vsb = 1.5 V*" $output]
} -result {0 ok 1}

test stress-2.4 {HV gate to bulk is judged} -setup {
    listing gate.lst [list $m2 {xpa.xh2 hv gh s2 gh 0}]
} -body {
    # VGB = 1.0 + 0.5 sin over a bulk at 0, 1.5 V; VGS = VGD = 1.4 - s2, 0.9 V
    lassign [synth::run stress $folder gate.lst known.raw] status output
    list $status [synth::near [synth::figure $output hv_max_v] 1.5 1e-6] \
        [string match "*note: worst hv xpa.xh2 vgb*" $output]
} -result {0 ok 1}

# Broken inputs

test stress-3.1 {node missing from the raw file} -setup {
    listing missing.lst [list $m1 $m2 {xpa.xh3 hv dh gh floating 0}]
} -body {
    lassign [synth::run stress $folder missing.lst known.raw] status output
    list $status [string match "*node floating (s of xpa.xh3) is not in*" $output] \
        [synth::figure $output lv_max_v]
} -result {1 1 {}}

test stress-3.2 {missing listing} -body {
    lassign [synth::run stress $folder absent.lst known.raw] status output
    list $status [string match "*missing listing*" $output]
} -result {1 1}

test stress-3.3 {missing raw file} -body {
    lassign [synth::run stress $folder first.lst absent.raw] status output
    list $status [string match "*missing raw file*" $output]
} -result {1 1}

test stress-3.4 {truncated binary raw file} -setup {
    set channel [open [file join $folder known.raw] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $folder cut.raw] wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
} -body {
    lassign [synth::run stress $folder first.lst cut.raw] status output
    list $status [string match "*truncated after point 255 of 257*" $output]
} -result {1 1}

test stress-3.5 {listing without an lv instance} -setup {
    listing hvonly.lst [list $h1]
} -body {
    lassign [synth::run stress $folder hvonly.lst known.raw] status output
    list $status [string match "*holds no sg13_lv instance*" $output]
} -result {1 1}

test stress-3.6 {unknown PSP model} -setup {
    set channel [open [file join $folder odd.lst] w]
    puts $channel "   260 : n.x1.nsg13_lv_nmos d1 g1 sb1 sb1 x1:sg13g2_lv_nmos_psp w=1e-06"
    puts $channel "   261 : n.x2.nclamp d1 0 0 0 x2:nmoscl_psp w=1e-06"
    close $channel
} -body {
    lassign [synth::run stress $folder odd.lst known.raw] status output
    list $status [string match "*line 2: MOS model x2:nmoscl_psp*" $output]
} -result {1 1}

synth::finish
