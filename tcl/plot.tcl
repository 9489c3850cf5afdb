package require Tcl 8.6

namespace eval ::plot {
    namespace export raster pixel rect line text textwidth png chart pixelof ticks histogram
    variable palette {
        black {0 0 0} blue {30 80 210} red {215 40 40} green {20 150 60} orange {235 130 20}
        purple {140 60 190} grey {120 120 120} white {255 255 255}
    }
    variable grid {225 225 225}

    # ascii 32 to 126, a hex byte per row with bit 4 on the left, an eighth row for descenders
    variable font {
        00000000000000 04040404040004 0a0a0a00000000 0a0a1f0a1f0a0a 040f140e051e04
        18190204081303 0c12140815120d 04040800000000 02040808080402 08040202020408
        0004150e150400 0004041f040400 000000000c0408 0000001f000000 00000000000c0c
        00010204081000 0e11131519110e 040c040404040e 0e11010204081f 1f02040201110e
        02060a121f0202 1f101e0101110e 0608101e11110e 1f010204080808 0e11110e11110e
        0e11110f01020c 000c0c000c0c00 000c0c000c0408 02040810080402 00001f001f0000
        08040201020408 0e110102040004 0e11010d15150e 0e1111111f1111 1e11111e11111e
        0e11101010110e 1c12111111121c 1f10101e10101f 1f10101e101010 0e11101711110f
        1111111f111111 0e04040404040e 0702020202120c 11121418141211 1010101010101f
        111b1515111111 11111915131111 0e11111111110e 1e11111e101010 0e11111115120d
        1e11111e141211 0f10100e01011e 1f040404040404 1111111111110e 11111111110a04
        1111111515150a 11110a040a1111 1111110a040404 1f01020408101f 0e08080808080e
        00100804020100 0e02020202020e 040a1100000000 0000000000001f 08040200000000
        00000e010f110f 1010161911111e 00000e1010110e 01010d1311110f 00000e111f100e
        0609081c080808 00000f11110f010e 10101619111111 04000c0404040e 020006020202120c
        10101214181412 0c04040404040e 00001a15151111 00001619111111 00000e1111110e
        00001e11111e1010 00000f11110f0101 00001619101010 00000e100e011e 08081c08080906
        0000111111130d 00001111110a04 0000111115150a 0000110a040a11 00001111110f010e
        00001f0204081f 02040408040402 04040404040404 08040402040408 00000815020000
    }
}

# a raster is a list of rows of rgb bytes
proc ::plot::raster {width height {rgb {255 255 255}}} {
    lrepeat $height [string repeat [binary format c3 $rgb] $width]
}

proc ::plot::pixel {var x y rgb} {
    upvar 1 $var img
    if {$y < 0 || $y >= [llength $img] || $x < 0 || 3 * $x >= [string length [lindex $img 0]]} return
    lset img $y [string replace [lindex $img $y] [expr {3 * $x}] [expr {3 * $x + 2}] [binary format c3 $rgb]]
}

proc ::plot::rect {var x1 y1 x2 y2 rgb} {
    upvar 1 $var img
    lassign [list [expr {max(0, min($x1, $x2))}] [expr {min([string length [lindex $img 0]] / 3 - 1, max($x1, $x2))}] \
                 [expr {max(0, min($y1, $y2))}] [expr {min([llength $img] - 1, max($y1, $y2))}]] x1 x2 y1 y2
    set fill [string repeat [binary format c3 $rgb] [expr {$x2 - $x1 + 1}]]
    for {set y $y1} {$y <= $y2 && $x1 <= $x2} {incr y} {
        lset img $y [string replace [lindex $img $y] [expr {3 * $x1}] [expr {3 * $x2 + 2}] $fill]
    }
}

