package require Tcl 8.6

namespace eval ::trim {
    namespace export search
    variable nbits 5
}

# The code sets I_T = I_unit (12 + code), and Re(Zin) falls as it rises.
# Successive approximation from the msb, then the nearer of c and c + 1.
proc ::trim::search {evaluate args} {
    variable nbits
    set opt [dict create -target 50.0 -lo 45.0 -hi 55.0]
    if {[llength $args] % 2} { error "options must come in pairs: $args" }
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "unknown option \"$k\" (use -target, -lo, -hi)" }
        dict set opt $k [Num $v "option $k"]
    }
    dict with opt {}
    if {${-lo} >= ${-hi}} { error "-lo ${-lo} is not below -hi ${-hi}" }

    set seen [dict create]
    set code 0
    for {set b [expr {$nbits - 1}]} {$b >= 0} {incr b -1} {
        set trial [expr {$code | (1 << $b)}]
        # Still above the target: more current is needed, keep the bit.
        if {[Eval $evaluate $trial seen] > ${-target}} { set code $trial }
    }
    set best $code
    set rbest [Eval $evaluate $code seen]
    if {$code < (1 << $nbits) - 1} {
        set rnext [Eval $evaluate [expr {$code + 1}] seen]
        # Nearer of c and c+1; a tie goes to c (the lower current).
        if {abs($rnext - ${-target}) < abs($rbest - ${-target})} {
            set best [expr {$code + 1}]
            set rbest $rnext
        }
    }

    # Re(Zin) must fall strictly with the code over every evaluated code.
    set evaluated {}
    dict for {c r} $seen { lappend evaluated [list $c $r] }
    set prev {}
    foreach pair [lsort -integer -index 0 $evaluated] {
        if {$prev ne "" && [lindex $pair 1] >= [lindex $prev 1]} {
            error "Re(Zin) does not fall with the code: code [lindex $prev 0] gives\
                [format %g [lindex $prev 1]] ohm, code [lindex $pair 0] gives\
                [format %g [lindex $pair 1]] ohm"
        }
        set prev $pair
    }
    if {$rbest < ${-lo} || $rbest > ${-hi}} {
        error "no code lands in [format %g ${-lo}] to [format %g ${-hi}] ohm:\
            best code $best gives [format %g $rbest] ohm"
    }
    dict create code $best rezin_ohm $rbest evaluated $evaluated
}

proc ::trim::Eval {evaluate code seenVar} {
    upvar 1 $seenVar seen
    if {![dict exists $seen $code]} {
        dict set seen $code [Num [{*}$evaluate $code] "Re(Zin) at code $code"]
    }
    dict get $seen $code
}

proc ::trim::Num {x what} {
    set s [string trim $x]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s]
        || [scan $s %g v] != 1 || !($v > -Inf && $v < Inf)} {
        error "$what is not a finite number: \"$x\""
    }
    return $v
}

package provide lentacal_trim 1.0
