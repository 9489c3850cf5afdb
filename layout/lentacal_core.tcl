# devices, w in total over nf fingers, centre x y in um
set devices {
  MSRC  sg13_lv_nmos {w 80 l 0.3  nf 32}   247   29.5
  MCG   sg13_lv_nmos {w 72 l 0.13 nf 36}   275   29.5
  MBLD  sg13_lv_pmos {w 96 l 0.25 nf 16}   296   29.5
  MCSN  sg13_lv_nmos {w 48 l 0.13 nf 24}   248   10.5
  MCSP  sg13_lv_pmos {w 48 l 0.13 nf 24}   281   10.5
  RSRC  rppd         {w 16 l 3}            222   29.5
  RBLD  rppd         {w 16 l 4.2}          318.5 29.5
  RU    rppd         {w 2 l 1.5 nx 10}     343   29.5
  R3    rppd         {w 0.5 l 19}          392   35
  R4    rppd         {w 0.5 l 19}          330   10
  RBN   rhigh        {w 0.5 l 8}           235   10.5
  RFP   rhigh        {w 0.5 l 8}           293   10.5
}
# mim caps, side and lower-left x y
set mims {
  CDEC1 75  -5     42
  CDEC2 75  72.2   42
  CIN   75 231.6   42
  CA    58 312.8   42
  CR2A  75 373     42
  CDEC3 75 450.2   42
  CDEC4 75  -5   -78.2
  CDEC5 75  72.2 -78.2
  CDEC6 75 149.4 -78.2
  CCN   32 231.6 -35.2
  CCP   32 265.8 -35.2
  CB    58 312.8 -61.2
  CR2B  75 373   -78.2
  CDEC7 75 450.2 -78.2
}
# gate decoupling mims, w l and lower-left x y, 2.7 pF each in one supply mim's place
set dmims {
  CDG 23.5 75 149.4  42
  CDB 23.5 75 175.15 42
  CDS 23.5 75 200.9  42
}
source [file join [file dirname [file normalize [info script]]] bias_lines.tcl]
set x0 -5
set width 526.4
set ybot 1
set ymid 20
set ytop 39
set ycell0 -78.2
set ycell1 118.2

set out [file normalize build/layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag] {file delete $f}
drc off
snap internal
load lentacal_core -silent

proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
  paint $layer
}
proc wire {layer w x1 y1 x2 y2} {
  set h [expr {$w/2.}]
  rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}
