package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl document.tcl]

set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lentacal-document-test-[pid]]
file mkdir $tmpdir

proc write {name text} {
    set path [file join $::tmpdir $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }

test replace-between {only the text between the markers changes} -body {
    set path [write a.md "head\n<!-- b -->\nold\n<!-- e -->\ntail\n"]
    document_replace $path "<!-- b -->" "<!-- e -->" "new\n"
    slurp $path
} -result "head\n<!-- b -->\nnew\n<!-- e -->\ntail\n"

test replace-twice {a second run replaces the first one's text} -body {
    set path [write b.md "<!-- b -->\n<!-- e -->\n"]
    document_replace $path "<!-- b -->" "<!-- e -->" "one\n"
    document_replace $path "<!-- b -->" "<!-- e -->" "two\n"
    slurp $path
} -result "<!-- b -->\ntwo\n<!-- e -->\n"

test replace-no-markers {a document without its markers fails and is left as it was} -body {
    set path [write c.md "no markers\n"]
    list [catch {document_replace $path "<!-- b -->" "<!-- e -->" "x\n"} message] $message [slurp $path]
} -match glob -result {1 {*has no markers*} {no markers
}}

test replace-swapped {an end marker before the begin marker fails} -body {
    set path [write d.md "<!-- e -->\n<!-- b -->\n"]
    document_replace $path "<!-- b -->" "<!-- e -->" "x\n"
} -returnCodes error -match glob -result {*has no markers*}

test replace-missing-file {a missing document fails} -body {
    document_replace [file join $tmpdir none.md] "<!-- b -->" "<!-- e -->" "x\n"
} -returnCodes error -match glob -result {not found*}

# electrical characteristics table

source [file join [file dirname $here] tcl datasheet.tcl]

test table-both-orders {min and max whichever order the corners come in, typ from tt} -body {
    set csv [write values.csv "row,where,value,unit,netlist\nnf,slow_hot,5.4,dB,x\nnf,tt,4.8,dB,x\nnf,slow_cold,4.3,dB,x\ngain,slow_cold,9.9,dB,x\ngain,tt,9.7,dB,x\ngain,slow_hot,8.8,dB,x\n"]
    lrange [split [::datasheet::table $csv S9 {nf "noise figure" extracted gain "gain" extracted}] \n] 2 3
} -result {{| noise figure | 4.3 dB | 4.8 dB | 5.4 dB | <= 5.5 dB | extracted, S9 |} {| gain | 8.8 dB | 9.7 dB | 9.9 dB | >= 10 dB | extracted, S9 |}}

test table-missing-row {a row that the run did not make fails} -body {
    set csv [write values2.csv "row,where,value,unit,netlist\nnf,tt,4.8,dB,x\n"]
    ::datasheet::table $csv S9 {gain "gain" extracted}
} -returnCodes error -match glob -result {*no value of row gain*}

test table-garbled {a value that is not a number fails} -body {
    set csv [write values3.csv "row,where,value,unit,netlist\nnf,tt,abc,dB,x\n"]
    ::datasheet::table $csv S9 {nf "noise figure" extracted}
} -returnCodes error -match glob -result {*not a finite number*}

# figures printed by signoff sim

test figures-known {figures by corner and bench, signs kept, mismatch summaries and rows left out} -body {
    set log "rf tt: code=12, rezin_ohm=46.02, bal_amp_db=-0.33676\nrf_held fast_hot: held_code=8, nf_db=5.413\nrf fast_hot mismatch: code=5..9(sigma 1.14), nf_db=5.38..5.50(sigma 0.03)\nresistors tt temp=-20.0: r1_unit_ohm=229.02\nrow nf, met on the schematic: 4.8 dB (at most 5.5) at tt\nNot a sign-off.\n"
    set d [::datasheet::figures $log]
    list [dict get $d tt,rf.code] [dict get $d tt,rf.bal_amp_db] [dict get $d fast_hot,rf_held.held_code] \
        [dict get $d fast_hot,rf_held.nf_db] [dict get $d {tt temp=-20.0,resistors.r1_unit_ohm}] [dict size $d]
} -result {12.0 -0.33676 8.0 5.413 229.02 6}

test figures-failed-run {a run that printed a failure in place of its figures fails} -body {
    ::datasheet::figures "window slow_cold: the command of bench window exited with 1: \"error\"\n"
} -returnCodes error -match glob -result {*garbled figure*}

test figures-garbled-value {a figure that is not a number fails} -body {
    ::datasheet::figures "rf tt: code=12, nf_db=4.8dB\n"
} -returnCodes error -match glob -result {*not a finite number*}

test trim-steps-known {the steps between neighbouring codes, in both orders of the file} -body {
    set a [::datasheet::trim_steps {0 1 2 3} {50.0 49.0 47.5 47.0} 0 3]
    set b [::datasheet::trim_steps {3 2 1 0} {47.0 47.5 49.0 50.0} 1 3]
    list $a $b
} -result {{1.0 1.5 0.5} {1.5 0.5}}

test trim-steps-rising {a code that raises Re(Zin) fails} -body {
    ::datasheet::trim_steps {0 1 2} {50.0 49.0 49.5} 0 2
} -returnCodes error -match glob -result {*does not fall from code 1 to 2*}

test trim-steps-missing {a code missing from the sweep fails} -body {
    ::datasheet::trim_steps {0 1 3} {50.0 49.0 47.0} 0 3
} -returnCodes error -match glob -result {*no Re(Zin) at code 1 or 2*}

test columns-blanks {a "-" field is kept only where blanks are allowed} -body {
    set path [write window.txt "target_ohm code av_db\n40 - -\n41 31 10.39\n"]
    set d [::datasheet::columns $path 1]
    list [dict get $d code] [dict get $d av_db] [catch {::datasheet::columns $path}]
} -result {{- 31.0} {- 10.39} 1}

file delete -force $tmpdir
cleanupTests
