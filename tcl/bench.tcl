package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval ::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable env_vars {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}
    variable f0 2.44e9
    variable runs 0
    variable header ""
    variable tcorner ""
    variable top ""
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

# the corner's header and temperature unless use_header set others;
# the hand-written top unless use_top set another
proc ::bench::use_header {path temp} {
    variable header $path
    variable tcorner $temp
}
proc ::bench::use_top {path} { variable top $path }

proc ::bench::deck_text {title code sources control} {
    variable root
    variable header
    variable tcorner
    variable top
    set h [expr {$header ne "" ? $header : $::env(SIGNOFF_HEADER)}]
    set t [expr {$tcorner ne "" ? $tcorner : $::env(SIGNOFF_TEMP)}]
    set lines [list "* $title" \
        ".include \"$h\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\""]
    if {![core_drawn $::env(SIGNOFF_NETLIST)]} {
        lappend lines ".include \"$root/spice/lentacal_core_est.spice\""
    }
    lappend lines ".include \"[expr {$top ne "" ? $top : "$root/spice/lentacal.spice"}]\"" \
        ".param code=$code tcorner=$t vcm=0 iref=10u tiref=0 codealt=0 ton=0 toff=0" \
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

proc ::bench::trim {} {
    return [::trim::search ::bench::rezin_at]
}

# the corner's header at the test temperature and supply: the die's own
# process and resistor models, trimmed as at production test
variable ::bench::test_temp 27
variable ::bench::test_vdd 1.2
proc ::bench::test_header {header path} {
    variable test_temp
    variable test_vdd
    if {![file isfile $header]} { error "header not found: $header" }
    set f [open $header r]; set text [read $f]; close $f
    set out {}
    set seen {temp 0 vdd 0}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase {^\s*\.temp\s+\S+\s*$} $line]} {
            set line ".temp $test_temp"
            dict incr seen temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            set line ".param vdd=$test_vdd"
            dict incr seen vdd
        }
        lappend out $line
    }
    dict for {what n} $seen {
        if {$n != 1} { error "the header $header holds $n $what lines, not one" }
    }
    set f [open $path w]; puts $f [join $out \n]; close $f
    return $path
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

# operating-point figures, echoed as "OPFIG name value"
proc ::bench::op_lines {} {
    set n {@n.xdut.xcore.xcg.xmcg.nsg13_lv_nmos}
    set s {@n.xdut.xcore.xcg.xmsrc.nsg13_lv_nmos}
    set b {@n.xdut.xcore.xcg.xmbld.nsg13_lv_pmos}
    set cn {@n.xdut.xcore.xcs.xmcsn.nsg13_lv_nmos}
    set cp {@n.xdut.xcore.xcs.xmcsp.nsg13_lv_pmos}
    set k {@n.xdut.xbias.xmbsk.nsg13_lv_nmos}
    set lets [list \
        "gm_cg_ms = 1e3*(${n}\[gm\]+${n}\[gmb\])" \
        "gm_cs_ms = 1e3*(${cn}\[gm\]+${cp}\[gm\])" \
        "i_cg_ma = 1e3*${n}\[ids\]" \
        "i_cs_ma = 1e3*${cn}\[ids\]" \
        "i_bld_ma = 1e3*abs(${b}\[ids\])" \
        "idd_ma = -1e3*i(vsup)" \
        "v_x = v(xdut.xcore.x)" \
        "v_cgd = v(xdut.xcore.cgd)" \
        "v_csd = v(xdut.xcore.csd)" \
        "vg_cg = v(xdut.vg_cg)" \
        "vdd_minus_vg_cg = v(vdd)-v(xdut.vg_cg)" \
        "r1_drop_v = v(vdd)-v(xdut.xcore.cgd)" \
        "margin_cg_v = ${n}\[vds\]-${n}\[vdss\]" \
        "margin_src_v = ${s}\[vds\]-${s}\[vdss\]" \
        "margin_bld_v = abs(${b}\[vds\])-abs(${b}\[vdss\])" \
        "margin_csn_v = ${cn}\[vds\]-${cn}\[vdss\]" \
        "margin_csp_v = abs(${cp}\[vds\])-abs(${cp}\[vdss\])" \
        "margin_bsk_v = ${k}\[vds\]-${k}\[vdss\]"]
    set out {}
    set ::bench::opnames {}
    foreach l $lets {
        set name [string trim [lindex [split $l =] 0]]
        lappend ::bench::opnames $name
        lappend out "let $l" "echo \"OPFIG $name \$&$name\""
    }
    return $out
}