# bresenham, dash {on off} in steps, the returned phase carries a dash on to the next segment
proc ::plot::line {var x1 y1 x2 y2 rgb {width 1} {dash {}} {phase 0}} {
    upvar 1 $var img
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {-abs($y2 - $y1)}]
    set sx [expr {$x1 < $x2 ? 1 : -1}]
    set sy [expr {$y1 < $y2 ? 1 : -1}]
    set err [expr {$dx + $dy}]
    lassign [expr {$dx >= -$dy ? {0 1} : {1 0}}] ox oy
    while 1 {
        if {$dash eq "" || $phase % ([lindex $dash 0] + [lindex $dash 1]) < [lindex $dash 0]} {
            pixel img $x1 $y1 $rgb
            if {$width > 1} { pixel img [expr {$x1 + $ox}] [expr {$y1 + $oy}] $rgb }
        }
        incr phase
        if {$x1 == $x2 && $y1 == $y2} break
        set e2 [expr {2 * $err}]
        if {$e2 >= $dy} { incr err $dy; incr x1 $sx }
        if {$e2 <= $dx} { incr err $dx; incr y1 $sy }
    }
    return $phase
}

proc ::plot::textwidth {string {scale 1}} {
    expr {max(0, 6 * [string length $string] - 1) * $scale}
}

# x y is the top left corner, or with up the bottom left of text read upwards
proc ::plot::text {var x y string rgb {scale 1} {up 0}} {
    upvar 1 $var img
    variable font
    set pen 0
    foreach ch [split $string {}] {
        scan $ch %c code
        if {$code < 32 || $code > 126} { set code 63 }
        set r 0
        foreach {h l} [split [lindex $font [expr {$code - 32}]] {}] {
            set bits [scan $h$l %x]
            for {set c 0} {$c < 5} {incr c} {
                if {!(($bits >> (4 - $c)) & 1)} continue
                if {$up} {
                    set px [expr {$x + $r * $scale}]
                    set py [expr {$y - ($pen + $c + 1) * $scale + 1}]
                } else {
                    set px [expr {$x + ($pen + $c) * $scale}]
                    set py [expr {$y + $r * $scale}]
                }
                rect img $px $py [expr {$px + $scale - 1}] [expr {$py + $scale - 1}] $rgb
            }
            incr r
        }
        incr pen 6
    }
}

# filter 0 on every row and one zlib stream. The file is opened only once the image is whole,
# so a failed chart leaves no file.
proc ::plot::png {file rows} {
    set height [llength $rows]
    set width [expr {[string length [lindex $rows 0]] / 3}]
    if {$width == 0 || $height == 0} { error "png $file: the image is empty" }
    set raw {}
    foreach row $rows {
        if {[string length $row] != 3 * $width} { error "png $file: rows differ in length" }
        append raw \x00 $row
    }
    set data \x89PNG\r\n\x1a\n
    foreach {type body} [list IHDR [binary format IIccccc $width $height 8 2 0 0 0] \
                             IDAT [zlib compress $raw 9] IEND {}] {
        append data [binary format Ia4 [string length $body] $type] $body \
            [binary format I [zlib crc32 $type$body]]
    }
    if {[catch {open $file wb} out options]} {
        error "cannot write $file: [lindex [dict get $options -errorcode] end]"
    }
    puts -nonewline $out $data
    close $out
    list $width $height
}

proc ::plot::Colour {colour} {
    variable palette
    if {[dict exists $palette $colour]} { return [dict get $palette $colour] }
    if {[string is list $colour] && [llength $colour] == 3} {
        set valid [lmap c $colour {expr {[string is integer -strict $c] && $c >= 0 && $c <= 255}}]
        if {$valid eq "1 1 1"} { return $colour }
    }
    error "unknown colour \"$colour\" (use [join [dict keys $palette] {, }] or r g b)"
}

proc ::plot::Number {value what} {
    if {[catch {expr {double($value)}} v] || ![string is double -strict $value] || abs($v) == Inf} {
        error "$what: \"$value\" is not a finite number"
    }
    return $v
}

