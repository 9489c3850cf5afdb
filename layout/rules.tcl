#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval rules {
    # gds layer and datatype, from the kit's layer map
    variable gds_layers {
        activ {1 0} nsdblock {7 21} metal1 {8 0} metal2 {10 0} psd {14 0}
        ind {27 0} metal3 {30 0} nwell {31 0} pwellblock {46 21}
        metal4 {50 0} metal5 {67 0} topmetal2 {134 0}
    }
    variable metal_names {
        metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5
        topmetal2 TopMetal2
    }

    # name, layer, wider than, run above, space (um)
    variable metal_rules {
        m1_e metal1 0.3 1 0.22
        m1_f metal1 10 10 0.6
        m2_e metal2 0.39 1 0.24
        m2_f metal2 10 10 0.6
        m3_e metal3 0.39 1 0.24
        m3_f metal3 10 10 0.6
        m4_e metal4 0.39 1 0.24
        m4_f metal4 10 10 0.6
        m5_e metal5 0.39 1 0.24
        m5_f metal5 10 10 0.6
        tm2_br topmetal2 5 50 5
    }
    variable lu_b_limit 20.0

    # spaces are searched this far beyond the rule
    variable search_um 2.0
    variable slant_step_um 0.02
    variable tile_um 20.0
    variable tie_bin_um 10.0
}

# gds stream

proc rules::real8 {data pos} {
    binary scan $data @${pos}Wu word
    set mantissa [expr {$word & 0xFFFFFFFFFFFFFF}]
    set exponent [expr {(($word >> 56) & 0x7F) - 64}]
    set value [expr {double($mantissa) * pow(2.0, 4 * $exponent - 56)}]
    if {($word >> 63) & 1} { set value [expr {-$value}] }
    return $value
}

