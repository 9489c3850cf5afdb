package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join [file dirname $here] layout rules.tcl]
source $script

set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    lentacal-rules-test-[pid]]
file mkdir $tmpdir

# gds layer and datatype of the test layouts, typed from the kit's layer map
set test_layers {
    activ {1 0} nsdblock {7 21} metal1 {8 0} metal1pin {8 2} metal2 {10 0}
    psd {14 0} ind {27 0} metal3 {30 0} nwell {31 0} pwellblock {46 21}
    metal4 {50 0} metal5 {67 0} topmetal2 {134 0}
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# gds writer for the .lay cases, lengths in um

proc record {type datatype {payload ""}} {
    binary format SccA* [expr {4 + [string length $payload]}] $type $datatype $payload
}

proc gds_real {value} {
    if {$value <= 0} { error "gds_real takes a positive value" }
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {round($value * 2.0 ** 56)}]
    binary format W [expr {($exponent << 56) | $mantissa}]
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc write_gds {layout path} {
    set dbu 0.001
    set out [record 0 2 [binary format S 600]]
    append out [record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append out [record 2 6 [gds_string lib]]
    set body ""
    set open 0
    set scale {{dbu values} {
        set out {}
        foreach v $values { lappend out [expr {round($v / $dbu)}] }
        return $out
    }}
    foreach line [split $layout \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [lassign $line keyword]
        switch -- $keyword {
            dbu { set dbu [lindex $words 0] }
            cell {
                if {$open} { append body [record 7 0] }
                append body [record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
                append body [record 6 6 [gds_string [lindex $words 0]]]
                set open 1
            }
            rect - poly - path {
                set words [lassign $words name]
                lassign [dict get $::test_layers $name] layer datatype
                if {$keyword eq "path"} {
                    set words [lassign $words width type]
                    append body [record 9 0]
                } else {
                    append body [record 8 0]
                }
                append body [record 13 2 [binary format S $layer]]
                append body [record 14 2 [binary format S $datatype]]
                if {$keyword eq "path"} {
                    append body [record 33 2 [binary format S $type]]
                    append body [record 15 3 [binary format I [apply $scale $dbu $width]]]
                    set points $words
                } elseif {$keyword eq "rect"} {
                    lassign $words x1 y1 x2 y2
                    set points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
                } else {
                    set points [concat $words [lrange $words 0 1]]
                }
                append body [record 16 3 [binary format I* [apply $scale $dbu $points]]]
                append body [record 17 0]
            }
            sref - aref {
                set words [lassign $words child]
                if {$keyword eq "aref"} {
                    set words [lassign $words cols rows x y pitchx pitchy]
                    set points [list $x $y [expr {$x + $cols * $pitchx}] $y \
                        $x [expr {$y + $rows * $pitchy}]]
                    append body [record 11 0]
                } else {
                    set words [lassign $words x y]
                    set points [list $x $y]
                    append body [record 10 0]
                }
                append body [record 18 6 [gds_string $child]]
                set strans 0
                set mag ""
                set angle ""
                for {set i 0} {$i < [llength $words]} {incr i} {
                    switch -- [lindex $words $i] {
                        rotate { set angle [lindex $words [incr i]] }
                        mag { set mag [lindex $words [incr i]] }
                        mirror { set strans 0x8000 }
                        default { error "unknown option [lindex $words $i]" }
                    }
                }
                if {$strans || $mag ne "" || $angle ne ""} {
                    append body [record 26 1 [binary format S $strans]]
                    if {$mag ne ""} { append body [record 27 5 [gds_real $mag]] }
                    if {$angle ne "" && $angle != 0} { append body [record 28 5 [gds_real $angle]] }
                }
                if {$keyword eq "aref"} {
                    append body [record 19 2 [binary format SS $cols $rows]]
                }
                append body [record 16 3 [binary format I* [apply $scale $dbu $points]]]
                append body [record 17 0]
            }
            default { error "unknown keyword $keyword" }
        }
    }
    if {$open} { append body [record 7 0] }
    append out [record 3 5 "[gds_real $dbu][gds_real [expr {$dbu * 1e-6}]]"]
    append out $body [record 4 0]
    set f [open $path wb]
    puts -nonewline $f $out
    close $f
    return $path
}

proc case_gds {name} {
    set f [open [file join $::cases $name]]
    set layout [read $f]
    close $f
    write_gds $layout [file join $::tmpdir [file rootname $name].gds]
}

# rule -> margin in um, or the state when nothing was measured
proc margins {name {top ""}} {
    set results [::rules::measure [case_gds $name] $top]
    set out [dict create]
    dict for {rule found} $results {
        if {[dict get $found state] eq "measured"} {
            dict set out $rule [format %.3f [dict get $found margin_um]]
        } else {
            dict set out $rule [dict get $found state]
        }
    }
    return $out
}

proc margin {name rule {top ""}} { dict get [margins $name $top] $rule }

# rules_magic_top.mag written to gds by Magic, once
proc magic_gds {} {
    set dir [file join $::tmpdir magic]
    set gds [file join $dir rules_magic_top.gds]
    if {[file exists $gds]} { return $gds }
    file mkdir $dir
    foreach name {rules_magic_top.mag rules_magic_tie.mag} {
        file copy -force [file join $::cases $name] $dir
    }
    set f [open [file join $dir write.tcl] w]
    puts $f "load rules_magic_top\ngds write rules_magic_top.gds\nquit -noprompt"
    close $f
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set old [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole -rcfile $rc write.tcl >& magic.log}
    cd $old
    if {![file exists $gds]} { error "Magic wrote no gds, see [file join $dir magic.log]" }
    return $gds
}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} { set code error }
    }
    list $code $output
}

