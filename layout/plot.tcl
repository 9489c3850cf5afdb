source [file join [file dirname [file dirname [file normalize [info script]]]] tcl plot.tcl]

set png [expr {$argc > 0 ? [lindex $argv 0] : "doc/plots/lentacal_core_layout.png"}]
set width [expr {$argc > 1 ? [lindex $argv 1] : 900}]
set dir build/layout

# drawn in this order, later over earlier
set colours {
  nwell {230 230 160} pwell {} ndiff {60 170 60} pdiff {170 140 40} psubdiff {120 180 120} nsubdiff {190 170 90}
  poly {200 40 40} ppolyres {230 120 60} xpolyres {230 120 60}
  metal1 {60 90 220} metal2 {150 60 200} metal3 {40 170 190} metal4 {210 120 180}
  metal5 {170 170 170} mimcap {215 195 150} metal6 {120 120 60} metal7 {240 170 60}
}
proc layerof {type} {
  foreach {l c} $::colours {if {$type eq $l} {return $l}}
  switch -glob -- $type {
    via1 {return metal2} via2 {return metal3} via3 {return metal4} via4 {return metal5}
    via5 - mimcc - mimcapcontact {return metal6} via6 {return metal7}
    ndiffc - nmos {return ndiff} pdiffc - pmos {return pdiff} psubdiffcont {return psubdiff}
    nsubdiffcont {return nsubdiff} polycont {return poly}
  }
  return {}
}

# flatten the rectangles of a cell, t maps its um to the top cell's um
proc cell {name t} {
  global dir rects
  set f [open $dir/$name.mag]
  set text [read $f]
  close $f
  set u 0.01
  regexp {magscale (\d+) (\d+)} $text -> p q
  if {[info exists p]} {set u [expr {0.01 * $p / $q}]}
  lassign $t A B C D E G
  set layer {}
  foreach line [split $text \n] {
    switch -- [lindex $line 0] {
      << {set layer [layerof [lindex $line 1]]}
      use {set use [lindex $line 1]}
      transform {
        lassign [lrange $line 1 end] a b c d e g
        set c [expr {$c * $u}]
        set g [expr {$g * $u}]
        cell $use [list [expr {$A*$a+$B*$d}] [expr {$A*$b+$B*$e}] [expr {$A*$c+$B*$g+$C}] \
                        [expr {$D*$a+$E*$d}] [expr {$D*$b+$E*$e}] [expr {$D*$c+$E*$g+$G}]]
      }
      rect {
        if {$layer eq ""} continue
        lassign [lmap v [lrange $line 1 4] {expr {$v * $u}}] x1 y1 x2 y2
        lappend rects($layer) [expr {$A*$x1+$B*$y1+$C}] [expr {$D*$x1+$E*$y1+$G}] [expr {$A*$x2+$B*$y2+$C}] [expr {$D*$x2+$E*$y2+$G}]
      }
    }
  }
}
cell lentacal_core {1 0 0 0 1 0}

# bounding box and scale
set xs {}
set ys {}
foreach l [array names rects] {
  foreach {x1 y1 x2 y2} $rects($l) {lappend xs $x1 $x2; lappend ys $y1 $y2}
}
set x0 [tcl::mathfunc::min {*}$xs]
set y0 [tcl::mathfunc::min {*}$ys]
set s [expr {double($width) / ([tcl::mathfunc::max {*}$xs] - $x0)}]
set height [expr {int(ceil(([tcl::mathfunc::max {*}$ys] - $y0) * $s)) + 1}]
set img [::plot::raster $width $height]
foreach {l rgb} $colours {
  if {$rgb eq "" || ![info exists rects($l)]} continue
  foreach {x1 y1 x2 y2} $rects($l) {
    set c1 [expr {int((min($x1,$x2) - $x0) * $s)}]
    set c2 [expr {max($c1, int((max($x1,$x2) - $x0) * $s) - 1)}]
    set r1 [expr {$height - 1 - int((max($y1,$y2) - $y0) * $s)}]
    set r2 [expr {max($r1, $height - 1 - int((min($y1,$y2) - $y0) * $s))}]
    ::plot::rect img $c1 $r1 $c2 $r2 $rgb
  }
}
::plot::png $png $img
puts "wrote $png ${width}x$height"
