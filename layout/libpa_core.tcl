# Libpa core layout, drawn from the kit's device generators into build/layout
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/libpa_core.tcl

# HP pair, per side
# Finger counts and plates must be even. CS fingers over 30 um or CG fingers
# over 33 um leave diffusion more than 20 um from a ptap (LU.b). The
# schematics' ng follow the finger counts.
set hp_cs_finger_w 25.0
set hp_cs_fingers 24
set hp_cg_finger_w 30.77
set hp_cg_fingers 26
set hp_bypass_plates 8

# LP pair, per side
set lp_cs_finger_w 13.75
set lp_cs_fingers 8
set lp_cg_finger_w 25.0
set lp_cg_fingers 8
set lp_bypass_plates 8

# stale cells in the folder would be read back instead of generated
set out_dir build/layout
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir

# Kit cells
# Magic's npn13G2 generator draws GDS that the deck refuses, while the kit's
# own cell passes. Read with readonly set, it is written back byte for byte.
# The rest of the library is deleted again, so that writeall leaves it out.
gds readonly true
gds read $PDKPATH/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set kit_cells [concat npn13G2 [cellname list children npn13G2]]
set dropped 1
while {$dropped} {
    set dropped 0
    foreach cell [cellname list topcells] {
        if {$cell ni $kit_cells && $cell ne "(UNNAMED)"} {
            cellname delete $cell
            set dropped 1
        }
    }
}

load libpa_core
cellname delete (UNNAMED)
box 0 0 0 0

# Geometry helpers, in um

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# square via of one layer, centred
proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack over one box; every metal it joins is grown to enclose the cuts
proc stack {vias x1 y1 x2 y2} {
    set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5 via6 metal6}
    set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    foreach layer $vias {
        foreach metal [list [dict get $below $layer] [dict get $above $layer]] {
            set grow [expr {$metal in {metal6 metal7} ? 0.5 : ($layer eq "via5" ? 0.12 : 0.06)}]
            rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
    }
    foreach layer $vias {
        rect $layer $x1 $y1 $x2 $y2
    }
}

set port_index 0
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr ::port_index]
}

# ptap (or ntap) band with contacts over its whole length
proc tap_band {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Device placement

# One generated cell per parameter set; repeats are placed with getcell.
proc device_size {type params} {
    set key "$type $params"
    if {![info exists ::device_defs($key)]} {
        box -1000um -1000um -1000um -1000um
        set name probe[incr ::probe_count]
        magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $params]
        set ::device_defs($key) [instance list celldef $name]
        select cell $name
        lassign [select bbox] x1 y1 x2 y2
        set ::device_size($key) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        delete
    }
    return $::device_size($key)
}

# Places by the lower left corner (or the upper left with align top) and
# returns the instance's bounding box in um.
proc place {type params x y {align bottom}} {
    lassign [device_size $type $params] width height
    if {$align eq "top"} {
        set y [expr {$y - $height}]
    }
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    set key "$type $params"
    getcell $::device_defs($key)

    # MIM arrays come in by their first plate, not their bounding box
    lassign [select bbox] x1 y1
    set dx [snap [expr {$x - $x1}]]
    set dy [snap [expr {$y - $y1}]]
    if {$dx != 0} {
        move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um
    }
    if {$dy != 0} {
        move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um
    }
    set bbox [select bbox]
    select clear
    return $bbox
}

proc mos_params {type w l nf contacts} {
    set topc [expr {$contacts in {top both}}]
    set botc [expr {$contacts in {bottom both}}]
    return [list w $w l $l nf $nf conn_gates 1 viagate 0 topc $topc botc $botc]
}

