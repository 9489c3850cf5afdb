package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl plot.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plot-test-[pid]]
file mkdir $scratch

# chunks with their crc checked, the header, and the rows of the inflated idat
proc readpng {file} {
    set f [open $file rb]
    set data [read $f]
    close $f
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} { error "bad signature" }
    set pos 8
    set chunks {}
    set idat {}
    while {$pos < [string length $data]} {
        binary scan $data @${pos}Iua4 length type
        set body [string range $data [expr {$pos + 8}] [expr {$pos + 7 + $length}]]
        binary scan $data @[expr {$pos + 8 + $length}]Iu crc
        lappend chunks $type [expr {$crc == [zlib crc32 $type$body]}]
        if {$type eq "IHDR"} { binary scan $body IuIucucucucucu width height depth colour compression filter interlace }
        if {$type eq "IDAT"} { append idat $body }
        incr pos [expr {12 + $length}]
    }
    set raw [zlib decompress $idat]
    set rows {}
    set filters {}
    for {set r 0} {$r < $height} {incr r} {
        set start [expr {$r * (1 + 3 * $width)}]
        lappend filters [scan [string index $raw $start] %c]
        lappend rows [string range $raw [expr {$start + 1}] [expr {$start + 3 * $width}]]
    }
    dict create chunks $chunks header [list $width $height $depth $colour $compression $filter $interlace] \
        rawlength [string length $raw] filters [lsort -unique $filters] rows $rows
}

proc rgb {rows x y} {
    binary scan [string range [lindex $rows $y] [expr {3 * $x}] [expr {3 * $x + 2}]] cu3 v
    return $v
}

proc count {rows y colour} {
    set n 0
    binary scan [lindex $rows $y] cu* bytes
    foreach {r g b} $bytes { if {[list $r $g $b] eq $colour} { incr n } }
    return $n
}

proc dark {img} {
    set points {}
    set y 0
    foreach row $img {
        binary scan $row cu* bytes
        set x 0
        foreach {r g b} $bytes {
            if {$r + $g + $b < 300} { lappend points $x,$y }
            incr x
        }
        incr y
    }
    return $points
}

set s11 {1.5 -12 2.0 -18 2.44 -26 3.0 -17 3.5 -11}

test png-header {a 640x400 chart: signature, IHDR as asked (8 bit, colour type 2), chunks in order} -body {
    ::plot::chart $scratch/header.png -width 640 -height 400 -series [list [list tt black $s11]]
    set p [readpng $scratch/header.png]
    list [dict get $p header] [dict keys [dict get $p chunks]]
} -result {{640 400 8 2 0 0 0} {IHDR IDAT IEND}}

test png-crc {every chunk crc is correct} -body {
    ::plot::chart $scratch/crc.png -title "S11" -series [list [list tt black $s11]]
    lsort -unique [dict values [dict get [readpng $scratch/crc.png] chunks]]
} -result 1

test png-idat {an odd size: IDAT inflates to height (1 + 3 width) bytes, filter 0 on every row} -body {
    ::plot::chart $scratch/odd.png -width 301 -height 157 -legend 0 -series [list [list tt black $s11]]
    set p [readpng $scratch/odd.png]
    list [lrange [dict get $p header] 0 1] [dict get $p rawlength] [dict get $p filters]
} -result [list {301 157} [expr {157 * (1 + 3 * 301)}] 0]

test png-size {a 640x400 chart of four corners stays under 30 kB} -body {
    set series {}
    foreach corner {tt slow_cold slow_hot fast_hot} colour {black blue red orange} offset {0 1 2 3} {
        set xy {}
        for {set i 0} {$i <= 40} {incr i} { lappend xy [expr {1.5 + 0.05 * $i}] [expr {-20 + 8 * sin($i / 6.0) + $offset}] }
        lappend series [list $corner $colour $xy both]
    }
    ::plot::chart $scratch/size.png -title "S11 at four corners" -xlabel "frequency (GHz)" -ylabel "S11 (dB)" \
        -series $series -hlines {{-10 "limit"}}
    expr {[file size $scratch/size.png] < 30000}
} -result 1

test map-ends {the frame corners map to the range ends and a third of the y span to a third of the rows} -body {
    set frame [::plot::chart $scratch/map.png -xrange {1.5 3.5} -yrange {-30 0} -series [list [list tt black $s11]]]
    dict with frame {}
    list [expr {[::plot::pixelof $frame 1.5 -30] eq [list $left $bottom]}] \
         [expr {[::plot::pixelof $frame 3.5 0] eq [list $right $top]}] \
         [expr {abs([lindex [::plot::pixelof $frame 2.5 -10] 1] - ($top + ($bottom - $top) / 3.0)) <= 0.5}] \
         [expr {abs([lindex [::plot::pixelof $frame 2.5 -10] 0] - ($left + $right) / 2.0) <= 0.5}] \
         [expr {$left < $right && $top < $bottom && $right < 640 && $bottom < 400}]
} -result {1 1 1 1 1}