# coordinates are kept at twice the database units, so that half a width
# stays an integer
proc rules::read_gds {path} {
    variable gds_layers
    variable slant_step_um
    if {![file exists $path]} { error "$path: no such file" }
    if {![file isfile $path]} { error "$path: not a file" }
    set f [open $path rb]
    set data [read $f]
    close $f
    set size [string length $data]
    if {$size < 6 || ![binary scan $data Sucu length type] \
            || $type != 0 || $length != 6} {
        error "$path: not a GDSII stream (no HEADER record)"
    }

    set wanted [dict create]
    dict for {name pair} $gds_layers { dict set wanted [join $pair /] $name }

    # data type of each record read here, to catch a garbled stream
    set expected {
        0 2 1 2 3 5 4 0 5 2 6 6 7 0 8 0 9 0 10 0 11 0 12 0 13 2 14 2 15 3
        16 3 17 0 18 6 19 2 21 0 26 1 27 5 28 5 33 2 45 0 48 3 49 3
    }

    set cells [dict create]
    set unit_um ""
    set step 1
    set cell ""
    set element ""
    set ended 0
    set pos 0
    while {$pos + 4 <= $size} {
        binary scan $data @${pos}Sucucu length type datatype
        if {$length < 4 || $pos + $length > $size} {
            error "$path: truncated or corrupt record at byte $pos"
        }
        if {$type > 59 || ([dict exists $expected $type] && [dict get $expected $type] != $datatype)} {
            error "$path: corrupt record at byte $pos (type $type, data type $datatype)"
        }
        set body [expr {$pos + 4}]
        set count [expr {$length - 4}]
        switch -- $type {
            3 {
                if {$count != 16} { error "$path: bad UNITS record" }
                set meters [real8 $data [expr {$body + 8}]]
                if {!($meters > 0)} { error "$path: bad database unit $meters" }
                set unit_um [expr {$meters * 1e6 / 2.0}]
                set step [expr {max(1, round($slant_step_um / $unit_um))}]
            }
            4 { set ended 1; break }
            5 {
                if {$unit_um eq ""} { error "$path: structure before UNITS" }
                set cell ""
            }
            6 {
                set cell [string trimright [string range $data $body \
                    [expr {$pos + $length - 1}]] "\0"]
                if {[dict exists $cells $cell]} {
                    error "$path: cell $cell is defined twice"
                }
                set shapes [dict create]
                set refs {}
            }
            7 {
                if {$cell eq ""} { error "$path: ENDSTR without a structure at byte $pos" }
                dict set cells $cell [dict create shapes $shapes refs $refs]
                set cell ""
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                if {$cell eq ""} { error "$path: element outside a structure at byte $pos" }
                set element [dict create kind $type layer "" width 0 pathtype 0 \
                    begin 0 end 0 strans 0 mag 1.0 angle 0.0 xy {}]
            }
            13 - 14 {
                binary scan $data @${body}S value
                if {$type == 13} {
                    dict set element layer $value
                } else {
                    dict append element layer /$value
                }
            }
            15 {
                binary scan $data @${body}I value
                dict set element width [expr {abs($value)}]
            }
            16 {
                binary scan $data @${body}I[expr {$count / 4}] xy
                dict set element xy $xy
            }
            18 {
                dict set element sname [string trimright [string range $data $body \
                    [expr {$pos + $length - 1}]] "\0"]
            }
            19 {
                binary scan $data @${body}SS cols rows
                dict set element cols $cols
                dict set element rows $rows
            }
            26 {
                binary scan $data @${body}Su value
                if {$value & 0x0006} {
                    error "$path: absolute magnification or angle is not supported"
                }
                dict set element strans $value
            }
            27 { dict set element mag [real8 $data $body] }
            28 { dict set element angle [real8 $data $body] }
            33 {
                binary scan $data @${body}S value
                dict set element pathtype $value
            }
            48 - 49 {
                binary scan $data @${body}I value
                dict set element [expr {$type == 48 ? "begin" : "end"}] $value
            }
            17 {
                if {$element eq ""} { error "$path: ENDEL without an element at byte $pos" }
                set kind [dict get $element kind]
                set xy {}
                foreach v [dict get $element xy] { lappend xy [expr {2 * $v}] }
                if {$kind == 8 || $kind == 9} {
                    set key [dict get $element layer]
                    if {[dict exists $wanted $key]} {
                        set name [dict get $wanted $key]
                        if {$kind == 8} {
                            set rects [polygon_rects $xy $step]
                        } else {
                            set rects [path_rects $xy [expr {2 * [dict get $element width]}] \
                                [dict get $element pathtype] [expr {2 * [dict get $element begin]}] \
                                [expr {2 * [dict get $element end]}] $step]
                        }
                        dict lappend shapes $name {*}$rects
                    }
                } elseif {$kind == 10 || $kind == 11} {
                    if {![dict exists $element sname]} { error "$path: reference without SNAME in $cell" }
                    set ref [list [dict get $element sname] \
                        [transform_of [dict get $element strans] [dict get $element mag] \
                            [dict get $element angle]]]
                    if {$kind == 10} {
                        if {[llength $xy] != 2} { error "$path: SREF in $cell needs one point" }
                        lappend ref 1 1 {*}$xy 0 0 0 0
                    } else {
                        if {[llength $xy] != 6 || ![dict exists $element cols]} {
                            error "$path: AREF in $cell needs COLROW and three points"
                        }
                        lassign $xy x0 y0 x1 y1 x2 y2
                        set cols [dict get $element cols]
                        set rows [dict get $element rows]
                        if {$cols < 1 || $rows < 1} { error "$path: AREF in $cell has $cols x $rows" }
                        lappend ref $cols $rows $x0 $y0 \
                            [expr {($x1 - $x0) / double($cols)}] [expr {($y1 - $y0) / double($cols)}] \
                            [expr {($x2 - $x0) / double($rows)}] [expr {($y2 - $y0) / double($rows)}]
                    }
                    lappend refs $ref
                }
                set element ""
            }
        }
        incr pos $length
    }
    if {!$ended} { error "$path: truncated GDSII stream (no ENDLIB record)" }
    if {$cell ne ""} { error "$path: structure $cell has no ENDSTR" }
    if {$unit_um eq ""} { error "$path: no UNITS record" }
    return [dict create unit_um $unit_um step $step cells $cells]
}

# matrix {a b c d} for x' = a x + b y, y' = c x + d y
proc rules::transform_of {strans mag angle} {
    set flip [expr {($strans & 0x8000) ? -1 : 1}]
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) < 1e-9} {
        set cosine [lindex {1 0 -1 0} [expr {round($quarter) % 4}]]
        set sine [lindex {0 1 0 -1} [expr {round($quarter) % 4}]]
    } else {
        set radians [expr {$angle * acos(-1) / 180.0}]
        set cosine [expr {cos($radians)}]
        set sine [expr {sin($radians)}]
    }
    if {$mag == 1.0} { set mag 1 }
    list [expr {$mag * $cosine}] [expr {-$mag * $sine * $flip}] \
        [expr {$mag * $sine}] [expr {$mag * $cosine * $flip}]
}

# polygons to rectangles