# reader

test real8-known {gds reals decode to their known values} -body {
    set out {}
    foreach hex {4110000000000000 3E4189374BC6A7EF 3944B82FA09B5A54 C110000000000000 4220000000000000} {
        lappend out [format %.6g [::rules::real8 [binary format H16 $hex] 0]]
    }
    set out
} -result {1 0.001 1e-09 -1 32}

test read-rect {a rectangle reads back at twice the database units} -body {
    set path [write_gds "cell a\nrect metal1 0 0 1.5 0.25" [file join $tmpdir read-rect.gds]]
    set library [::rules::read_gds $path]
    list [dict get $library unit_um] [dict get $library cells a shapes metal1]
} -result {0.0005 {{0 0 3000 500}}}

test read-dbu {a coarser database unit scales the same drawing} -body {
    set path [write_gds "dbu 0.005\ncell a\nrect metal1 0 0 1.5 0.25" [file join $tmpdir read-dbu.gds]]
    set library [::rules::read_gds $path]
    list [dict get $library unit_um] [dict get $library cells a shapes metal1]
} -result {0.0025 {{0 0 600 100}}}

test read-polygon {an L-shaped polygon becomes rectangles of the same area} -body {
    set rects [::rules::polygon_rects {0 0 40 0 40 10 10 10 10 30 0 30 0 0} 10]
    set area 0
    foreach rect $rects { lassign $rect x1 y1 x2 y2; incr area [expr {($x2 - $x1) * ($y2 - $y1)}] }
    list [llength $rects] $area
} -result {2 600}

test read-slanted {a right triangle is followed in steps, to within a step} -body {
    set rects [::rules::polygon_rects {0 0 1000 0 0 1000} 10]
    set area 0
    foreach rect $rects { lassign $rect x1 y1 x2 y2; incr area [expr {($x2 - $x1) * ($y2 - $y1)}] }
    near $area 500000 5000
} -result 1

test read-magic {a gds that Magic wrote gives the drawn rectangles and placement} -body {
    set library [::rules::read_gds [magic_gds]]
    list [dict get $library cells rules_magic_tie shapes activ] \
        [lsort [dict get $library cells rules_magic_top shapes metal1]] \
        [lrange [lindex [dict get $library cells rules_magic_top refs] 0] 0 1]
} -result {{{4000 0 6000 2000}} {{0 40000 10000 41000} {0 41460 10000 41860}} {rules_magic_tie {0 -1 1 0}}}