# x of diffusion contact column k (0..nf) of a placed device
proc column_x {bbox l nf k} {
    set centre [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    return [expr {$centre + ($k - $nf / 2.0) * ($l + 0.38)}]
}

set probe_count 0

# Cascode pair

# One pair: CS row of interleaved ABBA units with end dummies, CG row above
# it, ptap ring with a bar between the rows, CG bypass plates on one side and
# the CG feed resistor on the other. Returns the points the core wires to.
proc draw_pair {x0 cs_w cs_n cg_w cg_n plates cap_side feed_net} {
    set cs_unit [unit_fingers $cs_n]
    set cg_unit [unit_fingers $cg_n]

    # Sources take the outer columns of a unit and drains the inner ones,
    # which the generator calls drain and source, so its drain Metal2 goes
    # low and its source Metal2 high. Drains get Metal2 over the upper part
    # of their columns and sources over the lower part, so the two never
    # run side by side on Metal2.
    set cs_params [cs_unit_params $cs_w $cs_n]
    set cg_params [concat [mos_params sg13_hv_nmos $cg_w 0.45 $cg_unit both] {viadrn +50 viasrc -50}]
    set dummy_params [mos_params sg13_lv_nmos $cs_w 0.13 2 both]
    set unit_gap 1.2

    # unit sizes
    lassign [device_size sg13_lv_nmos $cs_params] cs_width cs_height
    lassign [device_size sg13_lv_nmos $dummy_params] dummy_width
    lassign [device_size sg13_hv_nmos $cg_params] cg_width cg_height

    # unit sequences, A side then B side in ABBA order
    set cs_units [expr {2 * $cs_n / $cs_unit}]
    set cg_units [expr {2 * $cg_n / $cg_unit}]
    set cs_row_w [expr {2 * ($dummy_width + $unit_gap) + $cs_units * ($cs_width + $unit_gap) - $unit_gap}]
    set cg_row_w [expr {$cg_units * ($cg_width + $unit_gap) - $unit_gap}]
    set row_w [expr {max($cs_row_w, $cg_row_w)}]

    # x plan
    set ring_w 1.0
    set gp_x [expr {$x0 + 3.0}]
    set csp_bar [list [expr {$x0 + 5.0}] [expr {$x0 + 8.0}]]
    set cgv_left [expr {$x0 + 10.0}]
    set row_x1 [expr {$x0 + 12.0}]
    set row_x2 [expr {$row_x1 + $row_w}]
    set cgv_right [expr {$row_x2 + 2.0}]
    set csn_bar [list [expr {$row_x2 + 4.0}] [expr {$row_x2 + 7.0}]]
    set gn_x [expr {$row_x2 + 9.0}]
    set ring_x2 [expr {$row_x2 + 12.0}]
    set row_mid [expr {($row_x1 + $row_x2) / 2.0}]

    # y plan
    # the two sides' gate strips 2 um apart, to keep their coupling down
    set cs_bot_b [list 1.6 2.4]
    set cs_bot_a [list 4.4 5.0]
    set cs_y1 5.6
    set cs_y2 [expr {$cs_y1 + $cs_height}]
    set cs_top_a [list [expr {$cs_y2 + 1.0}] [expr {$cs_y2 + 1.8}]]
    set cs_top_b [list [expr {$cs_y2 + 3.8}] [expr {$cs_y2 + 4.6}]]
    set mid_bar [list [expr {$cs_y2 + 5.6}] [expr {$cs_y2 + 6.6}]]
    set cg_bot [list [expr {$cs_y2 + 7.6}] [expr {$cs_y2 + 8.4}]]
    set cg_y1 [expr {$cs_y2 + 9.2}]
    set cg_y2 [expr {$cg_y1 + $cg_height}]
    set cg_top [list [expr {$cg_y2 + 1.0}] [expr {$cg_y2 + 2.0}]]
    set ring_y2 [expr {$cg_y2 + 4.5}]
    set north [expr {$ring_y2 + 4.0}]

    # bands across the rows, each inside the Metal2 of its columns
    set cs_column [list [expr {$cs_y1 + 0.45}] [expr {$cs_y2 - 0.45}]]
    set cg_column [list [expr {$cg_y1 + 0.45}] [expr {$cg_y2 - 0.45}]]
    lassign [column_split $cs_column 0.30 0.62] cs_lower cs_upper
    lassign [column_split $cg_column 0.50 0.50] cg_lower cg_upper
    set band_vss [bands {*}$cs_lower 1 0.8]
    lassign [bands {*}$cs_upper 2 0.8] band_cs_csp band_cs_csn
    lassign [bands {*}$cg_lower 2 0.8] band_cg_csp band_cg_csn
    lassign [bands {*}$cg_upper 2 1.6] band_dp band_dn
    set band_vss [lindex $band_vss 0]

    # ptap ring and middle bar
    tap_band ptap $x0 0 $ring_x2 $ring_w
    tap_band ptap $x0 [expr {$ring_y2 - $ring_w}] $ring_x2 $ring_y2
    tap_band ptap $x0 0 [expr {$x0 + $ring_w}] $ring_y2
    tap_band ptap [expr {$ring_x2 - $ring_w}] 0 $ring_x2 $ring_y2
    tap_band ptap $x0 [lindex $mid_bar 0] $ring_x2 [lindex $mid_bar 1]

    # CS row
    set x [expr {$row_mid - $cs_row_w / 2.0}]
    set gaps {}
    set sequence [list dummy]
    for {set i 0} {$i < $cs_units} {incr i} {
        lappend sequence [expr {(($i + 1) >> 1) & 1 ? "B" : "A"}]
    }
    lappend sequence dummy
    foreach side $sequence {
        if {$side eq "dummy"} {
            set bbox [place sg13_lv_nmos $dummy_params $x $cs_y1]
            lassign $bbox bx1 by1 bx2 by2
            # dummy: gates, drains and sources all on VSS
            gate_stub $bbox 2 0.13 top {}
            gate_stub $bbox 2 0.13 bottom {}
            rect metal2 [expr {$bx1 + 0.1}] [expr {$by1 - 0.55}] [expr {$bx2 - 0.1}] [expr {$by2 + 0.55}]
            rect via2 [expr {$bx1 + 0.2}] [expr {[lindex $band_vss 0] + 0.1}] \
                [expr {$bx2 - 0.2}] [expr {[lindex $band_vss 1] - 0.1}]
        } else {
            set bbox [place sg13_lv_nmos $cs_params $x $cs_y1]
            if {$side eq "A"} {
                gate_stub $bbox $cs_unit 0.13 top [lindex $cs_top_a 1]
                gate_stub $bbox $cs_unit 0.13 bottom [lindex $cs_bot_a 0]
                set drain_band $band_cs_csp
            } else {
                gate_stub $bbox $cs_unit 0.13 top [lindex $cs_top_b 1]
                gate_stub $bbox $cs_unit 0.13 bottom [lindex $cs_bot_b 0]
                set drain_band $band_cs_csn
            }
            for {set k 0} {$k <= $cs_unit} {incr k} {
                set cx [column_x $bbox 0.13 $cs_unit $k]
                column_via $cx [expr {$k % 2 ? $drain_band : $band_vss}]
            }
        }
        lappend gaps [expr {[lindex $bbox 2] + $unit_gap / 2.0}]
        set x [expr {[lindex $bbox 2] + $unit_gap}]
    }
    set cs_gaps [lrange $gaps 0 end-1]

    # CG row
    set x [expr {$row_mid - $cg_row_w / 2.0}]
    set gaps {}
    for {set i 0} {$i < $cg_units} {incr i} {
        set side [expr {(($i + 1) >> 1) & 1 ? "B" : "A"}]
        set bbox [place sg13_hv_nmos $cg_params $x $cg_y1]
        gate_stub $bbox $cg_unit 0.45 top [lindex $cg_top 1]
        gate_stub $bbox $cg_unit 0.45 bottom [lindex $cg_bot 0]
        if {$side eq "A"} {
            set drain_band $band_dp
            set source_band $band_cg_csp
        } else {
            set drain_band $band_dn
            set source_band $band_cg_csn
        }
        for {set k 0} {$k <= $cg_unit} {incr k} {
            set cx [column_x $bbox 0.45 $cg_unit $k]
            column_via $cx [expr {$k % 2 ? $drain_band : $source_band}]
        }
        lappend gaps [expr {[lindex $bbox 2] + $unit_gap / 2.0}]
        set x [expr {[lindex $bbox 2] + $unit_gap}]
    }
    set cg_gaps [lrange $gaps 0 end-1]
    set cs_rx1 [expr {$row_mid - $cs_row_w / 2.0 - 0.6}]
    set cs_rx2 [expr {$row_mid + $cs_row_w / 2.0 + 0.6}]
    set cg_rx1 [expr {$row_mid - $cg_row_w / 2.0 - 0.6}]
    set cg_rx2 [expr {$row_mid + $cg_row_w / 2.0 + 0.6}]

    # CS row bands: VSS to the ring sides, drains on metal3 and metal4
    band_metal $band_vss [expr {$x0 + 0.2}] [expr {$ring_x2 - 0.2}] metal3
    foreach side {0 1} {
        set ring_x [expr {$side ? $ring_x2 - 0.5 : $x0 + 0.5}]
        stack {via1 via2} [expr {$ring_x - 0.2}] [expr {[lindex $band_vss 0] + 0.2}] \
            [expr {$ring_x + 0.2}] [expr {[lindex $band_vss 1] - 0.2}]
    }
    band_metal $band_cs_csp $cs_rx1 $cs_rx2 metal3
    band_metal $band_cs_csn $cs_rx1 $cs_rx2 metal3
    band_metal $band_cs_csp [lindex $csp_bar 0] $cs_rx2 metal4
    band_metal $band_cs_csn $cs_rx1 [lindex $csn_bar 1] metal4
    foreach gx $cs_gaps {
        gap_via via3 $gx $band_cs_csp
        gap_via via3 $gx $band_cs_csn
    }

    # CG row bands: sources on metal3 and metal4, drains up to metal5
    foreach band [list $band_cg_csp $band_cg_csn $band_dp $band_dn] {
        band_metal $band $cg_rx1 $cg_rx2 metal3
    }
    band_metal $band_cg_csp [lindex $csp_bar 0] $cg_rx2 metal4
    band_metal $band_cg_csn $cg_rx1 [lindex $csn_bar 1] metal4
    foreach gx $cg_gaps {
        gap_via via3 $gx $band_cg_csp
        gap_via via3 $gx $band_cg_csn
    }

    # cascode nodes: CS drains up to the CG sources at the row ends
    rect metal4 [lindex $csp_bar 0] [lindex $band_cs_csp 0] [lindex $csp_bar 1] [lindex $band_cg_csp 1]
    rect metal4 [lindex $csn_bar 0] [lindex $band_cs_csn 0] [lindex $csn_bar 1] [lindex $band_cg_csn 1]

    # CS gate lines: A on the left, B on the right, both ends of every finger
    rect metal3 [expr {$gp_x - 0.5}] [lindex $cs_bot_a 0] $cs_rx2 [lindex $cs_bot_a 1]
    rect metal3 [expr {$gp_x - 0.5}] [lindex $cs_top_a 0] $cs_rx2 [lindex $cs_top_a 1]
    rect metal3 $cs_rx1 [lindex $cs_bot_b 0] [expr {$gn_x + 0.5}] [lindex $cs_bot_b 1]
    rect metal3 $cs_rx1 [lindex $cs_top_b 0] [expr {$gn_x + 0.5}] [lindex $cs_top_b 1]
    foreach strip [list $cs_bot_a $cs_top_a] {
        via via3 $gp_x [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}] 0.3
    }
    foreach strip [list $cs_bot_b $cs_top_b] {
        via via3 $gn_x [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}] 0.3
    }

    # CG gate lines, joined at both row ends
    rect metal3 [expr {$cgv_left - 0.5}] [lindex $cg_bot 0] [expr {$cgv_right + 0.5}] [lindex $cg_bot 1]
    rect metal3 [expr {$cgv_left - 0.5}] [lindex $cg_bot 0] [expr {$cgv_left + 0.5}] [lindex $cg_top 1]
    rect metal3 [expr {$cgv_right - 0.5}] [lindex $cg_bot 0] [expr {$cgv_right + 0.5}] [lindex $cg_top 1]

    # taps: metal5 bands to top-metal straps, DP left and DN right
    # Each strap is half the row wide, far more than the 40 mA peak needs.
    # The tap bands stay on Metal3 alone, which holds the 13 mA mean per
    # side, and stack up to the strap between every pair of units.
    set dp_x [list $cg_rx1 [expr {$row_mid - 1.5}]]
    set dn_x [list [expr {$row_mid + 1.5}] $cg_rx2]
    foreach gx $cg_gaps {
        foreach {band strap} [list $band_dp $dp_x $band_dn $dn_x] {
            if {$gx > [lindex $strap 0] + 0.8 && $gx < [lindex $strap 1] - 0.8} {
                stack {via3 via4 via5} [expr {$gx - 0.31}] [expr {[lindex $band 0] + 0.2}] \
                    [expr {$gx + 0.31}] [expr {[lindex $band 1] - 0.2}]
            }
        }
    }
    rect metal6 [lindex $dp_x 0] [expr {[lindex $band_dp 0] - 0.3}] [lindex $dp_x 1] $north
    rect metal6 [lindex $dn_x 0] [expr {[lindex $band_dn 0] - 0.3}] [lindex $dn_x 1] $north
    set dp_pad [list [lindex $dp_x 0] [expr {$north - 8.0}] [expr {[lindex $dp_x 1] - 2.0}] $north]
    set dn_pad [list [expr {[lindex $dn_x 0] + 2.0}] [expr {$north - 8.0}] [lindex $dn_x 1] $north]
    foreach pad [list $dp_pad $dn_pad] {
        lassign $pad px1 py1 px2 py2
        rect metal7 $px1 $py1 $px2 $py2
        rect via6 [expr {$px1 + 1.0}] [expr {$py1 + 1.0}] [expr {$px2 - 1.0}] [expr {$py2 - 1.0}]
    }

    # ring to the south VSS rail
    for {set vx [expr {$x0 + 2.0}]} {$vx < $ring_x2 - 1.0} {set vx [expr {$vx + 20.0}]} {
        stack via1 $vx 0.3 [expr {$vx + 1.0}] 0.7
        rect metal2 $vx [lindex $::rail(VSS) 0] [expr {$vx + 1.0}] 0.7
        stack via2 $vx [expr {[lindex $::rail(VSS) 0] + 0.3}] [expr {$vx + 1.0}] [expr {[lindex $::rail(VSS) 1] - 0.3}]
    }

    # bypass plates beside the ring, CG feed resistor on the other side
    set cg_y [expr {([lindex $cg_top 0] + [lindex $cg_top 1]) / 2.0}]
    if {$cap_side eq "left"} {
        set cap_edge [expr {$x0 - 8.0}]
        set stack_x [expr {$x0 - 4.0}]
        set res_x [expr {$ring_x2 + 3.0}]
        set strip_x1 [expr {$stack_x - 0.7}]
        set strip_x2 [expr {$res_x + 4.0}]
    } else {
        set cap_edge [expr {$ring_x2 + 8.0}]
        set stack_x [expr {$ring_x2 + 4.0}]
        set res_x [expr {$x0 - 7.0}]
        set strip_x1 [expr {$res_x - 1.0}]
        set strip_x2 [expr {$stack_x + 0.7}]
    }
    rect metal3 $strip_x1 [lindex $cg_top 0] $strip_x2 [lindex $cg_top 1]
    bypass_plates $plates $cap_edge $cap_side $stack_x $cg_y
    set feed_x [cg_feed $res_x [expr {[lindex $cg_top 1] + 1.0}] $cg_top $feed_net]

    return [dict create gp_x $gp_x gn_x $gn_x gp_top [lindex $cs_top_a 1] gn_top [lindex $cs_top_b 1] \
        dp_pad $dp_pad dn_pad $dn_pad x1 [expr {min($x0, $cap_edge - 70)}] \
        x2 [expr {max($ring_x2, $cap_edge + 70)}] feed_x $feed_x]
}

proc cs_unit_params {w fingers} {
    return [concat [mos_params sg13_lv_nmos $w 0.13 [unit_fingers $fingers] both] {viadrn +30 viasrc -62}]
}

# top of a pair's CS row, where the bias lines up its replica
proc cs_row_top {w fingers} {
    return [expr {5.6 + [lindex [device_size sg13_lv_nmos [cs_unit_params $w $fingers]] 1]}]
}

proc unit_fingers {fingers} {
    return [expr {$fingers % 4 == 0 && $fingers >= 8 ? 4 : 2}]
}

# Spans of a contact column that carry the generator's source and drain
# Metal2, for source coverage from the bottom and drain coverage from the top
proc column_split {column source drain} {
    lassign $column y1 y2
    set length [expr {$y2 - $y1}]
    return [list [list [expr {$y1 + 0.15}] [expr {$y1 + $source * $length - 0.15}]] \
        [list [expr {$y2 - $drain * $length + 0.15}] [expr {$y2 - 0.15}]]]
}

# n equal bands between y1 and y2
proc bands {y1 y2 n gap} {
    set height [expr {($y2 - $y1 - ($n - 1) * $gap) / $n}]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set b1 [expr {$y1 + $i * ($height + $gap)}]
        lappend result [list [snap $b1] [snap [expr {$b1 + $height}]]]
    }
    return $result
}

proc band_metal {band x1 x2 layer} {
    rect $layer $x1 [lindex $band 0] $x2 [lindex $band 1]
}

# via between two units of a row, across a band
proc gap_via {layer x band} {
    rect $layer [expr {$x - 0.35}] [expr {[lindex $band 0] + 0.1}] \
        [expr {$x + 0.35}] [expr {[lindex $band 1] - 0.1}]
}

# contact column to a metal3 band
proc column_via {x band} {
    rect via2 [expr {$x - 0.1}] [expr {[lindex $band 0] + 0.1}] \
        [expr {$x + 0.1}] [expr {[lindex $band 1] - 0.1}]
    rect metal3 [expr {$x - 0.1}] [lindex $band 0] [expr {$x + 0.1}] [lindex $band 1]
}

# Gate bar of a both-ends device raised to metal2 and run to a strip edge;
# with no strip the stub stops at the via.
proc gate_stub {bbox nf l end strip_edge} {
    lassign $bbox x1 y1 x2 y2
    set gx1 [expr {[column_x $bbox $l $nf 0] + 0.1}]
    set gx2 [expr {[column_x $bbox $l $nf $nf] - 0.1}]
    if {$end eq "top"} {
        rect metal1 $gx1 [expr {$y2 - 0.23}] $gx2 [expr {$y2 + 0.6}]
        stack via1 [expr {$gx1 + 0.1}] [expr {$y2 + 0.2}] [expr {$gx2 - 0.1}] [expr {$y2 + 0.5}]
        if {$strip_edge ne ""} {
            rect metal2 [expr {$gx1 + 0.04}] [expr {$y2 + 0.14}] [expr {$gx2 - 0.04}] $strip_edge
            rect via2 [expr {$gx1 + 0.04}] [expr {$strip_edge - 0.7}] [expr {$gx2 - 0.04}] [expr {$strip_edge - 0.1}]
        }
    } else {
        rect metal1 $gx1 [expr {$y1 + 0.23}] $gx2 [expr {$y1 - 0.6}]
        stack via1 [expr {$gx1 + 0.1}] [expr {$y1 - 0.2}] [expr {$gx2 - 0.1}] [expr {$y1 - 0.5}]
        if {$strip_edge ne ""} {
            rect metal2 [expr {$gx1 + 0.04}] [expr {$y1 - 0.14}] [expr {$gx2 - 0.04}] $strip_edge
            rect via2 [expr {$gx1 + 0.04}] [expr {$strip_edge + 0.7}] [expr {$gx2 - 0.04}] [expr {$strip_edge + 0.1}]
        }
    }
}

