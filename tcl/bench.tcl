package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable env_vars {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}
    variable f0 2.44e9
    variable runs 0
}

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

# an extracted core arrives inside the netlist, so the hand-written hierarchy
# is included only beside the leaf schematics
proc ::bench::core_drawn {netlist} {
    if {![file isfile $netlist]} { error "netlist not found: $netlist" }
    set f [open $netlist r]; set text [read $f]; close $f
    return [regexp -nocase -line {^\s*\.subckt\s+lentacal_core\s} $text]
}

proc ::bench::deck_text {title code sources control} {
    variable root
    set lines [list "* $title" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\""]
    if {![core_drawn $::env(SIGNOFF_NETLIST)]} {
        lappend lines ".include \"$root/spice/lentacal_core_est.spice\""
    }
    lappend lines ".include \"$root/spice/lentacal.spice\"" \
        ".param code=$code tcorner=$::env(SIGNOFF_TEMP) vcm=0 iref=10u tiref=0 codealt=0 ton=0 toff=0" \
        ".include \"$root/benches/env.sp\"" \
        {*}$sources \
        ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" \
        {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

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

proc ::bench::ac_sources {} {
    return [list "VSRC SRC 0 dc 0 ac 1" "VSUP SUP 0 dc {vdd}"]
}

# re(zin) into rfin, pad included
proc ::bench::rezin_at {code} {
    variable f0
    set name trim_code$code
    set control [list "op" "ac lin 1 $f0 $f0" "let iin = -i(vsrc)" \
        "wrdata $name.txt v(rfin) iin"]
    set dir [run $name [deck_text "lentacal trim evaluation, code $code" $code [ac_sources] $control]]
    set data [::measure::read_wrdata [file join $dir $name.txt]]
    return [::measure::rezin [lindex [::measure::vec $data v(rfin)] 0] [lindex [::measure::vec $data iin] 0]]
}

# the target sits under the window's centre because the match lies close to
# the capacitance wall; a step of 0.7 to 0.9 ohm keeps 46 ohm 0.5 ohm inside 45
variable ::bench::trim_target 46.0
proc ::bench::trim {} {
    variable trim_target
    return [::trim::search ::bench::rezin_at -target $trim_target -lo 45.0 -hi 55.0]
}

# each name once in the log, as a finite number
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

proc ::bench::figure {name value} {
    puts [format "%s = %.6g" $name [::measure::num $value $name]]
}

package provide lentacal_bench 1.0
