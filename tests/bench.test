package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl bench.tcl]
set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    lentacal-bench-test-[pid]]
file mkdir $tmpdir

proc write {name text} {
    set path [file join $::tmpdir $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

set good [write good.log "Doing analysis at TEMP = 27.000000\nOPFIG gm_cg_ms 16.99\nOPFIG v_x 0.39036\nOPFIG margin_src_v -0.0173\nNote: done\n"]

test tagged-known {figures come back by name, signs kept} -body {
    set d [::bench::read_tagged $good OPFIG {gm_cg_ms v_x margin_src_v}]
    list [dict get $d gm_cg_ms] [dict get $d v_x] [dict get $d margin_src_v]
} -result {16.99 0.39036 -0.0173}

test tagged-missing {a name the log does not hold fails} -body {
    ::bench::read_tagged $good OPFIG {gm_cg_ms vg_cg}
} -returnCodes error -match glob -result {*0 lines 'OPFIG vg_cg'*}

test tagged-twice {a name echoed twice fails} -body {
    ::bench::read_tagged [write twice.log "OPFIG v_x 0.39\nOPFIG v_x 0.40\n"] OPFIG {v_x}
} -returnCodes error -match glob -result {*2 lines*}

test tagged-garbled {a figure cut by another message fails} -body {
    list [catch {::bench::read_tagged [write cut.log "OPFIG v_x 0.4022Note: Starting dynamic gmin stepping\n"] OPFIG {v_x}}] \
        [catch {::bench::read_tagged [write cut2.log "OPFIG v_x 0.40Note:\n"] OPFIG {v_x}} msg] $msg
} -match glob -result {1 1 *not a finite number*}

test tagged-prefix {a longer name does not stand in for a shorter one} -body {
    ::bench::read_tagged [write prefix.log "OPFIG v_x_extra 1.0\n"] OPFIG {v_x}
} -returnCodes error -match glob -result {*0 lines*}

test tagged-no-log {a missing log fails} -body {
    ::bench::read_tagged [file join $tmpdir nothing.log] OPFIG {v_x}
} -returnCodes error -match glob -result {log not found*}

test setup-outside-signoff {without signoff's variables the bench refuses to run} -setup {
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} { unset -nocomplain env($v) }
} -body {
    ::bench::setup
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

test setup-missing-file {a header that is not there fails} -setup {
    set env(SIGNOFF_HEADER) [file join $tmpdir no_header.spice]
    set env(SIGNOFF_NETLIST) $good
    set env(SIGNOFF_DIR) $tmpdir
    set env(SIGNOFF_TEMP) 27
} -body {
    ::bench::setup
} -returnCodes error -match glob -result {SIGNOFF_HEADER names no file*}

test setup-garbled-temp {a garbled temperature fails} -setup {
    set env(SIGNOFF_HEADER) $good
    set env(SIGNOFF_NETLIST) $good
    set env(SIGNOFF_DIR) $tmpdir
    set env(SIGNOFF_TEMP) 27C
} -body {
    ::bench::setup
} -returnCodes error -match glob -result {*not a finite number*}

test deck-text {the deck includes header, cells, hierarchy and fixture in order, with code and tcorner} -setup {
    set env(SIGNOFF_HEADER) /h/header.spice
    set env(SIGNOFF_NETLIST) [write cells.spice ".subckt lentacal_cg VDD VSS RFIN X CGD VG_CG VB_CS VB_BLD\n.ends\n"]
    set env(SIGNOFF_TEMP) -20
} -body {
    set text [::bench::deck_text "t" 22 {"VSRC SRC 0 dc 0" "VSUP SUP 0 dc {vdd}"} {"op"}]
    set order {}
    foreach key {header.spice cells.spice lentacal_core_est.spice lentacal.spice env.sp VSRC .control op .endc} {
        lappend order [string first $key $text]
    }
    list [expr {$order eq [lsort -integer $order] && [lindex $order 0] >= 0}] \
        [regexp -line {^\.param code=22 tcorner=-20 vcm=0 iref=10u tiref=0 codealt=0 ton=0 toff=0$} $text]
} -result {1 1}

test deck-text-drawn {an extracted lentacal_core in the netlist replaces the hand-written hierarchy} -setup {
    set env(SIGNOFF_HEADER) /h/header.spice
    set env(SIGNOFF_NETLIST) [write extracted.spice "* x\n.SUBCKT lentacal_core RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS\n.ENDS\n"]
    set env(SIGNOFF_TEMP) 27
} -body {
    set text [::bench::deck_text "t" 14 {} {"op"}]
    list [string first lentacal_core_est.spice $text] [expr {[string first lentacal.spice $text] > 0}]
} -result {-1 1}

test deck-text-no-netlist {a netlist that is not there fails} -setup {
    set env(SIGNOFF_NETLIST) [file join $tmpdir none.spice]
} -body {
    ::bench::deck_text "t" 14 {} {"op"}
} -returnCodes error -match glob -result {netlist not found*}

test figure-format {a figure prints as name = number; a garbled value fails} -body {
    list [::bench::figure av_db 10.6129] [catch {::bench::figure av_db nan}]
} -output "av_db = 10.6129\n" -result {{} 1}

set corner_header "* slow_hot\n.lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n.option seed=1 method=gear reltol=1e-4\n.temp 85\n.param vdd=1.08\n"

test test-header-known {the test header keeps the corner's models and sets 27 C and 1.2 V} -body {
    set path [::bench::test_header [write slow_hot.spice $corner_header] [file join $tmpdir test.spice]]
    set f [open $path r]; set text [read $f]; close $f
    list [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=1.2$} $text] \
        [regexp -line {^\.lib /k/cornerMOSlv.lib mos_ss$} $text] [regexp -line {^\.lib /k/cornerRES.lib res_wcs$} $text] \
        [regexp {85|1\.08} $text]
} -result {1 1 1 1 0}

test test-header-cold {a negative corner temperature and a high supply are replaced too} -body {
    set path [::bench::test_header [write cold.spice ".lib /k/cornerMOSlv.lib mos_ff\n.TEMP -20\n.param vdd = 1.32\n"] [file join $tmpdir test2.spice]]
    set f [open $path r]; set text [read $f]; close $f
    list [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=1.2$} $text] [regexp {\-20|1\.32} $text]
} -result {1 1 0}