# CG bypass: the generator's array of 30 um plates in two columns, top
# plates joined on TopMetal1 above the array and run down beside it to a via
# stack on the CG strip, bottom plates taken down to the VSS rail.
proc bypass_plates {plates edge side stack_x stack_y} {
    set rows [expr {$plates / 2}]
    set params [list w 30 l 30 nx 2 ny $rows]
    lassign [device_size cap_cmim $params] width height
    set x [expr {$side eq "left" ? $edge - $width : $edge}]
    lassign [place cap_cmim $params $x 0] x1 y1 x2 y2
    set ox [expr {($x1 + $x2) / 2.0}]
    set top [expr {$y2}]
    foreach cx [list [expr {$ox - 15.9}] [expr {$ox + 15.9}]] {
        rect metal6 [expr {$cx - 0.82}] $top [expr {$cx + 0.82}] [expr {$top + 3.0}]
        rect metal5 [expr {$cx - 0.5}] [lindex $::rail(VSS) 0] [expr {$cx + 0.5}] [expr {$y1 + 0.1}]
        rect metal5 [expr {$cx - 3.0}] [lindex $::rail(VSS) 0] [expr {$cx + 3.0}] [expr {$y1 - 0.7}]
        stack {via3 via4} [expr {$cx - 2.5}] [expr {[lindex $::rail(VSS) 0] + 0.4}] \
            [expr {$cx + 2.5}] [expr {[lindex $::rail(VSS) 1] - 0.4}]
    }
    set riser [expr {$side eq "left" ? $x2 + 2.5 : $x1 - 2.5}]
    rect metal6 [expr {$ox - 15.9 - 0.82}] [expr {$top + 1.0}] [expr {$ox + 15.9 + 0.82}] [expr {$top + 3.0}]
    rect metal6 [expr {min($riser - 1.0, $ox)}] [expr {$top + 1.0}] [expr {max($riser + 1.0, $ox)}] [expr {$top + 3.0}]
    rect metal6 [expr {$riser - 1.0}] [expr {$stack_y - 1.0}] [expr {$riser + 1.0}] [expr {$top + 3.0}]
    rect metal6 [expr {min($riser, $stack_x) - 1.0}] [expr {$stack_y - 1.0}] [expr {max($riser, $stack_x) + 1.0}] [expr {$stack_y + 1.0}]
    stack {via3 via4 via5} [expr {$stack_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$stack_y + 0.5}]
}

# CG feed resistor above the CG strip: bottom end to the strip, top end to a
# Metal4 riser down to the feed's rail. Returns the riser x.
proc cg_feed {x y cg_strip net} {
    set bbox [place rppd {w 2 l 2 bar 0} $x $y]
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set r2 [expr {$yc - 1.0 - 0.26}]
    set r1 [expr {$yc + 1.0 + 0.26}]
    rect metal2 [expr {$xc - 0.3}] [lindex $cg_strip 0] [expr {$xc + 0.3}] $r2
    rect via2 [expr {$xc - 0.3}] [expr {[lindex $cg_strip 0] + 0.1}] [expr {$xc + 0.3}] [expr {[lindex $cg_strip 1] - 0.1}]
    set riser [expr {$x2 + 1.5}]
    rect metal2 [expr {$xc - 0.3}] $r1 [expr {$xc + 0.3}] [expr {$y2 + 1.2}]
    rect metal2 [expr {$xc - 0.3}] [expr {$y2 + 0.6}] [expr {$riser + 0.4}] [expr {$y2 + 1.2}]
    stack {via2 via3} [expr {$riser - 0.25}] [expr {$y2 + 0.65}] [expr {$riser + 0.25}] [expr {$y2 + 1.15}]
    metal_run $net $riser [lindex $::rail($net) 0] [expr {$y2 + 1.2}] 0.5
    stack via3 [expr {$riser - 0.4}] [expr {[lindex $::rail($net) 0] + 0.3}] [expr {$riser + 0.4}] [expr {[lindex $::rail($net) 1] - 0.3}]
    return $riser
}

# South rails, top down
# gate line rails apart, with a short rail between each two. CGH carries the
# HP CG gates' ripple, so its rail sits between the supplies, away from the
# HP gate lines. It stays inside the core and gets no port.
set rail_nets {VSS CGH VDD GHP_P IREF GHP_N EN GLP_P MODE GLP_N VBDH VBDL}
set y -1.0
foreach net $rail_nets {
    set width [expr {$net in {VSS VDD} ? 3.0 : 1.0}]
    set rail($net) [list [expr {$y - $width}] $y]
    set y [expr {$y - $width - 1.0}]
}


# Mode-steering bias

# Channel of Metal3 tracks, one per net, bottom up. NMOS sit below it, top
# aligned with the HP CS row, and reach up; PMOS and resistors sit above it
# and reach down. The two sides never share an x range, so their Metal2
# drops cannot meet.
# The four gate lines run the length of the channel, so each keeps a quiet
# track or an empty one (-) between it and the next. Nets in braces share
# one track and must not overlap along it.
set bias_nets {VSS VDD CGH IREF EN MODE ENB ENA MODEB MODEA PH PL XHG XLG GHD GLD
    {DHG PTE LZ LR} GHG DLG GLG {DHD LT QRE} {DLD LD LF} PTX PTS PTB LG LH PTN LHM
    CGN CGM CGT GHP_P - VBDH GHP_N - GLP_P - VBDL GLP_N}

# name type w_finger l nf {D G S}
set bias_lower_a {
    MRHG  sg13_lv_nmos 12.5 0.13 2 {DHG GHG VSS}
    MSHG  sg13_lv_nmos 10   0.13 1 {GHG GHG VSS}
    -     gap          4    0    0 {}
    MCHG  sg13_hv_nmos 20   0.45 1 {XHG CGH DHG}
    MR0   sg13_hv_nmos 20   1.0  1 {IREF IREF VSS}
    MRH   sg13_hv_nmos 20   1.0  1 {PH IREF VSS}
    MRL   sg13_hv_nmos 20   1.0  1 {PL IREF VSS}
    MI0N  sg13_hv_nmos 2    0.45 1 {ENB EN VSS}
    MI1N  sg13_hv_nmos 2    0.45 1 {ENA ENB VSS}
    MI2N  sg13_hv_nmos 2    0.45 1 {MODEB MODE VSS}
    MI3N  sg13_hv_nmos 2    0.45 1 {MODEA MODEB VSS}
    MCHD  sg13_hv_nmos 20   0.45 1 {GHD VDD DHD}
    MRHD  sg13_hv_nmos 5    0.45 1 {DHD GHD VSS}
    MCLD  sg13_hv_nmos 20   0.45 1 {GLD VDD DLD}
    MRLD  sg13_hv_nmos 2.5  0.45 1 {DLD GLD VSS}
    MDHG0 sg13_hv_nmos 8    0.45 1 {GHG ENB VSS}
    MDHG1 sg13_hv_nmos 8    0.45 1 {GHG MODEB VSS}
    MDHD0 sg13_hv_nmos 2    0.45 1 {GHD ENB VSS}
    MDHD1 sg13_hv_nmos 2    0.45 1 {GHD MODEB VSS}
    MDLG0 sg13_hv_nmos 2    0.45 1 {GLG ENB VSS}
    MDLG1 sg13_hv_nmos 2    0.45 1 {GLG MODEA VSS}
    MDLD0 sg13_hv_nmos 2    0.45 1 {GLD ENB VSS}
    MDLD1 sg13_hv_nmos 2    0.45 1 {GLD MODEA VSS}
    MDREF sg13_hv_nmos 4    0.45 1 {IREF ENB VSS}
    MCLG  sg13_hv_nmos 20   0.45 1 {XLG VDD DLG}
    MGP   sg13_hv_nmos 4    0.45 1 {CGH ENB VSS}
    MGS   sg13_hv_nmos 15.3 4.0  4 {CGN PTN VSS}
    MGD   sg13_hv_nmos 4    2.0  1 {CGN CGN VSS}
    MGO   sg13_hv_nmos 4    2.0  16 {CGH CGN VSS}
}
set bias_lower_b {
    MRLG  sg13_lv_nmos 12   0.13 1 {DLG GLG VSS}
    MSLG  sg13_lv_nmos 7.5  0.13 1 {GLG GLG VSS}
}
set bias_upper {
    MI0P  sg13_hv_pmos 4    0.4  1 {ENB EN VDD}
    MI1P  sg13_hv_pmos 4    0.4  1 {ENA ENB VDD}
    MI2P  sg13_hv_pmos 4    0.4  1 {MODEB MODE VDD}
    MI3P  sg13_hv_pmos 4    0.4  1 {MODEA MODEB VDD}
    MPH   sg13_hv_pmos 30   0.6  2 {PH PH VDD}
    MPHG  sg13_hv_pmos 30   0.6  5 {XHG PH VDD}
    MPHD  sg13_hv_pmos 30   0.6  6 {GHD PH VDD}
    MUH0  sg13_hv_pmos 4    0.4  1 {PH ENA VDD}
    MUH1  sg13_hv_pmos 4    0.4  1 {PH MODEA VDD}
    MPL   sg13_hv_pmos 30   0.6  2 {PL PL VDD}
    MPLG  sg13_hv_pmos 30   0.6  2 {XLG PL VDD}
    MPLD  sg13_hv_pmos 30   0.6  2 {GLD PL VDD}
    MUL0  sg13_hv_pmos 4    0.4  1 {PL ENA VDD}
    MUL1  sg13_hv_pmos 4    0.4  1 {PL MODEB VDD}
    MGE   sg13_hv_pmos 10   0.4  8 {CGT ENB VDD}
}
# name w l {R1 R2}, R1 at the top
# The short ones come first, under the groups over the PMOS well.
set bias_resistors {
    RHP  1 15.12 {GHG GHP_P}
    RHN  1 15.12 {GHG GHP_N}
    RLP  1 15.12 {GLG GLP_P}
    RLN  1 15.12 {GLG GLP_N}
    RBH  1 3.58  {GHD VBDH}
    RBL  1 3.58  {GLD VBDL}
    RGX  1 28    {CGT CGH}
    RSHG 1 34.35 {XHG GHG}
    RSLG 1 72.8  {XLG GLG}
    RGSA 1 57.5  {CGT CGM}
    RGSB 1 57.5  {CGM CGN}
}

