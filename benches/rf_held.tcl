source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

::bench::setup

# trim at production test on this die's process and resistors
::bench::use_header [::bench::test_header $::env(SIGNOFF_HEADER) \
    [file join $::env(SIGNOFF_DIR) header_test.spice]] $::bench::test_temp
set code [dict get [::bench::trim] code]

# held at the corner
::bench::use_header "" ""
::bench::figure held_code $code
::bench::rf_figures $code
::bench::figure sim_runs $::bench::runs
