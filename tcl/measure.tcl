package require Tcl 8.6

namespace eval ::measure {
    namespace export read_wrdata vec value_at num cplx cmul cdiv cabs \
        carg_deg zin rezin s11_db worst_max worst_min nf_db nf_file balance \
        fourier fourier_amp average settle_time cross_time run_ngspice
    variable k_boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]
    # ngspice can exit 0 after an error, so its log is searched for these
    variable log_errors {
        {\merror\M} {\mfatal\M} {timestep too small} {simulation\(s\) aborted}
        {no such vector} {no such file} {is not available} {unable to open}
        {could not find} {can't find} {not a valid} {\mmeas(ure)?\M.*\mfailed\M}
    }
}

# plain decimals only, because Tcl would also read hex, octal, Inf and NaN
proc ::measure::num {x {what value}} {
    set s [string trim $x]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s]} {
        error "$what is not a finite number: \"$x\""
    }
    scan $s %g v
    if {!($v > -Inf && $v < Inf)} {
        error "$what is not a finite number: \"$x\""
    }
    return $v
}

# wrdata files

proc ::measure::read_wrdata {path} {
    if {![file isfile $path]} { error "wrdata file not found: $path" }
    set f [open $path r]
    try { set text [read $f] } finally { close $f }
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend lines $line }
    }
    if {[llength $lines] == 0} { error "wrdata file is empty: $path" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![catch {num [lindex $header 0]}]} {
        error "wrdata file has no header line (set wr_vecnames): $path"
    }
    set scale [lindex $header 0]

    # a name twice in a row is a complex vector
    set names {}
    set kinds {}
    set i 1
    while {$i < [llength $header]} {
        set name [lindex $header $i]
        if {$name eq $scale} {
            error "scale \"$scale\" repeats in the header (set wr_singlescale): $path"
        }
        if {$name in {scale scale_values} || $name in $names} {
            error "vector name \"$name\" is reserved or repeats in the header: $path"
        }
        lappend names $name
        if {[lindex $header $i+1] eq $name} {
            lappend kinds complex
            incr i 2
        } else {
            lappend kinds real
            incr i
        }
    }
    if {[llength $names] == 0} { error "wrdata file has no vectors: $path" }

    set columns [llength $header]
    set rows [lrange $lines 1 end]
    if {[llength $rows] == 0} { error "wrdata file has a header but no data: $path" }
    set scale_values {}
    foreach name $names { set column($name) {} }
    set line_number 1
    foreach row $rows {
        incr line_number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != $columns} {
            error "line $line_number of $path has [llength $fields] columns, the header has $columns"
        }
        set values {}
        foreach x $fields { lappend values [num $x "field on line $line_number of $path"] }
        lappend scale_values [lindex $values 0]
        set j 1
        foreach name $names kind $kinds {
            if {$kind eq "complex"} {
                lappend column($name) [lrange $values $j $j+1]
                incr j 2
            } else {
                lappend column($name) [lindex $values $j]
                incr j
            }
        }
    }
    set data [dict create scale $scale scale_values $scale_values]
    foreach name $names { dict set data $name $column($name) }
    return $data
}

proc ::measure::vec {data name} {
    if {![dict exists $data $name] || $name in {scale scale_values}} {
        set have [lsearch -all -inline -not -regexp [dict keys $data] {^scale(_values)?$}]
        error "no vector \"$name\" in the data (has: [join $have {, }])"
    }
    return [dict get $data $name]
}

proc ::measure::value_at {data name x} {
    set x [num $x "scale point"]
    set values [vec $data $name]
    set i 0
    foreach point [dict get $data scale_values] {
        if {abs($point - $x) <= 1e-9 * max(abs($x), 1e-300)} { return [lindex $values $i] }
        incr i
    }
    error "no [dict get $data scale] point at $x for vector \"$name\""
}

# complex numbers

proc ::measure::cplx {z} {
    switch [llength $z] {
        1 { return [list [num $z "real part"] 0.0] }
        2 { return [list [num [lindex $z 0] "real part"] [num [lindex $z 1] "imaginary part"]] }
        default { error "not a complex number {re im}: \"$z\"" }
    }
}