test test-header-no-temp {a header without its temperature fails} -body {
    ::bench::test_header [write notemp.spice ".lib /k/cornerMOSlv.lib mos_ss\n.param vdd=1.08\n"] [file join $tmpdir t3.spice]
} -returnCodes error -match glob -result {*0 temp lines*}

test test-header-two-supplies {a header with two supply lines fails} -body {
    ::bench::test_header [write twovdd.spice ".temp 85\n.param vdd=1.08\n.param vdd=1.2\n"] [file join $tmpdir t4.spice]
} -returnCodes error -match glob -result {*2 vdd lines*}

test test-header-missing {a missing header fails} -body {
    ::bench::test_header [file join $tmpdir none.spice] [file join $tmpdir t5.spice]
} -returnCodes error -match glob -result {header not found*}

test deck-text-header {use_header puts another header and temperature in the deck, and "" restores the corner's} -setup {
    set env(SIGNOFF_HEADER) /h/corner.spice
    set env(SIGNOFF_NETLIST) [write cells2.spice ".subckt lentacal_cg VDD VSS RFIN X CGD VG_CG VB_CS VB_BLD\n.ends\n"]
    set env(SIGNOFF_TEMP) 85
} -body {
    ::bench::use_header /h/test.spice 27
    set a [::bench::deck_text "t" 19 {} {"op"}]
    ::bench::use_header "" ""
    set b [::bench::deck_text "t" 19 {} {"op"}]
    list [regexp {/h/test.spice} $a] [regexp {tcorner=27 } $a] [regexp {/h/corner.spice} $a] \
        [regexp {/h/corner.spice} $b] [regexp {tcorner=85 } $b]
} -result {1 1 0 1 1}

file delete -force $tmpdir
cleanupTests