# Groups beside the channel, left to right, each on Metal4 columns to its
# tracks. A net with no track in bias_nets stays inside its group.
#   npn   NAME {rows top down, d a dummy} {letter {C B E} ...}
#   pair  NAME {type w_finger l units, d a dummy} {S D_A G_A D_B G_B}
#   chain NAME {w l_segment segments} {R1 R2}
#   plate NAME size {top bottom}
#   mos   NAME {type body units, d a dummy} {letter {w_finger l nf {D G S}} ...}
# Upper groups sit above the channel after the compensation caps and lower
# groups below it after side A. Two more rows sit higher up, over the caps
# and over the PMOS well, and reach the channel past them. A row that runs
# out of room pushes the rest of the core along.
set bias_groups_over_caps {
    npn   QT  {dddddd dbbbbd dbbbbd dbaabd dbbbbd dbbbbd dbbbbd dbaabd dbbbbd dbbbbd dddddd} {a {PTB PTB VSS} b {PTX PTB PTE}}
    chain RPT {1 51.5 1}                      {PTE VSS}
}
set bias_groups_upper {
    mos   MPT {sg13_hv_pmos VDD dMM123MMdE}
          {d {16 2 1 {VDD VDD VDD}} M {16 2 2 {LT PTX LTE}} 1 {8 2 1 {PTB PTX VDD}}
           2 {8 2 1 {PTX PTX VDD}} 3 {8 2 1 {PTN PTX VDD}} E {4 0.4 1 {LTE ENB VDD}}}
}
set bias_groups_over_pmos {
    pair  MC  {sg13_lv_pmos 10 0.5 dABBAd}    {LT LZ LHM LD LH}
    chain RGA {1 25.2 8}                      {VDD LG}
    chain RGB {1 22.8 8}                      {LG QRE}
    plate CGB 14                              {LG VSS}
    mos   MS  {sg13_hv_nmos VSS PR}
          {P {10 0.45 1 {VDD VDD LR}} R {8 1 1 {LR IREF VSS}}}
}
set bias_groups_lower {
    mos   MX  {sg13_hv_nmos VSS dXDXd}
          {d {10 0.45 1 {VSS VSS VSS}} X {10 0.45 5 {CGH LZ VSS}} D {4 0.45 1 {LZ LZ VSS}}}
    mos   MN  {sg13_hv_nmos VSS dACCAd}
          {d {16 1 1 {VSS VSS VSS}} A {16 1 1 {LD LD VSS}} C {16 1 1 {LZ LD VSS}}}
    mos   MT  {sg13_hv_nmos VSS dQTGQdS}
          {d {8 4 1 {VSS VSS VSS}} Q {8 4 1 {QRE PTN VSS}} T {8 4 1 {PTN PTN VSS}} G {8 4 1 {LG PTN VSS}}
           S {0.8 32 1 {PTS VDD VSS}}}
    mos   MSU {sg13_hv_pmos VDD PPK}
          {P {8 2 1 {PTS PTX VDD}} K {1 1 1 {PTB PTS VDD}}}
    npn   QR  {a}                             {a {VDD VDD QRE}}
    chain RFA {0.5 19.25 2}                   {VDD LF}
    chain RFB {0.5 19.25 8}                   {LF LR}
    plate CFB 14                              {LF VSS}
    plate CHX 18                              {LHM VSS}
}

# Sense block over the LP taps: plate sizes, the divider plates' distance
# from the centre line, the LG resistors, the block's channel tracks bottom
# up, the followers and what sits above its channel
set sense_tap_plate 3.5
set sense_plate 6.4
set sense_spine_clearance 4.77
set sense_resistor {0.5 38.5}
set sense_nets {VDD LH LF VSS LHM LG PTN}
set sense_followers {dddd dmnd dpmd dddd}
set sense_follower_nets {m {VDD LF LHM} p {VDD LSP LH} n {VDD LSN LH}}
set sense_follower_sides {west {LSP VDD LF} east {LSN VSS LH LHM LF}}
set sense_groups_upper {
    mos   MNH {sg13_hv_nmos VSS dHMd}
          {d {8 4 1 {VSS VSS VSS}} H {8 4 1 {LH PTN VSS}} M {8 4 1 {LHM PTN VSS}}}
    plate CHH 7                               {LH VSS}
    plate CHM 10                              {LHM VSS}
}

proc track_y {net} {
    if {![info exists ::track($net)]} {
        error "net $net has no track in bias_nets"
    }
    return $::track($net)
}

# Metal2 drop from (x, y) to a track, via2 on the track
proc drop {x y net half} {
    lappend ::track_reach($net) $x
    set ty [track_y $net]
    if {$ty > $y} {
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ty + 0.25}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$ty - 0.25}] [expr {$x + $half}] $y
    }
    rect via2 [expr {$x - $half}] [expr {$ty - 0.15}] [expr {$x + $half}] [expr {$ty + 0.15}]
}

# A transistor next to the channel: contact columns straight to their
# tracks, the gate bar run out to the right and dropped from there.
# Returns the x where the next device may start.
proc bias_mos {x y_edge side type w l nf nets} {
    lassign $nets drain gate source
    set contacts [expr {$side eq "lower" ? "top" : "bottom"}]
    set params [mos_params $type $w $l $nf $contacts]
    set bbox [place $type $params $x $y_edge [expr {$side eq "lower" ? "top" : "bottom"}]]
    lassign $bbox x1 y1 x2 y2
    if {$side eq "lower"} {
        set column_end [expr {$y2 - 0.8}]
        set bar [list [expr {$y2 - 0.23}] [expr {$y2 - 0.07}]]
    } elseif {$type eq "sg13_hv_pmos"} {
        set column_end [expr {$y1 + 1.0}]
        set bar [list [expr {$y1 + 0.32}] [expr {$y1 + 0.48}]]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        drop [column_x $bbox $l $nf $k] $column_end [expr {$k % 2 ? $source : $drain}] 0.1
    }
    set gate_x [expr {$x2 + 0.6}]
    set bar_y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    rect metal1 [column_x $bbox $l $nf 0.5] [lindex $bar 0] [expr {$gate_x + 0.25}] [lindex $bar 1]
    rect metal1 [expr {$gate_x - 0.25}] [expr {$bar_y - 0.25}] [expr {$gate_x + 0.25}] [expr {$bar_y + 0.25}]
    stack via1 [expr {$gate_x - 0.15}] [expr {$bar_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$bar_y + 0.15}]
    drop $gate_x $bar_y $gate 0.15
    return [expr {$gate_x + 2.2}]
}

# rppd above the channel: bottom end straight down, top end over the right
# side and down.
proc bias_res {x y_edge w l nets} {
    lassign $nets top_net bottom_net
    set bbox [place rppd [list w $w l $l bar 0] $x $y_edge]
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    drop $xc [expr {$yc - $l / 2.0 - 0.26}] $bottom_net 0.3
    set side_x [expr {$x2 + 0.8}]
    rect metal2 [expr {$xc - 0.3}] [expr {$yc + $l / 2.0 + 0.26}] [expr {$xc + 0.3}] [expr {$y2 + 1.2}]
    rect metal2 [expr {$xc - 0.3}] [expr {$y2 + 0.6}] [expr {$side_x + 0.3}] [expr {$y2 + 1.2}]
    drop $side_x [expr {$y2 + 1.2}] $top_net 0.3
    return [expr {$side_x + 2.0}]
}

# MIM above the channel: top plate over a TopMetal1 tab to a stack, bottom
# plate to another, each dropped on Metal4 to its track.
proc bias_cap {x y size top_net} {
    set bbox [place cap_cmim [list w $size l $size] $x $y]
    lassign $bbox x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set stack_y [expr {$y1 - 3.0}]
    rect metal6 [expr {$xc + 2.0}] [expr {$stack_y - 0.6}] [expr {$xc + 3.64}] [expr {$y1 + 4.0}]
    stack {via3 via4 via5} [expr {$xc + 2.4}] [expr {$stack_y - 0.4}] [expr {$xc + 3.24}] [expr {$stack_y + 0.4}]
    lappend ::track_reach($top_net) [expr {$xc + 2.82}]
    lappend ::track_reach(VSS) [expr {$xc - 5.0}]
    metal_run $top_net [expr {$xc + 2.82}] [expr {[track_y $top_net] - 0.3}] $stack_y 0.42
    stack via3 [expr {$xc + 2.5}] [expr {[track_y $top_net] - 0.15}] [expr {$xc + 3.14}] [expr {[track_y $top_net] + 0.15}]
    rect metal5 [expr {$xc - 6.0}] [expr {$stack_y - 0.6}] [expr {$xc - 4.0}] [expr {$y1 + 0.5}]
    stack {via3 via4} [expr {$xc - 5.6}] [expr {$stack_y - 0.4}] [expr {$xc - 4.4}] [expr {$stack_y + 0.4}]
    metal_run VSS [expr {$xc - 5.0}] [expr {[track_y VSS] - 0.3}] $stack_y 0.6
    stack via3 [expr {$xc - 5.5}] [expr {[track_y VSS] - 0.15}] [expr {$xc - 4.5}] [expr {[track_y VSS] + 0.15}]
}

# Metal4 from a net's track down to its south rail
proc rail_drop {net x} {
    set ::drop_x($net) $x
    set ty [track_y $net]
    lappend ::track_reach($net) $x
    metal_run $net $x [lindex $::rail($net) 0] [expr {$ty + 0.3}] 0.5
    stack via3 [expr {$x - 0.4}] [expr {$ty - 0.15}] [expr {$x + 0.4}] [expr {$ty + 0.15}]
    stack via3 [expr {$x - 0.4}] [expr {[lindex $::rail($net) 0] + 0.2}] [expr {$x + 0.4}] [expr {[lindex $::rail($net) 1] - 0.2}]
}

# Group wiring

# Metal4 from (x, y) to a net's track, if it has one. With riser_layer set
# to metal5 the run goes over every Metal4 column below it, and it steps
# aside on Metal5 where its via down to the track would meet one.
set riser_layer metal4
proc riser {net x y} {
    if {![info exists ::track($net)]} {
        return
    }
    set ty [track_y $net]
    if {$::riser_layer eq "metal5"} {
        set x0 $x
        foreach step {0 1 -1 2 -2 3 -3} {
            set x [expr {$x0 + 0.9 * $step}]
            if {[metal_free $net metal4 [expr {$x - 0.26}] [expr {$ty - 0.21}] [expr {$x + 0.26}] [expr {$ty + 0.21}]]
                    && [metal_free $net metal5 [expr {min($x, $x0) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $x0) + 0.3}] [expr {$y + 0.3}]]
                    && [metal_free $net metal5 [expr {$x - 0.3}] [expr {min($y, $ty) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $ty) + 0.3}]]} {
                break
            }
        }
        stack via4 [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x0 + 0.2}] [expr {$y + 0.2}]
        metal_box $net metal5 [expr {min($x, $x0) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $x0) + 0.3}] [expr {$y + 0.3}]
        metal_run $net $x [expr {min($y, $ty) - 0.3}] [expr {max($y, $ty) + 0.3}] 0.3 metal5
        stack {via3 via4} [expr {$x - 0.2}] [expr {$ty - 0.15}] [expr {$x + 0.2}] [expr {$ty + 0.15}]
        metal_box $net metal4 [expr {$x - 0.26}] [expr {$ty - 0.21}] [expr {$x + 0.26}] [expr {$ty + 0.21}]
    } else {
        metal_run $net $x [expr {min($y, $ty) - 0.3}] [expr {max($y, $ty) + 0.3}] 0.3
        stack via3 [expr {$x - 0.2}] [expr {$ty - 0.15}] [expr {$x + 0.2}] [expr {$ty + 0.15}]
    }
    lappend ::track_reach($net) $x
}

