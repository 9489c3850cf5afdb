set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root build model]
file mkdir $build
cd $root

set passed 0
set failed 0

proc result {ok name {detail ""}} {
    global passed failed
    if {$ok} { incr passed; set word PASS } else { incr failed; set word FAIL }
    puts [string trimright "$word $name $detail"]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# vvp exits 1 after $fatal, but the message is checked too
proc simulate {image args} {
    set status [catch {exec vvp -n [file join $::build $image.vvp] {*}$args 2>@1} output]
    list $status $output
}

proc measures {output} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^MEASURE (\S+) (\S+)$} $output] {
        dict set values $name $value
    }
    return $values
}

# compile
foreach {image top extra} [list tb lentacal_model_tb -Plentacal_model_tb.CASES=\"$cases\" \
                                measure lentacal_model_measure {}] {
    set status [catch {exec iverilog -g2012 {*}$extra -o [file join $build $image.vvp] \
                           model/lentacal_model.sv model/$top.sv 2>@1} output]
    result [expr {$status == 0}] "compile $top" [expr {$status ? $output : ""}]
    if {$status} { puts "model tests: $passed passed, $failed failed"; exit 1 }
}

# self-checking testbench
lassign [simulate tb] status output
foreach line [split $output \n] {
    if {[regexp {^(PASS|FAIL) (.*)$} $line -> word rest]} { result [expr {$word eq "PASS"}] "tb $rest" }
}
result [expr {$status == 0 && [regexp -line {^TB PASS$} $output] && ![regexp {FAIL|FATAL} $output]}] \
    "tb ends with TB PASS"

# measuring top
set known [file join $cases model_known.params]
set noisy [file join $cases model_noisy.params]
set values [measures [lindex [simulate measure +params=$known] 1]]
foreach {name expected tolerance} {gain_db 13.9794 0.01 gain_deg -53.1301 0.05 iip3_dbm 0.0 0.2 noise_v2 0.0 0.0} {
    set value [expr {[dict exists $values $name] ? [dict get $values $name] : "absent"}]
    result [near $value $expected $tolerance] "measure $name" "$value (expected $expected +- $tolerance)"
}

# 2 S B for model_noisy.params, within 5 sigma of a mean of 8192 draws
set expected [expr {2.0 * (pow(10.0, 0.47712) - 1.0) * 4.0 * 1.380649e-23 * 290.0 * 50.0 * 6.25 * 100e6}]
set first [measures [lindex [simulate measure +params=$noisy] 1]]
set second [measures [lindex [simulate measure +params=$noisy +seed=2] 1]]
foreach {seed values} [list 1 $first 2 $second] {
    set value [expr {[dict exists $values noise_v2] ? [dict get $values noise_v2] : "absent"}]
    result [near $value $expected [expr {5.0 * $expected / sqrt(8192)}]] \
        "measure noise_v2, seed $seed" [format "%s (expected %.6g)" $value $expected]
}
result [expr {[dict exists $first noise_v2] && [dict exists $second noise_v2]
              && [dict get $first noise_v2] != [dict get $second noise_v2]}] "measure +seed changes the draw"

# linearity sweep
lassign [simulate measure +params=$known +sweep] status output
set rows [regexp -all -inline -line {^SWEEP (\S+) (\S+) (\S+) (\S+)$} $output]
set levels {}
foreach {- pin pout gain im3} $rows { lappend levels $pin; set row($pin) [list $pout $gain $im3] }
set wanted {}
for {set level -50} {$level <= -5} {incr level} { lappend wanted $level }
result [expr {$levels eq $wanted}] "sweep levels -50 to -5 dBm" "[llength $levels] rows"
if {[info exists row(-50)] && [info exists row(-40)]} {
    if {[catch {format %.6g [expr {([lindex $row(-40) 2] - [lindex $row(-50) 2]) / 10.0}]} slope]} {
        set slope "not a number"
    }
    result [near $slope 3.0 0.05] "sweep im3 slope, dB/dB" $slope
    result [near [lindex $row(-50) 1] 13.9794 0.01] "sweep gain at -50 dBm, dB" [lindex $row(-50) 1]
}

# bad parameter files must stop the model
foreach {file fault} {
    model_absent.params       "cannot be read"
    model_garbled.params      "expected exactly a name and a value"
    model_missing_key.params  "missing key nf_db"
    model_unknown_key.params  "unknown key c5_re"
    model_repeated_key.params "repeated key gain_re"
    model_not_finite.params   "c3_re NaN is not a finite number"
    model_overflow.params     "c3_re -6e400 is not a finite number"
    model_negative_nf.params  "nf_db -0.5 is negative"
    model_code_range.params   "code 32 is not an integer 0 to 31"
} {
    set path [file join $cases $file]
    lassign [simulate measure +params=$path] status output
    result [expr {$status != 0 && [string match "*FATAL*$path*$fault*" $output] && ![string match *MEASURE* $output]}] \
        "stops on $file" [lindex [split $output \n] 0]
}
lassign [simulate measure] status output
result [expr {$status != 0 && [string match "*FATAL*no parameter file*" $output]}] "stops without +params"

puts "model tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
