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

file delete -force $tmpdir
cleanupTests