test read-path {a bent path covers its two legs and the corner} -body {
    set path [write_gds "cell a\npath metal1 0.5 0 0 0.25 5 0.25 5 5\npath metal1 0.2 2 0 10 2 10" \
        [file join $tmpdir read-path.gds]]
    set library [::rules::read_gds $path]
    set rects [dict get $library cells a shapes metal1]
    list [lsort [lrange $rects 0 1]] [lrange $rects 2 end]
} -result {{{0 0 10500 1000} {9500 0 10500 10000}} {{-200 19800 4200 20200}}}

test read-missing {a missing file fails} -body {
    ::rules::read_gds [file join $tmpdir no_such.gds]
} -returnCodes error -match glob -result {*no_such.gds: no such file}

test read-garbled {a text file fails} -body {
    ::rules::read_gds [file join $cases rules_garbled.txt]
} -returnCodes error -match glob -result {*not a GDSII stream*}

test read-truncated {a stream cut short fails} -body {
    set f [open [case_gds lu_b_inside.lay] rb]
    set data [read $f]
    close $f
    set path [file join $tmpdir truncated.gds]
    set f [open $path wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    ::rules::read_gds $path
} -returnCodes error -match glob -result {*truncated*}

test read-corrupt {a record length pointing past the end fails} -body {
    set f [open [case_gds lu_b_inside.lay] rb]
    set data [read $f]
    close $f
    set path [file join $tmpdir corrupt.gds]
    set f [open $path wb]
    puts -nonewline $f [string replace $data 6 7 "\xff\xf0"]
    close $f
    ::rules::read_gds $path
} -returnCodes error -match glob -result {*corrupt record at byte 6*}

test read-garbled-record {a record of the wrong data type fails} -body {
    set f [open [case_gds lu_b_inside.lay] rb]
    set data [read $f]
    close $f
    set at [string first "\x00\x2c\x10\x03" $data]
    set path [file join $tmpdir garbled-record.gds]
    set f [open $path wb]
    puts -nonewline $f [string replace $data [expr {$at + 3}] [expr {$at + 3}] "\x07"]
    close $f
    ::rules::read_gds $path
} -returnCodes error -match glob -result "*corrupt record at byte * (type 16, data type 7)"

# geometry

test intervals-known {interval and, not and or} -body {
    list [::rules::spans_and {0 10 20 30} {5 25}] [::rules::spans_not {0 10 20 30} {5 25}] \
        [::rules::spans_not {0 30} {0 5 10 15 25 30}] [::rules::spans_or {0 10} {10 20 30 40}]
} -result {{5 10 20 25} {0 5 25 30} {5 10 15 25} {0 20 30 40}}

test opening-known {a narrow stem is no part of the wide bar it hangs from} -body {
    set region {{0 0 1000 100} {470 100 530 400}}
    lsort [::rules::sweep part [dict create part [::rules::opening $region 40 2000]]]
} -result {{0 0 1000 100}}

test opening-limit {exactly the limit is not wide, one unit more is} -body {
    list [::rules::opening {{0 0 1000 80}} 40 2000] [::rules::opening {{0 0 1000 81}} 40 2000]
} -result {{} {{0 0 1000 81}}}

test opening-tiles {a region larger than a tile opens the same across tile edges} -body {
    set region {{0 0 50000 100} {20000 100 20050 300}}
    ::rules::sweep part [dict create part [::rules::opening $region 40 1000]]
} -result {{0 0 50000 100}}

# seeded random rectangles on a small integer grid
proc random_rects {count size seed} {
    expr {srand($seed)}
    set rects {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {int(rand() * ($size - 2))}]
        set y [expr {int(rand() * ($size - 2))}]
        lappend rects [list $x $y [expr {$x + 1 + int(rand() * 12)}] [expr {$y + 1 + int(rand() * 12)}]]
    }
    return $rects
}

proc pixels {rects} {
    set on [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set x $x1} {$x < $x2} {incr x} {
            for {set y $y1} {$y < $y2} {incr y} { dict set on "$x $y" 1 }
        }
    }
    return $on
}

