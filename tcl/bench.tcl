# bench.tcl -- what the lentacal command benches share: the deck around the
# whole amplifier, one ngspice run per deck, and the trim evaluation.
#
# A command bench runs in the project's root with the sign-off environment:
#   SIGNOFF_HEADER   models, temperature, seed and .param vdd of the corner
#   SIGNOFF_NETLIST  the leaf cells (the xschem netlists)
#   SIGNOFF_DIR      the run's folder, where every deck and file goes
#   SIGNOFF_TEMP     the corner's temperature in C (for the 290 K source)
# The deck includes those two files, then the hand-written hierarchy
# (spice/lentacal_core.spice, spice/lentacal.spice) and benches/env.sp.

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable env_vars {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}
    variable f0 2.44e9
    variable runs 0
}

# Read the sign-off environment; a missing variable or file is an error.
proc ::bench::setup {} {
    variable env_vars
    foreach name $env_vars {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this bench through signoff (signoff sim signoff/lentacal.toml BENCH)"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $::env($name)]} { error "$name names no file: $::env($name)" }
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not a folder: $::env(SIGNOFF_DIR)" }
    ::measure::num $::env(SIGNOFF_TEMP) SIGNOFF_TEMP
}

# The deck's text: includes, parameters, the sources and the control block.
#   sources  the lines that define VSRC (node SRC) and VSUP (node SUP)
#   control  the lines inside .control (set num_threads=1 comes first)
proc ::bench::deck_text {title code sources control} {
    variable root
    set lines [list "* $title" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$root/spice/lentacal_core.spice\"" \
        ".include \"$root/spice/lentacal.spice\"" \
        ".param code=$code tcorner=$::env(SIGNOFF_TEMP) vcm=0" \
        ".include \"$root/benches/env.sp\"" \
        {*}$sources \
        ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" \
        {*}$control ".endc" ".end"]
    return [join $lines \n]\n
}

# Write the deck into SIGNOFF_DIR as NAME.sp, run it, return the folder.
proc ::bench::run {name text} {
    variable runs
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    ::measure::run_ngspice $deck
    incr runs
    return $::env(SIGNOFF_DIR)
}

# The supply held at the corner's vdd and the antenna's small-signal source.
proc ::bench::ac_sources {} {
    return [list "VSRC SRC 0 dc 0 ac 1" "VSUP SUP 0 dc {vdd}"]
}

# Re(Zin) at the die pad, 2.44 GHz, at one trim code: the evaluation that the
# trim procedure calls. Zin = v(RFIN) / (current into RFIN from the bond wire),
# and that current is -i(VSRC).
proc ::bench::rezin_at {code} {
    variable f0
    set name trim_code$code
    set control [list "op" "ac lin 1 $f0 $f0" "let iin = -i(vsrc)" \
        "wrdata $name.txt v(rfin) iin"]
    set dir [run $name [deck_text "lentacal trim evaluation, code $code" $code [ac_sources] $control]]
    set data [::measure::read_wrdata [file join $dir $name.txt]]
    return [::measure::rezin [lindex [::measure::vec $data v(rfin)] 0] [lindex [::measure::vec $data iin] 0]]
}

# The trim procedure on this netlist at this corner (tcl/trim.tcl). The target
# sits below the window's centre: Re(Zin) falls as gm_CG rises, so 47 ohm buys
# gain and still leaves 2 ohm, ~3 codes, to the 45 ohm edge.
variable ::bench::trim_target 47.0
proc ::bench::trim {} {
    variable trim_target
    return [::trim::search ::bench::rezin_at -target $trim_target -lo 45.0 -hi 55.0]
}

# Figures that a deck echoes into its log as "TAG name value": a dict of each
# name in names. Every name must be there exactly once, as a finite number.
proc ::bench::read_tagged {log tag names} {
    if {![file isfile $log]} { error "log not found: $log" }
    set f [open $log r]; set text [read $f]; close $f
    set figs [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$tag [string map {. \\.} $name] (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "the log $log holds [expr {[llength $found]/2}] lines '$tag $name', not one"
        }
        dict set figs $name [::measure::num [lindex $found 1] $name]
    }
    return $figs
}

# Print one figure as the sign-off reads it: "name = number".
proc ::bench::figure {name value} {
    puts [format "%s = %.6g" $name [::measure::num $value $name]]
}

package provide lentacal_bench 1.0