# round steps of 1, 2 or 5 a decade, about n of them across lo to hi
proc ::plot::ticks {lo hi n} {
    set raw [expr {($hi - $lo) / max(1, $n)}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach m {1 2 5 10} { if {$m * $decade >= $raw * 0.999} break }
    set step [expr {$m * $decade}]
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set values {}
    for {set k [expr {int(ceil($lo / $step - 1e-9))}]} {$k * $step <= $hi + 1e-9 * $step} {incr k} {
        set v [format %.*f $digits [expr {$k * $step}]]
        lappend values [expr {$v == 0 ? [format %.*f $digits 0] : $v}]
    }
    return $values
}

proc ::plot::Range {given values n what} {
    if {$given ne ""} {
        if {[llength $given] != 2} { error "$what must be two numbers: \"$given\"" }
        lassign [lmap v $given {Number $v $what}] lo hi
        if {$lo >= $hi} { error "$what: $lo is not below $hi" }
        return [list $lo $hi [ticks $lo $hi $n]]
    }
    set lo [tcl::mathfunc::min {*}$values]
    set hi [tcl::mathfunc::max {*}$values]
    if {$hi - $lo < 1e-12 * max(1.0, abs($lo))} {
        set lo [expr {$lo - max(1.0, abs($lo) * 0.1)}]
        set hi [expr {$hi + max(1.0, abs($hi) * 0.1)}]
    }
    set t [ticks $lo $hi $n]
    set step [expr {[llength $t] > 1 ? [lindex $t 1] - [lindex $t 0] : $hi - $lo}]
    set lo [expr {floor($lo / $step + 1e-9) * $step}]
    set hi [expr {ceil($hi / $step - 1e-9) * $step}]
    list $lo $hi [ticks $lo $hi $n]
}

proc ::plot::Map {frame x y} {
    dict with frame {}
    list [expr {$left + ($x - $xlo) * ($right - $left) / ($xhi - $xlo)}] \
         [expr {$bottom - ($y - $ylo) * ($bottom - $top) / ($yhi - $ylo)}]
}

proc ::plot::pixelof {frame x y} {
    lmap v [Map $frame $x $y] {expr {round($v)}}
}

# liang-barsky against the plot area, in pixels
proc ::plot::Clip {frame ax ay bx by} {
    dict with frame {}
    set t0 0.0
    set t1 1.0
    set dx [expr {$bx - $ax}]
    set dy [expr {$by - $ay}]
    foreach {p q} [list [expr {-$dx}] [expr {$ax - $left}] $dx [expr {$right - $ax}] \
                        [expr {-$dy}] [expr {$ay - $top}] $dy [expr {$bottom - $ay}]] {
        if {$p == 0} { if {$q < 0} { return {} }; continue }
        set r [expr {double($q) / $p}]
        if {$p < 0} { if {$r > $t1} { return {} }; set t0 [expr {max($t0, $r)}] }
        if {$p > 0} { if {$r < $t0} { return {} }; set t1 [expr {min($t1, $r)}] }
    }
    lmap v [list [expr {$ax + $t0 * $dx}] [expr {$ay + $t0 * $dy}] [expr {$ax + $t1 * $dx}] [expr {$ay + $t1 * $dy}]] {
        expr {round($v)}
    }
}

# bin centres and counts, empty bins between included
proc ::plot::histogram {values width {origin 0.0}} {
    set counts [dict create]
    foreach v $values { dict incr counts [expr {int(floor(([Number $v histogram] - $origin) / $width))}] }
    set keys [lsort -integer [dict keys $counts]]
    set xy {}
    for {set k [lindex $keys 0]} {$k <= [lindex $keys end]} {incr k} {
        lappend xy [expr {$origin + ($k + 0.5) * $width}] [expr {[dict exists $counts $k] ? [dict get $counts $k] : 0}]
    }
    return $xy
}

# pixels neither white nor grid in a box
proc ::plot::Crowding {var x y w h} {
    upvar 1 $var img
    set n 0
    for {set row $y} {$row < $y + $h} {incr row} {
        binary scan [string range [lindex $img $row] [expr {3 * $x}] [expr {3 * ($x + $w) - 1}]] cu* bytes
        foreach {r g b} $bytes { if {!($r == $g && $g == $b && $r >= 225)} { incr n } }
    }
    return $n
}

proc ::plot::Marks {marks what} {
    lmap m $marks {
        lassign $m value label colour
        list [Number $value $what] $label [Colour [expr {$colour eq "" ? {80 80 80} : $colour}]]
    }
}

proc ::plot::Box {var x1 y1 x2 y2 rgb} {
    upvar 1 $var img
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1 $x2 $y1 $x2 $y2 $x2 $y2 $x1 $y2 $x1 $y2 $x1 $y1] {
        line img $ax $ay $bx $by $rgb
    }
}

