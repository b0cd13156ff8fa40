# Tests of benches/measure/sweep.tcl
source [file join [file dirname [info script]] synth.tcl]
namespace import tcltest::test

# Known staircase
#
# Gain expands from 14.0 dB to a 15.2 dB peak and then compresses. Against
# G0 = 14.0 dB the first level below 13.0 dB is Pout = 14.4 dBm (12.4 dB),
# the one before it 13.6 dBm (13.6 dB), so P1dB = 13.6 + 0.6/1.2 * 0.8 =
# 14.0 dBm. Measured against the peak gain it would be 13.0 dBm, and with
# a factor of 2 in the output power 17.0 dBm. DE is 2*Pout + 5 %, H2 is
# Pout - 50 dBc and the vlp swing is 0.1*Pout V, so at 10 dBm they are 25 %,
# -40 dBc and 1.0 V.
proc known_levels {{gains {14.0 14.0 14.3 14.8 15.2 14.6 13.6 12.4 11.0}} {de_slope 2.0} {de_offset 5.0}} {
    lmap pin {-12 -10 -8 -6 -4 -2 0 2 4} gain $gains {
        set pout [expr {$pin + $gain}]
        dict create pin $pin gain $gain de [expr {$de_slope * $pout + $de_offset}] \
            h2 [expr {$pout - 50.0}] swing [expr {0.1 * $pout}]
    }
}

# Supply power of a known level: drain power plus 15 mW of VDD.
proc known_supply_mw {pout de} {
    expr {pow(10.0, $pout / 10.0) / ($de / 100.0) + 15.0}
}

set folder [synth::folder sweep]
synth::staircase [file join $folder hp.txt] [known_levels]

test sweep-1.1 {P1dB against the lowest gain, past the expansion} -body {
    lassign [synth::run sweep $folder hp.txt p1db_dbm=p1db] status output
    list $status [synth::near [synth::figure $output p1db_dbm] 14.0 0.01]
} -result {0 ok}

test sweep-1.1a {P1dB against the peak gain} -body {
    lassign [synth::run sweep $folder hp.txt p1db_dbm=p1peak gain_db=gain@p1peak] status output
    list $status [synth::near [synth::figure $output p1db_dbm] 13.0 0.01] \
        [synth::near [synth::figure $output gain_db] 14.2 0.01]
} -result {0 ok ok}

test sweep-1.1b {no compression after the peak fails} -setup {
    synth::staircase [file join $folder rising.txt] [known_levels {8 8.5 9 9.5 10 10.5 11 11.5 12} 2.0 15.0]
} -body {
    lassign [synth::run sweep $folder rising.txt p1db_dbm=p1peak] status output
    list $status [string match "*never compresses by 1 dB below its peak gain*" $output]
} -result {1 1}

test sweep-1.2 {drain efficiency, supply power and H2 at 10 dBm} -body {
    lassign [synth::run sweep $folder hp.txt de_10dbm_pct=de@10 supply_10dbm_mw=supply@10 h2_dbc=h2@10] \
        status output
    set supply [expr {([known_supply_mw 8.8 22.6] + [known_supply_mw 11.2 27.4]) / 2.0}]
    list $status \
        [synth::near [synth::figure $output de_10dbm_pct] 25.0 0.01] \
        [synth::near [synth::figure $output supply_10dbm_mw] $supply 0.01] \
        [synth::near [synth::figure $output h2_dbc] -40.0 0.01]
} -result {0 ok ok ok}

test sweep-1.3 {negative output power in a request} -setup {
    synth::staircase [file join $folder low.txt] [known_levels {8 8 8 8 8 8 8 8 8} 2.0 15.0]
} -body {
    lassign [synth::run sweep $folder low.txt de_m3dbm_pct=de@-3 h2_m3dbm_dbc=h2@-3 de_0dbm_pct=de@+0] \
        status output
    list $status [synth::near [synth::figure $output de_m3dbm_pct] 9.0 0.01] \
        [synth::near [synth::figure $output h2_m3dbm_dbc] -53.0 0.01] \
        [synth::near [synth::figure $output de_0dbm_pct] 15.0 0.01]
} -result {0 ok ok ok}

test sweep-1.4 {column statistics at a power and at P1dB} -body {
    lassign [synth::run sweep $folder hp.txt vlp_min_v=min:vlp@10 vlp_amp_v=amp:vlp@10 \
        vlp_p1db_v=min:vlp@p1db vlp_pp_v=pp:vlp@10] status output
    list $status \
        [synth::near [synth::figure $output vlp_min_v] 0.2 0.002] \
        [synth::near [synth::figure $output vlp_amp_v] 1.0 0.002] \
        [synth::near [synth::figure $output vlp_p1db_v] -0.2 0.002] \
        [synth::near [synth::figure $output vlp_pp_v] 2.0 0.004]
} -result {0 ok ok ok ok}

