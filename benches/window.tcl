source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

::bench::setup

# re(zin) of each code once, shared by the searches
proc rezin_once {code} {
    if {![info exists ::rezin($code)]} { set ::rezin($code) [::bench::rezin_at $code] }
    return $::rezin($code)
}

# the trim procedure aimed at each target from 40 to 50 ohm
set rows [list "target_ohm code rezin_ohm av_db nf_db s11_max_db bal_amp_db"]
for {set target 40} {$target <= 50} {incr target} {
    # a target past the end of the code range is a result, not a failure
    if {[catch {::trim::search rezin_once -target $target -lo [expr {$target - 3}] -hi [expr {$target + 3}]} trim]} {
        if {![string match "no code lands*" $trim]} { error $trim }
        lappend rows [list $target - - - - - -]
        puts "target $target: $trim"
        continue
    }
    set code [dict get $trim code]
    set rf [::bench::rf_figures $code 1]
    set row [list $target $code]
    foreach name {rezin_ohm av_db nf_db s11_max_db bal_amp_db} { lappend row [format %.4g [dict get $rf $name]] }
    lappend rows $row
    puts "target $target: [join $row { }]"
}
set f [open [file join $::env(SIGNOFF_DIR) window.txt] w]
puts $f [join $rows \n]
close $f
::bench::figure sim_runs $::bench::runs
