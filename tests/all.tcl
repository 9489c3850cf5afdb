set dir [file dirname [file normalize [info script]]]
set passed 0; set failed 0; set skipped 0
foreach file [lsort [glob -directory $dir *.test]] {
    set rc [catch {exec [info nameofexecutable] $file 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out \
            -> t p s f]} {
        incr passed $p; incr skipped $s; incr failed $f
    } else {
        puts "[file tail $file]: did not report its totals (exit status $rc)"
        incr failed
    }
}
set line "all.tcl: $passed passed, $failed failed"
if {$skipped} { append line ", $skipped skipped" }
puts $line
exit [expr {$failed > 0}]
