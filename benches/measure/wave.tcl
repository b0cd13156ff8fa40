# Shared reading and reduction of ngspice waveform tables

namespace eval wave {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Run folder and files

proc wave::folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

proc wave::path {name} {
    return [file join [folder] $name]
}

# Command line

# Splits argv into options (--key value), NAME=SPEC requests and plain words.
# Every option must be one of the keys of the defaults dictionary.
proc wave::parse_args {argv defaults} {
    set options $defaults
    set requests {}
    set words {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        if {[string match --* $arg]} {
            set key [string range $arg 2 end]
            if {![dict exists $defaults $key]} {
                error "unknown option $arg"
            }
            incr i
            if {$i >= [llength $argv]} {
                error "option $arg needs a value"
            }
            dict set options $key [lindex $argv $i]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $arg -> name spec]} {
            lappend requests $name $spec
        } else {
            lappend words $arg
        }
    }
    return [list $options $requests $words]
}

proc wave::positive {options key} {
    set value [dict get $options $key]
    if {![string is double -strict $value] || !($value > 0)} {
        error "--$key must be a positive number, not '$value'"
    }
    return $value
}

# Tables written by wrdata

# Reads a wrdata table (one header line of vector names, then rows of
# numbers). Returns a dictionary with the lowercase names, the columns as
# lists and the row count. A complex vector keeps its two columns under one
# repeated name.
proc wave::read_table {file} {
    variable number
    set file [path $file]
    if {![file exists $file]} {
        error "missing input $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[string trim $text] eq ""} {
        error "empty input $file"
    }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength [lsearch -all -regexp $names "^$number\$"]] > 0} {
        error "$file has no header line of vector names"
    }
    set width [llength $names]
    set row_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"

    set columns [lrepeat $width {}]
    set rows 0
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $row_pattern $line]} {
            set bad [lsearch -inline -not -regexp [regexp -all -inline {\S+} $line] "^$number\$"]
            error "$file line $line_number: non-numeric field '$bad'"
        }
        if {[llength $line] != $width} {
            error "$file line $line_number: [llength $line] fields where the header has $width (truncated row?)"
        }
        set i 0
        foreach value $line {
            lset columns $i end+1 $value
            incr i
        }
        incr rows
    }
    if {$rows == 0} {
        error "$file has a header but no data rows"
    }
    return [dict create file $file names $names columns $columns rows $rows]
}

proc wave::column {table name} {
    set name [string tolower $name]
    set found [lsearch -all -exact [dict get $table names] $name]
    if {[llength $found] == 0} {
        error "[dict get $table file] has no column '$name' (columns: [dict get $table names])"
    }
    if {[llength $found] > 1} {
        error "[dict get $table file] has column '$name' more than once"
    }
    return [lindex [dict get $table columns] [lindex $found 0]]
}

# Real and imaginary parts of a complex vector, written as two adjacent
# columns of the same name.
proc wave::complex_column {table name} {
    set name [string tolower $name]
    set found [lsearch -all -exact [dict get $table names] $name]
    set file [dict get $table file]
    if {[llength $found] == 0} {
        error "$file has no column '$name' (columns: [dict get $table names])"
    }
    lassign $found real imaginary
    if {[llength $found] != 2 || $imaginary != $real + 1} {
        error "$file column '$name' is not complex (expected two adjacent columns)"
    }
    set columns [dict get $table columns]
    return [list [lindex $columns $real] [lindex $columns $imaginary]]
}

# Every column except the given scale, as a dictionary name -> values.
proc wave::other_columns {table scale} {
    set result {}
    foreach name [dict get $table names] values [dict get $table columns] {
        if {$name ne $scale} {
            dict set result $name $values
        }
    }
    return $result
}

# Time axis

# Returns the step of a uniform time axis. The times are printed to nine
# digits, so a late time is only known to a few 1e-15 s; each sample is
# compared with its place on the ideal grid to within 1% of a step.
proc wave::time_step {times} {
    set count [llength $times]
    if {$count < 3} {
        error "only $count time points"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    if {!($step > 0)} {
        error "time does not increase"
    }
    set i 0
    foreach t $times {
        if {abs($t - ($first + $i * $step)) > 0.01 * $step} {
            error "time axis is not uniform near t = $t s (run linearize before wrdata)"
        }
        incr i
    }
    return $step
}

# Samples in the given number of periods of f0, at least 16 a period.
proc wave::window_length {step f0 periods} {
    set per_period [expr {1.0 / ($f0 * $step)}]
    if {$per_period < 16} {
        error [format "time step %.4g s gives %.1f samples a period of f0, fewer than 16" $step $per_period]
    }
    return [expr {int(round($periods * $per_period))}]
}

# Fourier analysis

# Sums of values times cos and sin of the given harmonic of f0 over count
# samples from first, scaled to the amplitudes of those two components.
proc wave::fourier {values first count step f0 order} {
    set phase_step [expr {2.0 * acos(-1.0) * $f0 * $step * $order}]
    set sum_cos 0.0
    set sum_sin 0.0
    set i 0
    foreach x [lrange $values $first [expr {$first + $count - 1}]] {
        set phase [expr {$phase_step * ($first + $i)}]
        set sum_cos [expr {$sum_cos + $x * cos($phase)}]
        set sum_sin [expr {$sum_sin + $x * sin($phase)}]
        incr i
    }
    set scale [expr {$order == 0 ? 1.0 / $count : 2.0 / $count}]
    return [list [expr {$scale * $sum_cos}] [expr {$scale * $sum_sin}]]
}

# Amplitudes of the given harmonic orders of f0 over count samples from
# first (order 0 gives the mean). The window should span whole periods.
proc wave::harmonics {values first count step f0 orders} {
    set result {}
    foreach order $orders {
        lassign [fourier $values $first $count $step $f0 $order] cosine sine
        lappend result [expr {$order == 0 ? $cosine : hypot($cosine, $sine)}]
    }
    return $result
}

# Phase in degrees of the fundamental against sin(2 pi f0 t), t = 0 at the
# table's first row, which is the phase of the bench's drive.
proc wave::phase {values first count step f0} {
    lassign [fourier $values $first $count $step $f0 1] cosine sine
    if {$cosine == 0 && $sine == 0} {
        error "no fundamental, so its phase is undefined"
    }
    return [expr {atan2($cosine, $sine) * 180.0 / acos(-1.0)}]
}

proc wave::mean {values first count} {
    set sum 0.0
    foreach x [lrange $values $first [expr {$first + $count - 1}]] {
        set sum [expr {$sum + $x}]
    }
    return [expr {$sum / $count}]
}

# Units and output

proc wave::dbm {watts} {
    return [expr {10.0 * log10(max($watts, 1e-33)) + 30.0}]
}

proc wave::interpolate {x x1 y1 x2 y2} {
    if {$x1 == $x2} {
        return $y1
    }
    return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
}

proc wave::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

proc wave::figure {name value} {
    if {![finite $value]} {
        error "figure $name is not a finite number ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}

# Runs a script's main procedure and turns any error into one line on
# stderr and exit status 1.
proc wave::main {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$script: [lindex [split $message \n] 0]"
        exit 1
    }
}
