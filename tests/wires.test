package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl wires.tcl]
set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    lentacal-wires-test-[pid]]
file mkdir $tmpdir

proc write {name text} {
    set path [file join $::tmpdir $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
proc near {a b} { expr {abs($a - $b) < 1e-9 * max(1.0, abs($b))} }

test metal4-known {300 um of 0.4 um metal4 is 750 squares, 77.25 ohm} -body {
    near [::wires::resistance {{metal4 0.4 0 0 300 0}}] 77.25
} -result 1

test width-doubles {twice the width is half the resistance, so a factor of 2 shows} -body {
    list [near [::wires::resistance {{metal4 0.8 0 0 300 0}}] 38.625] \
        [near [::wires::resistance {{metal4 0.4 0 0 0 -300}}] 77.25]
} -result {1 1}

test polyline-and-layers {an l-shaped wire adds its legs; topmetal2 is 0.0145 ohm per square} -body {
    list [near [::wires::resistance {{metal7 2 0 0 100 0 100 50}}] [expr {0.0145*150/2}]] \
        [near [::wires::resistance {{metal1 0.3 0 0 3 0} {metal6 1 0 0 0 10}}] [expr {0.135*10 + 0.021*10}]]
} -result {1 1}

test via-stacks {a stack adds each level's cut resistance, divided by the cuts} -body {
    list [near [::wires::resistance {{via 2 4 0 0}}] 40.0] \
        [near [::wires::resistance {{via 4 7 0 0}}] [expr {20.0 + 4.0 + 2.2}]]
} -result {1 1}

test via-arrays {a 0.62 um via holds 2 x 2 cuts, a 3 um one 6 x 6 on via2 to via4, 3 x 3 on topvia1 and one on topvia2} -body {
    list [near [::wires::resistance {{via 2 3 0 0 0.62}}] 5.0] \
        [near [::wires::resistance {{via 2 4 0 0 3}}] [expr {2*20.0/36}]] \
        [near [::wires::resistance {{via 5 6 0 0 3}}] [expr {4.0/9}]] \
        [near [::wires::resistance {{via 6 7 0 0 3}}] 2.2] \
        [near [::wires::resistance {{via 2 3 0 0 1.0}}] [expr {20.0/4}]] \
        [near [::wires::resistance {{via 2 3 0 0 1.43}}] [expr {20.0/9}]]
} -result {1 1 1 1 1 1}

test bad-pieces {garbled, empty or impossible pieces fail} -body {
    set out {}
    foreach pieces {
        {}
        {{metal9 0.4 0 0 1 0}}
        {{metal4 0 0 0 1 0}}
        {{metal4 0.4 0 0 1}}
        {{metal4 0.4 0 0 x 0}}
        {{via 4 2 0 0}}
        {{via 2 8 0 0}}
        {{via 2 4 0 0 0.1}}
        {{via 6 7 0 0 1.5}}
        {{via 2 4 0 0 x}}
        {{via 2 4 0}}
    } {
        lappend out [catch {::wires::resistance $pieces}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1}

test read-lines {the data file is read as data; each net keeps its pieces} -body {
    set lines [::wires::read_lines [write lines.tcl "set bias_lines {\n  VB_CS {{metal4 0.4 0 0 10 0}}\n  VG_CG {{metal7 2 0 0 0 5} {via 2 7 0 5}}\n}\n"]]
    list [dict keys $lines] [llength [dict get $lines VG_CG]]
} -result {{VB_CS VG_CG} 2}

test read-lines-bad {a missing file, a file without bias_lines or with code fails} -body {
    list [catch {::wires::read_lines [file join $tmpdir none.tcl]} a] \
        [catch {::wires::read_lines [write empty.tcl "set other 1\n"]} b] \
        [catch {::wires::read_lines [write code.tcl "exec rm -rf /tmp/nothing\nset bias_lines {VB_CS {}}\n"]}] \
        [catch {::wires::read_lines [write odd.tcl "set bias_lines {VB_CS}\n"]}] \
        [string match {*not found*} $a] [string match {*sets no bias_lines*} $b]
} -result {1 1 1 1 1 1}

set top ".subckt lentacal VDD VSS RFIN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4\nXBIAS VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG_CG VB_CS VB_BLD VB_CSN lentacal_bias\nXCORE RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS lentacal_core\n.ends lentacal\n"

test split-top {each listed net is cut at the bias instance alone, through its resistance} -body {
    set text [::wires::split_top $top {VG_CG 68.5 VB_BLD 79}]
    list [regexp -line {^XBIAS VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG_CG_bias VB_CS VB_BLD_bias VB_CSN lentacal_bias$} $text] \
        [regexp -line {^RW_VG_CG VG_CG_bias VG_CG 68.5$} $text] \
        [regexp -line {^RW_VB_BLD VB_BLD_bias VB_BLD 79$} $text] \
        [regexp -line {^XCORE RFIN OUTP OUTN VG_CG VB_CS VB_BLD VB_CSN VDD VSS lentacal_core$} $text]
} -result {1 1 1 1}

test split-top-bad {a net the bias does not drive, no bias instance, or a negative resistance fails} -body {
    list [catch {::wires::split_top $top {VX 10}} a] \
        [catch {::wires::split_top "XCORE A B lentacal_core\n" {VG_CG 10}} b] \
        [catch {::wires::split_top $top {VG_CG -5}}] \
        [catch {::wires::split_top $top {VG_CG abc}}] \
        [string match {*0 pins on VX*} $a] [string match {*0 lentacal_bias instances*} $b]
} -result {1 1 1 1 1 1}

file delete -force $tmpdir
cleanupTests