# a slanted edge is followed in steps of slant_step_um, each taking the
# edge's x at its middle
proc rules::polygon_rects {xy step} {
    set n [expr {[llength $xy] / 2}]
    if {$n > 1 && [lindex $xy 0] == [lindex $xy end-1] && [lindex $xy 1] == [lindex $xy end]} {
        incr n -1
        set xy [lrange $xy 0 end-2]
    }
    if {$n < 3} { return {} }

    # plain rectangle
    if {$n == 4} {
        lassign $xy xa ya xb yb xc yc xd yd
        if {($xa == $xb && $yb == $yc && $xc == $xd && $yd == $ya) \
                || ($ya == $yb && $xb == $xc && $yc == $yd && $xd == $xa)} {
            set x1 [expr {min($xa, $xc)}]
            set x2 [expr {max($xa, $xc)}]
            set y1 [expr {min($ya, $yc)}]
            set y2 [expr {max($ya, $yc)}]
            if {$x1 < $x2 && $y1 < $y2} { return [list [list $x1 $y1 $x2 $y2]] }
            return {}
        }
    }

    set edges {}
    set ys {}
    for {set i 0} {$i < $n} {incr i} {
        set x1 [lindex $xy [expr {2 * $i}]]
        set y1 [lindex $xy [expr {2 * $i + 1}]]
        set j [expr {($i + 1) % $n}]
        set x2 [lindex $xy [expr {2 * $j}]]
        set y2 [lindex $xy [expr {2 * $j + 1}]]
        lappend ys $y1
        if {$y1 == $y2} continue
        lappend edges [list $x1 $y1 $x2 $y2]
        if {$x1 != $x2} {
            set lo [expr {min($y1, $y2)}]
            set hi [expr {max($y1, $y2)}]
            for {set y [expr {$lo + $step}]} {$y < $hi} {incr y $step} { lappend ys $y }
        }
    }
    set ys [lsort -integer -unique $ys]

    set rows {}
    set ya [lindex $ys 0]
    foreach yb [lrange $ys 1 end] {
        set middle [expr {($ya + $yb) / 2.0}]
        set xs {}
        foreach e $edges {
            lassign $e x1 y1 x2 y2
            if {($y1 < $middle) != ($y2 < $middle)} {
                lappend xs [expr {round($x1 + ($middle - $y1) * ($x2 - $x1) / double($y2 - $y1))}]
            }
        }
        set spans {}
        foreach {lo hi} [lsort -integer $xs] {
            if {$lo < $hi} { lappend spans [list $lo $hi] }
        }
        lappend rows $ya $yb [merge_spans $spans]
        set ya $yb
    }
    return [rows_to_rects $rows]
}

# equal spans of neighbouring rows stacked
proc rules::rows_to_rects {rows} {
    set open [dict create]
    set out {}
    set last ""
    foreach {ya yb spans} $rows {
        set still [dict create]
        foreach {lo hi} $spans {
            set key [list $lo $hi]
            if {$last eq $ya && [dict exists $open $key]} {
                dict set still $key [dict get $open $key]
            } else {
                dict set still $key $ya
            }
        }
        dict for {key y0} $open {
            if {![dict exists $still $key] || [dict get $still $key] != $y0} {
                lappend out [list [lindex $key 0] $y0 [lindex $key 1] $last]
            }
        }
        set open $still
        set last $yb
    }
    dict for {key y0} $open { lappend out [list [lindex $key 0] $y0 [lindex $key 1] $last] }
    return $out
}

proc rules::path_rects {xy width pathtype begin end step} {
    set n [expr {[llength $xy] / 2}]
    if {$width == 0 || $n < 2} { return {} }
    set half [expr {$width / 2.0}]
    # round ends (type 1) are drawn square
    switch -- $pathtype {
        0 { set begin 0; set end 0 }
        1 - 2 { set begin $half; set end $half }
        4 {}
        default { set begin 0; set end 0 }
    }
    set out {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [lindex $xy [expr {2 * $i}]]
        set y1 [lindex $xy [expr {2 * $i + 1}]]
        set x2 [lindex $xy [expr {2 * $i + 2}]]
        set y2 [lindex $xy [expr {2 * $i + 3}]]
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        if {$length == 0} continue
        # joints are extended by half the width, which closes a right-angle bend
        set back [expr {$i == 0 ? $begin : $half}]
        set ahead [expr {$i == $n - 2 ? $end : $half}]
        set ux [expr {($x2 - $x1) / $length}]
        set uy [expr {($y2 - $y1) / $length}]
        set ax [expr {$x1 - $ux * $back}]
        set ay [expr {$y1 - $uy * $back}]
        set bx [expr {$x2 + $ux * $ahead}]
        set by [expr {$y2 + $uy * $ahead}]
        set nx [expr {-$uy * $half}]
        set ny [expr {$ux * $half}]
        set corners {}
        foreach {px py} [list [expr {$ax + $nx}] [expr {$ay + $ny}] [expr {$bx + $nx}] [expr {$by + $ny}] \
                [expr {$bx - $nx}] [expr {$by - $ny}] [expr {$ax - $nx}] [expr {$ay - $ny}]] {
            lappend corners [expr {round($px)}] [expr {round($py)}]
        }
        lappend out {*}[polygon_rects $corners $step]
    }
    return $out
}

# hierarchy