# rf figures at a code: match, s11 over the band, gain, balance, noise;
# printed unless quiet, and returned as a dict
proc ::bench::rf_figures {code {quiet 0}} {
    variable f0
    set drawn [core_drawn $::env(SIGNOFF_NETLIST)]

    # device probes only on the schematic, because extraction renumbers devices
    set cg {onoise_n.xdut.xcore.xcg.xmcg.nsg13_lv_nmos}
    set control [list "op"]
    if {!$drawn} { lappend control {*}[op_lines] }
    lappend control "ac lin 9 2.40e9 2.48e9" "let iin = -i(vsrc)" \
        "wrdata rf_ac.txt v(rfin) v(ant) iin v(outp) v(outn)" \
        "noise v(outp,outn) vsrc lin 1 $f0 $f0 1"
    if {$drawn} {
        lappend control "wrdata rf_noise_diff.txt inoise_spectrum onoise_spectrum"
    } else {
        lappend control "wrdata rf_noise_diff.txt inoise_spectrum onoise_spectrum $cg" \
            "noise v(outp) vsrc lin 1 $f0 $f0 1" \
            "wrdata rf_noise_p.txt onoise_spectrum $cg"
    }
    set dir [run rf_main [deck_text "lentacal rf bench at code $code" $code [ac_sources] $control]]

    set ac [::measure::read_wrdata [file join $dir rf_ac.txt]]
    set freqs [dict get $ac scale_values]
    set i0 [lsearch -real -exact $freqs $f0]
    if {$i0 < 0} { error "2.44 GHz is not among the .ac points: $freqs" }
    set s11 {}
    foreach va [::measure::vec $ac v(ant)] i [::measure::vec $ac iin] {
        lappend s11 [::measure::s11_db [::measure::zin $va $i]]
    }
    set vin [lindex [::measure::vec $ac v(rfin)] $i0]
    set iin [lindex [::measure::vec $ac iin] $i0]
    set vp [lindex [::measure::vec $ac v(outp)] $i0]
    set vn [lindex [::measure::vec $ac v(outn)] $i0]
    set zin [::measure::zin $vin $iin]
    set yin [::measure::cdiv {1 0} $zin]
    set vdiff [list [expr {[lindex $vp 0] - [lindex $vn 0]}] [expr {[lindex $vp 1] - [lindex $vn 1]}]]
    set bal [::measure::balance $vp $vn]
    set nd [::measure::read_wrdata [file join $dir rf_noise_diff.txt]]
    set nf [::measure::nf_db [lindex [::measure::vec $nd inoise_spectrum] 0] 50.0]

    set out [dict create]
    dict set out rezin_ohm [lindex $zin 0]
    dict set out s11_max_db [::measure::worst_max $s11]
    dict set out av_db [expr {20*log10([::measure::cabs $vdiff]/[::measure::cabs $vin])}]
    dict set out bal_amp_db [dict get $bal amp_db]
    dict set out bal_phase_deg [dict get $bal phase_deg]
    dict set out nf_db $nf
    dict set out c_rfin_ff [expr {[lindex $yin 1]/(2*$::measure::pi*$f0)*1e15}]
    if {!$drawn} {
        # cg noise at the difference against outp alone
        set np [::measure::read_wrdata [file join $dir rf_noise_p.txt]]
        set cg_diff [lindex [::measure::vec $nd $cg] 0]
        set cg_p [lindex [::measure::vec $np $cg] 0]
        dict set out cancel_db [expr {20*log10($cg_diff/$cg_p)}]
        dict for {name value} [read_tagged [file join $dir rf_main.log] OPFIG $::bench::opnames] {
            dict set out $name $value
        }
    }
    if {!$quiet} {
        dict for {name value} $out { figure $name $value }
    }
    return $out
}

package provide lentacal_bench 1.0