test sweep-1.5 {ratio of two columns in percent} -body {
    # idd is 10 mA; the mean ipa at 10 dBm is the mean of its two levels
    lassign [synth::run sweep $folder hp.txt share_pct=100*mean:idd/mean:ipa@10] status output
    set ipa [expr {([known_supply_mw 8.8 22.6] + [known_supply_mw 11.2 27.4] - 30.0) / 2.0 / 1.5}]
    list $status [synth::near [synth::figure $output share_pct] [expr {100.0 * 10.0 / $ipa}] 0.01]
} -result {0 ok}

test sweep-1.6 {level table} -body {
    synth::run sweep $folder hp.txt
    set channel [open [file join $folder levels.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [lindex $lines 5] sweep level drive pavail pout gain de drain supply h2
    list [llength $lines] [lindex $lines 0 4] $level \
        [synth::near $pavail -4.0 0.001] [synth::near $pout 11.2 0.001] [synth::near $gain 15.2 0.001] \
        [synth::near $de 27.4 0.01] [synth::near $supply [known_supply_mw 11.2 27.4] 0.01] \
        [synth::near $h2 -38.8 0.01]
} -result {10 pout_dbm 5 ok ok ok ok ok ok}

test sweep-1.6a {phase and drain current in the level table} -setup {
    set phased {}
    foreach level [known_levels] phase {-40 -30 -20 -10 25 0 10 20 30} {
        lappend phased [dict replace $level phase $phase]
    }
    synth::staircase [file join $folder phased.txt] $phased
} -body {
    synth::run sweep $folder --table phased_levels.txt phased.txt
    set channel [open [file join $folder phased_levels.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set columns [lindex $lines 0]
    set first [lindex $lines 1]
    set fifth [lindex $lines 5]
    set phase [lsearch -exact $columns phase_deg]
    set ipa [lsearch -exact $columns ipa_ma]
    # 11.2 dBm at 27.4 % from 1.5 V
    set ipa_expected [expr {pow(10.0, 1.12) / 0.274 / 1.5}]
    list [synth::near [lindex $first $phase] -40.0 0.01] [synth::near [lindex $fifth $phase] 25.0 0.01] \
        [synth::near [lindex $fifth $ipa] $ipa_expected 0.01]
} -result {ok ok ok}

# Off-pair conduction
#
# The on pair draws 10 mA a side. The off pair gives back 0.5 mA on one side
# and draws 0.2 mA on the other, so its largest mean current of either sign is
# 5% of the on pair's. The signed mean of the first side reads -5%.

test sweep-1.7 {off-pair conduction is a positive magnitude} -setup {
    synth::staircase [file join $folder off.txt] [known_levels] columns {ion 0.01 ioffp -5e-4 ioffn 2e-4}
} -body {
    lassign [synth::run sweep $folder off.txt offpair_pct=100*absmean:ioffp,ioffn/mean:ion@10 \
        signed_pct=100*mean:ioffp/mean:ion@10 side_pct=100*absmean:ioffp/mean:ion@10] status output
    list $status [synth::near [synth::figure $output offpair_pct] 5.0 0.01] \
        [synth::near [synth::figure $output signed_pct] -5.0 0.01] \
        [synth::near [synth::figure $output side_pct] 5.0 0.01]
} -result {0 ok ok ok}

test sweep-1.8 {the larger side is taken in either order} -setup {
    synth::staircase [file join $folder swapped.txt] [known_levels] columns {ion 0.01 ioffp 2e-4 ioffn -5e-4}
    synth::staircase [file join $folder drawn.txt] [known_levels] columns {ion 0.01 ioffp 1e-4 ioffn 3e-4}
} -body {
    lassign [synth::run sweep $folder off.txt offpair_pct=100*absmean:ioffn,ioffp/mean:ion@10] status output
    lassign [synth::run sweep $folder swapped.txt offpair_pct=100*absmean:ioffp,ioffn/mean:ion@10] \
        status_swapped swapped
    lassign [synth::run sweep $folder drawn.txt offpair_pct=100*absmean:ioffp,ioffn/mean:ion@10] \
        status_drawn drawn
    list $status [synth::near [synth::figure $output offpair_pct] 5.0 0.01] \
        $status_swapped [synth::near [synth::figure $swapped offpair_pct] 5.0 0.01] \
        $status_drawn [synth::near [synth::figure $drawn offpair_pct] 3.0 0.01]
} -result {0 ok 0 ok 0 ok}

test sweep-1.9 {a missing or empty column in the list} -body {
    lassign [synth::run sweep $folder off.txt offpair_pct=100*absmean:ioffp,ioffx/mean:ion@10] status output
    lassign [synth::run sweep $folder off.txt offpair_pct=100*absmean:ioffp,/mean:ion@10] status_empty empty
    lassign [synth::run sweep $folder off.txt offpair_pct=100*mean:ioffp,ioffn/mean:ion@10] status_mean mean
    list $status [string match "*unknown quantity 'absmean:ioffx'*" $output] \
        $status_empty [string match "*empty column name*" $empty] \
        $status_mean [string match "*unknown quantity 'mean:ioffp,ioffn'*" $mean] \
        [synth::figure $output offpair_pct]
} -result {1 1 1 1 1 1 {}}

# Two sweeps

test sweep-2.1 {DE ratio of the second sweep over the first} -setup {
    synth::staircase [file join $folder lp.txt] \
        [known_levels {13.5 13.5 13.5 13.5 13.5 13.5 13.5 13.5 13.5} 3.0]
} -body {
    lassign [synth::run sweep $folder hp.txt lp.txt de_ratio=de#2/de#1@10] status forward
    lassign [synth::run sweep $folder lp.txt hp.txt de_ratio=de#2/de#1@10] status_back backward
    list $status [synth::near [synth::figure $forward de_ratio] 1.4 0.001] \
        $status_back [synth::near [synth::figure $backward de_ratio] [expr {1.0 / 1.4}] 0.001]
} -result {0 ok 0 ok}

test sweep-2.2 {a second sweep that was not given} -body {
    lassign [synth::run sweep $folder hp.txt de_ratio=de#2/de#1@10] status output
    list $status [string match "*sweep 2 was asked for*" $output]
} -result {1 1}

# Figures that cannot be found

test sweep-3.1 {output power never reached} -body {
    lassign [synth::run sweep $folder hp.txt de_20dbm_pct=de@20 p1db_dbm=p1db] status output
    list $status [string match "*20 dBm is never reached*" $output] [synth::figure $output p1db_dbm]
} -result {1 1 {}}

test sweep-3.2 {a sweep that never compresses} -setup {
    synth::staircase [file join $folder flat.txt] [known_levels {14 14 14 14 14 14 14 14 14}]
} -body {
    lassign [synth::run sweep $folder flat.txt p1db_dbm=p1db] status output
    list $status [string match "*never compresses*" $output]
} -result {1 1}

test sweep-3.3 {too few periods on a level} -body {
    lassign [synth::run sweep $folder hp.txt --periods 13 p1db_dbm=p1db] status output
    list $status [string match "*fewer than 13*" $output]
} -result {1 1}

test sweep-3.4 {drain current of the wrong sign} -setup {
    synth::staircase [file join $folder sign.txt] [known_levels] drain_sign -1
} -body {
    lassign [synth::run sweep $folder sign.txt p1db_dbm=p1db] status output
    list $status [string match "*drain power is*" $output]
} -result {1 1}

test sweep-3.5 {unreadable request} -body {
    lassign [synth::run sweep $folder hp.txt de=de@ten] status output
    list $status [string match "*cannot read request*" $output]
} -result {1 1}

# Broken inputs

proc damage {name script} {
    global folder
    set channel [open [file join $folder hp.txt]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

test sweep-4.1 {missing file} -body {
    lassign [synth::run sweep $folder absent.txt p1db_dbm=p1db] status output
    list $status [string match "*missing input*absent.txt*" $output]
} -result {1 1}

test sweep-4.2 {empty file} -setup {
    close [open [file join $folder empty.txt] w]
} -body {
    lassign [synth::run sweep $folder empty.txt p1db_dbm=p1db] status output
    list $status [string match "*empty input*" $output]
} -result {1 1}

test sweep-4.3 {missing column} -setup {
    damage noidd.txt {lmap line $lines {join [lrange [regexp -all -inline {\S+} $line] 0 end-2] " "}}
} -body {
    lassign [synth::run sweep $folder noidd.txt p1db_dbm=p1db] status output
    list $status [string match "*no column 'idd'*" $output]
} -result {1 1}

test sweep-4.4 {non-numeric field} -setup {
    damage text.txt {lset lines 300 [string map {e-01 e-0x1} [lindex $lines 300]]; set lines}
} -body {
    lassign [synth::run sweep $folder text.txt p1db_dbm=p1db] status output
    list $status [string match "*line 301: non-numeric field*" $output]
} -result {1 1}

test sweep-4.5 {nan in a field} -setup {
    damage nan.txt {lset lines 40 "[lrange [lindex $lines 40] 0 end-1] nan"; set lines}
} -body {
    lassign [synth::run sweep $folder nan.txt p1db_dbm=p1db] status output
    list $status [string match "*non-numeric field 'nan'*" $output]
} -result {1 1}

test sweep-4.6 {truncated last row} -setup {
    damage cut.txt {lset lines end [string range [lindex $lines end] 0 40]; set lines}
} -body {
    lassign [synth::run sweep $folder cut.txt p1db_dbm=p1db] status output
    list $status [string match "*truncated row*" $output]
} -result {1 1}

test sweep-4.7 {uneven time axis} -setup {
    damage uneven.txt {
        set row [lindex $lines 500]
        lset lines 500 [lreplace $row 0 0 [format %.8e [expr {[lindex $row 0] + 2e-12}]]]
        set lines
    }
} -body {
    lassign [synth::run sweep $folder uneven.txt p1db_dbm=p1db] status output
    list $status [string match "*not uniform*" $output]
} -result {1 1}

test sweep-4.8 {header only} -setup {
    damage header.txt {lrange $lines 0 0}
} -body {
    lassign [synth::run sweep $folder header.txt p1db_dbm=p1db] status output
    list $status [string match "*no data rows*" $output]
} -result {1 1}

synth::finish
