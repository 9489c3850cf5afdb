package require Tcl 8.6

namespace eval ::wires {
    # high-end corner of the kit's magic extraction rules: ohm per square, ohm per cut
    variable sheet {metal1 0.135 metal2 0.103 metal3 0.103 metal4 0.103 metal5 0.103 metal6 0.021 metal7 0.0145}
    variable cut {1 20.0 2 20.0 3 20.0 4 20.0 5 4.0 6 2.2}
    # magic's cut arrays, um: border, size, space, and the space from a 1.43 um side up
    variable array {1 {0.005 0.19 0.22 0.29} 2 {0.005 0.19 0.22 0.29} 3 {0.005 0.19 0.22 0.29}
        4 {0.005 0.19 0.22 0.29} 5 {0.1 0.42 0.42 0.42} 6 {0.5 0.9 1.06 1.06}}
}

# the bias_lines dict of a layout data file, read without running magic
proc ::wires::read_lines {path} {
    if {![file isfile $path]} { error "layout data file not found: $path" }
    set interp [interp create -safe]
    try {
        set f [open $path r]; set text [read $f]; close $f
        $interp eval $text
        if {![$interp eval {info exists bias_lines}]} { error "$path sets no bias_lines" }
        set lines [$interp eval {set bias_lines}]
    } finally {
        interp delete $interp
    }
    if {[catch {dict size $lines}] || [dict size $lines] == 0} {
        error "bias_lines in $path is not a list of nets and their pieces"
    }
    return $lines
}

# series resistance of one net's pieces:
#   {LAYER WIDTH x1 y1 x2 y2 ...} a wire along the points, um
#   {via FROM TO x y ?SIDE?} a stack of square vias from metal FROM to metal
#   TO, SIDE um wide, one cut a level when SIDE is not given
proc ::wires::resistance {pieces} {
    variable sheet
    variable cut
    if {[llength $pieces] == 0} { error "a net with no pieces" }
    set r 0.0
    foreach piece $pieces {
        set kind [lindex $piece 0]
        if {$kind eq "via"} {
            if {[llength $piece] ni {5 6}} { error "a via is {via FROM TO x y ?SIDE?}: $piece" }
            lassign $piece - from to x y side
            foreach v [list $from $to $x $y {*}$side] { Num $v $piece }
            if {!([string is integer -strict $from] && [string is integer -strict $to] && $from < $to)} {
                error "a via stack runs up from one metal to a higher one: $piece"
            }
            for {set k $from} {$k < $to} {incr k} {
                if {![dict exists $cut $k]} { error "no via above metal$k: $piece" }
                set r [expr {$r + [dict get $cut $k]/[Cuts $k $side $piece]}]
            }
            continue
        }
        if {![dict exists $sheet $kind]} { error "unknown layer \"$kind\" in $piece" }
        set points [lrange $piece 2 end]
        if {[llength $points] < 4 || [llength $points] % 2} { error "a wire needs two points or more: $piece" }
        set w [Num [lindex $piece 1] $piece]
        if {$w <= 0} { error "a wire's width must be positive: $piece" }
        foreach v $points { Num $v $piece }
        set length 0.0
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            if {$x2 eq ""} break
            set length [expr {$length + hypot($x2 - $x1, $y2 - $y1)}]
        }
        set r [expr {$r + [dict get $sheet $kind]*$length/$w}]
    }
    return $r
}

# the top subcircuit with each bias net cut between the bias instance and the
# rest, through its drawn resistance
proc ::wires::split_top {text resistances} {
    set out {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\slentacal_bias\s*$} $line]} {
            incr found
            set tokens [regexp -all -inline {\S+} $line]
            dict for {net r} $resistances {
                set at [lsearch -all -exact [lrange $tokens 1 end-1] $net]
                if {[llength $at] != 1} { error "the bias instance has [llength $at] pins on $net, not one" }
                lset tokens [expr {[lindex $at 0] + 1}] ${net}_bias
            }
            lappend out [join $tokens " "]
            dict for {net r} $resistances {
                Num $r "resistance of $net"
                if {$r < 0} { error "a negative resistance on $net: $r" }
                lappend out "RW_$net ${net}_bias $net [format %.6g [expr {max($r, 1e-3)}]]"
            }
            continue
        }
        lappend out $line
    }
    if {$found != 1} { error "the top holds $found lentacal_bias instances, not one" }
    return [join $out \n]
}

# cuts in a square via of side um on level k, as magic writes them
proc ::wires::Cuts {k side piece} {
    variable array
    if {$side eq ""} { return 1 }
    lassign [dict get $array $k] border size space large
    if {$side >= 1.43} { set space $large }
    set n [expr {int(floor(($side - 2*$border + $space)/($size + $space) + 1e-9))}]
    if {$n < 1} { error "a via side of $side um holds no cut on level $k: $piece" }
    return [expr {$n*$n}]
}

proc ::wires::Num {x what} {
    if {![string is double -strict $x] || !($x > -Inf && $x < Inf)} {
        error "not a finite number \"$x\" in $what"
    }
    return $x
}

package provide lentacal_wires 1.0