proc ::plot::Series {var frame series ts} {
    upvar 1 $var img
    dict with frame {}
    lassign $series name colour points style spacing
    if {$style eq "bar"} {
        set half [expr {0.4 * $spacing * ($right - $left) / ($xhi - $xlo)}]
        set base [expr {round([lindex [Map $frame $xlo [expr {min(max(0.0, $ylo), $yhi)}]] 1])}]
        foreach {x y} $points {
            lassign [Map $frame $x [expr {min(max($y, $ylo), $yhi)}]] px py
            rect img [expr {max($left + 1, round($px - $half))}] [expr {round($py)}] \
                [expr {min($right - 1, round($px + $half) - 1)}] $base $colour
        }
    }
    if {$style in {line dash both}} {
        set phase 0
        foreach {ax ay} [lrange $points 0 end-2] {bx by} [lrange $points 2 end] {
            set c [Clip $frame {*}[Map $frame $ax $ay] {*}[Map $frame $bx $by]]
            if {$c ne ""} { set phase [line img {*}$c $colour 2 [expr {$style eq "dash" ? {8 5} : {}}] $phase] }
        }
    }
    if {$style in {marker both}} {
        set r [expr {2 * $ts}]
        foreach {x y} $points {
            lassign [pixelof $frame $x $y] px py
            if {$px < $left || $px > $right || $py < $top || $py > $bottom} continue
            rect img [expr {$px - $r}] [expr {$py - $r}] [expr {$px + $r}] [expr {$py + $r}] $colour
        }
    }
}

proc ::plot::Legend {var frame series position ts} {
    upvar 1 $var img
    dict with frame {}
    set ch [expr {7 * $ts}]
    set w [expr {36 * $ts + 8 + [tcl::mathfunc::max {*}[lmap s $series {textwidth [lindex $s 0] $ts}]]}]
    set h [expr {[llength $series] * ($ch + 6) + 6}]
    set corners [list ne [expr {$right - 6 - $w}] [expr {$top + 6}] nw [expr {$left + 6}] [expr {$top + 6}] \
                      se [expr {$right - 6 - $w}] [expr {$bottom - 6 - $h}] sw [expr {$left + 6}] [expr {$bottom - 6 - $h}]]
    set fewest {}
    foreach {corner x y} $corners {
        if {$position eq "auto"} {
            set n [Crowding img $x $y $w $h]
            if {$fewest eq "" || $n < $fewest} { lassign [list $n $x $y] fewest x0 y0 }
        } elseif {$position eq $corner} {
            lassign [list $x $y] x0 y0
        }
    }
    rect img $x0 $y0 [expr {$x0 + $w - 1}] [expr {$y0 + $h - 1}] {255 255 255}
    Box img $x0 $y0 [expr {$x0 + $w - 1}] [expr {$y0 + $h - 1}] {160 160 160}

    # a short sample of each series, then its name
    set y [expr {$y0 + 6}]
    foreach s $series {
        lassign $s name colour points style
        lassign [list [expr {$x0 + 6}] [expr {$x0 + 6 + 10 * $ts}] [expr {$x0 + 6 + 20 * $ts}] [expr {$y + $ch / 2}]] x1 xm x2 ym
        if {$style eq "bar"} { rect img $x1 [expr {$ym - 3 * $ts}] $x2 [expr {$ym + 3 * $ts}] $colour }
        if {$style in {line dash both}} { line img $x1 $ym $x2 $ym $colour 2 [expr {$style eq "dash" ? {8 5} : {}}] }
        set r [expr {2 * $ts}]
        if {$style in {marker both}} { rect img [expr {$xm - $r}] [expr {$ym - $r}] [expr {$xm + $r}] [expr {$ym + $r}] $colour }
        text img [expr {$x0 + 6 + 28 * $ts}] $y $name {0 0 0} $ts
        incr y [expr {$ch + 6}]
    }
}

