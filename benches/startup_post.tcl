source [file join [file dirname [info script]] .. tcl measure.tcl]

# the live operating point is 1.05 mA at its lowest (slow_cold, code 0) and a
# core that never started draws about 1 uA, so 0.3 mA parts them by 3.5x and 300x
set live_min_ma 0.3

if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set: run through signoff" }
set dir $::env(SIGNOFF_DIR)
set f [open [file join $dir run.log] r]; set log [read $f]; close $f
if {![regexp -line {^iop_ma = (\S+)\s*$} $log -> iop]} {
    error "the log of the startup deck holds no 'iop_ma = number' line"
}
set iop [expr {[::measure::num $iop iop_ma] * 1e-3}]
if {$iop < $live_min_ma * 1e-3} {
    error "the operating point draws [format %.3g [expr {$iop*1e3}]] mA, below $live_min_ma mA: the bias did not start"
}

set tran [::measure::read_wrdata [file join $dir startup_tran.txt]]
set t [dict get $tran scale_values]
set vsup [::measure::vec $tran v(sup)]
set t90 [::measure::cross_time $t $vsup [expr {0.9 * [lindex $vsup end]}]]
set settle [::measure::settle_time $t [::measure::vec $tran idd] $iop $t90 0.02]
puts [format "settle_us = %.6g" [expr {$settle * 1e6}]]
puts [format "t90_us = %.6g" [expr {$t90 * 1e6}]]