# Metal4 and Metal5 boxes of the nets that cross the channel. Groups,
# risers and senses all cross it on these two layers, so every box is kept
# and two nets that would touch stop the build.
set metal_boxes {}
proc metal_free {net layer x1 y1 x2 y2} {
    foreach box $::metal_boxes {
        lassign $box other olayer ox1 oy1 ox2 oy2
        if {$other ne $net && $olayer eq $layer && $x1 < $ox2 + 0.21 && $ox1 < $x2 + 0.21
                && $y1 < $oy2 + 0.21 && $oy1 < $y2 + 0.21} {
            set ::metal_met $box
            return 0
        }
    }
    return 1
}

proc metal_box {net layer x1 y1 x2 y2} {
    if {![metal_free $net $layer $x1 $y1 $x2 $y2]} {
        error "$layer of $net at [format {%.2f %.2f} $x1 $y1] meets $::metal_met"
    }
    lappend ::metal_boxes [list $net $layer $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
}

proc metal_run {net x y1 y2 half {layer metal4}} {
    metal_box $net $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal4 column of one net beside a group, via3 onto its Metal3 bands at ys
# and on to its track. The last group's columns are kept in group_columns.
set group_columns {}
proc column {net x ys} {
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    metal_run $net $x [expr {$y1 - 0.3}] [expr {$y2 + 0.3}] 0.3
    foreach y $ys {
        stack via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    dict set ::group_columns $net [list $x $y1 $y2]
    if {[info exists ::track($net)]} {
        riser $net $x [expr {[track_y $net] > $y2 ? $y2 : $y1}]
    }
}

proc band {x1 x2 y half} {
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Bottom y of a group of this height, from the channel-side edge
proc group_bottom {y_edge side height} {
    if {$side eq "upper"} {
        return $y_edge
    }
    if {$y_edge - $height < 0} {
        error "a lower group of [format %.1f $height] um reaches the south rails"
    }
    return [expr {$y_edge - $height}]
}

# npn13G2 arrays

# The kit's cell about its emitter. Cells abut on their substrate-tie rings,
# which then share one band of contacts. Collector and base leave on Metal2
# stubs over their Metal1 strips, the emitter from its own Metal2. Each row
# has two Metal3 tracks for each terminal, offsets from the emitter, and a
# band runs only as far as the last device on it.
set npn_pitch {6.3 6.71}
set npn_tracks {C {1.4 2.5} B {-1.4 -2.5} E {0.42 -0.38}}

# contacts of one substrate-tie band, inset from its ptap
proc npn_tie {x1 y1 x2 y2} {
    rect ptapc [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
}

# Columns go west for base and collector nets and east for emitter nets and
# VSS, unless sides gives the order of each side's columns from the ring
# out: {west {...} east {...}}. A net named on both sides gets a column on
# each, and each row's band takes the nearer one.
proc npn_group {x y_edge side rows nets {sides {}}} {
    lassign $::npn_pitch px py
    set columns [string length [lindex $rows 0]]
    set row_count [llength $rows]

    # nets of each terminal in the order of the letters
    foreach kind {C B E} index {0 1 2} {
        set kind_nets($kind) {}
        dict for {letter terminals} $nets {
            set net [lindex $terminals $index]
            if {$net ni $kind_nets($kind)} {
                lappend kind_nets($kind) $net
            }
        }
    }
    if {[dict size $sides] > 0} {
        set left [dict get $sides west]
        set right [dict get $sides east]
    } else {
        set left {}
        foreach net [concat $kind_nets(B) $kind_nets(C)] {
            if {$net ni $left} {
                lappend left $net
            }
        }
        set right {}
        foreach net [concat $kind_nets(E) VSS] {
            if {$net ni $left && $net ni $right} {
                lappend right $net
            }
        }
    }

    # x and y plan
    set height [expr {($row_count - 1) * $py + 7.11}]
    set y_bottom [group_bottom $y_edge $side $height]
    set cx0 [expr {$x + [llength $left] * 1.2 + 1.35 + 3.35}]
    set cy_bottom [expr {$y_bottom + 3.33}]
    set ring_x1 [expr {$cx0 - 3.15}]
    set ring_x2 [expr {$cx0 + ($columns - 1) * $px + 3.15}]
    set ring_y1 [expr {$cy_bottom - 3.13}]
    set ring_y2 [expr {$cy_bottom + ($row_count - 1) * $py + 3.58}]
    set i 0
    foreach net $left {
        set west_x($net) [expr {$ring_x1 - 1.1 - $i * 1.2}]
        set ys(west,$net) {}
        incr i
    }
    set i 0
    foreach net $right {
        set east_x($net) [expr {$ring_x2 + 1.1 + $i * 1.2}]
        set ys(east,$net) {}
        incr i
    }

    # substrate ties
    set bands {}
    for {set k 0} {$k <= $columns} {incr k} {
        set xb [expr {$ring_x1 + $k * $px}]
        lappend bands [expr {$k == 0 ? $xb : $xb - 0.5}] $ring_y1 \
            [expr {$k == $columns ? $xb : $xb + 0.5}] $ring_y2
    }
    for {set k 0} {$k <= $row_count} {incr k} {
        set yb [expr {$k == 0 ? $ring_y1 : $cy_bottom + ($k - 1) * $py + 3.58}]
        lappend bands $ring_x1 [expr {$k == 0 ? $yb : $yb - 0.5}] \
            $ring_x2 [expr {$k == 0 ? $yb + 0.5 : ($k == $row_count ? $yb : $yb + 0.5)}]
    }
    foreach {x1 y1 x2 y2} $bands {
        rect ptap $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} $bands {
        npn_tie $x1 $y1 $x2 $y2
    }

    # devices, rows top down
    set j [expr {$row_count - 1}]
    foreach row $rows {
        set cy [expr {$cy_bottom + $j * $py}]

        # each terminal's nets in this row, at most two, in the group's order
        foreach kind {C B E} index {0 1 2} {
            set present {}
            foreach letter [split $row ""] {
                if {$letter ne "d"} {
                    lappend present [lindex [dict get $nets $letter] $index]
                }
            }
            set row_nets($kind) {}
            foreach net $kind_nets($kind) {
                if {$net in $present} {
                    lappend row_nets($kind) $net
                }
            }
            if {[llength $row_nets($kind)] > 2} {
                error "npn group $rows: more than two $kind nets in one row"
            }
        }

        set reach [dict create]
        for {set i 0} {$i < $columns} {incr i} {
            set letter [string index $row $i]
            set cx [expr {$cx0 + $i * $px}]
            box ${cx}um ${cy}um ${cx}um ${cy}um
            getcell npn13G2 child 0 0
            if {$letter eq "d"} {
                # dummy: collector and base strips to the ring, emitter across to it
                rect metal1 [expr {$cx - 0.5}] [expr {$cy + 1.0}] [expr {$cx + 0.5}] [expr {$cy + 3.3}]
                rect metal1 [expr {$cx - 0.5}] [expr {$cy - 2.85}] [expr {$cx + 0.5}] [expr {$cy - 1.0}]
                rect metal2 [expr {$cx - 0.7}] [expr {$cy - 0.2}] [expr {$cx + 3.05}] [expr {$cy + 0.2}]
                rect via1 [expr {$cx + 2.8}] [expr {$cy - 0.1}] [expr {$cx + 3.0}] [expr {$cy + 0.1}]
                continue
            }
            foreach kind {C B E} net [dict get $nets $letter] {
                set index [lsearch $row_nets($kind) $net]
                set ty [expr {$cy + [lindex [dict get $::npn_tracks $kind] $index]}]
                dict lappend reach [list $kind $net $ty] $cx
                switch $kind {
                    C {
                        rect metal2 [expr {$cx - 0.45}] [expr {$cy + 1.0}] [expr {$cx + 0.45}] [expr {$ty + 0.35}]
                        rect via1 [expr {$cx - 0.4}] [expr {$cy + 1.04}] [expr {$cx + 0.4}] [expr {$cy + 1.24}]
                    }
                    B {
                        rect metal2 [expr {$cx - 0.45}] [expr {$ty - 0.35}] [expr {$cx + 0.45}] [expr {$cy - 1.0}]
                        rect via1 [expr {$cx - 0.4}] [expr {$cy - 1.23}] [expr {$cx + 0.4}] [expr {$cy - 1.03}]
                    }
                }
                rect via2 [expr {$cx - 0.2}] [expr {$ty - 0.15}] [expr {$cx + 0.2}] [expr {$ty + 0.15}]
            }
        }

        # row tracks out to their columns
        dict for {track xs} $reach {
            lassign $track kind net ty
            set half [expr {$kind eq "E" ? 0.25 : 0.3}]
            set x_min [tcl::mathfunc::min {*}$xs]
            set x_max [tcl::mathfunc::max {*}$xs]
            if {$net in $left && ($net ni $right || $x_min + $x_max < $ring_x1 + $ring_x2)} {
                band [expr {$west_x($net) - 0.35}] [expr {$x_max + 0.5}] $ty $half
                lappend ys(west,$net) $ty
            } else {
                band [expr {$x_min - 0.5}] [expr {$east_x($net) + 0.35}] $ty $half
                lappend ys(east,$net) $ty
            }
        }
        incr j -1
    }

    # ring to its VSS column on Metal1 along the bottom band
    set tie_y [expr {$ring_y1 + 0.25}]
    if {"VSS" in $left} {
        set tie_x $west_x(VSS)
        rect metal1 [expr {$tie_x - 0.3}] [expr {$tie_y - 0.16}] [expr {$ring_x1 + 0.3}] [expr {$tie_y + 0.16}]
        lappend ys(west,VSS) $tie_y
    } else {
        set tie_x $east_x(VSS)
        rect metal1 [expr {$ring_x2 - 0.3}] [expr {$tie_y - 0.16}] [expr {$tie_x + 0.3}] [expr {$tie_y + 0.16}]
        lappend ys(east,VSS) $tie_y
    }
    stack {via1 via2} [expr {$tie_x - 0.2}] [expr {$tie_y - 0.13}] [expr {$tie_x + 0.2}] [expr {$tie_y + 0.13}]

    foreach net $left {
        if {[llength $ys(west,$net)] > 0} {
            column $net $west_x($net) $ys(west,$net)
        }
    }
    set x_end [expr {$ring_x2 + 0.2}]
    foreach net $right {
        if {[llength $ys(east,$net)] > 0} {
            column $net $east_x($net) $ys(east,$net)
        }
        set x_end [expr {max($x_end, $east_x($net) + 0.3)}]
    }
    return $x_end
}

# Thin-oxide PMOS pairs

# Units of two fingers, sources on the outer columns, in their own NWell
# with an ntap ring on the common source. Source and drain bands run below
# the ring and gate bands above it. A dummy has its gate strapped to its
# outer source column and every column on the source band.
proc thin_pair {x y_edge side type w l units nets} {
    lassign $nets source drain_a gate_a drain_b gate_b
    set params [mos_params $type $w $l 2 top]
    lassign [device_size $type $params] unit_w unit_h
    set unit_gap 0.6
    set count [string length $units]
    set row_w [expr {$count * ($unit_w + $unit_gap) - $unit_gap}]

    # y plan, bottom up: drain B, drain A and source bands, ring, units,
    # ring, gate bands A and B
    set height [expr {$unit_h + 10.8}]
    set y0 [group_bottom $y_edge $side $height]
    set band_drain_b [expr {$y0 + 0.4}]
    set band_drain_a [expr {$y0 + 1.8}]
    set band_source [expr {$y0 + 3.2}]
    set ring_y1 [expr {$y0 + 4.2}]
    set unit_y [expr {$ring_y1 + 2.0}]
    set unit_top [expr {$unit_y + $unit_h}]
    set ring_y2 [expr {$unit_top + 2.0}]
    set band_gate_a [expr {$ring_y2 + 1.2}]
    set band_gate_b [expr {$ring_y2 + 2.6}]

    # x plan: ring, units, columns on the right
    set ring_x1 [expr {$x + 0.6}]
    set ring_x2 [expr {$ring_x1 + $row_w + 4.0}]
    # columns: the gates side by side, then the source, then the drains
    set net_x0 [expr {$ring_x2 + 1.9}]
    set group_nets {}
    foreach net [list $gate_a $gate_b $source $drain_a $drain_b] {
        if {$net ni $group_nets} {
            lappend group_nets $net
        }
    }
    set i 0
    foreach net $group_nets {
        set net_x($net) [expr {$net_x0 + $i * 1.2}]
        set ys($net) {}
        incr i
    }

    # well and ring
    rect nwell [expr {$ring_x1 - 0.6}] [expr {$ring_y1 - 0.6}] [expr {$ring_x2 + 0.6}] [expr {$ring_y2 + 0.6}]
    tap_band ntap $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.0}]
    tap_band ntap $ring_x1 [expr {$ring_y2 - 1.0}] $ring_x2 $ring_y2
    tap_band ntap $ring_x1 $ring_y1 [expr {$ring_x1 + 1.0}] $ring_y2
    tap_band ntap [expr {$ring_x2 - 1.0}] $ring_y1 $ring_x2 $ring_y2
    set tie_x [expr {$ring_x1 + 0.5}]
    set tie_y [expr {$ring_y1 + 0.5}]
    stack via1 [expr {$tie_x - 0.15}] [expr {$tie_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$tie_y + 0.15}]
    rect metal2 [expr {$tie_x - 0.2}] [expr {$band_source - 0.3}] [expr {$tie_x + 0.2}] [expr {$tie_y + 0.2}]
    rect via2 [expr {$tie_x - 0.15}] [expr {$band_source - 0.15}] [expr {$tie_x + 0.15}] [expr {$band_source + 0.15}]

    # units, columns dropped to their bands
    set x [expr {$ring_x1 + 2.0}]
    foreach unit [split $units ""] {
        set bbox [place $type $params $x $unit_y]
        lassign $bbox bx1 by1 bx2 by2
        switch $unit {
            A {
                set drain_y $band_drain_a
                gate_stub $bbox 2 $l top [expr {$band_gate_a + 0.4}]
            }
            B {
                set drain_y $band_drain_b
                gate_stub $bbox 2 $l top [expr {$band_gate_b + 0.4}]
            }
            default {
                set drain_y $band_source
                set sx [column_x $bbox $l 2 0]
                rect metal1 [expr {$sx - 0.15}] [expr {$by2 - 0.48}] [expr {$sx + 0.15}] [expr {$by2 - 0.07}]
            }
        }
        for {set k 0} {$k <= 2} {incr k} {
            set cx [column_x $bbox $l 2 $k]
            set y_band [expr {$k == 1 ? $drain_y : $band_source}]
            rect metal2 [expr {$cx - 0.1}] [expr {$y_band - 0.3}] [expr {$cx + 0.1}] [expr {$unit_y + 1.0}]
            rect via2 [expr {$cx - 0.1}] [expr {$y_band - 0.2}] [expr {$cx + 0.1}] [expr {$y_band + 0.2}]
        }
        set x [expr {$bx2 + $unit_gap}]
    }

    # bands out to their columns
    foreach net [list $source $drain_a $drain_b] y [list $band_source $band_drain_a $band_drain_b] {
        band [expr {$ring_x1 - 0.2}] [expr {$net_x($net) + 0.35}] $y 0.4
        lappend ys($net) $y
    }
    foreach net [list $gate_a $gate_b] y [list $band_gate_a $band_gate_b] {
        band [expr {$ring_x1 + 1.0}] [expr {$net_x($net) + 0.35}] $y 0.4
        lappend ys($net) $y
    }
    foreach net $group_nets {
        column $net $net_x($net) $ys($net)
    }
    return [expr {$net_x([lindex $group_nets end]) + 0.3}]
}

# MOS rows

# Devices of one type side by side in one ring, in the order of the units
# string, each letter {w l nf {D G S}} with nf fingers of w. Sources and
# drains reach bands on the channel side of the ring and gates bands on the
# far side, so a lower row is drawn upside down. An NMOS row has a ptap
# ring, a PMOS row its own NWell with an ntap ring, and the ring is tied to
# the body net. A dummy is a letter with every terminal on the body net.
proc mos_row {x y_edge side type body units devices} {
    set unit_gap 1.0
    set flip [expr {$side eq "lower"}]

    # band nets in order of use
    set sd_nets {}
    set gate_nets {}
    set row_w [expr {-$unit_gap}]
    set unit_h 0
    set contacts [expr {$flip ? "bottom" : "top"}]
    foreach unit [split $units ""] {
        lassign [dict get $devices $unit] w l nf nets
        lassign $nets drain gate source
        foreach net [list $source $drain] {
            if {$net ni $sd_nets} {
                lappend sd_nets $net
            }
        }
        if {$gate ni $gate_nets} {
            lappend gate_nets $gate
        }
        lassign [device_size $type [mos_params $type $w $l $nf $contacts]] unit_w height
        set row_w [expr {$row_w + $unit_w + $unit_gap}]
        set unit_h [expr {max($unit_h, $height)}]
    }
    if {$body ni $sd_nets} {
        lappend sd_nets $body
    }

    # y plan, from the channel side: source and drain bands, ring, units,
    # ring, gate bands
    set near_nets [expr {$flip ? $gate_nets : $sd_nets}]
    set far_nets [expr {$flip ? $sd_nets : $gate_nets}]
    set height [expr {1.4 * ([llength $sd_nets] + [llength $gate_nets]) + $unit_h + 4.2}]
    set y0 [group_bottom $y_edge $side $height]
    set ring_y1 [expr {$y0 + 1.4 * [llength $near_nets]}]
    set unit_y [expr {$ring_y1 + 2.0}]
    set ring_y2 [expr {$unit_y + $unit_h + 2.0}]
    set i 0
    foreach net $near_nets {
        set band_y($net) [expr {$y0 + 0.4 + 1.4 * $i}]
        incr i
    }
    set i 0
    foreach net $far_nets {
        set band_y(far,$net) [expr {$ring_y2 + 1.2 + 1.4 * $i}]
        incr i
    }
    foreach net $sd_nets {
        set sd_y($net) [expr {$flip ? $band_y(far,$net) : $band_y($net)}]
    }
    foreach net $gate_nets {
        set gate_y($net) [expr {$flip ? $band_y($net) : $band_y(far,$net)}]
    }

    # x plan: ring, units, columns on the right
    set ring_x1 [expr {$x + 0.6}]
    set ring_x2 [expr {$ring_x1 + $row_w + 4.0}]
    set group_nets {}
    foreach net [concat $sd_nets $gate_nets] {
        if {$net ni $group_nets} {
            lappend group_nets $net
        }
    }
    set i 0
    foreach net $group_nets {
        set net_x($net) [expr {$ring_x2 + 1.9 + $i * 1.2}]
        set ys($net) {}
        incr i
    }

    # ring, tied to the body band at its corner on that side
    set tap [expr {[string match *pmos $type] ? "ntap" : "ptap"}]
    if {$tap eq "ntap"} {
        rect nwell [expr {$ring_x1 - 0.6}] [expr {$ring_y1 - 0.6}] [expr {$ring_x2 + 0.6}] [expr {$ring_y2 + 0.6}]
    }
    tap_band $tap $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.0}]
    tap_band $tap $ring_x1 [expr {$ring_y2 - 1.0}] $ring_x2 $ring_y2
    tap_band $tap $ring_x1 $ring_y1 [expr {$ring_x1 + 1.0}] $ring_y2
    tap_band $tap [expr {$ring_x2 - 1.0}] $ring_y1 $ring_x2 $ring_y2
    set tie_x [expr {$ring_x1 + 0.5}]
    set tie_y [expr {$flip ? $ring_y2 - 0.5 : $ring_y1 + 0.5}]
    stack via1 [expr {$tie_x - 0.15}] [expr {$tie_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$tie_y + 0.15}]
    rect metal2 [expr {$tie_x - 0.2}] [expr {min($sd_y($body), $tie_y) - 0.3}] [expr {$tie_x + 0.2}] [expr {max($sd_y($body), $tie_y) + 0.3}]
    rect via2 [expr {$tie_x - 0.15}] [expr {$sd_y($body) - 0.15}] [expr {$tie_x + 0.15}] [expr {$sd_y($body) + 0.15}]

    # units: contact columns to their bands, the gate bar to its band
    # The thick PMOS has its gate contacts further in from its cell's edge.
    set bar_inset [expr {$type eq "sg13_hv_pmos" ? 0.48 : 0.23}]
    set x [expr {$ring_x1 + 2.0}]
    foreach unit [split $units ""] {
        lassign [dict get $devices $unit] w l nf nets
        lassign $nets drain gate source
        set bbox [place $type [mos_params $type $w $l $nf $contacts] $x $unit_y]
        lassign $bbox bx1 by1 bx2 by2
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [column_x $bbox $l $nf $k]
            set y_band $sd_y([expr {$k % 2 ? $drain : $source}])
            if {$flip} {
                rect metal2 [expr {$cx - 0.1}] [expr {$by2 - 1.0}] [expr {$cx + 0.1}] [expr {$y_band + 0.3}]
            } else {
                rect metal2 [expr {$cx - 0.1}] [expr {$y_band - 0.3}] [expr {$cx + 0.1}] [expr {$by1 + 1.0}]
            }
            rect via2 [expr {$cx - 0.1}] [expr {$y_band - 0.2}] [expr {$cx + 0.1}] [expr {$y_band + 0.2}]
        }
        set gx1 [expr {[column_x $bbox $l $nf 0] + 0.1}]
        set gx2 [expr {[column_x $bbox $l $nf $nf] - 0.1}]
        if {$flip} {
            set strip_edge [expr {$gate_y($gate) - 0.4}]
            rect metal1 $gx1 [expr {$by1 - 0.6}] $gx2 [expr {$by1 + $bar_inset}]
            stack via1 [expr {$gx1 + 0.1}] [expr {$by1 - 0.5}] [expr {$gx2 - 0.1}] [expr {$by1 - 0.2}]
            rect metal2 [expr {$gx1 + 0.04}] $strip_edge [expr {$gx2 - 0.04}] [expr {$by1 - 0.14}]
            rect via2 [expr {$gx1 + 0.04}] [expr {$strip_edge + 0.1}] [expr {$gx2 - 0.04}] [expr {$strip_edge + 0.7}]
        } else {
            set strip_edge [expr {$gate_y($gate) + 0.4}]
            rect metal1 $gx1 [expr {$by2 - $bar_inset}] $gx2 [expr {$by2 + 0.6}]
            stack via1 [expr {$gx1 + 0.1}] [expr {$by2 + 0.2}] [expr {$gx2 - 0.1}] [expr {$by2 + 0.5}]
            rect metal2 [expr {$gx1 + 0.04}] [expr {$by2 + 0.14}] [expr {$gx2 - 0.04}] $strip_edge
            rect via2 [expr {$gx1 + 0.04}] [expr {$strip_edge - 0.7}] [expr {$gx2 - 0.04}] [expr {$strip_edge - 0.1}]
        }
        set x [expr {$bx2 + $unit_gap}]
    }

    # bands out to their columns
    foreach net $sd_nets {
        band [expr {$ring_x1 - 0.2}] [expr {$net_x($net) + 0.35}] $sd_y($net) 0.4
        lappend ys($net) $sd_y($net)
    }
    foreach net $gate_nets {
        band [expr {$ring_x1 + 1.0}] [expr {$net_x($net) + 0.35}] $gate_y($net) 0.4
        lappend ys($net) $gate_y($net)
    }
    foreach net $group_nets {
        column $net $net_x($net) $ys($net)
    }
    return [expr {$net_x([lindex $group_nets end]) + 0.3}]
}