proc rules::top_cell {library {top ""}} {
    set cells [dict get $library cells]
    if {![dict size $cells]} { error "no cells in the layout" }
    if {$top ne ""} {
        if {![dict exists $cells $top]} { error "top cell $top is not in the layout" }
        return $top
    }
    set used [dict create]
    dict for {name cell} $cells {
        foreach ref [dict get $cell refs] { dict set used [lindex $ref 0] 1 }
    }
    set tops {}
    foreach name [dict keys $cells] {
        if {![dict exists $used $name]} { lappend tops $name }
    }
    if {[llength $tops] != 1} {
        error "[llength $tops] top cells ([join $tops {, }]), name one"
    }
    return [lindex $tops 0]
}

proc rules::flatten {library top} {
    variable flat
    array unset flat
    set result [flat_cell $library $top {}]
    array unset flat
    return $result
}

proc rules::flat_cell {library name stack} {
    variable flat
    if {[info exists flat($name)]} { return $flat($name) }
    if {$name in $stack} { error "cell $name contains itself" }
    set cells [dict get $library cells]
    if {![dict exists $cells $name]} {
        error "cell $name, placed in [lindex $stack end], is not in the layout"
    }
    set step [dict get $library step]
    set shapes [dict get $cells $name shapes]
    foreach ref [dict get $cells $name refs] {
        lassign $ref child matrix cols rows x0 y0 colx coly rowx rowy
        set inner [flat_cell $library $child [concat $stack [list $name]]]
        dict for {layer rects} $inner {
            set moved [transform_rects $rects $matrix $step]
            set placed {}
            for {set c 0} {$c < $cols} {incr c} {
                for {set r 0} {$r < $rows} {incr r} {
                    set dx [expr {round($x0 + $c * $colx + $r * $rowx)}]
                    set dy [expr {round($y0 + $c * $coly + $r * $rowy)}]
                    foreach rect $moved {
                        lassign $rect x1 y1 x2 y2
                        lappend placed [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
                    }
                }
            }
            dict lappend shapes $layer {*}$placed
        }
    }
    set flat($name) $shapes
    return $shapes
}

# magnified coordinates are rounded to the half unit, and a placement at an
# angle other than a multiple of 90 degrees is cut again into stepped
# rectangles
proc rules::transform_rects {rects matrix step} {
    lassign $matrix a b c d
    if {$a == 1 && $b == 0 && $c == 0 && $d == 1} { return $rects }
    set out {}
    if {($b == 0 && $c == 0) || ($a == 0 && $d == 0)} {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set u1 [expr {round($a * $x1 + $b * $y1)}]
            set v1 [expr {round($c * $x1 + $d * $y1)}]
            set u2 [expr {round($a * $x2 + $b * $y2)}]
            set v2 [expr {round($c * $x2 + $d * $y2)}]
            lappend out [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
        }
        return $out
    }
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set corners {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2] {
            lappend corners [expr {round($a * $x + $b * $y)}] [expr {round($c * $x + $d * $y)}]
        }
        lappend out {*}[polygon_rects $corners $step]
    }
    return $out
}

# boolean operations on rectangles

# span lists are flat {lo hi lo hi ...}, sorted and disjoint
# an expression is a layer or {or|and|not A B ...}, where not is A less the rest
proc rules::merge_spans {spans} {
    set out {}
    set started 0
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span a b
        if {!$started} {
            set lo $a
            set hi $b
            set started 1
        } elseif {$a <= $hi} {
            if {$b > $hi} { set hi $b }
        } else {
            lappend out $lo $hi
            set lo $a
            set hi $b
        }
    }
    if {$started} { lappend out $lo $hi }
    return $out
}

proc rules::spans_or {a b} {
    set spans {}
    foreach {lo hi} $a { lappend spans [list $lo $hi] }
    foreach {lo hi} $b { lappend spans [list $lo $hi] }
    merge_spans $spans
}

proc rules::spans_and {a b} {
    set out {}
    set i 0
    set j 0
    set na [llength $a]
    set nb [llength $b]
    while {$i < $na && $j < $nb} {
        set ahi [lindex $a $i+1]
        set bhi [lindex $b $j+1]
        set lo [expr {max([lindex $a $i], [lindex $b $j])}]
        set hi [expr {min($ahi, $bhi)}]
        if {$lo < $hi} { lappend out $lo $hi }
        if {$ahi < $bhi} { incr i 2 } else { incr j 2 }
    }
    return $out
}

proc rules::spans_not {a b} {
    set out {}
    set j 0
    set nb [llength $b]
    foreach {lo hi} $a {
        set cursor $lo
        while {$j < $nb && [lindex $b $j+1] <= $cursor} { incr j 2 }
        for {set k $j} {$k < $nb && [lindex $b $k] < $hi} {incr k 2} {
            set blo [lindex $b $k]
            if {$blo > $cursor} { lappend out $cursor $blo }
            set cursor [expr {max($cursor, [lindex $b $k+1])}]
            if {$cursor >= $hi} break
        }
        if {$cursor < $hi} { lappend out $cursor $hi }
    }
    return $out
}

