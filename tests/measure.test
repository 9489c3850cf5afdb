package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] tcl measure.tcl]

set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    lentacal-measure-test-[pid]]
file mkdir $tmpdir

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc case {name} { file join $::cases $name }

# read_wrdata

test wrdata-complex {complex .ac vectors: repeated names become {re im} pairs} -body {
    set d [::measure::read_wrdata [case ac_complex.txt]]
    list [dict get $d scale] [dict get $d scale_values] \
        [lindex [dict get $d v(in)] 1] [lindex [dict get $d i(v1)] 2]
} -result {frequency {2400000000.0 2440000000.0 2480000000.0} {0.5 -0.25} {-0.012 0.0}}

test wrdata-real {real .tran vectors: one column each, plain numbers} -body {
    set d [::measure::read_wrdata [case tran_real.txt]]
    list [dict get $d scale] [dict get $d v(out)] [dict get $d i(vdd)]
} -result {time {0.0 0.6 1.2} {-0.001 -0.0015 -0.002}}

test wrdata-ngspice {a file ngspice itself wrote reads back (op, 0.5 V divider)} -body {
    file copy -force [case divider_op.cir] $tmpdir
    ::measure::run_ngspice [file join $tmpdir divider_op.cir]
    set d [::measure::read_wrdata [file join $tmpdir divider_op.txt]]
    dict get $d v(b)
} -result 0.5

test wrdata-garbled {a garbled field fails} -body {
    ::measure::read_wrdata [case garbled_row.txt]
} -returnCodes error -match glob -result {*line 3*not a finite number: "6.0000O000e-01"}

test wrdata-missing-column {a row short of a column fails} -body {
    ::measure::read_wrdata [case missing_column.txt]
} -returnCodes error -match glob -result {*line 3*has 4 columns, the header has 5}

test wrdata-nan {a NaN field fails} -body {
    ::measure::read_wrdata [case nan_field.txt]
} -returnCodes error -match glob -result {*not a finite number: "nan"}

test wrdata-missing-file {a missing file fails} -body {
    ::measure::read_wrdata [case no_such_file.txt]
} -returnCodes error -match glob -result {wrdata file not found:*}

test wrdata-empty {an empty file fails} -body {
    ::measure::read_wrdata [case empty.txt]
} -returnCodes error -match glob -result {wrdata file is empty:*}

test wrdata-header-only {a header with no data fails} -body {
    ::measure::read_wrdata [case header_only.txt]
} -returnCodes error -match glob -result {*header but no data*}