test hline-row {a reference line at -12 dB lands on its row and not two rows either side} -body {
    set frame [::plot::chart $scratch/hline.png -yrange {-30 0} -legend 0 \
        -series [list [list tt black {1.5 -25 3.5 -25}]] -hlines {{-12 "" {255 0 0}}}]
    set rows [dict get [readpng $scratch/hline.png] rows]
    set y [lindex [::plot::pixelof $frame 2 -12] 1]
    set width [expr {[dict get $frame right] - [dict get $frame left]}]
    list [expr {[count $rows $y {255 0 0}] > $width / 2}] \
         [count $rows [expr {$y - 2}] {255 0 0}] [count $rows [expr {$y + 2}] {255 0 0}]
} -result {1 0 0}

test vline-column {a reference line at 2.44 GHz lands on its column, its label beside it} -body {
    set frame [::plot::chart $scratch/vline.png -xrange {1.5 3.5} -legend 0 \
        -series [list [list tt black $s11]] -vlines {{2.44 "2.44 GHz" {0 0 255}}}]
    set rows [dict get [readpng $scratch/vline.png] rows]
    set x [lindex [::plot::pixelof $frame 2.44 0] 0]
    set on 0
    for {set y [dict get $frame top]} {$y <= [dict get $frame bottom]} {incr y} {
        if {[rgb $rows $x $y] eq {0 0 255}} { incr on }
    }
    set label 0
    foreach y [lsort -integer -unique [list [expr {[dict get $frame top] + 6}] [expr {[dict get $frame bottom] - 6}]]] {
        incr label [count $rows $y {0 0 255}]
    }
    list [expr {$on > ([dict get $frame bottom] - [dict get $frame top]) / 2}] [rgb $rows [expr {$x - 2}] 200] [expr {$label > 2}]
} -result {1 {255 255 255} 1}

test series-line {a line series is drawn in its colour inside the frame} -body {
    set frame [::plot::chart $scratch/series.png -xrange {0 10} -yrange {0 10} -legend 0 \
        -series [list [list flat {0 160 0} {0 5 10 5}]]]
    set rows [dict get [readpng $scratch/series.png] rows]
    lassign [::plot::pixelof $frame 5 5] x y
    rgb $rows $x $y
} -result {0 160 0}

test text-dash {a "-" at 1x is exactly five pixels on the glyph's fourth row} -body {
    set img [::plot::raster 20 12]
    ::plot::text img 2 2 - {0 0 0}
    dark $img
} -result {2,5 3,5 4,5 5,5 6,5}

test text-scale {a "|" at 2x fills columns 4 and 5 of its cell over 14 rows} -body {
    set img [::plot::raster 12 18]
    ::plot::text img 0 0 | {0 0 0} 2
    set points [dark $img]
    list [llength $points] [lsort -unique [lmap p $points {lindex [split $p ,] 0}]] [lindex $points end]
} -result {28 {4 5} 5,13}

test text-up {a "-" read upwards is a column at x + 3, rows y - 4 to y} -body {
    set img [::plot::raster 12 24]
    ::plot::text img 5 20 - {0 0 0} 1 1
    dark $img
} -result {8,16 8,17 8,18 8,19 8,20}

test text-font {every printable character has a glyph of 7 or 8 rows of 5 bits, and all but space draw} -body {
    set bad {}
    for {set code 32} {$code < 127} {incr code} {
        set glyph [lindex $::plot::font [expr {$code - 32}]]
        set img [::plot::raster 6 8]
        ::plot::text img 0 0 [format %c $code] {0 0 0}
        set rows [expr {[string length $glyph] / 2}]
        if {$rows ni {7 8} || [regexp {[^0-9a-f]} $glyph] || [llength [dark $img]] == 0 && $code != 32} { lappend bad $code }
        foreach {h l} [split $glyph {}] { if {[scan $h$l %x] > 31} { lappend bad $code } }
    }
    list [llength $::plot::font] $bad
} -result {95 {}}

test text-title {a chart title draws dark pixels in the band above the frame} -body {
    set frame [::plot::chart $scratch/title.png -title "Gain" -series [list [list tt black $s11]]]
    set rows [dict get [readpng $scratch/title.png] rows]
    llength [dark [lrange $rows 0 [expr {[dict get $frame top] - 2}]]]
} -match glob -result {[1-9]*}

test ticks-round {tick values fall on round steps of 1, 2 or 5} -body {
    list [::plot::ticks -30 0 6] [::plot::ticks 1.5 3.5 5] [::plot::ticks 0 31 6] [::plot::ticks -0.6 0.6 6]
} -result {{-30 -25 -20 -15 -10 -5 0} {1.5 2.0 2.5 3.0 3.5} {0 5 10 15 20 25 30} {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6}}

test autorange {without ranges the frame spans the data out to whole steps} -body {
    set frame [::plot::chart $scratch/auto.png -series [list [list g black {1.1 13.2 3.9 21.3}]]]
    dict with frame {}
    list $xlo $xhi $ylo $yhi
} -result {1.0 4.0 13.0 22.0}

