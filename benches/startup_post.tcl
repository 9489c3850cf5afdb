# startup_post.tcl -- settling of the supply current after the start-up ramp
# (the post script of the startup bench; signoff runs it after each run of
# benches/startup.sp, in the project's root, with SIGNOFF_DIR set).
# Reads the operating point's current from the run's log and the transient from
# startup_tran.txt; prints settle_us and t90_us. Fails on a dead operating
# point: below 1 mA. The live point is 1.9 mA at its lowest (slow_cold, code 0)
# and a dead core draws ~1 uA (slow_cold, no IREF), so 1 mA parts them by
# ~2x and ~1000x.

source [file join [file dirname [info script]] .. tcl measure.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set: run through signoff" }
set dir $::env(SIGNOFF_DIR)
set f [open [file join $dir run.log] r]; set log [read $f]; close $f
if {![regexp -line {^iop_ma = (\S+)\s*$} $log -> iop]} {
    error "the log of the startup deck holds no 'iop_ma = number' line"
}
set iop [expr {[::measure::num $iop iop_ma] * 1e-3}]
if {$iop < 1e-3} {
    error "the operating point draws [format %.3g [expr {$iop*1e3}]] mA, below 1 mA: the bias did not start"
}
set tr [::measure::read_wrdata [file join $dir startup_tran.txt]]
set t [dict get $tr scale_values]
set vsup [::measure::vec $tr v(sup)]
set t90 [::measure::cross_time $t $vsup [expr {0.9 * [lindex $vsup end]}]]
set settle [::measure::settle_time $t [::measure::vec $tr idd] $iop $t90 0.02]
puts [format "settle_us = %.6g" [expr {$settle * 1e6}]]
puts [format "t90_us = %.6g" [expr {$t90 * 1e6}]]