# Folded rppd

# Segments side by side in series, joined by Metal2 at alternate ends,
# starting at the channel side. LVS merges them into one resistor of the
# whole length, and every segment adds its two heads in simulation.
proc resistor_chain {x y_edge side w l segments nets} {
    lassign $nets first last
    set params [list w $w l $l bar 0]
    lassign [device_size rppd $params] seg_w seg_h
    set pitch [expr {$seg_w + 1.0}]
    set y0 [group_bottom $y_edge $side $seg_h]
    set start [expr {$side eq "lower" ? 1 : -1}]

    set heads {}
    for {set i 0} {$i < $segments} {incr i} {
        lassign [place rppd $params [expr {$x + 1.6 + $i * $pitch}] $y0] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        lappend heads [list $xc [expr {$yc + $start * ($l / 2.0 + 0.24)}] [expr {$yc - $start * ($l / 2.0 + 0.24)}]]
    }

    # segment i leaves by its far end when i is even
    for {set i 0} {$i < $segments - 1} {incr i} {
        lassign [lindex $heads $i] xa near_y far_y
        set xb [lindex $heads [expr {$i + 1}] 0]
        set hy [expr {$i % 2 ? $near_y : $far_y}]
        rect metal2 [expr {$xa - 0.43}] [expr {$hy - 0.185}] [expr {$xb + 0.43}] [expr {$hy + 0.185}]
    }

    # ends out to a column on each side
    lassign [lindex $heads 0] xa first_y
    set first_x [expr {$x + 0.3}]
    lassign [lindex $heads end] xb near_y far_y
    set last_y [expr {$segments % 2 ? $far_y : $near_y}]
    set last_x [expr {$xb + $seg_w / 2.0 + 1.3}]
    foreach net [list $first $last] xh [list $xa $xb] hy [list $first_y $last_y] xc [list $first_x $last_x] {
        rect metal2 [expr {min($xh, $xc) - 0.43}] [expr {$hy - 0.185}] [expr {max($xh, $xc) + 0.43}] [expr {$hy + 0.185}]
        stack via2 [expr {$xc - 0.2}] [expr {$hy - 0.15}] [expr {$xc + 0.2}] [expr {$hy + 0.15}]
        column $net $xc [list $hy]
    }
    return [expr {$last_x + 0.3}]
}

