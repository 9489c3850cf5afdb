source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

::bench::setup
set dir $::env(SIGNOFF_DIR)

# re(zin) at every code, then the trim
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code [::bench::rezin_at $code]
}
set code [dict get [::bench::trim] code]

# 1.5 to 3.5 GHz at that code
set control [list op "ac lin 81 1.5e9 3.5e9" "let iin = -i(vsrc)" \
    "wrdata sweep_ac.txt v(rfin) v(ant) iin v(outp) v(outn)" \
    "noise v(outp,outn) vsrc lin 81 1.5e9 3.5e9" "setplot noise1" "wrdata sweep_noise.txt inoise_spectrum"]
::bench::run sweep_main [::bench::deck_text "lentacal sweep at code $code" $code [::bench::ac_sources] $control]
set ac [::measure::read_wrdata [file join $dir sweep_ac.txt]]
set noise [::measure::read_wrdata [file join $dir sweep_noise.txt]]

set out [open [file join $dir sweep.txt] w]
puts $out "freq_hz s11_db nf_db av_db bal_amp_db"
foreach f [dict get $ac scale_values] va [::measure::vec $ac v(ant)] vin [::measure::vec $ac v(rfin)] i [::measure::vec $ac iin] \
        vp [::measure::vec $ac v(outp)] vn [::measure::vec $ac v(outn)] vnoise [::measure::vec $noise inoise_spectrum] {
    set vdiff [list [expr {[lindex $vp 0] - [lindex $vn 0]}] [expr {[lindex $vp 1] - [lindex $vn 1]}]]
    puts $out [format "%.6g %.4f %.4f %.4f %.4f" $f [::measure::s11_db [::measure::zin $va $i]] \
        [::measure::nf_db $vnoise 50.0] [expr {20*log10([::measure::cabs $vdiff]/[::measure::cabs $vin])}] \
        [dict get [::measure::balance $vp $vn] amp_db]]
}
close $out
set out [open [file join $dir sweep_codes.txt] w]
puts $out "code rezin_ohm"
foreach {c r} $codes { puts $out [format "%d %.4f" $c $r] }
close $out

::bench::figure code $code
::bench::figure rezin_code0_ohm [dict get $codes 0]
::bench::figure rezin_code31_ohm [dict get $codes 31]
::bench::figure sim_runs $::bench::runs
