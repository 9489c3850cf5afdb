package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join [file dirname $here] benches startup_post.tcl]
set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    lentacal-startup-test-[pid]]
file mkdir $tmpdir

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# run folder with a supply ramp to 1.2 V over 1 us and a current of
# final (1 - exp(-(t - 0.5 us)/0.2 us)) + offset from 0.5 us, 5 ns samples to 3 us
proc make_run {name iop_ma final offset {log_line ""}} {
    set dir [file join $::tmpdir $name]
    file mkdir $dir
    set f [open [file join $dir run.log] w]
    puts $f "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    puts $f [expr {$log_line eq "" ? "iop_ma = $iop_ma" : $log_line}]
    close $f
    set f [open [file join $dir startup_tran.txt] w]
    puts $f " time            v(sup)          idd"
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {$k * 5e-9}]
        set v [expr {$t < 1e-6 ? 1.2 * $t / 1e-6 : 1.2}]
        set i [expr {$t <= 0.5e-6 ? 0.0 : $final * (1.0 - exp(-($t - 0.5e-6) / 0.2e-6)) + $offset}]
        puts $f [format " %.10e %.10e %.10e" $t $v $i]
    }
    close $f
    return $dir
}

# post script in a child tclsh
proc post_on {dir} {
    set ::env(SIGNOFF_DIR) $dir
    set rc [catch {exec [info nameofexecutable] $::post 2>@1} out]
    return [list $rc $out]
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { error "no $name in: $out" }
    return $v
}

test settle-known {4 mA settling with a 0.2 us time constant: within 2% 0.3824 us after the 90% point} -body {
    lassign [post_on [make_run live 4.0 4e-3 0.0]] rc out
    list $rc [near [figure $out settle_us] [expr {0.5 + 0.2 * log(50) - 0.9}] 0.005] \
        [near [figure $out t90_us] 0.9 0.001]
} -result {0 1 1}

test settle-never {an end 5% off the operating point reads the whole window, 2.1 us} -body {
    lassign [post_on [make_run off 4.0 3.8e-3 0.0]] rc out
    list $rc [near [figure $out settle_us] 2.1 0.001]
} -result {0 1}

test settle-offset-sign {the same current 3% above the op point also reads the whole window} -body {
    lassign [post_on [make_run above 4.0 4.12e-3 0.0]] rc out
    list $rc [near [figure $out settle_us] 2.1 0.001]
} -result {0 1}

test dead-op {an operating point of 0.01 mA (a core that never started) fails} -body {
    lassign [post_on [make_run dead 0.01 1e-5 0.0]] rc out
    list $rc [string match "*did not start*" $out]
} -result {1 1}

test live-threshold {0.25 mA is refused as dead and 0.35 mA is taken as live} -body {
    lassign [post_on [make_run low 0.25 2.5e-4 0.0]] rc_low out_low
    lassign [post_on [make_run high 0.35 3.5e-4 0.0]] rc_high out_high
    list $rc_low [string match "*did not start*" $out_low] $rc_high
} -result {1 1 0}

test no-iop-line {a log without the iop_ma line fails} -body {
    lassign [post_on [make_run noline 4.0 4e-3 0.0 "iop = 4.0"]] rc out
    list $rc [string match "*iop_ma*" $out]
} -result {1 1}

test garbled-iop {a garbled iop_ma value fails} -body {
    lassign [post_on [make_run garbled 4.0 4e-3 0.0 "iop_ma = 4.0x"]] rc out
    set rc
} -result 1

test missing-tran {a folder without startup_tran.txt fails} -body {
    set dir [make_run missing 4.0 4e-3 0.0]
    file delete [file join $dir startup_tran.txt]
    lindex [post_on $dir] 0
} -result 1

test no-signoff-dir {without SIGNOFF_DIR the script fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    catch {exec [info nameofexecutable] $::post 2>@1}
} -result 1

file delete -force $tmpdir
cleanupTests