# MIM plates

# Top plate on a TopMetal1 tab and bottom plate on a Metal5 tab, both toward
# the channel, each down a via stack to its column.
proc bias_plate {x y_edge side size nets} {
    lassign $nets top_net bottom_net
    set params [list w $size l $size]
    lassign [device_size cap_cmim $params] width height
    set dir [expr {$side eq "lower" ? 1 : -1}]
    lassign [place cap_cmim $params $x [expr {[group_bottom $y_edge $side [expr {$height + 4.0}]] + ($dir > 0 ? 0 : 4.0)}]] x1 y1 x2 y2
    set edge [expr {$dir > 0 ? $y2 : $y1}]
    set stack_y [expr {$edge + 2.2 * $dir}]

    set tab_x [expr {$x2 - 2.44}]
    rect metal6 $tab_x [expr {$stack_y + 0.6 * $dir}] [expr {$tab_x + 1.64}] [expr {$edge - 1.8 * $dir}]
    stack {via3 via4 via5} [expr {$tab_x + 0.4}] [expr {$stack_y - 0.4}] [expr {$tab_x + 1.24}] [expr {$stack_y + 0.4}]
    column $top_net [expr {$tab_x + 0.82}] [list $stack_y]

    rect metal5 [expr {$x1 + 0.2}] [expr {$edge - 0.5 * $dir}] [expr {$x1 + 1.4}] [expr {$stack_y + 0.6 * $dir}]
    stack {via3 via4} [expr {$x1 + 0.3}] [expr {$stack_y - 0.4}] [expr {$x1 + 1.3}] [expr {$stack_y + 0.4}]
    column $bottom_net [expr {$x1 + 0.8}] [list $stack_y]
    return [expr {$x2 + 0.5}]
}

# One side's groups from x; returns the x after the last
proc bias_groups {table x y_edge side} {
    foreach {kind name shape nets} $table {
        switch $kind {
            npn {
                set x [npn_group $x $y_edge $side $shape $nets]
            }
            pair {
                set x [thin_pair $x $y_edge $side {*}$shape $nets]
            }
            mos {
                set x [mos_row $x $y_edge $side {*}$shape $nets]
            }
            chain {
                set x [resistor_chain $x $y_edge $side {*}$shape $nets]
            }
            plate {
                set x [bias_plate $x $y_edge $side $shape $nets]
            }
            default {
                error "bias group $name: unknown kind $kind"
            }
        }
        set x [expr {$x + 2.0}]
    }
    return $x
}

# Sense block

# The tap plates sit on the LP tap ports and their sense nets go no further
# than the block: each one ends on its divider plate, its resistor from LG
# and its peak follower. The P and N halves are mirror images about the
# pair's centre line and a VSS spine runs between them. The block's other
# nets take a small channel of their own above the followers, which joins
# the main channel at its east end.
proc sense_block {pad_p pad_n x_west} {
    set centre [expr {([lindex $pad_p 0] + [lindex $pad_p 2] + [lindex $pad_n 0] + [lindex $pad_n 2]) / 4.0}]
    set y0 [lindex $pad_p 3]

    # tap plates right over the ports, on TopMetal1 tabs from the straps
    set params [list w $::sense_tap_plate l $::sense_tap_plate]
    lassign [device_size cap_cmim $params] tap_w tap_h
    foreach pad [list $pad_p $pad_n] side {-1 1} {
        lassign $pad x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set tap_box($side) [place cap_cmim $params [expr {$xc - $tap_w / 2.0}] [expr {$y2 + 2.0}]]
        rect metal6 [expr {$xc - 0.82}] [expr {$y2 - 1.0}] [expr {$xc + 0.82}] [expr {[lindex $tap_box($side) 1] + 1.8}]
    }

    # divider plates above them, shifted out, bottom plates to the spine
    set params [list w $::sense_plate l $::sense_plate]
    lassign [device_size cap_cmim $params] plate_w plate_h
    set plate_y [expr {[lindex $tap_box(-1) 3] + 2.5}]
    set node_y [expr {$plate_y + $plate_h / 2.0}]
    foreach side {-1 1} {
        set inner [expr {$centre + $side * $::sense_spine_clearance}]
        set x [expr {$side < 0 ? $inner - $plate_w : $inner}]
        set plate_box($side) [place cap_cmim $params $x $plate_y]
        set tab [expr {$inner + $side * 0.8}]
        rect metal5 [expr {min($tab, $centre) - 0.6}] [expr {$node_y - 0.6}] [expr {max($tab, $centre) + 0.6}] [expr {$node_y + 0.6}]
    }

    # sense nodes: one stack on the resistor's lower head joins the tap
    # plate's bottom plate (Metal5), the divider plate's top plate
    # (TopMetal1) and the follower's column (Metal4)
    lassign $::sense_resistor res_w res_l
    set params [list w $res_w l $res_l bar 0]
    lassign [device_size rppd $params] res_cell_w res_cell_h
    set half_array [expr {[string length [lindex $::sense_followers 0]] * [lindex $::npn_pitch 0] / 2.0}]
    set outer_columns [tcl::mathfunc::max {*}[lmap {side nets} $::sense_follower_sides {llength $nets}]]
    set node_offset [expr {$half_array + 1.1 + 1.2 * $outer_columns + 0.3}]
    foreach side {-1 1} {
        set node_x($side) [expr {$centre + $side * $node_offset}]
        set x $node_x($side)
        lassign $tap_box($side) tx1 ty1 tx2 ty2
        set tap_y [expr {($ty1 + $ty2) / 2.0}]
        set tap_edge [expr {$side < 0 ? $tx1 + 1.4 : $tx2 - 1.4}]
        rect metal5 [expr {min($x, $tap_edge) - 0.6}] [expr {$tap_y - 0.6}] [expr {max($x, $tap_edge) + 0.6}] [expr {$tap_y + 0.6}]
        rect metal5 [expr {$x - 0.6}] [expr {$tap_y - 0.6}] [expr {$x + 0.6}] [expr {$node_y + 0.6}]
        lassign $plate_box($side) bx1 by1 bx2 by2
        set plate_edge [expr {$side < 0 ? $bx1 + 2.0 : $bx2 - 2.0}]
        rect metal6 [expr {min($x, $plate_edge) - 0.8}] [expr {$node_y - 0.82}] [expr {max($x, $plate_edge) + 0.8}] [expr {$node_y + 0.82}]

        set res_y [expr {$node_y + $res_l / 2.0 + 0.24 - $res_cell_h / 2.0}]
        place rppd $params [expr {$x - $res_cell_w / 2.0}] $res_y
        set head_high($side) [expr {$node_y + $res_l + 0.48}]
        stack via2 [expr {$x - 0.2}] [expr {$node_y - 0.15}] [expr {$x + 0.2}] [expr {$node_y + 0.15}]
        stack {via3 via4 via5} [expr {$x - 0.42}] [expr {$node_y - 0.4}] [expr {$x + 0.42}] [expr {$node_y + 0.4}]
        stack {via2 via3} [expr {$x - 0.2}] [expr {$head_high($side) - 0.15}] [expr {$x + 0.2}] [expr {$head_high($side) + 0.15}]
    }

    # the block's own channel, clear of the LG stacks on the resistors
    set array_height [expr {([llength $::sense_followers] - 1) * [lindex $::npn_pitch 1] + 7.11}]
    set array_top [expr {$plate_y + $plate_h + 2.0 + $array_height}]
    set y_local [expr {max($array_top + 3.4, $head_high(-1) + 1.0)}]
    array set main_track [array get ::track]
    array set main_reach [array get ::track_reach]
    array unset ::track
    array unset ::track_reach
    set i 0
    foreach net $::sense_nets {
        set ::track($net) [expr {$y_local + 0.6 + $i * 1.2}]
        incr i
    }
    set y_local_upper [expr {$y_local + 0.6 + ($i - 1) * 1.2 + 3.8}]

    # followers, the sense columns run down to their nodes under the plates
    # and both stop at the same height
    set ::group_columns {}
    set west_columns [llength [dict get $::sense_follower_sides west]]
    npn_group [expr {$centre - $half_array - 1.2 * $west_columns - 1.55}] $array_top lower \
        $::sense_followers $::sense_follower_nets $::sense_follower_sides
    set sense_top [expr {max([lindex [dict get $::group_columns LSP] 2], [lindex [dict get $::group_columns LSN] 2])}]
    foreach side {-1 1} net {LSP LSN} {
        set column_x [lindex [dict get $::group_columns $net] 0]
        set x $node_x($side)
        rect metal4 [expr {min($x, $column_x) - 0.42}] [expr {$node_y - 0.4}] \
            [expr {max($x, $column_x) + 0.42}] [expr {$node_y + 0.4}]
        metal_run $net $column_x [expr {$node_y - 0.4}] [expr {$sense_top + 0.3}] 0.3
        riser LG $x $head_high($side)
    }

    # VSS spine between the halves, up to the followers' ring
    set ring_y [expr {$array_top - $array_height + 0.45}]
    rect metal5 [expr {$centre - 0.6}] [expr {$node_y - 0.6}] [expr {$centre + 0.6}] [expr {$ring_y + 0.4}]
    rect metal1 [expr {$centre - 0.4}] [expr {$ring_y - 0.16}] [expr {$centre + 0.4}] [expr {$ring_y + 0.16}]
    stack {via1 via2 via3 via4} [expr {$centre - 0.3}] [expr {$ring_y - 0.13}] [expr {$centre + 0.3}] [expr {$ring_y + 0.13}]

    # bleeds and hold plates above the channel
    bias_groups $::sense_groups_upper [expr {$x_west + 1.0}] $y_local_upper upper

    # the channel's west end rises from the main tracks
    set i 0
    foreach net $::sense_nets {
        set bus_x($net) [expr {$x_west + 1.0 + $i * 1.2}]
        set local_y($net) $::track($net)
        lappend ::track_reach($net) $bus_x($net)
        incr i
    }
    draw_tracks $::sense_nets
    array unset ::track
    array unset ::track_reach
    array set ::track [array get main_track]
    array set ::track_reach [array get main_reach]
    foreach net $::sense_nets {
        set x $bus_x($net)
        set ty [track_y $net]
        lappend ::track_reach($net) $x
        metal_run $net $x [expr {$ty - 0.3}] [expr {$local_y($net) + 0.3}] 0.3
        stack via3 [expr {$x - 0.2}] [expr {$ty - 0.15}] [expr {$x + 0.2}] [expr {$ty + 0.15}]
        stack via3 [expr {$x - 0.2}] [expr {$local_y($net) - 0.15}] [expr {$x + 0.2}] [expr {$local_y($net) + 0.15}]
    }
}