set vsize {1 0.62 2 0.62 3 0.62 4 0.62 5 1.46 6 1.9}
set venc  {1 0.1 2 0.1 3 0.1 4 0.1 5 0.45 6 0.3}
proc stack {x y from to} {
  for {set k $from} {$k < $to} {incr k} {
    set a [expr {[dict get $::vsize $k]/2.}]
    set b [expr {$a + [dict get $::venc $k]}]
    rect metal$k [expr {$x-$b}] [expr {$y-$b}] [expr {$x+$b}] [expr {$y+$b}]
    rect metal[expr {$k+1}] [expr {$x-$b}] [expr {$y-$b}] [expr {$x+$b}] [expr {$y+$b}]
    rect via$k [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
  }
}
proc pin {net layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $net c $layer
  port make
}

# placement
set sdside {MSRC -1 MCG 1 MBLD 1 MCSN 1 MCSP 1}
foreach {name gen par x y} $devices {
  set orient [expr {$name in {R3 R4} ? 90 : 0}]
  if {$gen in {rppd rhigh}} {dict set par bar 0; dict set par vias 0}
  if {[string match sg13* $gen]} {
    set nf [dict get $par nf]
    set w [expr {[dict get $par w] / double($nf)}]
    set l [dict get $par l]
    dict set par w $w
    dict set par guard 1
    dict set par conn_gates 1
    # source and drain vias at opposite ends of the fingers, under their own bars
    dict set par viasrc [string map {1 -50 -1 +50} [dict get $sdside $name]]
    dict set par viadrn [string map {1 +50 -1 -50} [dict get $sdside $name]]
    set dev($name) [list $x $y $w $l $nf [expr {$l + 0.38}]]
  } else {
    set nx [expr {[dict exists $par nx] ? [dict get $par nx] : 1}]
    set dev($name) [list $x $y [dict get $par w] [dict get $par l] $nx $orient]
  }
  set cell [magic::gencell_makecell sg13g2::$gen {*}$par]
  box 0 0 0 0
  getcell $cell $orient child 0 0 parent ${x}um ${y}um
  identify $name
}
foreach {name side x y} $mims {
  set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
  set h [expr {$side/2. + 0.6}]
  box 0 0 0 0
  getcell $cell child 0 0 parent [expr {$x+$h}]um [expr {$y+$h}]um
  identify $name
  set mim($name) [list [expr {$x+$h}] [expr {$y+$h}] $h]
}
foreach {name w l x y} $dmims {
  set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
  box 0 0 0 0
  getcell $cell child 0 0 parent [expr {$x+$w/2.+0.6}]um [expr {$y+$l/2.+0.6}]um
  identify $name
  set mim($name) [list [expr {$x+0.6}] [expr {$y+0.6}] [expr {$x+$w+0.6}] [expr {$y+$l+0.6}]]
}

# mos geometry: column k, gate row, guard ring row, outer guard x
proc col {name k} {
  lassign $::dev($name) x y w l nf p
  expr {$x + ($k - $nf/2.) * $p}
}
proc gaterow {name s} {lassign $::dev($name) x y w; expr {$y + $s*($w/2. + 0.22)}}
proc ringrow {name s} {lassign $::dev($name) x y w; expr {$y + $s*($w/2. + 0.59)}}
proc edge {name s} {lassign $::dev($name) x y w l nf p; expr {$x + $s*($nf/2.*$p + 0.66)}}
# head s of resistor unit k, +1 top and -1 bottom (right and left when turned)
proc head {name s {k 0}} {
  lassign $::dev($name) x y w l nx orient
  set d [expr {$s*($l/2. + 0.28)}]
  set u [expr {($k - ($nx-1)/2.) * ($w + 0.48)}]
  if {$orient == 90} {return [list [expr {$x + $d}] $y]}
  list [expr {$x + $u}] [expr {$y + $d}]
}
proc hx {name s {k 0}} {lindex [head $name $s $k] 0}
proc hy {name s {k 0}} {lindex [head $name $s $k] 1}

# metal3 bar over the source (parity 0) or drain (1) columns, on half s, out to xend
proc sdbar {name parity s xend} {
  lassign $::dev($name) x y w l nf p
  set y1 [expr {$y + $s*0.13}]
  set y2 [expr {$y + $s*min(0.865, $w/2. - 0.135)}]
  set vy [expr {$y + $s*0.45}]
  for {set k $parity} {$k <= $nf} {incr k 2} {
    set cx [col $name $k]
    rect via2 [expr {$cx-0.1}] [expr {$vy-0.28}] [expr {$cx+0.1}] [expr {$vy+0.28}]
  }
  rect metal3 [expr {min([col $name $parity], $xend) - 0.2}] $y1 [expr {max([col $name [expr {$nf - ($nf - $parity) % 2}]], $xend) + 0.2}] $y2
  return [expr {($y1 + $y2)/2.}]
}
# metal2 gate bar on gate row s, out to xend
proc gatebar {name s xend} {
  set gy [gaterow $name $s]
  rect metal2 [expr {min([col $name 0], $xend)}] [expr {$gy - $s*0.04}] [expr {max([col $name [lindex $::dev($name) 4]], $xend)}] [expr {$gy + $s*0.25}]
  return [expr {$gy + $s*0.105}]
}
proc strap {x y1 y2} {rect metal1 [expr {$x-0.3}] $y1 [expr {$x+0.3}] $y2}
proc tie {name s yrail {dx 0}} {strap [expr {[lindex $::dev($name) 0] + $dx}] [ringrow $name $s] $yrail}
# resistor guard ring row s to a rail
proc rtie {name s yrail dx} {
  lassign $::dev($name) x y w l
  strap [expr {$x + $dx}] [expr {$y + $s*($l/2. + 0.99)}] $yrail
}
# via1 on a resistor head
proc hvia {x y} {
  rect metal1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
  rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc top {x y} {stack $x $y 6 7}
# via regions over x1..x2, y1..y2 from metal<from> to metal<to>, each metal around them
proc vias {from to x1 y1 x2 y2} {
  for {set k $from} {$k < $to} {incr k} {
    set e [dict get $::venc $k]
    rect metal$k [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    rect metal[expr {$k+1}] [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    rect via$k $x1 $y1 $x2 $y2
  }
}
# a square stack of side s, at least the kit's smallest
proc vstack {from to x y s} {
  for {set k $from} {$k < $to} {incr k} {
    set a [expr {max($s, [dict get $::vsize $k])/2.}]
    vias $k [expr {$k+1}] [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
  }
}
# via row along the head s of a resistor, metal1 to metal<to>
proc hrow {name s to {k 0}} {
  lassign [head $name $s $k] x y
  set h [expr {[lindex $::dev($name) 2]/2. - 0.4}]
  vias 1 $to [expr {$x-$h}] [expr {$y-0.1}] [expr {$x+$h}] [expr {$y+0.1}]
}

# rails vss, vdd and vss, the vss rails joined at both ends
foreach yc [list $ybot $ymid $ytop] {
  foreach layer {metal1 metal2} {rect $layer $x0 [expr {$yc-1}] $width [expr {$yc+1}]}
  rect via1 [expr {$x0+0.5}] [expr {$yc-0.31}] [expr {$width-0.5}] [expr {$yc+0.31}]
}
foreach x [list [expr {$x0+1.5}] [expr {$width - 1.5}]] {
  wire metal3 0.8 $x $ybot $x $ytop
  stack $x $ybot 2 3
  stack $x $ytop 2 3
}

# x from msrc drains and mcg sources on one bar, topmetal2 stub to cin, ccn and ccp
set xx 262
set yx [sdbar MSRC 1 -1 $xx]
sdbar MCG 0 -1 $xx
stack $xx $yx 3 7
wire metal7 2 $xx -5 $xx 46
top $xx 46
wire metal7 2 260 -5 270 -5
top 260 -5
top 270 -5

# cgd from mcg and mbld drains on one bar to ca and r1
set xd 316
set yd [sdbar MCG 1 1 $xd]
sdbar MBLD 1 1 $xd
stack $xd $yd 3 7
wire metal7 2 $xd $yd $xd 46
top $xd 46

# csd from mcsn and mcsp drains on one bar to cb and rfp
sdbar MCSN 1 1 $xd
set ys [sdbar MCSP 1 1 $xd]
stack $xd $ys 3 7
wire metal7 2 $xd $ys $xd -6
top $xd -6

# msrc source to rsrc, rsrc to vss
set y [sdbar MSRC 0 1 226]
hrow RSRC -1 3
rect metal3 225.5 [expr {[hy RSRC -1] - 0.2}] 229.5 [expr {$y + 0.37}]
hrow RSRC 1 2
rect metal2 214.8 [expr {[hy RSRC 1] - 0.2}] 229.2 [expr {$ytop - 0.5}]
rtie RSRC 1 $ytop 0
tie MSRC 1 $ytop

# gates vb_cs, vg_cg and vb_bld, lines stacked on metal4, metal5 and topmetal1 to the left edge
gatebar MSRC 1 234
gatebar MCG 1 264
gatebar MBLD 1 305.5
tie MCG 1 $ytop
tie MBLD -1 $ymid
foreach {net items} $bias_lines {
  foreach item $items {
    if {[lindex $item 0] eq "via"} {vstack {*}[lrange $item 1 end]} else {wire {*}$item}
  }
  lassign [lindex $items 0] layer w x y
  pin $net $layer [expr {$x0+0.3}] $y
}

# gate decoupling taps: cdg top plate to the vg_cg line, cds top plate to the vb_cs line,
# cdb bottom plate to the vb_bld line; cdg and cds bottom plates to vss, cdb top plate to the vdd bus
foreach {name k} {CDG 5 CDS 4} {
  lassign $mim($name) x1 y1 x2 y2
  rect metal6 [expr {$x1+2}] 37.7 [expr {$x1+10}] [expr {$y1+0.5}]
  vias $k 6 [expr {$x1+2.5}] 38.2 [expr {$x1+9.5}] 41.2
  rect metal$k [expr {$x1+2}] 34 [expr {$x1+10}] 38.7
  rect metal5 [expr {$x2-10.5}] 37.8 [expr {$x2-1.5}] [expr {$y1-0.3}]
  vias 2 5 [expr {$x2-10}] 38 [expr {$x2-2}] 41.5
}
lassign $mim(CDB) x1 y1 x2 y2
rect metal5 [expr {$x1+2}] 36.5 [expr {$x1+10}] [expr {$y1-0.3}]
vias 5 6 [expr {$x1+2.5}] 36.95 [expr {$x1+9.5}] 40.6
rect metal6 [expr {$x1+2}] 34 [expr {$x1+10}] 37
vias 6 7 [expr {$x2-9.86}] 45 [expr {$x2-2}] 48.86
rect metal7 [expr {$x2-10}] 20 [expr {$x2-2}] 48.86

# bleed source to rbld top, rbld bottom to vdd
set y [sdbar MBLD 0 -1 312]
hrow RBLD 1 2
rect metal2 308.2 [expr {$y - 0.3}] 311.8 [expr {[hy RBLD 1] + 0.2}]
vias 2 3 308.4 [expr {$y - 0.2}] 311.6 [expr {$y + 0.2}]
hrow RBLD -1 2
rect metal2 310.9 [expr {$ymid - 0.5}] 326.1 [expr {[hy RBLD -1] + 0.2}]
rtie RBLD 1 $ytop 0

# r1 (a), r2 (b) and dummies (d) in one array, units 0 to 9 as d a a a b a a a d d
foreach k {0 8 9} {
  foreach s {1 -1} {strap [hx RU $s $k] [hy RU $s $k] [expr {[hy RU $s $k] + $s*1.0}]}
}
rtie RU 1 $ytop -10
hrow RU -1 2 1
wire metal2 1 [hx RU -1 1] [hy RU -1 1] [hx RU -1 1] $ymid
wire metal1 0.3 [hx RU 1 1] [hy RU 1 1] [hx RU 1 2] [hy RU 1 2]
wire metal1 0.3 [hx RU -1 2] [hy RU -1 2] [hx RU -1 3] [hy RU -1 3]
set yj [expr {[hy RU 1] + 1.3}]
foreach k {3 5} {
  hvia [hx RU 1 $k] [hy RU 1 $k]
  wire metal2 0.3 [hx RU 1 $k] [hy RU 1 $k] [hx RU 1 $k] $yj
}
wire metal2 0.3 [hx RU 1 3] $yj [hx RU 1 5] $yj
wire metal1 0.3 [hx RU -1 5] [hy RU -1 5] [hx RU -1 6] [hy RU -1 6]
wire metal1 0.3 [hx RU 1 6] [hy RU 1 6] [hx RU 1 7] [hy RU 1 7]
hvia [hx RU -1 7] [hy RU -1 7]
stack [hx RU -1 7] [hy RU -1 7] 2 4
wire metal4 0.8 $xd [hy RU -1 7] [hx RU -1 7] [hy RU -1 7]
wire metal4 0.8 $xd $yd $xd [hy RU -1 7]

# r2b from unit 4 top to cr2a and cr2b
set xr 376
set yr 33.5
hvia [hx RU 1 4] [hy RU 1 4]
stack [hx RU 1 4] [hy RU 1 4] 2 3
wire metal3 0.4 [hx RU 1 4] [hy RU 1 4] [hx RU 1 4] $yr
wire metal3 0.4 [hx RU 1 4] $yr $xr $yr
stack $xr $yr 3 7
wire metal7 2 $xr -6 $xr 46
top $xr 46
top $xr -6

# outn on unit 4 bottom, r4 and the cb bottom plate
set xo [hx RU -1 4]
hvia $xo [hy RU -1 4]
stack $xo [hy RU -1 4] 2 3
wire metal3 0.4 $xo [hy RU -1 4] $xo 3
lassign [head R4 1] ax ay
hvia $ax $ay
stack $ax $ay 2 3
wire metal3 0.4 $ax $ay $xo $ay
stack $xo 3 3 5
wire metal5 1 $xo 3 $xo -2.3
lassign [head R4 -1] ax ay
hvia $ax $ay
wire metal2 0.4 $ax $ay $ax $ybot
lassign $dev(R4) x y
strap [expr {$x - 4}] [expr {$y - 0.65}] $ybot

# outp on r3 and the ca bottom plate
lassign [head R3 -1] ax ay
hvia $ax $ay
stack $ax $ay 2 5
wire metal5 1 $ax $ay $ax 37
wire metal5 1 $ax 37 366 37
wire metal5 1 366 37 366 42.3
lassign [head R3 1] ax ay
hvia $ax $ay
wire metal2 0.4 $ax $ay $ax $ytop
lassign $dev(R3) x y
strap $x [expr {$y + 0.65}] $ytop

# output pins on the cap plates at the top and bottom edges
lassign $mim(CA) x y h
wire metal5 1 338 [expr {$y + $h - 0.3}] 338 [expr {$ycell1 - 0.5}]
pin OUTP metal5 338 [expr {$ycell1 - 0.5}]
lassign $mim(CB) x y h
wire metal5 1 338 [expr {$y - $h + 0.3}] 338 [expr {$ycell0 + 0.5}]
pin OUTN metal5 338 [expr {$ycell0 + 0.5}]

# cs sources to the rails
set y [sdbar MCSN 0 -1 239.5]
rect metal3 238.7 [expr {$ybot - 0.9}] 240.3 [expr {$y + 0.37}]
vias 2 3 238.7 [expr {$ybot - 0.8}] 240.3 [expr {$ybot + 0.8}]
tie MCSN -1 $ybot -4
set y [sdbar MCSP 0 -1 289.5]
rect metal3 288.3 [expr {$y - 1.7}] 290.7 [expr {$y + 0.37}]
vias 3 4 288.5 [expr {$y - 1.5}] 290.5 [expr {$y + 0.2}]
rect metal4 288.3 [expr {$y - 1.7}] 290.7 $ymid
vias 2 7 287.8 [expr {$ymid - 1.93}] 291.2 [expr {$ymid + 1.93}]
tie MCSP 1 $ymid

# gn on the gate bar, rbn and the ccn bottom plate
set gy [gatebar MCSN -1 248]
wire metal2 0.3 248 $gy 248 3
stack 248 3 2 5
wire metal5 1 248 3 248 -2.3
hvia {*}[head RBN -1]
wire metal2 0.3 {*}[head RBN -1] 248 [hy RBN -1]
hvia {*}[head RBN 1]
stack {*}[head RBN 1] 2 4
wire metal4 0.4 [expr {$x0+0.2}] [hy RBN 1] {*}[head RBN 1]
pin VB_CSN metal4 [expr {$x0+0.3}] [hy RBN 1]
rtie RBN -1 $ybot 0

# gp on the gate bar, rfp and the ccp bottom plate, rfp top to csd
set gy [gatebar MCSP -1 281]
wire metal2 0.3 281 $gy 281 3
stack 281 3 2 5
wire metal5 1 281 3 281 -2.3
hvia {*}[head RFP -1]
wire metal2 0.3 {*}[head RFP -1] 281 [hy RFP -1]
hvia {*}[head RFP 1]
stack {*}[head RFP 1] 2 3
wire metal3 0.4 {*}[head RFP 1] [hx RFP 1] $ys
rtie RFP -1 $ybot 0

# decap and cr2 bottom plates to vss, decap top plates to vdd
foreach {name dx} {CDEC1 0 CDEC2 0 CDEC3 0 CDEC4 0 CDEC5 0 CDEC6 0 CDEC7 0 CR2A 20 CR2B 20} {
  lassign $mim($name) x y h
  set x [expr {$x + $dx}]
  set ye [expr {$y > 0 ? $y - $h + 0.3 : $y + $h - 0.3}]
  set yr [expr {$y > 0 ? $ytop : $ybot}]
  wire metal5 2 $x $ye $x $yr
  stack $x $yr 2 5
}
foreach name {CDEC1 CDEC2 CDEC3 CDEC4 CDEC5 CDEC6 CDEC7} {
  lassign $mim($name) x y h
  set ye [expr {$y > 0 ? $y - $h + 4 : $y + $h - 4}]
  set x [expr {$x - 20}]
  top $x $ye
  wire metal7 2 $x $ye $x $ymid
  stack $x $ymid 2 7
}
pin VDD metal2 [expr {$x0+0.5}] $ymid
pin VSS metal2 [expr {$x0+0.5}] $ybot

# vdd bus, topmetal2 8 um, joined to the rail at the edge, the caps and the loads
foreach {x1 x2} {-5 255 269 371 380 526.4} {rect metal7 $x1 16 $x2 24}
foreach {x1 x2} {-2.4 8 183 197 238 254 270 284.5 294.5 314 318 340.8 480 500} {vias 2 7 $x1 18.07 $x2 21.93}
# vss bus, topmetal1 9 um, joined to the lower rail, the upper rail joined beside rsrc
rect metal6 -5 4 228 13
foreach {x1 x2} {-2.4 8 60 80 130 150 209 227} {
  rect metal6 [expr {$x1-0.5}] -0.3 [expr {$x2+0.5}] 4.5
  vias 2 6 $x1 0.2 $x2 1.8
}
rect metal3 202 0 208 40
vias 2 3 202 0.2 208 1.8
vias 2 3 202 38.2 208 39.8
vias 3 6 202.3 5 207.7 12

# rfin on the cin bottom plate at the top edge
lassign $mim(CIN) x y h
rect metal5 [expr {$x-1}] [expr {$ycell1 - 1}] [expr {$x+1}] $ycell1
pin RFIN metal5 $x [expr {$ycell1 - 0.5}]

select top cell
writeall force
gds write lentacal_core.gds

# magic leaves out the resistor markers, so extblock (111/0) is added on rppd and rhigh and nsd (7/0) on rhigh
proc boundary {layer x1 y1 x2 y2} {
  set xy [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
  return "[binary format S 4]\x08\x00[binary format SccS 6 13 2 $layer][binary format SccS 6 14 2 0][binary format S [expr {[string length $xy] + 4}]]\x10\x03$xy[binary format S 4]\x11\x00"
}
set marks {}
foreach {name gen par x y} $devices {
  if {$gen ni {rppd rhigh}} continue
  lassign $dev($name) x y w l nx orient
  set hx [expr {(($nx - 1) * ($w + 0.48) + $w) / 2. + 0.18}]
  set hy [expr {$l / 2. + 0.61}]
  if {$orient == 90} {lassign [list $hy $hx] hx hy}
  set box [lmap v [list [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]] {expr {round($v * 1000)}}]
  append marks [boundary 111 {*}$box]
  if {$gen eq "rhigh"} {append marks [boundary 7 {*}$box]}
}
set f [open lentacal_core.gds rb]
set gds [read $f]
close $f
set pos 0
set name {}
while {$pos < [string length $gds]} {
  binary scan $gds @${pos}Sa2 len type
  set len [expr {$len & 0xffff}]
  if {$type eq "\x06\x06"} {set name [string trimright [string range $gds [expr {$pos+4}] [expr {$pos+$len-1}]] \x00]}
  if {$type eq "\x07\x00" && $name eq "lentacal_core"} break
  incr pos $len
}
set f [open lentacal_core.gds wb]
puts -nonewline $f "[string range $gds 0 [expr {$pos-1}]]$marks[string range $gds $pos end]"
close $f
quit -noprompt
