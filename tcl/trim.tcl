package require Tcl 8.6

namespace eval ::trim {
    namespace export search
    variable nbits 5
}

# Re(Zin) falls as the code rises, because I_T = I_unit (12 + code)
proc ::trim::search {evaluate args} {
    variable nbits

    # the target sits under the window's centre because the match lies close to
    # the capacitance wall; a step of at most 1.01 ohm (run D2) keeps 46 ohm inside 45
    set options [dict create -target 46.0 -lo 45.0 -hi 55.0]
    if {[llength $args] % 2} { error "options must come in pairs: $args" }
    foreach {name value} $args {
        if {![dict exists $options $name]} { error "unknown option \"$name\" (use -target, -lo, -hi)" }
        dict set options $name [Num $value "option $name"]
    }
    dict with options {}
    if {${-lo} >= ${-hi}} { error "-lo ${-lo} is not below -hi ${-hi}" }

    # successive approximation from the msb
    set seen [dict create]
    set code 0
    for {set bit [expr {$nbits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[Eval $evaluate $trial seen] > ${-target}} { set code $trial }
    }

    # nearer of code and code + 1, a tie going to the lower current
    set best $code
    set best_ohm [Eval $evaluate $code seen]
    if {$code < (1 << $nbits) - 1} {
        set next_ohm [Eval $evaluate [expr {$code + 1}] seen]
        if {abs($next_ohm - ${-target}) < abs($best_ohm - ${-target})} {
            set best [expr {$code + 1}]
            set best_ohm $next_ohm
        }
    }

    # strictly falling over the codes tried
    set evaluated {}
    dict for {c r} $seen { lappend evaluated [list $c $r] }
    set previous {}
    foreach pair [lsort -integer -index 0 $evaluated] {
        if {$previous ne "" && [lindex $pair 1] >= [lindex $previous 1]} {
            error "Re(Zin) does not fall with the code: code [lindex $previous 0] gives\
                [format %g [lindex $previous 1]] ohm, code [lindex $pair 0] gives\
                [format %g [lindex $pair 1]] ohm"
        }
        set previous $pair
    }
    if {$best_ohm < ${-lo} || $best_ohm > ${-hi}} {
        error "no code lands in [format %g ${-lo}] to [format %g ${-hi}] ohm:\
            best code $best gives [format %g $best_ohm] ohm"
    }
    dict create code $best rezin_ohm $best_ohm evaluated $evaluated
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