proc draw_bias {x0 y_top y_top_b} {
    # channel
    set y_channel [expr {$y_top + 3.4}]
    set i 0
    foreach entry $::bias_nets {
        foreach net $entry {
            set ::track($net) [expr {$y_channel + 0.6 + $i * 1.2}]
        }
        incr i
    }
    set y_upper [expr {$y_channel + 0.6 + ($i - 1) * 1.2 + 3.8}]

    # drops to the south rails; the LP gate lines drop at the LP end, so
    # that their rails stay short whatever the bias holds
    set x [expr {$x0 + 1.0}]
    foreach net $::rail_nets {
        if {$net in {GLP_P GLP_N}} {
            continue
        }
        rail_drop $net $x
        set x [expr {$x + 2.0}]
    }

    # lower side A
    set x_a [expr {$x + 2.0}]
    set x $x_a
    foreach {name type w l nf nets} $::bias_lower_a {
        if {$type eq "gap"} {
            set x [expr {$x + $w}]
            continue
        }
        set x [bias_mos $x $y_top lower $type $w $l $nf $nets]
    }
    set x_a2 $x
    tap_band ptap [expr {$x_a - 1.5}] [expr {$y_top + 1.2}] $x_a2 [expr {$y_top + 2.2}]
    tap_band ptap [expr {$x_a - 1.5}] [expr {$y_top - 23.0}] $x_a2 [expr {$y_top - 22.0}]
    stack via1 [expr {$x_a - 1.3}] [expr {$y_top + 1.45}] [expr {$x_a - 0.9}] [expr {$y_top + 1.95}]
    drop [expr {$x_a - 1.1}] [expr {$y_top + 1.7}] VSS 0.2

    # groups below the channel after side A, and above it after the caps
    set x_lower [bias_groups $::bias_groups_lower [expr {$x_a2 + 4.0}] $y_top lower]
    set x_upper [bias_groups $::bias_groups_upper [expr {$x_a + 62.0}] $y_upper upper]

    # upper side: PMOS in one well with an ntap ring, then the resistors
    set x_p [expr {max($x_a2 + 4.0, $x_upper)}]
    set x [expr {$x_p + 3.0}]
    set top $y_upper
    foreach {name type w l nf nets} $::bias_upper {
        set x [bias_mos $x $y_upper upper $type $w $l $nf $nets]
        set top [expr {max($top, $y_upper + [lindex [device_size $type [mos_params $type $w $l $nf bottom]] 1])}]
    }
    set x_p2 [expr {$x + 1.0}]
    set ring [list [expr {$x_p}] [expr {$y_upper - 2.6}] $x_p2 [expr {$top + 2.6}]]
    lassign $ring rx1 ry1 rx2 ry2
    rect nwell [expr {$rx1 - 0.6}] [expr {$ry1 - 0.6}] [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]
    tap_band ntap $rx1 $ry1 $rx2 [expr {$ry1 + 1.0}]
    tap_band ntap $rx1 [expr {$ry2 - 1.0}] $rx2 $ry2
    tap_band ntap $rx1 $ry1 [expr {$rx1 + 1.0}] $ry2
    tap_band ntap [expr {$rx2 - 1.0}] $ry1 $rx2 $ry2
    stack via1 [expr {$rx1 + 0.3}] [expr {$ry1 + 0.3}] [expr {$rx1 + 0.7}] [expr {$ry1 + 0.7}]
    drop [expr {$rx1 + 0.5}] [expr {$ry1 + 0.5}] VDD 0.2

    # groups over the well, then the resistors; one that would reach them
    # waits until they end
    set y_over [expr {$ry2 + 2.0}]
    set ::riser_layer metal5
    set x_over [bias_groups $::bias_groups_over_pmos [expr {$rx1 + 1.0}] $y_over upper]
    set ::riser_layer metal4
    set x [expr {$rx2 + 4.0}]
    foreach {name w l nets} $::bias_resistors {
        if {$y_upper + $l + 4.5 > $y_over} {
            set x [expr {max($x, $x_over + 2.0)}]
        }
        set x [bias_res $x $y_upper $w $l $nets]
    }

    # lower side B, the LP replica
    set x_b [expr {max($x + 4.0, $x_lower + 2.0)}]
    set x $x_b
    foreach {name type w l nf nets} $::bias_lower_b {
        set x [bias_mos $x $y_top_b lower $type $w $l $nf $nets]
    }
    tap_band ptap [expr {$x_b - 1.5}] [expr {$y_top_b + 1.2}] $x [expr {$y_top_b + 2.2}]
    stack via1 [expr {$x_b - 1.3}] [expr {$y_top_b + 1.45}] [expr {$x_b - 0.9}] [expr {$y_top_b + 1.95}]
    drop [expr {$x_b - 1.1}] [expr {$y_top_b + 1.7}] VSS 0.2
    rail_drop GLP_P [expr {$x + 2.0}]
    rail_drop GLP_N [expr {$x + 4.0}]
    set x_end [expr {$x + 6.0}]

    # loop compensation caps above side A, groups over them, 2 um in so
    # that the PTAT array's emitter column clears the VSS column of XLG
    bias_cap [expr {$x_a + 10.0}] [expr {$y_upper + 4.0}] 18 XHG
    bias_cap [expr {$x_a + 40.0}] [expr {$y_upper + 4.0}] 18 XLG
    set x_caps [bias_groups $::bias_groups_over_caps [expr {$x_a + 2.0}] [expr {$y_upper + 25.0}] upper]
    if {$x_caps > $x_a + 60.0} {
        error "the groups over the caps reach the upper groups"
    }
    return $x_end
}

# Each track only as long as its drops, drawn once the senses are in. Nets
# that share a track must not overlap on it.
proc draw_tracks {nets} {
    foreach entry $nets {
        set spans {}
        foreach net $entry {
            if {$net eq "-"} {
                continue
            }
            if {![info exists ::track_reach($net)]} {
                error "net $net has a track that nothing reaches"
            }
            set ty [track_y $net]
            set x1 [expr {[tcl::mathfunc::min {*}$::track_reach($net)] - 0.6}]
            set x2 [expr {[tcl::mathfunc::max {*}$::track_reach($net)] + 0.6}]
            foreach {other ox1 ox2} $spans {
                if {$x1 < $ox2 + 0.5 && $ox1 < $x2 + 0.5} {
                    error "nets $other and $net overlap on their shared track"
                }
            }
            lappend spans $net $x1 $x2
            rect metal3 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
        }
    }
}

# HP pair, bias, LP pair

set hp [draw_pair 0 $hp_cs_finger_w $hp_cs_fingers $hp_cg_finger_w $hp_cg_fingers $hp_bypass_plates left CGH]
set bias_x0 [expr {[dict get $hp feed_x] + 4.0}]
set bias_x1 [draw_bias $bias_x0 [cs_row_top $hp_cs_finger_w $hp_cs_fingers] [cs_row_top $lp_cs_finger_w $lp_cs_fingers]]
set lp_x0 [expr {$bias_x1 + 16.0}]
set lp [draw_pair $lp_x0 $lp_cs_finger_w $lp_cs_fingers $lp_cg_finger_w $lp_cg_fingers $lp_bypass_plates right VDD]

# CS gate lines down to their rails
foreach {pair p_net n_net} [list $hp GHP_P GHP_N $lp GLP_P GLP_N] {
    foreach {key net} [list gp_x $p_net gn_x $n_net] {
        set x [dict get $pair $key]
        set top [dict get $pair [expr {$key eq "gp_x" ? "gp_top" : "gn_top"}]]
        rect metal4 [expr {$x - 0.5}] [lindex $rail($net) 0] [expr {$x + 0.5}] $top
        stack via3 [expr {$x - 0.4}] [expr {[lindex $rail($net) 0] + 0.2}] [expr {$x + 0.4}] [expr {[lindex $rail($net) 1] - 0.2}]
    }
}

# south rails, each only as long as its connections, and their ports
set core_x1 [expr {[dict get $hp x1] - 5.0}]
set core_x2 [expr {[dict get $lp x2] + 5.0}]
set reach(VSS) [list $core_x1 $core_x2]
set reach(VDD) [list $core_x1 $core_x2]
set reach(GHP_P) [list [dict get $hp gp_x] $drop_x(GHP_P)]
set reach(GHP_N) [list [dict get $hp gn_x] $drop_x(GHP_N)]
set reach(GLP_P) [list $drop_x(GLP_P) [dict get $lp gp_x]]
set reach(GLP_N) [list $drop_x(GLP_N) [dict get $lp gn_x]]
foreach net {IREF EN MODE VBDH VBDL} {
    set reach($net) [list [expr {$drop_x($net) - 4.0}] $drop_x($net)]
}
set reach(CGH) [list [dict get $hp feed_x] $drop_x(CGH)]
foreach net $rail_nets {
    lassign $rail($net) y1 y2
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 1.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 1.0}]
    rect metal3 $x1 $y1 $x2 $y2
    if {$net ne "CGH"} {
        port_label $net metal3 $x1 $y1 [expr {$x1 + 2.0}] $y2
    }
}

# tap ports on TopMetal2
set tap_pads {}
foreach {pair key net} [list $hp dp_pad HPP $hp dn_pad HPN $lp dp_pad LPP $lp dn_pad LPN] {
    port_label $net metal7 {*}[dict get $pair $key]
    dict set tap_pads $net [dict get $pair $key]
}

# sense block, then the channel's tracks
sense_block [dict get $tap_pads LPP] [dict get $tap_pads LPN] $bias_x1
draw_tracks $bias_nets

select top cell
writeall force
gds write libpa_core_magic.gds
quit -noprompt
