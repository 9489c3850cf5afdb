package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model fit.tcl]
source [file join [file dirname $here] tcl linearity.tcl]

set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lentacal-fit-test-[pid]]
file mkdir $tmpdir

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ratios of a known complex gain and cubic at the given pad amplitudes
proc ratios {gain c3 amplitudes} {
    lmap a $amplitudes {
        ::measure::cmul $gain [list [expr {1.0 + [lindex $c3 0] * $a * $a}] [expr {[lindex $c3 1] * $a * $a}]]
    }
}

# cubic

test cubic-known {gain 3-1j and c3 -6.8+0.8j come back from four levels} -body {
    set amplitudes {0.011 0.036 0.064 0.12}
    set fit [::fit::cubic $amplitudes [ratios {3.0 -1.0} {-6.8 0.8} $amplitudes]]
    lassign [dict get $fit gain] gr gi
    lassign [dict get $fit c3] cr ci
    list [near $gr 3.0 1e-9] [near $gi -1.0 1e-9] [near $cr -6.8 1e-9] [near $ci 0.8 1e-9]
} -result {1 1 1 1}

test cubic-sign {an expanding cubic keeps its positive sign} -body {
    set amplitudes {0.05 0.1}
    set fit [::fit::cubic $amplitudes [ratios {2.0 0.0} {4.0 -1.5} $amplitudes]]
    lmap v [dict get $fit c3] {format %.6f $v}
} -result {4.000000 -1.500000}

test cubic-order {the levels may come in any order} -body {
    set amplitudes {0.12 0.011 0.064}
    set fit [::fit::cubic $amplitudes [ratios {1.0 2.0} {-3.0 0.0} $amplitudes]]
    lmap v [dict get $fit c3] {format %.6f $v}
} -result {-3.000000 0.000000}

test cubic-one-level {one level cannot give a cubic} -body {
    ::fit::cubic {0.1 0.1} [ratios {1.0 0.0} {-1.0 0.0} {0.1 0.1}]
} -returnCodes error -match glob -result {*two levels*}

test cubic-empty {no tones fail} -body {
    ::fit::cubic {} {}
} -returnCodes error -match glob -result {*two levels*}

test cubic-lengths {amplitudes and ratios must pair} -body {
    ::fit::cubic {0.1 0.2} {{1 0}}
} -returnCodes error -match glob -result {*2 amplitudes against 1 ratios*}

test cubic-garbled {a ratio that is not a number fails} -body {
    ::fit::cubic {0.1 0.2} {{1 0} {x 0}}
} -returnCodes error -match glob -result {*not a finite number*}

# source power

test source-peak {0 dBm from 50 ohm is 632 mV open-circuit} -body {
    format %.4f [::fit::source_peak 0]
} -result 0.6325

test available-round-trip {-30 dBm there and back} -body {
    format %.6f [::fit::available_dbm [::fit::source_peak -30]]
} -result -30.000000

test available-zero {zero amplitude has no power in dBm} -body {
    ::fit::available_dbm 0
} -returnCodes error -match glob -result {*positive*}

# noise

test noise-known {NF 3.0103 dB, |G Hp| 10: 4 k 290 50 100 = 8.007e-17 V^2/Hz} -body {
    format %.4e [::fit::noise_density [expr {10*log10(2.0)}] {10.0 0.0} {1.0 0.0}]
} -result 8.0078e-17

test noise-complex {|G Hp| from complex factors, (3+4j)(0+2j) has magnitude 10} -body {
    format %.4e [::fit::noise_density [expr {10*log10(2.0)}] {3.0 4.0} {0.0 2.0}]
} -result 8.0078e-17

test noise-noiseless {0 dB is a noiseless amplifier} -body {
    ::fit::noise_density 0 {3.0 1.0} {0.5 0.0}
} -result 0.0

test noise-negative {NF below 0 dB fails} -body {
    ::fit::noise_density -0.1 {3.0 1.0} {0.5 0.0}
} -returnCodes error -match glob -result {*below 0 dB*}

test noise-missing {a missing noise figure fails} -body {
    ::fit::noise_density {} {3.0 1.0} {0.5 0.0}
} -returnCodes error -match glob -result {*not a finite number*}

# ip3 in closed form

test iip3-closed {|c3| 4, |Hp| 0.5: 1 V open-circuit per tone, 3.98 dBm} -body {
    format %.3f [::fit::iip3_closed_dbm {0.0 -4.0} {0.3 0.4}]
} -result 3.979

