package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl trim.tcl]

# synthetic Re(Zin) curves, logging each code asked for
set calls {}
proc line {a slope code} { lappend ::calls $code; expr {$a - $slope * $code} }
proc bump {code} {
    lappend ::calls $code
    # code 26 reads 47 ohm, above code 24's 46.8
    expr {$code == 26 ? 47.0 : 66.0 - 0.8 * $code}
}
proc garbage {code} { lappend ::calls $code; expr {$code == 24 ? "n/a" : 66.0 - 0.8 * $code} }
proc nan_at {code} { lappend ::calls $code; expr {$code == 24 ? "NaN" : 66.0 - 0.8 * $code} }

proc run {evaluate args} {
    set ::calls {}
    set r [::trim::search $evaluate {*}$args]
    list [dict get $r code] [format %.2f [dict get $r rezin_ohm]] [llength $::calls] \
        [expr {[llength [lsort -unique $::calls]] == [llength $::calls]}]
}

test sar-line {66 - 0.8 code, target left at its default of 46: code 25 at 46.00 ohm, 5 evaluations, none repeated} -body {
    run {line 66 0.8}
} -result {25 46.00 5 1}

test sar-evaluated {the evaluated list holds {code re} pairs in the order of evaluation} -body {
    set r [::trim::search {line 66 0.8}]
    set e {}
    foreach p [dict get $r evaluated] { lappend e [lindex $p 0] [format %.1f [lindex $p 1]] }
    set e
} -result {16 53.2 24 46.8 28 43.6 26 45.2 25 46.0}

test sar-nearer-upper {target 46.3 between Re(24) = 46.8 and Re(25) = 46.0: the nearer, 25} -body {
    run {line 66 0.8} -target 46.3
} -result {25 46.00 5 1}

test sar-nearer-lower {target 46.7 between Re(24) = 46.8 and Re(25) = 46.0: the nearer, 24} -body {
    run {line 66 0.8} -target 46.7
} -result {24 46.80 5 1}

test sar-odd-code {target 47.3: SAR ends on 23 (47.6), neighbour 24 (46.8) was a trial; 23 wins} -body {
    run {line 66 0.8} -target 47.3
} -result {23 47.60 5 1}

test sar-other-target {the same curve aimed at 50 ohm: code 20 at 50.00 ohm} -body {
    run {line 66 0.8} -target 50
} -result {20 50.00 5 1}

test sar-code-0 {every trial dropped: code 0 is evaluated too, 6 evaluations} -body {
    run {line 46.2 0.5}
} -result {0 46.20 6 1}

test sar-code-31 {every trial kept: code 31 has no neighbour, 5 evaluations} -body {
    run {line 62 0.5}
} -result {31 46.50 5 1}

test sar-rising {a curve that rises with the code fails} -body {
    run {line 30 -0.8}
} -returnCodes error -match glob -result {Re(Zin) does not fall with the code: code 0 gives 30 ohm, code 1 gives 30.8 ohm}

test sar-flat {a flat curve fails (Re must fall strictly)} -body {
    run {line 50 0}
} -returnCodes error -match glob -result {Re(Zin) does not fall with the code:*}

test sar-bump {a bump in the middle (code 26 above code 24) fails, naming both} -body {
    run bump
} -returnCodes error -result {Re(Zin) does not fall with the code: code 24 gives 46.8 ohm, code 26 gives 47 ohm}

test sar-all-above {a curve above the band at every code fails, naming the best code} -body {
    run {line 100 0.5}
} -returnCodes error -result {no code lands in 45 to 55 ohm: best code 31 gives 84.5 ohm}

test sar-jump {a curve that jumps over the band (60 to 30 ohm) fails} -body {
    run {line 300 30}
} -returnCodes error -result {no code lands in 45 to 55 ohm: best code 8 gives 60 ohm}

test sar-band-option {a band given by -lo/-hi is used in the check and the message} -body {
    run {line 66 0.8} -target 46.3 -lo 45.9 -hi 45.95
} -returnCodes error -result {no code lands in 45.9 to 45.95 ohm: best code 25 gives 46 ohm}

test sar-non-number {an evaluation that returns a non-number fails} -body {
    run garbage
} -returnCodes error -result {Re(Zin) at code 24 is not a finite number: "n/a"}

test sar-nan {an evaluation that returns NaN fails} -body {
    run nan_at
} -returnCodes error -result {Re(Zin) at code 24 is not a finite number: "NaN"}

test sar-bad-options {unknown or garbled options fail} -body {
    list [catch {::trim::search {line 66 0.8} -goal 50} m1] $m1 \
        [catch {::trim::search {line 66 0.8} -target fifty} m2] $m2 \
        [catch {::trim::search {line 66 0.8} -lo 55 -hi 45} m3] $m3
} -result {1 {unknown option "-goal" (use -target, -lo, -hi)} 1 {option -target is not a finite number: "fifty"} 1 {-lo 55.0 is not below -hi 45.0}}

cleanupTests
