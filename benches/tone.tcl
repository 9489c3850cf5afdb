source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

::bench::setup
set f0 $::bench::f0
set period [expr {1.0/$f0}]
set t_tone 2e-9
set t0 [expr {$t_tone + 2e-9}]
set t1 [expr {$t0 + 10*$period}]
set tstop [expr {$t1 + 0.1e-9}]
# -30 dBm available, 20 mV open-circuit
set vpk [expr {sqrt(8*50.0*1e-6)}]

set trim [::bench::trim]
set code [dict get $trim code]

set sources [list "VSRC SRC 0 dc 0 sin(0 $vpk $f0 $t_tone)" "VSUP SUP 0 dc {vdd}"]
set control [list "tran 2p $tstop 0 2p" "let idd = -i(vsup)" "let vout = v(outp)-v(outn)" \
    "wrdata tone_tran.txt v(rfin) vout idd"]
set dir [::bench::run tone_tran [::bench::deck_text "lentacal tone bench at code $code" $code $sources $control]]
set tr [::measure::read_wrdata [file join $dir tone_tran.txt]]
set t [dict get $tr scale_values]
set a_out [::measure::fourier_amp $t [::measure::vec $tr vout] $f0 $t0 $t1]
set a_in [::measure::fourier_amp $t [::measure::vec $tr v(rfin)] $f0 $t0 $t1]
set idd [::measure::average $t [::measure::vec $tr idd] 0.5e-9 $t_tone]

::bench::figure code $code
::bench::figure av_db [expr {20*log10($a_out/$a_in)}]
::bench::figure idd_ma [expr {1e3*$idd}]
::bench::figure vin_pk_mv [expr {1e3*$a_in}]