test wrdata-no-header {a file written without wr_vecnames fails} -body {
    ::measure::read_wrdata [case no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test wrdata-repeated-scale {a file written without wr_singlescale fails} -body {
    ::measure::read_wrdata [case repeated_scale.txt]
} -returnCodes error -match glob -result {*wr_singlescale*}

test vec-missing {asking for an absent vector fails and names what is there} -body {
    ::measure::vec [::measure::read_wrdata [case tran_real.txt]] v(zz)
} -returnCodes error -result {no vector "v(zz)" in the data (has: v(out), i(vdd))}

test value-at {value at one scale point; an absent point fails} -body {
    set d [::measure::read_wrdata [case ac_complex.txt]]
    list [::measure::value_at $d v(in) 2.44e9] \
        [catch {::measure::value_at $d v(in) 2.45e9} msg] $msg
} -result {{0.5 -0.25} 1 {no frequency point at 2450000000.0 for vector "v(in)"}}

# complex numbers and ports

test complex-ops {cmul, cdiv, cabs, carg_deg on hand-worked values} -body {
    list [::measure::cmul {1 2} {3 -1}] [::measure::cdiv {5 5} {1 2}] \
        [::measure::cabs {3 -4}] [::measure::carg_deg {0 -2}] [::measure::carg_deg {-1 0}]
} -result {{5.0 5.0} {3.0 -1.0} 5.0 -90.0 180.0}

test complex-bad {a garbled complex number and division by zero fail} -body {
    list [catch {::measure::cabs {1 x}} m1] $m1 [catch {::measure::cdiv {1 0} {0 0}} m2] $m2
} -result {1 {imaginary part is not a finite number: "x"} 1 {complex division by zero}}

test zin-known {Zin from the complex .ac file: 75, 50 - j25, 33.3 ohm} -body {
    set d [::measure::read_wrdata [case ac_complex.txt]]
    set z {}
    foreach v [dict get $d v(in)] i [dict get $d i(v1)] {
        # the port current is -i(v1)
        set zz [::measure::zin $v [::measure::cmul $i -1]]
        lappend z [format "%.4f %.4f" {*}$zz]
    }
    set z
} -result {{75.0000 0.0000} {50.0000 -25.0000} {33.3333 0.0000}}

test zin-sign {a swapped current sign gives -Re(Zin), not the same value} -body {
    list [::measure::rezin {0.6 0} {0.008 0}] [::measure::rezin {0.6 0} {-0.008 0}]
} -result {75.0 -75.0}

test zin-zero {zero port current fails} -body {
    ::measure::zin {1 0} {0 0}
} -returnCodes error -result {port current is zero; impedance undefined}

test s11-known {75 and 33.33 ohm give -13.98 dB, 25 ohm -9.54 dB, 50+j50 -6.99 dB} -body {
    list [format %.2f [::measure::s11_db {75 0}]] [format %.2f [::measure::s11_db [expr {100/3.0}]]] \
        [format %.2f [::measure::s11_db 25]] [format %.2f [::measure::s11_db {50 50}]] \
        [format %.2f [::measure::s11_db {150 0} 75]]
} -result {-13.98 -13.98 -9.54 -6.99 -9.54}

test s11-bad {a garbled impedance and an exact match fail} -body {
    list [catch {::measure::s11_db {abc 0}} m1] [catch {::measure::s11_db {50 0}} m2] $m2
} -result {1 1 {S11 of an exact match is minus infinity dB}}

test s11-worst-band {worst S11 over the file's band is the 50 - j25 point, -12.30 dB} -body {
    set d [::measure::read_wrdata [case ac_complex.txt]]
    set s {}
    foreach v [dict get $d v(in)] i [dict get $d i(v1)] {
        lappend s [::measure::s11_db [::measure::zin $v [::measure::cmul $i -1]]]
    }
    format %.2f [::measure::worst_max $s]
} -result -12.30

test worst-both-orders {worst_max and worst_min pick the right value in either order} -body {
    list [::measure::worst_max {-20.5 -9.5}] [::measure::worst_max {-9.5 -20.5}] \
        [::measure::worst_min {3.1 1.2 2.0}] [::measure::worst_min {1.2 3.1 2.0}] \
        [::measure::worst_min {2.0 3.1 1.2}]
} -result {-9.5 -9.5 1.2 1.2 1.2}

test worst-bad {an empty or garbled list fails} -body {
    list [catch {::measure::worst_max {}} m1] $m1 [catch {::measure::worst_min {1 two}} m2] $m2
} -result {1 {no values to take the worst of} 1 {value is not a finite number: "two"}}

# noise figure

test nf-known {NF of a source with exactly 2x its own noise power is 3.01 dB} -body {
    set vn [expr {sqrt(2 * 4 * 1.380649e-23 * 290.0 * 50.0)}]
    list [format %.4f [::measure::nf_db $vn 50]] [format %.4f [::measure::nf_db $vn 100]]
} -result {3.0103 0.0000}

# pad deck at tc celsius, nf at 2.44 GHz
proc pad_nf {tc} {
    set dir [file join $::tmpdir pad[string map {- m . p} $tc]]
    file mkdir $dir
    set f [open [file join $dir pad.cir] w]
    puts $f "* 6.02 dB pad noise figure at $tc C
.param tc=$tc
.temp $tc
.include [case pad_nf.cir]
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) vs lin 1 2.44e9 2.44e9
setplot noise1
wrdata nf.txt inoise_spectrum
quit
.endc
.end"
    close $f
    ::measure::run_ngspice [file join $dir pad.cir]
    ::measure::nf_file [file join $dir nf.txt] 50
}
# F = 1 + (L - 1) T/T0 for a matched pad of loss L = 4 at T kelvin
proc pad_expect {tc} { expr {10 * log10(1 + 3 * ($tc + 273.15) / 290.0)} }

foreach tc {16.85 -20 85} {
    test nf-pad-$tc "ngspice: 6.02 dB pad at $tc C gives NF = 10 log10(1 + 3 T/T0) within 0.02 dB" -body {
        set nf [pad_nf $tc]
        list [llength $nf] [near $nf [pad_expect $tc] 0.02] [format %.3f $nf] [format %.3f [pad_expect $tc]]
    } -match glob -result [list 1 1 * [format %.3f [pad_expect $tc]]]
}

test nf-pad-290K-is-6.02 {the 290 K case is F = 4, 6.02 dB} -body {
    format %.2f [pad_expect 16.85]
} -result 6.02

test nf-file-garbled {a garbled noise file fails} -body {
    ::measure::nf_file [case noise_garbled.txt] 50
} -returnCodes error -match glob -result {*not a finite number: "1.7897219Ze-09"}

test nf-file-missing {a missing noise file fails} -body {
    ::measure::nf_file [case no_such_noise.txt] 50
} -returnCodes error -match glob -result {wrdata file not found:*}

test nf-file-no-inoise {a noise file without inoise_spectrum fails} -body {
    ::measure::nf_file [case noise_no_inoise.txt] 50
} -returnCodes error -match glob -result {no vector "inoise_spectrum"*}

test nf-bad-args {zero noise or a garbled rs fails} -body {
    list [catch {::measure::nf_db 0 50}] [catch {::measure::nf_db 1e-9 5O}]
} -result {1 1}

# balance

proc polar {mag deg} {
    set r [expr {$deg * acos(-1) / 180.0}]
    list [expr {$mag * cos($r)}] [expr {$mag * sin($r)}]
}
proc bal {vp vn} {
    set b [::measure::balance $vp $vn]
    list [format %.2f [dict get $b amp_db]] [format %.2f [dict get $b phase_deg]]
}

test balance-ideal {vp = -vn gives 0 dB, 0 deg} -body {
    list [bal {0.3 0.1} {-0.3 -0.1}] [bal [polar 1 179] [polar 1 -1]]
} -result {{0.00 0.00} {0.00 0.00}}

test balance-amp {vp = -2 vn gives +6.02 dB; vp = -vn/2 gives -6.02 dB} -body {
    list [bal {-0.4 0} {0.2 0}] [bal {0.1 0} {-0.2 0}]
} -result {{6.02 0.00} {-6.02 0.00}}

test balance-phase-sign {a +3 deg and a -3 deg offset give opposite signs} -body {
    list [bal [polar 1 183] {1 0}] [bal [polar 1 177] {1 0}] \
        [bal {1 0} [polar 1 183]]
} -result {{0.00 3.00} {0.00 -3.00} {0.00 -3.00}}

test balance-wrap {phase wraps to (-180, 180] near in-phase outputs} -body {
    list [bal [polar 1 1] {1 0}] [bal [polar 1 -1] {1 0}] [bal {1 0} {1 0}] \
        [bal [polar 1 -179] [polar 1 1]]
} -result {{0.00 -179.00} {0.00 179.00} {0.00 180.00} {0.00 0.00}}

test balance-bad {a zero or garbled output fails} -body {
    list [catch {::measure::balance {1 0} {0 0}}] [catch {::measure::balance {1 q} {1 0}}]
} -result {1 1}

# fourier_amp

# 0.1 V dc, 0.3 V at 2.44 GHz and 23 deg, 0.05 V third harmonic
# the step swings between 0.5 and 1.5 times 1/(50 f)
set f0 2.44e9
set wave_t {}; set wave_v {}
set t 0.0
for {set k 0} {$t < 12.0 / $f0} {incr k} {
    set w [expr {2 * acos(-1) * $f0 * $t}]
    lappend wave_t $t
    lappend wave_v [expr {0.1 + 0.3 * cos($w + 23 * acos(-1) / 180) + 0.05 * cos(3 * $w)}]
    set t [expr {$t + (1 + 0.5 * sin(0.7 * $k)) / (50 * $f0)}]
}

test fourier-known {0.3 V fundamental within 1 %, phase within 1 deg, non-uniform grid} -body {
    set r [::measure::fourier $wave_t $wave_v $f0 [expr {1 / $f0}] [expr {11 / $f0}]]
    list [near [dict get $r amp] 0.3 0.003] [near [dict get $r phase_deg] 23 1.0] \
        [near [::measure::fourier_amp $wave_t $wave_v [expr {3 * $f0}] [expr {1 / $f0}] [expr {11 / $f0}]] 0.05 0.001]
} -result {1 1 1}

test fourier-outside {a window outside the data fails} -body {
    ::measure::fourier_amp $wave_t $wave_v $f0 [expr {5 / $f0}] [expr {15 / $f0}]
} -returnCodes error -match glob -result {window * is outside the data*}

test fourier-short {a window of fewer than 2 periods fails} -body {
    ::measure::fourier_amp $wave_t $wave_v $f0 [expr {1 / $f0}] [expr {2 / $f0}]
} -returnCodes error -match glob -result {*fewer than 2}

test fourier-fraction {a window of a non-integer number of periods fails} -body {
    ::measure::fourier_amp $wave_t $wave_v $f0 [expr {1 / $f0}] [expr {4.5 / $f0}]
} -returnCodes error -match glob -result {*not an integer number}

test fourier-sparse {fewer than 8 samples a period fails} -body {
    set t {}; set v {}
    for {set k 0} {$k <= 20} {incr k} { lappend t [expr {$k / (5 * $f0)}]; lappend v 0 }
    ::measure::fourier_amp $t $v $f0 0 [expr {4 / $f0}]
} -returnCodes error -match glob -result {*fewer than 8 a period}

test fourier-garbled {garbled or mismatched input fails} -body {
    list [catch {::measure::fourier_amp {0 1 2} {0 1} 1 0 2}] \
        [catch {::measure::fourier_amp {0 1 2} {0 nan 1} 1 0 2}]
} -result {1 1}

# average

# 4 mA with a 1 mA step at 2 ns, non-uniform grid
set avg_t {0 0.3e-9 1e-9 1.7e-9 2e-9 2.0001e-9 2.6e-9 3e-9}
set avg_v {4e-3 4e-3 4e-3 4e-3 4e-3 5e-3 5e-3 5e-3}

test average-known {4 mA before the step, 4.5 mA across it (hand-worked)} -body {
    list [near [::measure::average $avg_t $avg_v 0.5e-9 2e-9] 4e-3 1e-9] \
        [near [::measure::average $avg_t $avg_v 1e-9 3e-9] 4.5e-3 2e-7]
} -result {1 1}
test average-not-half {a window wholly after the step reads 5 mA, not 2.5 or 10} -body {
    ::measure::average $avg_t $avg_v 2.1e-9 3e-9
} -result 0.005
test average-bad {a window outside the data, a reversed window or garbled input fails} -body {
    list [catch {::measure::average $avg_t $avg_v 0 4e-9}] \
        [catch {::measure::average $avg_t $avg_v 2e-9 1e-9}] \
        [catch {::measure::average {0 1 x} {1 2 3} 0 1}] \
        [catch {::measure::average {} {} 0 1}]
} -result {1 1 1 1}

# settling

# 1 - exp(-(t - 1 ns)/100 ps) after a step at 1 ns, 1 ps samples to 3 ns
set step_t {}; set step_v {}
for {set k 0} {$k <= 3000} {incr k} {
    set t [expr {$k * 1e-12}]
    lappend step_t $t
    lappend step_v [expr {$t <= 1e-9 ? 0.0 : 1.0 - exp(-($t - 1e-9) / 100e-12)}]
}

test settle-exp {an exponential step settles to 2 % in 391.2 ps} -body {
    format %.1f [expr {[::measure::settle_time $step_t $step_v 1.0 1e-9] * 1e12}]
} -result 391.2

test settle-overshoot {entry from above after an overshoot, hand-worked 2.75} -body {
    ::measure::settle_time {0 1 2 3 4 5} {0 0 1.1 1.05 1.01 1.0} 1.0 1
} -result 2.75

test settle-never {a waveform whose last sample misses the band reads the whole window} -body {
    ::measure::settle_time {0 1 2 3 4 5} {0 0.5 1.0 1.0 1.0 0.9} 1.0 1
} -result 4.0

test settle-at-once {a waveform inside the band from t_start on reads 0} -body {
    ::measure::settle_time {0 1 2 3} {0 1.01 0.99 1.0} 1.0 1
} -result 0.0

test settle-bad {empty, garbled or out-of-range input fails} -body {
    list [catch {::measure::settle_time {} {} 1.0 0} m1] $m1 \
        [catch {::measure::settle_time {0 1 2} {0 x 1} 1.0 0} m2] $m2 \
        [catch {::measure::settle_time {0 1 2} {0 1 1} 1.0 5} m3] $m3
} -result {1 {waveform has fewer than 2 samples} 1 {value is not a finite number: "x"} 1 {start time 5.0 is outside the data 0.0 to 2.0}}

test cross-ramp {a 0 to 1.2 V ramp over 1 us reaches 90 % (1.08 V) at 0.9 us} -body {
    format %.4f [expr {[::measure::cross_time {0 1e-6 2e-6} {0 1.2 1.2} 1.08] * 1e6}]
} -result 0.9000

test cross-falling-first {only a rising crossing counts} -body {
    ::measure::cross_time {0 1 2 3} {1.0 0.0 0.0 2.0} 0.5
} -result 2.25

test cross-never {a waveform that never reaches the level fails} -body {
    ::measure::cross_time {0 1 2} {0 0.5 0.9} 1.08
} -returnCodes error -result {waveform never crosses 1.08 rising}

# run_ngspice

proc run_case {name} {
    file copy -force [case $name] $::tmpdir
    ::measure::run_ngspice [file join $::tmpdir $name]
}

test ngspice-good {a good deck runs and its log lands beside it} -body {
    file tail [run_case divider_op.cir]
} -result divider_op.log

test ngspice-syntax {a deck with a syntax error fails} -body {
    run_case syntax_error.cir
} -returnCodes error -match glob -result {ngspice failed on *syntax_error.cir (exit *):*Error on line*}

test ngspice-include {a deck with a missing include fails} -body {
    run_case missing_include.cir
} -returnCodes error -match glob -result {ngspice failed on *missing_include.cir*Could not find include file*}

test ngspice-exit0-error {exit code 0 with an error in the log still fails} -body {
    run_case missing_vector.cir
} -returnCodes error -match glob -result {ngspice failed on *missing_vector.cir (exit 0,*no such vector zz*}

test ngspice-missing-deck {a missing deck fails} -body {
    ::measure::run_ngspice [file join $tmpdir no_such_deck.cir]
} -returnCodes error -match glob -result {deck not found:*}

test ngspice-quiet {run_ngspice prints nothing to stdout, even when ngspice fails} -body {
    file copy -force [case syntax_error.cir] [file join $tmpdir quiet.cir]
    file copy -force [case divider_op.cir] $tmpdir
    exec [info nameofexecutable] << "
        source [list [file join [file dirname $here] tcl measure.tcl]]
        catch {::measure::run_ngspice [list [file join $tmpdir quiet.cir]]}
        catch {::measure::run_ngspice [list [file join $tmpdir divider_op.cir]]}
    "
} -result {}

file delete -force $tmpdir
cleanupTests