proc ::measure::cmul {a b} {
    lassign [cplx $a] ar ai
    lassign [cplx $b] br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ::measure::cdiv {a b} {
    lassign [cplx $a] ar ai
    lassign [cplx $b] br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} { error "complex division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc ::measure::cabs {a} {
    lassign [cplx $a] re im
    expr {hypot($re, $im)}
}

proc ::measure::carg_deg {a} {
    lassign [cplx $a] re im
    if {$re == 0.0 && $im == 0.0} { error "argument of zero is undefined" }
    variable pi
    expr {atan2($im, $re) * 180.0 / $pi}
}

# ports

# i must flow into the port. ngspice's i(vx) flows into the source at its
# + node, so a port fed from that node takes -i(vx).
proc ::measure::zin {v i} {
    if {[cabs $i] == 0.0} { error "port current is zero; impedance undefined" }
    cdiv $v $i
}

proc ::measure::rezin {v i} { lindex [zin $v $i] 0 }

proc ::measure::s11_db {z {z0 50.0}} {
    lassign [cplx $z] zr zi
    set z0 [num $z0 "reference impedance"]
    if {$z0 <= 0} { error "reference impedance must be positive: $z0" }
    set g [cabs [cdiv [list [expr {$zr - $z0}] $zi] [list [expr {$zr + $z0}] $zi]]]
    if {$g == 0.0} { error "S11 of an exact match is minus infinity dB" }
    expr {20.0 * log10($g)}
}

proc ::measure::worst_max {values} { Worst $values max }
proc ::measure::worst_min {values} { Worst $values min }
proc ::measure::Worst {values function} {
    if {[llength $values] == 0} { error "no values to take the worst of" }
    set worst [num [lindex $values 0]]
    foreach x [lrange $values 1 end] { set worst [::tcl::mathfunc::$function $worst [num $x]] }
    return $worst
}

# noise figure

# inoise is referred to the source, whose resistor rs the deck holds at t0
# with dtemp
proc ::measure::nf_db {inoise rs {t0 290.0}} {
    variable k_boltzmann
    set vn [num $inoise "input-referred noise"]
    set rs [num $rs "source resistance"]
    set t0 [num $t0 "reference temperature"]
    if {$vn <= 0 || $rs <= 0 || $t0 <= 0} {
        error "inoise, rs and t0 must be positive: $vn, $rs, $t0"
    }
    expr {10.0 * log10($vn*$vn / (4.0 * $k_boltzmann * $t0 * $rs))}
}

proc ::measure::nf_file {path rs {t0 290.0}} {
    set data [read_wrdata $path]
    set nf {}
    foreach vn [vec $data inoise_spectrum] {
        if {[llength $vn] != 1} { error "inoise_spectrum in $path is complex, expected real" }
        lappend nf [nf_db $vn $rs $t0]
    }
    return $nf
}

# balance

proc ::measure::wrap_deg {x} {
    set x [expr {fmod($x + 180.0, 360.0)}]
    if {$x <= 0.0} { set x [expr {$x + 360.0}] }
    expr {$x - 180.0}
}

# both zero for vp = -vn
proc ::measure::balance {vp vn} {
    if {[cabs $vn] == 0.0 || [cabs $vp] == 0.0} { error "balance of a zero output" }
    set r [cdiv $vp $vn]
    dict create amp_db [expr {20.0 * log10([cabs $r])}] \
        phase_deg [wrap_deg [expr {[carg_deg $r] - 180.0}]]
}

# transient

proc ::measure::CheckWave {times values} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length: [llength $times] and [llength $values]"
    }
    if {[llength $times] < 2} { error "waveform has fewer than 2 samples" }
    set t {}; set v {}
    foreach a $times b $values {
        set a [num $a time]
        if {[llength $t] && $a < [lindex $t end]} { error "time goes backwards at $a" }
        lappend t $a
        lappend v [num $b value]
    }
    list $t $v
}

# v = amp cos(2 pi f t + phase) over whole periods. The trapezoidal rule runs
# on the simulator's own time points, so a non-uniform step needs no
# resampling and its error falls as the step squared.
proc ::measure::fourier {times values freq t0 t1} {
    variable pi
    lassign [CheckWave $times $values] t v
    set freq [num $freq frequency]
    set t0 [num $t0 "window start"]
    set t1 [num $t1 "window end"]
    if {$freq <= 0} { error "frequency must be positive: $freq" }
    if {$t1 <= $t0} { error "window end $t1 is not after its start $t0" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "window $t0 to $t1 is outside the data [lindex $t 0] to [lindex $t end]"
    }
    set periods [expr {($t1 - $t0) * $freq}]
    if {$periods < 2.0 - 1e-6} { error "window holds [format %.3g $periods] periods, fewer than 2" }
    if {abs($periods - round($periods)) > 1e-3} {
        error "window holds [format %.4f $periods] periods, not an integer number"
    }

    # window ends interpolated
    set ts [list $t0]; set vs [list [Interp $t $v $t0]]
    foreach a $t b $v {
        if {$a > $t0 && $a < $t1} { lappend ts $a; lappend vs $b }
    }
    lappend ts $t1; lappend vs [Interp $t $v $t1]
    if {[llength $ts] - 1 < 8 * round($periods)} {
        error "window has [expr {[llength $ts] - 1}] steps over [expr {round($periods)}] periods, fewer than 8 a period"
    }

    set w [expr {2.0 * $pi * $freq}]
    set re 0.0; set im 0.0
    set previous_time [lindex $ts 0]; set previous_value [lindex $vs 0]
    foreach a [lrange $ts 1 end] b [lrange $vs 1 end] {
        set h [expr {0.5 * ($a - $previous_time)}]
        set re [expr {$re + $h * ($previous_value*cos($w*$previous_time) + $b*cos($w*$a))}]
        set im [expr {$im - $h * ($previous_value*sin($w*$previous_time) + $b*sin($w*$a))}]
        set previous_time $a; set previous_value $b
    }
    set norm [expr {2.0 / ($t1 - $t0)}]
    set re [expr {$re * $norm}]; set im [expr {$im * $norm}]
    set amp [expr {hypot($re, $im)}]
    set phase [expr {$amp > 0 ? atan2($im, $re) * 180.0 / $pi : 0.0}]
    dict create amp $amp phase_deg $phase
}