proc rules::evaluate {expression intervals} {
    if {[llength $expression] == 1} { return [dict get $intervals $expression] }
    set operands [lassign $expression op]
    set result [evaluate [lindex $operands 0] $intervals]
    foreach operand [lrange $operands 1 end] {
        set other [evaluate $operand $intervals]
        switch -- $op {
            or { set result [spans_or $result $other] }
            and { set result [spans_and $result $other] }
            not { set result [spans_not $result $other] }
            default { error "unknown operator $op" }
        }
    }
    return $result
}

# 1 when the expression is empty for certain, given the layers present
proc rules::vacant {expression present} {
    if {[llength $expression] == 1} { return [expr {![dict exists $present $expression]}] }
    set operands [lassign $expression op]
    switch -- $op {
        or {
            foreach operand $operands { if {![vacant $operand $present]} { return 0 } }
            return 1
        }
        and {
            foreach operand $operands { if {[vacant $operand $present]} { return 1 } }
            return 0
        }
        not { return [vacant [lindex $operands 0] $present] }
    }
    return 0
}

# sweep along x to disjoint rectangles
proc rules::sweep {expression layers} {
    set names [dict keys $layers]
    set xs {}
    foreach name $names {
        set rects [dict get $layers $name]
        foreach rect $rects { lappend xs [lindex $rect 0] [lindex $rect 2] }
        set queue($name) [lsort -integer -index 0 $rects]
        set count($name) [llength $rects]
        set next($name) 0
        set active($name) {}
    }
    set xs [lsort -integer -unique $xs]
    if {[llength $xs] < 2} { return {} }

    set open [dict create]
    set out {}
    set xa [lindex $xs 0]
    foreach xb [lrange $xs 1 end] {
        set intervals [dict create]
        foreach name $names {
            set keep {}
            foreach rect $active($name) {
                if {[lindex $rect 2] > $xa} { lappend keep $rect }
            }
            set k $next($name)
            while {$k < $count($name)} {
                set rect [lindex $queue($name) $k]
                if {[lindex $rect 0] > $xa} break
                if {[lindex $rect 2] > $xa} { lappend keep $rect }
                incr k
            }
            set next($name) $k
            set active($name) $keep
            set spans {}
            foreach rect $keep { lappend spans [list [lindex $rect 1] [lindex $rect 3]] }
            dict set intervals $name [merge_spans $spans]
        }
        set still [dict create]
        foreach {lo hi} [evaluate $expression $intervals] {
            set key [list $lo $hi]
            if {[dict exists $open $key]} {
                dict set still $key [dict get $open $key]
            } else {
                dict set still $key $xa
            }
        }
        dict for {key x0} $open {
            if {![dict exists $still $key]} {
                lappend out [list $x0 [lindex $key 0] $xa [lindex $key 1]]
            }
        }
        set open $still
        set xa $xb
    }
    dict for {key x0} $open { lappend out [list $x0 [lindex $key 0] $xa [lindex $key 1]] }
    return $out
}

proc rules::bbox {rect_lists} {
    set box {}
    foreach rects $rect_lists {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$box eq ""} {
                set box $rect
            } else {
                lassign $box bx1 by1 bx2 by2
                set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                    [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
        }
    }
    return $box
}

proc rules::grow {rects amount} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend out [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
            [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }
    return $out
}

# the command runs on each tile grown by halo, and only what falls inside
# the tile itself is kept
proc rules::tiled {command layers tile {halo 0}} {
    set box [bbox [dict values $layers]]
    if {$box eq ""} { return {} }
    lassign $box X0 Y0
    set tiles [dict create]
    dict for {name rects} $layers {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set i1 [expr {($x1 - $halo - $X0) / $tile}]
            set i2 [expr {-((-($x2 + $halo - $X0)) / $tile) - 1}]
            set j1 [expr {($y1 - $halo - $Y0) / $tile}]
            set j2 [expr {-((-($y2 + $halo - $Y0)) / $tile) - 1}]
            for {set i $i1} {$i <= $i2} {incr i} {
                set cx1 [expr {$X0 + $i * $tile - $halo}]
                set cx2 [expr {$X0 + ($i + 1) * $tile + $halo}]
                for {set j $j1} {$j <= $j2} {incr j} {
                    set cy1 [expr {$Y0 + $j * $tile - $halo}]
                    set cy2 [expr {$Y0 + ($j + 1) * $tile + $halo}]
                    dict lappend tiles "$i $j" $name [list [expr {max($x1, $cx1)}] \
                        [expr {max($y1, $cy1)}] [expr {min($x2, $cx2)}] [expr {min($y2, $cy2)}]]
                }
            }
        }
    }
    set out {}
    dict for {key content} $tiles {
        lassign $key i j
        set core [list [expr {$X0 + $i * $tile}] [expr {$Y0 + $j * $tile}] \
            [expr {$X0 + ($i + 1) * $tile}] [expr {$Y0 + ($j + 1) * $tile}]]
        set local [dict create]
        foreach name [dict keys $layers] { dict set local $name {} }
        foreach {name rect} $content { dict lappend local $name $rect }
        set rects [{*}$command [grow [list $core] $halo] $local]
        if {$halo > 0} {
            set rects [sweep {and core part} [dict create core [list $core] part $rects]]
        }
        lappend out {*}$rects
    }
    return $out
}