test iip3-zero {no cubic has no ip3} -body {
    ::fit::iip3_closed_dbm {0.0 0.0} {0.5 0.0}
} -returnCodes error -match glob -result {*no ip3*}

# parameters and the model's lines

test params-write {every key written once, in order} -body {
    set path [::fit::write_params [file join $tmpdir a.params] {corner tt code 14 gain_re 3 gain_im -1 c3_re -6.8 c3_im 0.8 nf_db 4.85 hpad_re 0.5 hpad_im -0.2}]
    set f [open $path]; set text [read $f]; close $f
    lmap line [split [string trim $text] \n] {lindex $line 0}
} -result {corner code gain_re gain_im c3_re c3_im nf_db hpad_re hpad_im}

test params-missing {a missing parameter fails} -body {
    ::fit::write_params [file join $tmpdir b.params] {corner tt code 14 gain_re 3 gain_im -1}
} -returnCodes error -match glob -result {*c3_re is missing*}

test params-garbled {a parameter that is not a number fails} -body {
    ::fit::write_params [file join $tmpdir c.params] {corner tt code 14 gain_re 3 gain_im -1 c3_re nan c3_im 0.8 nf_db 4.85 hpad_re 0.5 hpad_im -0.2}
} -returnCodes error -match glob -result {*not a finite number*}

test measure-read {the model's lines read as numbers} -body {
    ::fit::read_measure "noise\nMEASURE gain_db 9.87\nMEASURE gain_deg -16.5\nMEASURE iip3_dbm 0.61\nMEASURE noise_v2 1.2e-9\n"
} -result {gain_db 9.87 gain_deg -16.5 iip3_dbm 0.61 noise_v2 1.2e-9}

test measure-missing {a model that printed no iip3 fails} -body {
    ::fit::read_measure "MEASURE gain_db 9.87\nMEASURE gain_deg -16.5\nMEASURE noise_v2 1e-9\n"
} -returnCodes error -match glob -result {*no iip3_dbm*}

test measure-twice {a figure printed twice fails} -body {
    ::fit::read_measure "MEASURE gain_db 9.87\nMEASURE gain_db 9.80\nMEASURE gain_deg 1\nMEASURE iip3_dbm 0\nMEASURE noise_v2 1e-9\n"
} -returnCodes error -match glob -result {*twice*}

test measure-nan {a NaN from the model fails} -body {
    ::fit::read_measure "MEASURE gain_db nan\nMEASURE gain_deg 1\nMEASURE iip3_dbm 0\nMEASURE noise_v2 1e-9\n"
} -returnCodes error -match glob -result {*not a finite number*}

test measure-empty {no output fails} -body {
    ::fit::read_measure ""
} -returnCodes error -match glob -result {*printed no*}

# linearity sweep

# power gain 10 dB, voltage gain 13 dB, 0.5 dB down at -20 dBm, 1.5 dB down at -10 dBm
set sweep "SWEEP -30 -20 13.0 -80\nSWEEP -20 -10.5 12.5 -50\nSWEEP -10 -1.5 11.5 -21\n"

test sweep-read {three levels, four figures each} -body {
    llength [::linearity::read_sweep $sweep]
} -result 3

test p1db-interpolated {1 dB down halfway from -20 to -10 dBm} -body {
    format %.2f [::linearity::p1db [::linearity::read_sweep $sweep]]
} -result -15.00

test p1db-none {never 1 dB down gives no P1dB} -body {
    ::linearity::p1db [::linearity::read_sweep "SWEEP -30 -20 10 -80\nSWEEP -20 -10.2 9.8 -50\n"]
} -result {}

test iip3-levels {IIP3 from the small-signal line: -30 + (-20 + 80)/2 = 0 dBm, -10 + 21/2 = 0.5 dBm} -body {
    lmap v [::linearity::iip3 [::linearity::read_sweep $sweep]] {format %.2f $v}
} -result {0.00 0.00 0.50}

test sweep-falling {levels that do not rise fail} -body {
    ::linearity::read_sweep "SWEEP -20 -10 10 -50\nSWEEP -30 -20 10 -80\n"
} -returnCodes error -match glob -result {*do not rise*}

test sweep-short-line {a line with three figures fails} -body {
    ::linearity::read_sweep "SWEEP -30 -20 10\nSWEEP -20 -10 10 -50\n"
} -returnCodes error -match glob -result {*four figures*}

test sweep-empty {no sweep lines fail} -body {
    ::linearity::read_sweep "nothing here\n"
} -returnCodes error -match glob -result {*0 SWEEP lines*}

file delete -force $tmpdir
cleanupTests
