# Rollett stability factor and |Delta| of two-port S-parameter sweeps
source [file join [file dirname [info script]] wave.tcl]

set usage "usage: sparam.tcl \[--fmin HZ\] \[--fmax HZ\] \[--table FILE\] FILE ..."

wave::main sparam {
    lassign [wave::parse_args $argv {fmin 0.5e9 fmax 8e9 table kdelta.txt}] options requests files
    if {[llength $files] == 0 || [llength $requests] > 0} {
        error $usage
    }
    set fmin [wave::positive $options fmin]
    set fmax [wave::positive $options fmax]

    set k_min {}
    set delta_max {}
    set rows {}
    foreach file $files {
        if {[regexp {\s} $file]} {
            error "file name '$file' has a space, which the table cannot hold"
        }
        set table [wave::read_table $file]
        set frequencies [wave::column $table frequency]
        set parameters {}
        foreach name {s_1_1 s_1_2 s_2_1 s_2_2} {
            lappend parameters {*}[wave::complex_column $table $name]
        }

        set points 0
        foreach f $frequencies a_re [lindex $parameters 0] a_im [lindex $parameters 1] \
                b_re [lindex $parameters 2] b_im [lindex $parameters 3] \
                c_re [lindex $parameters 4] c_im [lindex $parameters 5] \
                d_re [lindex $parameters 6] d_im [lindex $parameters 7] {
            if {$f < $fmin * (1 - 1e-9) || $f > $fmax * (1 + 1e-9)} {
                continue
            }
            incr points

            # a = S11, b = S12, c = S21, d = S22
            set loop_re [expr {$b_re * $c_re - $b_im * $c_im}]
            set loop_im [expr {$b_re * $c_im + $b_im * $c_re}]
            set delta [expr {hypot($a_re * $d_re - $a_im * $d_im - $loop_re,
                                   $a_re * $d_im + $a_im * $d_re - $loop_im)}]
            set loop [expr {hypot($loop_re, $loop_im)}]
            if {$loop == 0} {
                error "S12*S21 is zero at [format %.4g $f] Hz in $file, so K is undefined"
            }
            set k [expr {(1.0 - $a_re ** 2 - $a_im ** 2 - $d_re ** 2 - $d_im ** 2 + $delta ** 2) / (2.0 * $loop)}]
            lappend rows [format "%s %.9g %.6g %.6g" $file $f $k $delta]

            if {$k_min eq "" || $k < [lindex $k_min 0]} {
                set k_min [list $k $f $file]
            }
            if {$delta_max eq "" || $delta > [lindex $delta_max 0]} {
                set delta_max [list $delta $f $file]
            }
        }
        if {$points == 0} {
            error [format "%s has no point from %.4g to %.4g Hz" [dict get $table file] $fmin $fmax]
        }
    }

    # points in the band only, as judged
    set channel [open [wave::path [dict get $options table]] w]
    puts $channel "file frequency_hz k delta"
    puts $channel [join $rows \n]
    close $channel

    wave::figure k_min [lindex $k_min 0]
    wave::figure delta_max [lindex $delta_max 0]
    puts [format "note: k_min at %.4g GHz in %s, delta_max at %.4g GHz in %s" \
        [expr {[lindex $k_min 1] / 1e9}] [file tail [lindex $k_min 2]] \
        [expr {[lindex $delta_max 1] / 1e9}] [file tail [lindex $delta_max 2]]]
}
