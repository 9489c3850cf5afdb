source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]
source [file join [file dirname [info script]] .. tcl wires.tcl]

::bench::setup

# the drawn bias lines between the bias and the core
set resistances {}
dict for {net pieces} [::wires::read_lines [file join $::bench::root layout bias_lines.tcl]] {
    dict set resistances $net [::wires::resistance $pieces]
}
set f [open [file join $::bench::root spice lentacal.spice] r]; set text [read $f]; close $f
set top [file join $::env(SIGNOFF_DIR) lentacal_wires.spice]
set f [open $top w]; puts $f [::wires::split_top $text $resistances]; close $f
::bench::use_top $top

set code [dict get [::bench::trim] code]
::bench::figure code $code
dict for {net r} $resistances { ::bench::figure r_[string tolower $net]_ohm $r }
::bench::rf_figures $code
::bench::figure sim_runs $::bench::runs
