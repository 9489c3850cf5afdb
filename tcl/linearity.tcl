package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] document.tcl]

namespace eval ::linearity {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt slow_cold slow_hot fast_hot}
}

# SWEEP pin_dbm pout_dbm gain_db im3_dbm, one line a level, rising
proc ::linearity::read_sweep {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "SWEEP *" $line]} continue
        set fields [lrange $line 1 end]
        if {[llength $fields] != 4} { error "a SWEEP line without four figures: $line" }
        lappend rows [lmap value $fields {::measure::num $value "sweep figure"}]
    }
    if {[llength $rows] < 2} { error "the model printed [llength $rows] SWEEP lines" }
    set last -inf
    foreach row $rows {
        if {[lindex $row 0] <= $last} { error "input levels do not rise at [lindex $row 0] dBm" }
        set last [lindex $row 0]
    }
    return $rows
}

# the input level where the gain has fallen 1 dB from its value at the lowest
# level, by linear interpolation; empty when it never falls that far
proc ::linearity::p1db {rows} {
    set small [lindex $rows 0 2]
    set previous {}
    foreach row $rows {
        lassign $row pin pout gain
        set drop [expr {$small - $gain}]
        if {$drop >= 1.0} {
            if {$previous eq ""} { return $pin }
            lassign $previous pin0 drop0
            return [expr {$pin0 + (1.0 - $drop0) * ($pin - $pin0) / ($drop - $drop0)}]
        }
        set previous [list $pin $drop]
    }
    return {}
}

# ip3 at each level from the small-signal line and the im3 product; the
# power gain is pout - pin at the lowest level, not the voltage gain
proc ::linearity::iip3 {rows} {
    lassign [lindex $rows 0] pin0 pout0
    set small [expr {$pout0 - $pin0}]
    lmap row $rows {
        lassign $row pin pout gain im3
        expr {$pin + ($pin + $small - $im3) / 2.0}
    }
}

proc ::linearity::row_at {rows pin} {
    foreach row $rows { if {abs([lindex $row 0] - $pin) < 1e-6} { return $row } }
    error "no sweep point at $pin dBm"
}

proc ::linearity::main {} {
    variable root
    variable corners
    cd $root
    set out [file join $root build linearity]
    file mkdir $out

    set run "signoff sim signoff/lentacal.toml model --corner [join $corners ,] --samples 0"
    puts "== $run"
    if {[catch {exec {*}$run 2>@1} log]} { puts $log; error "the model bench failed" }
    puts $log

    set vvp [file join $out lentacal_model.vvp]
    exec iverilog -g2012 -o $vvp model/lentacal_model.sv model/lentacal_model_measure.sv 2>@1
    set table "| corner | code | small-signal gain | gain at -20 dBm | gain at -10 dBm | P1dB (input) | IIP3 at -30 dBm | IIP3 at -20 dBm |\n"
    append table "|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set params [file join build signoff lentacal.sim.model spec model $corner lentacal_model.params]
        if {![file isfile $params]} { error "no parameters for $corner: $params" }
        set f [open $params]; set text [read $f]; close $f
        regexp -line {^code (\d+)$} $text -> code
        set rows [read_sweep [exec vvp -n $vvp +params=$params +sweep 2>@1]]
        set ip3 [iip3 $rows]
        set p1 [p1db $rows]
        set f [open [file join $out $corner.txt] w]
        puts $f "pin_dbm pout_dbm gain_db im3_dbm iip3_dbm"
        foreach row $rows value $ip3 { puts $f "[join $row { }] [format %.3f $value]" }
        close $f
        set at {}
        foreach pin {-30 -20} { lappend at [format "%.1f dBm" [lindex $ip3 [lsearch -exact -real -index 0 $rows $pin]]] }
        append table [format "| %s | %s | %.2f dB | %.2f dB | %.2f dB | %s | %s | %s |\n" $corner $code \
            [lindex $rows 0 2] [lindex [row_at $rows -20] 2] [lindex [row_at $rows -10] 2] \
            [expr {$p1 eq "" ? "beyond -5 dBm" : [format "%.1f dBm" $p1]}] {*}$at]
    }

    set notes [file join $root doc design-notes.md]
    set stamp "Run M1: `make linearity` ([clock format [clock seconds] -format %Y-%m-%d -gmt 1], model fitted on the extracted core)."
    document_replace $notes "<!-- linearity table: written by tcl/linearity.tcl -->" "<!-- end of linearity table -->" "$stamp\n\n$table"
    puts $table
}

if {[info exists ::argv0] && [file tail $::argv0] eq "linearity.tcl"} { ::linearity::main }
