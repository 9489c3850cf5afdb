source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

namespace eval ::fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable k_boltzmann 1.380649e-23
    variable source_ohm 50.0
    # tone levels for the cubic, available from the source
    variable levels_dbm {-30 -20 -15 -10}
    variable param_keys {corner code gain_re gain_im c3_re c3_im nf_db hpad_re hpad_im}
    variable measure_keys {gain_db gain_deg iip3_dbm noise_v2}
}

# open-circuit peak volts of the source for a power available from it
proc ::fit::source_peak {dbm} {
    variable source_ohm
    set dbm [::measure::num $dbm "source power"]
    expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}
}

proc ::fit::available_dbm {peak} {
    variable source_ohm
    set peak [::measure::num $peak "source amplitude"]
    if {$peak <= 0} { error "source amplitude must be positive: $peak" }
    expr {10.0 * log10($peak * $peak / (8.0 * $source_ohm) / 1e-3)}
}

# ratio = gain (1 + c3 |x|^2), least squares in gain and gain*c3 against |x|^2
proc ::fit::cubic {amplitudes ratios} {
    if {[llength $amplitudes] != [llength $ratios]} {
        error "[llength $amplitudes] amplitudes against [llength $ratios] ratios"
    }
    set squares [lmap a $amplitudes {expr {[::measure::num $a amplitude] ** 2}}]
    set distinct [lsort -real -unique $squares]
    if {[llength $distinct] < 2} { error "a cubic needs tones at two levels at least, got [llength $distinct]" }
    set n [llength $squares]
    set sum_s 0.0; set sum_ss 0.0
    set sum_r {0.0 0.0}; set sum_sr {0.0 0.0}
    foreach s $squares r $ratios {
        lassign [::measure::cplx $r] re im
        set sum_s [expr {$sum_s + $s}]
        set sum_ss [expr {$sum_ss + $s * $s}]
        set sum_r [list [expr {[lindex $sum_r 0] + $re}] [expr {[lindex $sum_r 1] + $im}]]
        set sum_sr [list [expr {[lindex $sum_sr 0] + $s * $re}] [expr {[lindex $sum_sr 1] + $s * $im}]]
    }
    set det [expr {$n * $sum_ss - $sum_s * $sum_s}]
    set gain {}; set slope {}
    foreach i {0 1} {
        set r [lindex $sum_r $i]; set sr [lindex $sum_sr $i]
        lappend gain [expr {($sum_ss * $r - $sum_s * $sr) / $det}]
        lappend slope [expr {($n * $sr - $sum_s * $r) / $det}]
    }
    if {[::measure::cabs $gain] == 0.0} { error "the fitted gain is zero" }
    dict create gain $gain c3 [::measure::cdiv $slope $gain]
}

# the amplifier's own output noise, one-sided, V^2/Hz:
# (F - 1) 4 k T0 Rs |G Hp|^2 with G Hp the gain from the source's open-circuit voltage
proc ::fit::noise_density {nf_db gain hpad} {
    variable k_boltzmann
    variable source_ohm
    set nf_db [::measure::num $nf_db "noise figure"]
    if {$nf_db < 0} { error "noise figure below 0 dB: $nf_db" }
    set through [::measure::cabs [::measure::cmul [::measure::cplx $gain] [::measure::cplx $hpad]]]
    expr {(pow(10.0, $nf_db / 10.0) - 1.0) * 4.0 * $k_boltzmann * 290.0 * $source_ohm * $through ** 2}
}

# input ip3 of a pure cubic, per tone, available from the source
proc ::fit::iip3_closed_dbm {c3 hpad} {
    set c3 [::measure::cabs [::measure::cplx $c3]]
    set hpad [::measure::cabs [::measure::cplx $hpad]]
    if {$c3 == 0.0 || $hpad == 0.0} { error "no ip3 for c3 $c3 and pad gain $hpad" }
    available_dbm [expr {1.0 / sqrt($c3) / $hpad}]
}

proc ::fit::write_params {path values} {
    variable param_keys
    set text {}
    foreach key $param_keys {
        if {![dict exists $values $key]} { error "parameter $key is missing" }
        set value [dict get $values $key]
        if {$key ni {corner code}} { set value [format %.9g [::measure::num $value $key]] }
        append text "$key $value\n"
    }
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# every key once, as a finite number, from the measuring top's MEASURE lines
proc ::fit::read_measure {text} {
    variable measure_keys
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^MEASURE (\S+) (\S+)\s*$} $line -> key value]} continue
        if {[dict exists $values $key]} { error "the model printed $key twice" }
        dict set values $key [::measure::num $value "model $key"]
    }
    foreach key $measure_keys {
        if {![dict exists $values $key]} { error "the model printed no $key" }
    }
    return $values
}