test histogram {bin centres and counts, empty bins between included} -body {
    list [lmap {x n} [::plot::histogram {0.12 0.18 0.31} 0.1] {format "%.2f %d" $x $n}] [::plot::histogram {0.1 2.1} 1]
} -result {{{0.15 2} {0.25 0} {0.35 1}} {0.5 1 1.5 0 2.5 1}}

test bars {a bar series fills from zero up to each count} -body {
    set frame [::plot::chart $scratch/bars.png -legend 0 -yrange {0 5} \
        -series [list [list samples {0 0 200} {-0.1 2 0.0 4 0.1 1} bar]]]
    set rows [dict get [readpng $scratch/bars.png] rows]
    lassign [::plot::pixelof $frame 0.0 3.9] x y1
    lassign [::plot::pixelof $frame 0.0 0.1] x y2
    lassign [::plot::pixelof $frame 0.0 4.1] x y3
    list [rgb $rows $x $y1] [rgb $rows $x $y2] [expr {[rgb $rows $x $y3] ne {0 0 200}}]
} -result {{0 0 200} {0 0 200} 1}

test clip {a series far outside a given range is clipped to the frame} -body {
    set frame [::plot::chart $scratch/clip.png -legend 0 -xrange {0 1} -yrange {0 1} \
        -series [list [list wild {200 0 0} {-1e6 0.5 1e6 0.5 0.5 -1e9}]]]
    set rows [dict get [readpng $scratch/clip.png] rows]
    list [count $rows [lindex [::plot::pixelof $frame 0 0.5] 1] {200 0 0}] [rgb $rows 2 [lindex [::plot::pixelof $frame 0 0.5] 1]]
} -match glob -result {[1-9]* {255 255 255}}

test error-odd {a series with an odd number of values fails and writes nothing} -body {
    list [catch {::plot::chart $scratch/e1.png -series {{tt black {1 2 3}}}} m] $m [file exists $scratch/e1.png]
} -result {1 {series "tt" has an odd number of values (3)} 0}

test error-number {a non-numeric or non-finite value fails} -body {
    list [catch {::plot::chart $scratch/e2.png -series {{tt black {1 2 3 abc}}}} m1] $m1 \
         [catch {::plot::chart $scratch/e2.png -series {{tt black {1 NaN}}}} m2] $m2 \
         [catch {::plot::chart $scratch/e2.png -series {{tt black {Inf 1}}}} m3] $m3 \
         [catch {::plot::chart $scratch/e2.png -series {{tt black {1 1}}} -yrange {0 x}} m4] $m4 [file exists $scratch/e2.png]
} -result {1 {series "tt": "abc" is not a finite number} 1 {series "tt": "NaN" is not a finite number} 1 {series "tt": "Inf" is not a finite number} 1 {-yrange: "x" is not a finite number} 0}

test error-empty {a chart with no series, or only empty ones, fails} -body {
    list [catch {::plot::chart $scratch/e3.png -title "empty"} m1] $m1 \
         [catch {::plot::chart $scratch/e3.png -series {{tt black {}} {ff red {}}}} m2] $m2 [file exists $scratch/e3.png]
} -result [list 1 "chart $scratch/e3.png has no data" 1 "chart $scratch/e3.png has no data" 0]

test error-unwritable {a file in a folder that does not exist fails with the reason} -body {
    list [catch {::plot::chart $scratch/missing/e4.png -series [list [list tt black $s11]]} m] $m [file exists $scratch/missing]
} -result [list 1 "cannot write $scratch/missing/e4.png: no such file or directory" 0]

test error-options {unknown options, styles, colours, ranges and legend positions fail} -body {
    list [catch {::plot::chart $scratch/e5.png -colour red -series {{tt black {1 1}}}} m1] [string range $m1 0 23] \
         [catch {::plot::chart $scratch/e5.png -series {{tt black {1 1} dots}}} m2] $m2 \
         [catch {::plot::chart $scratch/e5.png -series {{tt teal {1 1}}}} m3] [string range $m3 0 20] \
         [catch {::plot::chart $scratch/e5.png -series {{tt black {1 1}}} -xrange {3 1}} m4] $m4 \
         [catch {::plot::chart $scratch/e5.png -series {{tt black {1 1}}} -legend top} m5] $m5 \
         [file exists $scratch/e5.png]
} -result {1 {unknown option "-colour"} 1 {series "tt": unknown style "dots" (use line, dash, marker, both or bar)} 1 {unknown colour "teal"} 1 {-xrange: 3.0 is not below 1.0} 1 {option -legend is not auto, none, ne, nw, se or sw: "top"} 0}

test png-ragged {rows of different lengths fail} -body {
    ::plot::png $scratch/e6.png [list [string repeat \xff 6] [string repeat \xff 3]]
} -returnCodes error -result "png $scratch/e6.png: rows differ in length"

file delete -force $scratch
cleanupTests
