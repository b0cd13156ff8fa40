# Largest terminal voltages of every kit MOS instance over a transient
source [file join [file dirname [info script]] wave.tcl]

set usage "usage: stress.tcl \[LISTING \[RAW\]\] (defaults stress.lst and stress.raw)"

# Terminal pairs judged for each kind. The HV bulk pairs are left out, the
# junctions being rated far above the supply.
set judged {
    lv {vgs {g s} vgd {g d} vds {d s} vgb {g b} vdb {d b} vsb {s b}}
    hv {vgs {g s} vgd {g d} vds {d s} vgb {g b}}
}

# Kit MOS instances of an expanded listing, as {instance kind d g s b}.
# The kit's subcircuits flatten to one N device that names the PSP model,
# for example "n.x1.xm.nsg13_lv_nmos d g s b x1.xm:sg13g2_lv_nmos_psp ...".
proc read_devices {file} {
    set file [wave::path $file]
    if {![file exists $file]} {
        error "missing listing $file"
    }
    set channel [open $file r]
    set devices {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        regsub {^\s*[0-9]+\s*:\s*} [string tolower $line] {} line
        set fields [regexp -all -inline {\S+} $line]
        if {![string match n* [lindex $fields 0]] || [llength $fields] < 6} {
            continue
        }
        set model [lindex $fields 5]
        if {[regexp {(?:^|:)sg13g2_(lv|hv)_[a-z]+_psp(?:_rf)?$} $model -> kind]} {
            set instance [lindex $fields 0]
            regexp {^n\.(.+)\.n[^.]+$} $instance -> instance
            lappend devices [list $instance $kind {*}[lrange $fields 1 4]]
        } elseif {[string match *psp* $model]} {
            close $channel
            error "$file line $line_number: MOS model $model is neither sg13g2_lv nor sg13g2_hv"
        }
    }
    close $channel
    foreach kind {lv hv} {
        if {[llength [lsearch -all -index 1 -exact $devices $kind]] == 0} {
            error "$file holds no sg13_$kind instance (write it with listing e)"
        }
    }
    return $devices
}

# Header of an ngspice raw file. Returns {format points names} with the
# node names as written inside v().
proc read_raw_header {channel file} {
    set names {}
    set points ""
    set count ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^(Binary|Values):\s*$} $line -> format]} {
            if {$points eq "" || $count eq "" || [llength $names] != $count} {
                error "$file has an incomplete header"
            }
            return [list [string tolower $format] $points $names]
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match *complex* $flags]} {
            error "$file holds complex data, not a transient"
        }
        regexp {^No\. Variables:\s*([0-9]+)} $line -> count
        regexp {^No\. Points:\s*([0-9]+)} $line -> points
        if {[regexp {^\s+[0-9]+\s+(\S+)\s+(\S+)} $line -> name type]} {
            set name [string tolower $name]
            regexp {^v\((.+)\)$} $name -> name
            lappend names $name
        }
    }
    error "$file is not an ngspice raw file"
}

# Streams the rows of a raw file to a command prefix, in blocks of rows
# given as one flat list.
proc read_raw_rows {channel file format points width consumer} {
    if {$format eq "binary"} {
        set block 2048
        for {set done 0} {$done < $points} {incr done $rows} {
            set rows [expr {min($block, $points - $done)}]
            set data [read $channel [expr {8 * $width * $rows}]]
            if {[string length $data] != 8 * $width * $rows} {
                error "$file is truncated after point [expr {$done + [string length $data] / (8 * $width)}] of $points"
            }
            binary scan $data q* values
            {*}$consumer $values $rows
        }
        return
    }
    set values [regexp -all -inline {\S+} [read $channel]]
    if {[llength $values] < $points * ($width + 1)} {
        error "$file is truncated ([llength $values] values for $points points)"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * ($width + 1)}]
        set row [lrange $values $first+1 [expr {$first + $width}]]
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$file point $point: non-numeric value '$value'"
            }
        }
        lappend rows {*}$row
    }
    {*}$consumer $rows $points
}