proc ::fit::core_deck {title values sources control} {
    variable root
    set lines [list "* $title" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\""]
    if {![::bench::core_drawn $::env(SIGNOFF_NETLIST)]} {
        lappend lines ".include \"$root/spice/lentacal_core_est.spice\""
    }
    set params "tcorner=$::env(SIGNOFF_TEMP)"
    dict for {key value} $values { append params " $key=$value" }
    lappend lines ".param $params" ".include \"$root/benches/core_env.sp\"" \
        {*}$sources ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" \
        {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

proc ::fit::phasor {fourier} {
    set amp [dict get $fourier amp]
    set phase [expr {[dict get $fourier phase_deg] * $::measure::pi / 180.0}]
    list [expr {$amp * cos($phase)}] [expr {$amp * sin($phase)}]
}

proc ::fit::db {z} { expr {20.0 * log10([::measure::cabs $z])} }

proc ::fit::main {} {
    variable root
    variable levels_dbm
    ::bench::setup
    set f0 $::bench::f0
    set dir $::env(SIGNOFF_DIR)

    # trim at this corner
    set code [dict get [::bench::trim] code]

    # the whole amplifier at that code: its gain and the bias pins
    set pins {vg_cg_drop "v(vdd)-v(xdut.vg_cg)" vb_cs "v(xdut.vb_cs)" \
        vb_bld_drop "v(vdd)-v(xdut.vb_bld)" vb_csn "v(xdut.vb_csn)"}
    set control [list op]
    foreach {name expression} $pins { lappend control "let $name = $expression" "echo \"PIN $name \$&$name\"" }
    lappend control "ac lin 1 $f0 $f0" "let vout = v(outp)-v(outn)" "wrdata model_whole.txt v(rfin) vout"
    ::bench::run model_whole [::bench::deck_text "lentacal whole amplifier at code $code" $code [::bench::ac_sources] $control]
    set bias [::bench::read_tagged [file join $dir model_whole.log] PIN [dict keys $pins]]
    set whole [::measure::read_wrdata [file join $dir model_whole.txt]]
    set transistor_db [db [::measure::cdiv [lindex [::measure::vec $whole vout] 0] [lindex [::measure::vec $whole v(rfin)] 0]]]

    # core alone: gain, pad transfer and noise
    set control [list op "ac lin 1 $f0 $f0" "let vout = v(outp)-v(outn)" "wrdata model_ac.txt v(rfin) vout" \
        "noise v(outp,outn) vsrc lin 1 $f0 $f0 1" "wrdata model_noise.txt inoise_spectrum"]
    ::bench::run model_ac [core_deck "lentacal_core at code $code, ac and noise" $bias [::bench::ac_sources] $control]
    set ac [::measure::read_wrdata [file join $dir model_ac.txt]]
    set pad [lindex [::measure::vec $ac v(rfin)] 0]
    set gain [::measure::cdiv [lindex [::measure::vec $ac vout] 0] $pad]
    set noise [::measure::read_wrdata [file join $dir model_noise.txt]]
    set nf [::measure::nf_db [lindex [::measure::vec $noise inoise_spectrum] 0] 50.0]

    # core alone: the tone at a few levels for the cubic
    set period [expr {1.0 / $f0}]
    set t0 4e-9
    set t1 [expr {$t0 + 10 * $period}]
    set amplitudes {}; set ratios {}
    foreach level $levels_dbm {
        set name model_tone[string map {- m} $level]
        set sources [list "VSRC SRC 0 dc 0 sin(0 [source_peak $level] $f0 2n)" "VSUP SUP 0 dc {vdd}"]
        set control [list "tran 2p [expr {$t1 + 0.1e-9}] 0 2p" "let vout = v(outp)-v(outn)" "wrdata $name.txt v(rfin) vout"]
        ::bench::run $name [core_deck "lentacal_core at code $code, tone $level dBm" $bias $sources $control]
        set tran [::measure::read_wrdata [file join $dir $name.txt]]
        set t [dict get $tran scale_values]
        set x [phasor [::measure::fourier $t [::measure::vec $tran v(rfin)] $f0 $t0 $t1]]
        set y [phasor [::measure::fourier $t [::measure::vec $tran vout] $f0 $t0 $t1]]
        lappend amplitudes [::measure::cabs $x]
        lappend ratios [::measure::cdiv $y $x]
    }
    set c3 [dict get [cubic $amplitudes $ratios] c3]

    # the model in icarus
    set params [write_params [file join $dir lentacal_model.params] [dict create \
        corner $::env(SIGNOFF_CORNER) code $code gain_re [lindex $gain 0] gain_im [lindex $gain 1] \
        c3_re [lindex $c3 0] c3_im [lindex $c3 1] nf_db $nf hpad_re [lindex $pad 0] hpad_im [lindex $pad 1]]]
    set vvp [file join $dir lentacal_model.vvp]
    exec iverilog -g2012 -o $vvp [file join $root model lentacal_model.sv] [file join $root model lentacal_model_measure.sv] 2>@1
    set log [exec vvp -n $vvp +params=$params 2>@1]
    set model [read_measure $log]

    ::bench::figure code $code
    ::bench::figure gain_db [db $gain]
    ::bench::figure gain_deg [::measure::carg_deg $gain]
    ::bench::figure pad_db [db $pad]
    ::bench::figure c3_re [lindex $c3 0]
    ::bench::figure c3_im [lindex $c3 1]
    ::bench::figure nf_db $nf
    ::bench::figure noise_density_v2_hz [noise_density $nf $gain $pad]
    ::bench::figure transistor_gain_db $transistor_db
    ::bench::figure model_gain_db [dict get $model gain_db]
    ::bench::figure gain_err_db [expr {[dict get $model gain_db] - $transistor_db}]
    ::bench::figure iip3_dbm [dict get $model iip3_dbm]
    ::bench::figure iip3_closed_dbm [iip3_closed_dbm $c3 $pad]
    ::bench::figure sim_runs $::bench::runs
}

if {[info exists ::argv0] && [file tail $::argv0] eq "fit.tcl"} { ::fit::main }
