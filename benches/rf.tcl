source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

::bench::setup

# trim at this corner
set untrimmed [::bench::rezin_at 14]
set code [dict get [::bench::trim] code]

::bench::figure code $code
::bench::figure rezin_untrimmed_ohm $untrimmed
::bench::rf_figures $code
::bench::figure sim_runs $::bench::runs