# Largest difference of every node pair over a block of rows.
proc track_pairs {values rows} {
    global columns pairs width largest when
    set starts [lmap r [lsearch -all [lrepeat $rows x] x] {expr {$r * $width}}]
    set times [lmap start $starts {lindex $values $start}]
    set nodes [lmap column $columns {lmap start $starts {lindex $values $start+$column}}]
    lappend nodes [lrepeat $rows 0.0]
    set k 0
    foreach pair $pairs {
        lassign $pair a b
        set high [lindex $largest $k]
        set at [lindex $when $k]
        foreach x [lindex $nodes $a] y [lindex $nodes $b] t $times {
            set difference [expr {abs($x - $y)}]
            if {$difference > $high} {
                set high $difference
                set at $t
            }
        }
        lset largest $k $high
        lset when $k $at
        incr k
    }
}

wave::main stress {
    lassign [wave::parse_args $argv {}] options requests files
    if {[llength $files] > 2 || [llength $requests] > 0} {
        error $usage
    }
    lassign [concat $files [lrange {stress.lst stress.raw} [llength $files] end]] listing raw
    set devices [read_devices $listing]

    set raw [wave::path $raw]
    if {![file exists $raw]} {
        error "missing raw file $raw"
    }
    set channel [open $raw r]
    fconfigure $channel -translation binary
    lassign [read_raw_header $channel $raw] format points names
    set width [llength $names]
    if {[lindex $names 0] ne "time"} {
        close $channel
        error "$raw is not a transient (first vector [lindex $names 0])"
    }

    # Node pairs to follow; the last entry of a row is ground
    set columns {}
    set slots {0 end gnd end}
    set pairs {}
    set pair_slots {}
    foreach device $devices {
        lassign $device instance kind d g s b
        foreach {label terminals} [dict get $judged $kind] {
            set ends {}
            foreach terminal $terminals {
                set node [set $terminal]
                if {![dict exists $slots $node]} {
                    set column [lsearch -exact $names $node]
                    if {$column < 0} {
                        close $channel
                        error "node $node ($terminal of $instance) is not in $raw"
                    }
                    dict set slots $node [llength $columns]
                    lappend columns $column
                }
                lappend ends [dict get $slots $node]
            }
            set key [lsort $ends]
            if {![dict exists $pair_slots $key]} {
                dict set pair_slots $key [llength $pairs]
                lappend pairs $ends
            }
        }
    }
    set pairs [lmap ends $pairs {lmap slot $ends {expr {$slot eq "end" ? [llength $columns] : $slot}}}]
    set largest [lrepeat [llength $pairs] 0.0]
    set when [lrepeat [llength $pairs] 0.0]
    try {
        read_raw_rows $channel $raw $format $points $width track_pairs
    } finally {
        close $channel
    }

    # Worst pair of each kind, first in listing order on a tie
    set worst {lv {-1} hv {-1}}
    foreach device $devices {
        lassign $device instance kind d g s b
        foreach {label terminals} [dict get $judged $kind] {
            set ends [lmap terminal $terminals {dict get $slots [set $terminal]}]
            set k [dict get $pair_slots [lsort $ends]]
            set value [lindex $largest $k]
            if {$value > [lindex [dict get $worst $kind] 0]} {
                dict set worst $kind [list $value $instance $label [lindex $when $k]]
            }
        }
    }
    wave::figure lv_max_v [lindex [dict get $worst lv] 0]
    wave::figure hv_max_v [lindex [dict get $worst hv] 0]
    foreach kind {lv hv} {
        lassign [dict get $worst $kind] value instance label time
        puts [format "note: worst %s %s %s = %.4g V at %.3f ns (%d %s instances)" $kind $instance $label \
            $value [expr {1e9 * $time}] [llength [lsearch -all -index 1 -exact $devices $kind]] $kind]
    }
}