proc rules::boolean_tile {expression box layers} {
    set present [dict create]
    dict for {name rects} $layers { if {[llength $rects]} { dict set present $name 1 } }
    if {[vacant $expression $present]} { return {} }
    sweep $expression $layers
}

proc rules::boolean {expression layers tile} {
    set used [dict create]
    foreach name [regexp -all -inline {[a-z0-9_]+} $expression] {
        if {$name ni {or and not}} {
            dict set used $name [expr {[dict exists $layers $name] ? [dict get $layers $name] : {}}]
        }
    }
    tiled [list [namespace current]::boolean_tile $expression] $used $tile
}

# the part of the region that a square of side 2 * radius + 1 can sweep
proc rules::opening_tile {radius box layers} {
    set region [dict get $layers region]
    if {![llength $region]} { return {} }
    set frame [grow [list [lindex $box 0]] [expr {$radius + 1}]]
    set outside [sweep {not frame region} [dict create frame $frame region $region]]
    set eroded [sweep {not frame outside} [dict create frame $frame outside [grow $outside $radius]]]
    grow $eroded $radius
}

proc rules::opening {region radius tile} {
    tiled [list [namespace current]::opening_tile $radius] [dict create region $region] \
        [expr {max($tile, 4 * (2 * $radius + 2))}] [expr {2 * $radius + 2}]
}

# edges

# boundary edges by the side they face, each coordinate mapped to its spans
proc rules::edges {rects} {
    foreach side {x1 x2 y1 y2} { set at($side) [dict create] }
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        dict lappend at(x1) $x1 [list $y1 $y2]
        dict lappend at(x2) $x2 [list $y1 $y2]
        dict lappend at(y1) $y1 [list $x1 $x2]
        dict lappend at(y2) $y2 [list $x1 $x2]
    }
    set result [dict create]
    foreach {side own other} {left x1 x2 right x2 x1 bottom y1 y2 top y2 y1} {
        set faces [dict create]
        dict for {coordinate spans} $at($own) {
            set blocked {}
            if {[dict exists $at($other) $coordinate]} {
                set blocked [merge_spans [dict get $at($other) $coordinate]]
            }
            set free [spans_not [merge_spans $spans] $blocked]
            if {[llength $free]} { dict set faces $coordinate $free }
        }
        dict set result $side $faces
    }
    return $result
}

# wide-metal spacing

# only facing Manhattan edges are measured, edge to edge. Nothing between them
# is looked for, because the nearer shape is found on its own.
proc rules::wide_space {metal wide run window} {
    if {![llength $wide]} { return [dict create state nowide] }

    set metal_edges [edges $metal]
    set wide_edges [edges $wide]
    set best ""
    foreach {side facing direction} {left right -1 right left 1 bottom top -1 top bottom 1} {
        set faces [dict get $metal_edges $facing]
        set coordinates [lsort -integer [dict keys $faces]]
        set count [llength $coordinates]
        set ends [dict create]
        dict for {other spans} $faces {
            set his {}
            foreach {olo ohi} $spans { lappend his $ohi }
            dict set ends $other $his
        }
        dict for {coordinate spans} [dict get $wide_edges $side] {
            set own {}
            if {[dict exists $metal_edges $side $coordinate]} {
                set own [spans_and $spans [dict get $metal_edges $side $coordinate]]
            }
            foreach {lo hi} $own {
                if {$direction > 0} {
                    set k [expr {[lsearch -sorted -integer -bisect $coordinates $coordinate] + 1}]
                } else {
                    set k [lsearch -sorted -integer -bisect $coordinates [expr {$coordinate - 1}]]
                }
                # facing edges come nearest first, so the first found is this edge's space
                set found 0
                while {!$found && $k >= 0 && $k < $count} {
                    set other [lindex $coordinates $k]
                    set space [expr {abs($other - $coordinate)}]
                    if {$space >= $window} break
                    if {$best ne "" && $space >= [dict get $best space]} break
                    set first [expr {2 * ([lsearch -sorted -integer -bisect [dict get $ends $other] $lo] + 1)}]
                    foreach {olo ohi} [lrange [dict get $faces $other] $first end] {
                        if {$olo >= $hi} break
                        if {min($hi, $ohi) - max($lo, $olo) > $run} {
                            set along [expr {(max($lo, $olo) + min($hi, $ohi)) / 2.0}]
                            set across [expr {($coordinate + $other) / 2.0}]
                            if {$side in {left right}} {
                                set where [list $across $along]
                            } else {
                                set where [list $along $across]
                            }
                            set best [dict create state measured space $space where $where]
                            set found 1
                            break
                        }
                    }
                    incr k $direction
                }
            }
        }
    }
    if {$best eq ""} { return [dict create state noface] }
    return $best
}