proc ::measure::average {times values t0 t1} {
    lassign [CheckWave $times $values] t v
    set t0 [num $t0 "window start"]
    set t1 [num $t1 "window end"]
    if {$t1 <= $t0} { error "window end $t1 is not after its start $t0" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "window $t0 to $t1 is outside the data [lindex $t 0] to [lindex $t end]"
    }
    set ts [list $t0]; set vs [list [Interp $t $v $t0]]
    foreach a $t b $v {
        if {$a > $t0 && $a < $t1} { lappend ts $a; lappend vs $b }
    }
    lappend ts $t1; lappend vs [Interp $t $v $t1]
    set sum 0.0
    foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set sum [expr {$sum + 0.5 * ($b - $a) * ($va + $vb)}]
    }
    expr {$sum / ($t1 - $t0)}
}

proc ::measure::fourier_amp {times values freq t0 t1} {
    dict get [fourier $times $values $freq $t0 $t1] amp
}

proc ::measure::Interp {t v x} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set b [lindex $t $i]
        if {$b >= $x} {
            set a [lindex $t $i-1]
            if {$b == $a} { return [lindex $v $i] }
            set va [lindex $v $i-1]
            return [expr {$va + ([lindex $v $i] - $va) * ($x - $a) / ($b - $a)}]
        }
    }
    return [lindex $v end]
}

# a waveform that ends outside the band reads the whole window
proc ::measure::settle_time {times values final t_start {tol 0.02}} {
    lassign [CheckWave $times $values] t v
    set final [num $final "final value"]
    set t_start [num $t_start "start time"]
    set tol [num $tol tolerance]
    set band [expr {$tol * abs($final)}]
    if {$band <= 0} { error "settling band is zero (tol $tol, final $final)" }
    set t_end [lindex $t end]
    if {$t_start < [lindex $t 0] || $t_start >= $t_end} {
        error "start time $t_start is outside the data [lindex $t 0] to $t_end"
    }
    if {abs([lindex $v end] - $final) > $band} { return [expr {$t_end - $t_start}] }
    set last -1
    set i 0
    foreach a $t b $v {
        if {$a >= $t_start && abs($b - $final) > $band} { set last $i }
        incr i
    }
    if {$last < 0} { return 0.0 }
    # entry into the band
    set ta [lindex $t $last]; set va [lindex $v $last]
    set tb [lindex $t $last+1]; set vb [lindex $v $last+1]
    set edge [expr {$va > $final ? $final + $band : $final - $band}]
    set tc [expr {$vb == $va ? $tb : $ta + ($tb - $ta) * ($edge - $va) / ($vb - $va)}]
    expr {$tc - $t_start}
}

# first rising crossing
proc ::measure::cross_time {times values level} {
    lassign [CheckWave $times $values] t v
    set level [num $level level]
    set previous_time [lindex $t 0]; set previous_value [lindex $v 0]
    foreach a [lrange $t 1 end] b [lrange $v 1 end] {
        if {$previous_value < $level && $b >= $level} {
            return [expr {$previous_time + ($a - $previous_time) * ($level - $previous_value) / ($b - $previous_value)}]
        }
        set previous_time $a; set previous_value $b
    }
    error "waveform never crosses $level rising"
}

# ngspice

proc ::measure::run_ngspice {deck {log ""}} {
    variable log_errors
    if {![file isfile $deck]} { error "deck not found: $deck" }
    set deck [file normalize $deck]
    if {$log eq ""} { set log [file rootname $deck].log }
    set log [file normalize $log]
    set here [pwd]
    cd [file dirname $deck]
    try {
        # stdbuf -oL keeps stdout in whole lines, so a message on stderr
        # never lands inside a printed figure
        set rc [catch {exec stdbuf -oL ngspice -b [file tail $deck] < /dev/null >& $log} msg opts]
    } finally {
        cd $here
    }
    set code 0
    if {$rc} {
        lassign [dict get $opts -errorcode] kind _ status
        if {$kind ne "CHILDSTATUS"} { error "could not run ngspice on $deck: $msg" }
        set code $status
    }
    set f [open $log r]
    try { set lines [split [read $f] \n] } finally { close $f }
    set bad {}
    foreach line $lines {
        foreach pattern $log_errors {
            if {[regexp -nocase -- $pattern $line]} { lappend bad [string trim $line]; break }
        }
    }
    if {$code != 0 || [llength $bad]} {
        error "ngspice failed on $deck (exit $code, log $log): [join [lrange $bad 0 4] { | }]"
    }
    return $log
}

package provide lentacal_measure 1.0