proc area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr total [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

test boolean-brute {a not of an or matches a pixel count, with no overlaps} -body {
    set a [random_rects 25 50 1]
    set b [random_rects 25 50 2]
    set c [random_rects 15 50 3]
    set pa [pixels $a]
    set pb [pixels $b]
    set pc [pixels $c]
    set count 0
    dict for {p -} [dict merge $pa $pb] { if {![dict exists $pc $p]} { incr count } }
    set rects [::rules::boolean {not {or a b} c} [dict create a $a b $b c $c] 7]
    list [expr {[area $rects] == $count}] [expr {[dict size [pixels $rects]] == $count}] \
        [expr {$count > 200 && $count < [dict size [dict merge $pa $pb]]}]
} -result {1 1 1}

test boolean-tiles {tiles of 3 and of 1000 give the same edges} -body {
    set a [random_rects 40 60 4]
    set small [::rules::edges [::rules::boolean a [dict create a $a] 3]]
    set large [::rules::edges [::rules::boolean a [dict create a $a] 1000]]
    set same 1
    foreach side {left right bottom top} {
        foreach coordinate [lsort -unique [concat [dict keys [dict get $small $side]] \
                [dict keys [dict get $large $side]]]] {
            foreach edges [list $small $large] {
                lappend got($side,$coordinate) [expr {[dict exists $edges $side $coordinate] \
                    ? [dict get $edges $side $coordinate] : {}}]
            }
            if {[lindex $got($side,$coordinate) 0] ne [lindex $got($side,$coordinate) 1]} { set same 0 }
        }
    }
    list $same [expr {[dict size [dict get $small left]] > 10}]
} -result {1 1}

test opening-brute {the wide part matches a pixel search for 5 by 5 squares} -body {
    set a [random_rects 40 60 5]
    set on [pixels $a]
    set wide [dict create]
    for {set x 0} {$x < 70} {incr x} {
        for {set y 0} {$y < 70} {incr y} {
            set full 1
            for {set i 0} {$i < 5 && $full} {incr i} {
                for {set j 0} {$j < 5} {incr j} {
                    if {![dict exists $on "[expr {$x + $i}] [expr {$y + $j}]"]} { set full 0; break }
                }
            }
            if {$full} {
                for {set i 0} {$i < 5} {incr i} {
                    for {set j 0} {$j < 5} {incr j} { dict set wide "[expr {$x + $i}] [expr {$y + $j}]" 1 }
                }
            }
        }
    }
    set merged [::rules::boolean a [dict create a $a] 1000]
    set rects [::rules::opening $merged 2 6]
    list [expr {[area $rects] == [dict size $wide]}] [expr {[dict size [pixels $rects]] == [dict size $wide]}] \
        [expr {[dict size $wide] > 100 && [dict size $wide] < [dict size $on]}]
} -result {1 1 1}

# LU.b

test lu-inside {n+ 19.105 um from the tie} -body {
    margin lu_b_inside.lay lu_b
} -result 0.895

test lu-outside {n+ 20.518 um from the tie} -body {
    margin lu_b_outside.lay lu_b
} -result -0.518

test lu-between-inside {the farthest point lies between two ties: 19.105 um} -body {
    margin lu_b_between_inside.lay lu_b
} -result 0.895

test lu-between-outside {the farthest point lies between two ties: 20.398 um} -body {
    margin lu_b_between_outside.lay lu_b
} -result -0.398

test lu-order-ab {worst of 12 and 17 um, nearer listed first} -body {
    margin lu_b_order_ab.lay lu_b
} -result 3.000

test lu-order-ba {worst of 17 and 12 um, farther listed first} -body {
    margin lu_b_order_ba.lay lu_b
} -result 3.000

test lu-exact {n+ exactly 20 um from the tie holds} -body {
    set found [dict get [::rules::measure [case_gds lu_b_exact.lay]] lu_b]
    list [format %.3f [dict get $found margin_um]] [dict get $found broken]
} -result {0.000 0}

test lu-rings {the nearest tie lies beyond a nearer square that holds another} -body {
    margin lu_b_rings.lay lu_b
} -result 4.000

test lu-wells {n+ in a well or under a block and p+ in an nwell are left out} -body {
    margin lu_b_wells.lay lu_b
} -result -4.000

test lu-no-tie {n+ with no substrate tie cannot be checked} -body {
    dict get [::rules::measure [case_gds lu_b_no_tie.lay]] lu_b
} -result {state cannot reason {N+ area outside a well but no substrate tie}}

test lu-no-nplus {a layout with no n+ area cannot be checked} -body {
    dict get [::rules::measure [case_gds lu_b_no_nplus.lay]] lu_b
} -result {state cannot reason {no N+ area outside a well}}

# wide metal

test m1-inside {0.23 um beside a 0.5 um Metal1 line} -body {
    margin m1_e_inside.lay m1_e
} -result 0.010

test m1-outside {0.21 um beside a 0.5 um Metal1 line} -body {
    margin m1_e_outside.lay m1_e
} -result -0.010

test m1-exact {a space of exactly 0.22 um holds} -body {
    set found [dict get [::rules::measure [case_gds m1_e_exact.lay]] m1_e]
    list [format %.3f [dict get $found margin_um]] [dict get $found broken]
} -result {0.000 0}

test m1-outside-broken {a space of 0.21 um is broken} -body {
    dict get [::rules::measure [case_gds m1_e_outside.lay]] m1_e broken
} -result 1

test m1-width-limit {a 0.30 um line is not wide} -body {
    margin m1_e_width_at_limit.lay m1_e
} -result nowide

test m1-width-above {a 0.31 um line is wide} -body {
    margin m1_e_width_above.lay m1_e
} -result -0.020

test m1-run-limit {a run of exactly 1 um does not count} -body {
    margin m1_e_run_at_limit.lay m1_e
} -result noface

test m1-run-above {a run of 1.01 um counts} -body {
    margin m1_e_run_above.lay m1_e
} -result -0.020

test m1-order-ab {worst of 0.25 um below and 0.30 um above} -body {
    margin m1_e_order_ab.lay m1_e
} -result 0.030

test m1-order-ba {worst of 0.30 um below and 0.25 um above} -body {
    margin m1_e_order_ba.lay m1_e
} -result 0.030

test m1-sides {worst of 0.24 um left and 0.26 um right of a vertical line} -body {
    margin m1_e_sides.lay m1_e
} -result 0.020

test m1-notch {a slot inside one polygon counts} -body {
    margin m1_e_notch.lay m1_e
} -result -0.020

test m1-comb {a wide edge under narrow fingers is no space} -body {
    margin m1_e_comb.lay m1_e
} -result noface

test m1-path {a bent path reads as its outline} -body {
    margin m1_e_path.lay m1_e
} -result 0.010

test m1-pin {pin shapes are not drawn metal} -body {
    margin m1_pin_ignored.lay m1_e
} -result 0.010

test m1-run-statement {a wide line with nothing facing it is stated as such} -body {
    lindex [::rules::report [::rules::measure [case_gds m1_e_run_at_limit.lay]]] 0 0
} -result {m1_e: nothing faces Metal1 wider than 0.3 um within 2.22 um over a run above 1 um}

test m1-f-none {no Metal1 wider than 10 um} -body {
    margin m1_e_inside.lay m1_f
} -result nowide

test m3-inside {0.25 um beside a 0.5 um Metal3 line} -body {
    margin m3_e_inside.lay m3_e
} -result 0.010

test m3-outside {0.23 um beside a 0.5 um Metal3 line} -body {
    margin m3_e_outside.lay m3_e
} -result -0.010

test m3-other-layers {a Metal3 case leaves Metal2 and Metal4 empty} -body {
    set all [margins m3_e_inside.lay]
    list [dict get $all m2_e] [dict get $all m4_e]
} -result {nowide nowide}

test m2-f-inside {0.61 um beside a 12 um Metal2 plate} -body {
    set all [margins m2_f_inside.lay]
    list [dict get $all m2_f] [dict get $all m2_e]
} -result {0.010 0.370}

test m2-f-outside {0.59 um beside a 12 um Metal2 plate} -body {
    set all [margins m2_f_outside.lay]
    list [dict get $all m2_f] [dict get $all m2_e]
} -result {-0.010 0.350}

test tm2-inside {5.1 um beside a 6 um TopMetal2 line over 60 um} -body {
    margin tm2_br_inside.lay tm2_br
} -result 0.100

test tm2-outside {4.9 um beside a 6 um TopMetal2 line over 60 um} -body {
    margin tm2_br_outside.lay tm2_br
} -result -0.100

test tm2-inductor {TopMetal2 marked as an inductor is not a wide line} -body {
    margin tm2_br_inductor.lay tm2_br
} -result nowide

# hierarchy

test hier-rotate {a placement turned by 90 degrees} -body {
    margin hier_rotate.lay lu_b
} -result 0.500

test hier-mirror {a placement mirrored, then turned} -body {
    margin hier_mirror.lay lu_b
} -result 0.500

test hier-mag {a placement doubled and turned by 180 degrees} -body {
    margin hier_mag.lay lu_b
} -result 1.000

test hier-aref {an array of 3 by 2, turned} -body {
    margin hier_aref.lay lu_b
} -result 0.500

test hier-nested {a turned placement inside a mirrored one} -body {
    margin hier_nested.lay lu_b
} -result 0.500

test hier-top-named {the named one of two top cells is checked} -body {
    list [margin hier_two_tops.lay lu_b first] [margin hier_two_tops.lay lu_b second]
} -result {17.000 10.000}

test hier-two-tops {two top cells and none named fails} -body {
    ::rules::measure [case_gds hier_two_tops.lay]
} -returnCodes error -result {2 top cells (first, second), name one}

test hier-missing-top {a named top cell that is not there fails} -body {
    ::rules::measure [case_gds lu_b_inside.lay] nothere
} -returnCodes error -result {top cell nothere is not in the layout}

test hier-missing-child {a placed cell that is not there fails} -body {
    ::rules::measure [case_gds hier_missing_child.lay]
} -returnCodes error -result {cell nothere, placed in top, is not in the layout}

test hier-cycle {a cell that contains itself fails} -body {
    ::rules::measure [case_gds hier_cycle.lay]
} -returnCodes error -result {cell first contains itself}

# the script

test script-magic {the Magic layout passes with its known figures} -body {
    run_script [magic_gds]
} -result {0 {lu_b_margin_um = 0.895
m1_e_margin_um = 0.010
m1_f: no Metal1 wider than 10 um
m2_e_margin_um = 0.370
m2_f_margin_um = 0.010
m3_e: no Metal3 wider than 0.39 um
m3_f: no Metal3 wider than 10 um
m4_e: no Metal4 wider than 0.39 um
m4_f: no Metal4 wider than 10 um
m5_e: no Metal5 wider than 0.39 um
m5_f: no Metal5 wider than 10 um
tm2_br_margin_um = 0.100}}

test script-broken {a broken rule exits 1 and says where} -body {
    run_script [case_gds lu_b_outside.lay]
} -match glob -result {1 {lu_b_margin_um = -0.518
*lu_b broken: N+ at (15.000, 16.000) is 20.518 um from a substrate tie*}}

test script-cannot {a check that cannot run exits 2 and prints no figure for it} -body {
    lassign [run_script [case_gds m1_e_inside.lay]] code output
    list $code [regexp {lu_b_margin} $output] [regexp {lu_b cannot run: no N\+ area outside a well} $output]
} -result {2 0 1}

test script-missing {a missing file exits 2} -body {
    run_script [file join $tmpdir no_such.gds]
} -match glob -result {2 {rules.tcl: *no_such.gds: no such file}}

test script-garbled {a garbled file exits 2} -body {
    run_script [file join $cases rules_garbled.txt]
} -match glob -result {2 {rules.tcl: *not a GDSII stream*}}

test script-usage {no arguments exits 2} -body {
    run_script
} -match glob -result {2 {usage:*}}

file delete -force $tmpdir
cleanupTests