# LU.b

proc rules::rect_distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    expr {hypot($dx, $dy)}
}

proc rules::tie_index {ties size} {
    variable tie_rects $ties
    variable tie_bins [dict create]
    variable tie_size $size
    variable tie_box [bbox [list $ties]]
    set index 0
    foreach rect $ties {
        lassign $rect x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
                dict lappend tie_bins "$i $j" $index
            }
        }
        incr index
    }
}

# rings of bins are searched outward until none can hold a nearer tie
proc rules::nearest_tie {x y} {
    variable tie_rects
    variable tie_bins
    variable tie_size
    variable tie_box
    set bi [expr {int(floor($x / $tie_size))}]
    set bj [expr {int(floor($y / $tie_size))}]
    lassign $tie_box X1 Y1 X2 Y2
    set rings [expr {max(abs($bi - $X1 / $tie_size), abs($bi - $X2 / $tie_size), \
        abs($bj - $Y1 / $tie_size), abs($bj - $Y2 / $tie_size))}]
    set best Inf
    set which -1
    for {set k 0} {$k <= $rings} {incr k} {
        for {set i [expr {$bi - $k}]} {$i <= $bi + $k} {incr i} {
            set edge [expr {abs($i - $bi) == $k}]
            for {set j [expr {$bj - $k}]} {$j <= $bj + $k} {incr j} {
                if {!$edge && abs($j - $bj) != $k} {
                    set j [expr {$bj + $k - 1}]
                    continue
                }
                if {![dict exists $tie_bins "$i $j"]} continue
                foreach index [dict get $tie_bins "$i $j"] {
                    set d [rect_distance $x $y [lindex $tie_rects $index]]
                    if {$d < $best} {
                        set best $d
                        set which $index
                    }
                }
            }
        }
        set reach [expr {min($x - ($bi - $k) * $tie_size, ($bi + $k + 1) * $tie_size - $x, \
            $y - ($bj - $k) * $tie_size, ($bj + $k + 1) * $tie_size - $y)}]
        if {$best <= $reach} break
    }
    list $best $which
}

# upper bound of min(a, b) over a cell, from the corner distances a and b to
# two ties. Every blend of a and b is convex and above min(a, b), so its
# largest corner value bounds the cell, and the lowest such bound is taken.
proc rules::blend_bound {a b} {
    set slopes {}
    foreach da $a db $b { lappend slopes [expr {$da - $db}] }
    set blends {0.0 1.0}
    for {set i 0} {$i < 4} {incr i} {
        for {set k [expr {$i + 1}]} {$k < 4} {incr k} {
            set step [expr {[lindex $slopes $i] - [lindex $slopes $k]}]
            if {$step != 0} {
                set blend [expr {([lindex $b $k] - [lindex $b $i]) / double($step)}]
                if {$blend > 0 && $blend < 1} { lappend blends $blend }
            }
        }
    }
    set bound Inf
    foreach blend $blends {
        set top 0
        foreach db $b slope $slopes { set top [expr {max($top, $db + $blend * $slope)}] }
        set bound [expr {min($bound, $top)}]
    }
    return $bound
}

# cells are split until their upper bound is within the tolerance of the
# largest distance found
proc rules::farthest_point {nplus ties tolerance} {
    variable tie_bin_um
    variable tie_rects
    tie_index $ties [expr {max(1, round($tie_bin_um / [unit_um]))}]
    set best -1
    set where {}

    # a first guess from every rectangle's centre
    foreach cell $nplus {
        lassign $cell x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set d [lindex [nearest_tie $x $y] 0]
        if {$d > $best} {
            set best $d
            set where [list $x $y]
        }
    }

    set stack $nplus
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lreplace $stack end end]
        lassign $cell x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set corners [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
        lassign [nearest_tie $cx $cy] centre index
        set candidates [list $index]
        foreach {x y} $corners {
            lassign [nearest_tie $x $y] d index
            lappend candidates $index
            if {$d > $best} {
                set best $d
                set where [list $x $y]
            }
        }
        set upper [expr {$centre + hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        if {$upper <= $best + $tolerance} continue

        set candidates [lsort -integer -unique $candidates]
        set far [dict create]
        foreach index $candidates {
            set tie [lindex $tie_rects $index]
            set distances {}
            foreach {x y} $corners { lappend distances [rect_distance $x $y $tie] }
            dict set far $index $distances
            set upper [expr {min($upper, [tcl::mathfunc::max {*}$distances])}]
        }
        foreach i $candidates {
            foreach k $candidates {
                if {$k <= $i} continue
                set upper [expr {min($upper, [blend_bound [dict get $far $i] [dict get $far $k]])}]
            }
        }
        if {$upper <= $best + $tolerance} continue

        if {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]
        } else {
            lappend stack [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]
        }
    }
    list $best $where
}