proc ::plot::chart {file args} {
    variable grid
    set opt [dict create -width 640 -height 400 -title {} -xlabel {} -ylabel {} -xrange {} -yrange {} \
                 -series {} -hlines {} -vlines {} -legend auto -textscale 1]
    if {[llength $args] % 2} { error "options must come in pairs: $args" }
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "unknown option \"$k\" (use [join [dict keys $opt] {, }])" }
        dict set opt $k $v
    }
    dict with opt {}
    foreach k {-width -height -textscale} {
        if {![string is integer -strict [set $k]] || [set $k] < 1} { error "option $k is not a positive integer: \"[set $k]\"" }
    }
    set position [string map {1 auto 0 none} ${-legend}]
    if {$position ni {auto none ne nw se sw}} { error "option -legend is not auto, none, ne, nw, se or sw: \"${-legend}\"" }

    # series
    set series {}
    set xs {}
    set ys {}
    foreach s ${-series} {
        lassign $s name colour data style
        if {$style eq ""} { set style line }
        if {$style ni {line dash marker both bar}} {
            error "series \"$name\": unknown style \"$style\" (use line, dash, marker, both or bar)"
        }
        if {[llength $data] % 2} { error "series \"$name\" has an odd number of values ([llength $data])" }
        set points [lmap v $data {Number $v "series \"$name\""}]
        set spacing 1.0
        if {$style eq "bar" && [llength $points]} {
            set bx [lsort -real -unique [dict keys $points]]
            if {[llength $bx] > 1} {
                set spacing [tcl::mathfunc::min {*}[lmap a [lrange $bx 0 end-1] b [lrange $bx 1 end] {expr {$b - $a}}]]
            }
            lappend xs [expr {[lindex $bx 0] - $spacing / 2}] [expr {[lindex $bx end] + $spacing / 2}]
            lappend ys 0.0 [expr {1.1 * [tcl::mathfunc::max {*}[dict values $points]]}]
        }
        foreach {x y} $points { lappend xs $x; lappend ys $y }
        lappend series [list $name [Colour $colour] $points $style $spacing]
    }
    if {![llength $xs]} { error "chart $file has no data" }
    set hlines [Marks ${-hlines} "hline"]
    set vlines [Marks ${-vlines} "vline"]
    if {${-xrange} eq ""} { foreach m $vlines { lappend xs [lindex $m 0] } }
    if {${-yrange} eq ""} { foreach m $hlines { lappend ys [lindex $m 0] } }

    # frame
    set ts ${-textscale}
    set ch [expr {7 * $ts}]
    set top [expr {${-title} eq "" ? 12 : 14 * $ts + 22}]
    set bottom [expr {${-height} - 17 - $ch - (${-xlabel} eq "" ? 0 : $ch + 8)}]
    lassign [Range ${-yrange} $ys [expr {($bottom - $top) / (40 * $ts)}] -yrange] ylo yhi yticks
    set left [expr {16 + [tcl::mathfunc::max {*}[lmap t $yticks {textwidth $t $ts}]] + (${-ylabel} eq "" ? 0 : $ch + 10)}]
    set right [expr {${-width} - 1 - 8 * $ts - 8}]
    if {$right - $left < 20 || $bottom - $top < 20} { error "chart $file: ${-width}x${-height} leaves no room to plot" }
    lassign [Range ${-xrange} $xs [expr {($right - $left) / (60 * $ts)}] -xrange] xlo xhi xticks
    set frame [dict create left $left top $top right $right bottom $bottom xlo $xlo xhi $xhi ylo $ylo yhi $yhi]
    set img [raster ${-width} ${-height}]

    # grid, ticks and axis labels
    foreach t $xticks {
        set px [lindex [pixelof $frame $t $ylo] 0]
        line img $px $top $px $bottom $grid
        line img $px $bottom $px [expr {$bottom + 3}] {0 0 0}
        text img [expr {$px - [textwidth $t $ts] / 2}] [expr {$bottom + 7}] $t {0 0 0} $ts
    }
    foreach t $yticks {
        set py [lindex [pixelof $frame $xlo $t] 1]
        line img $left $py $right $py $grid
        line img [expr {$left - 3}] $py $left $py {0 0 0}
        text img [expr {$left - 6 - [textwidth $t $ts]}] [expr {$py - $ch / 2}] $t {0 0 0} $ts
    }
    text img [expr {(${-width} - [textwidth ${-title} [expr {2 * $ts}]]) / 2}] 10 ${-title} {0 0 0} [expr {2 * $ts}]
    text img [expr {($left + $right - [textwidth ${-xlabel} $ts]) / 2}] [expr {$bottom + 15 + $ch}] ${-xlabel} {0 0 0} $ts
    text img 10 [expr {($top + $bottom + [textwidth ${-ylabel} $ts]) / 2}] ${-ylabel} {0 0 0} $ts 1

    # reference lines under the series, each label at the clearer end of its line
    set labels {}
    foreach m $hlines {
        lassign $m value label colour
        if {$value < $ylo || $value > $yhi} continue
        set py [lindex [pixelof $frame $xlo $value] 1]
        line img $left $py $right $py $colour 1 {6 4}
        set ly [expr {$py - $ch - 3 < $top + 2 ? $py + 4 : $py - $ch - 3}]
        lappend labels $label $colour [expr {$right - 4 - [textwidth $label $ts]}] $ly [expr {$left + 4}] $ly
    }
    foreach m $vlines {
        lassign $m value label colour
        if {$value < $xlo || $value > $xhi} continue
        set px [lindex [pixelof $frame $value $ylo] 0]
        line img $px $top $px $bottom $colour 1 {6 4}
        set lx [expr {$px + 4 + [textwidth $label $ts] > $right - 2 ? $px - 4 - [textwidth $label $ts] : $px + 4}]
        lappend labels $label $colour $lx [expr {$top + 4}] $lx [expr {$bottom - 4 - $ch}]
    }
    foreach s [concat [lsearch -all -inline -index 3 $series bar] [lsearch -all -inline -not -index 3 $series bar]] {
        Series img $frame $s $ts
    }
    Box img $left $top $right $bottom {0 0 0}
    if {$position ne "none"} { Legend img $frame $series $position $ts }
    foreach {label colour ax ay bx by} $labels {
        if {$label eq ""} continue
        set w [textwidth $label $ts]
        if {[Crowding img $bx $by $w $ch] < [Crowding img $ax $ay $w $ch]} { lassign [list $bx $by] ax ay }
        rect img [expr {$ax - 2}] [expr {$ay - 2}] [expr {$ax + $w + 1}] [expr {$ay + $ch + 1}] {255 255 255}
        text img $ax $ay $label $colour $ts
    }

    png $file $img
    return $frame
}