# the check

proc rules::unit_um {} { variable unit; return $unit }
proc rules::tile_units {} {
    variable tile_um
    expr {max(1, round($tile_um / [unit_um]))}
}
proc rules::units {um} { expr {round($um / [unit_um])} }
proc rules::um {value} { expr {$value * [unit_um]} }

# rules are compared in internal units, so a space equal to the rule holds
proc rules::measure {path {top ""}} {
    variable unit
    variable metal_rules
    variable lu_b_limit
    variable search_um
    set library [read_gds $path]
    set unit [dict get $library unit_um]
    set top [top_cell $library $top]
    set layers [flatten $library $top]
    set tile [tile_units]
    set results [dict create]

    # pwell is everything outside NWell and PWell:block. The 1 nm slot that
    # the kit cuts at the rim of a digisub area is left out.
    set nplus [boolean {not activ psd nsdblock nwell pwellblock} $layers $tile]
    set ties [boolean {not {and activ psd} nwell pwellblock} $layers $tile]
    if {![llength $nplus]} {
        dict set results lu_b [dict create state cannot reason "no N+ area outside a well"]
    } elseif {![llength $ties]} {
        dict set results lu_b [dict create state cannot \
            reason "N+ area outside a well but no substrate tie"]
    } else {
        lassign [farthest_point $nplus $ties 1.0] distance where
        set limit [units $lu_b_limit]
        dict set results lu_b [dict create state measured value_um [um $distance] \
            margin_um [um [expr {$limit - $distance}]] broken [expr {$distance > $limit}] \
            where_um [list [um [lindex $where 0]] [um [lindex $where 1]]]]
    }

    set merged [dict create]
    set opened [dict create]
    foreach {rule layer width run space} $metal_rules {
        if {![dict exists $merged $layer]} {
            dict set merged $layer [boolean $layer $layers $tile]
        }
        set metal [dict get $merged $layer]

        # the wide part under a wider limit lies inside the one under a
        # narrower limit, so it is opened from there
        if {[dict exists $opened $layer]} {
            set region [dict get $opened $layer]
        } elseif {$layer eq "topmetal2"} {
            set region [boolean {not topmetal2 ind} $layers $tile]
        } else {
            set region $metal
        }
        set wide [opening $region [expr {[units $width] / 2}] $tile]
        dict set opened $layer $wide

        set found [wide_space $metal $wide [units $run] [units [expr {$space + $search_um}]]]
        if {[dict get $found state] eq "measured"} {
            set value [dict get $found space]
            dict set found value_um [um $value]
            dict set found margin_um [um [expr {$value - [units $space]}]]
            dict set found broken [expr {$value < [units $space]}]
            dict set found where_um [list [um [lindex [dict get $found where] 0]] \
                [um [lindex [dict get $found where] 1]]]
        }
        dict set results $rule $found
    }
    return $results
}

proc rules::report {results} {
    variable metal_rules
    variable metal_names
    variable search_um
    set lines {}
    set errors {}
    set status 0
    dict for {rule found} $results {
        set state [dict get $found state]
        if {$rule ne "lu_b"} {
            set index [lsearch -exact $metal_rules $rule]
            lassign [lrange $metal_rules $index+1 $index+4] layer width run space
            set name [dict get $metal_names $layer]
        }
        switch -- $state {
            measured {
                lappend lines [format "%s_margin_um = %.3f" $rule [dict get $found margin_um]]
                if {[dict get $found broken]} {
                    set status [expr {max($status, 1)}]
                    lassign [dict get $found where_um] x y
                    if {$rule eq "lu_b"} {
                        lappend errors [format "%s broken: N+ at (%.3f, %.3f) is %.3f um from a substrate tie" \
                            $rule $x $y [dict get $found value_um]]
                    } else {
                        lappend errors [format "%s broken: space %.3f um beside %s wider than %s um at (%.3f, %.3f)" \
                            $rule [dict get $found value_um] $name $width $x $y]
                    }
                }
            }
            nowide { lappend lines "$rule: no $name wider than $width um" }
            noface {
                lappend lines "$rule: nothing faces $name wider than $width um within\
                    [expr {$space + $search_um}] um over a run above $run um"
            }
            cannot {
                set status 2
                lappend errors "$rule cannot run: [dict get $found reason]"
            }
        }
    }
    list $lines $errors $status
}

proc rules::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh rules.tcl FILE.gds ?TOPCELL?"
        return 2
    }
    if {[catch {measure {*}$arguments} results]} {
        puts stderr "rules.tcl: $results"
        return 2
    }
    lassign [report $results] lines errors status
    foreach line $lines { puts $line }
    foreach line $errors { puts stderr "rules.tcl: $line" }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
