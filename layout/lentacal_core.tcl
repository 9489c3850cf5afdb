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
  CDS 23.5 75 149.4  42
  CDB 23.5 75 175.15 42
  CDG 23.5 75 200.9  42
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
# rf devices whose columns the script cuts through
set ownvias {MCG MSRC MCSN MCSP}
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
    if {$name in $ownvias} {dict set par viasrc 0; dict set par viadrn 0; dict set par viagate 0}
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

# via column 0.2 um wide on column k from y1 to y2, metal1 up to metal<to>; gate strap on side s
# cut to a metal2 bar
proc cut {name k y1 y2 to} {
  set cx [col $name $k]
  for {set m 1} {$m < $to} {incr m} {
    rect via$m [expr {$cx-0.1}] $y1 [expr {$cx+0.1}] $y2
    if {$m > 1} {rect metal$m [expr {$cx-0.1}] [expr {$y1-0.05}] [expr {$cx+0.1}] [expr {$y2+0.05}]}
  }
}
proc gatecut {name s} {
  set nf [lindex $::dev($name) 4]
  set gy [gaterow $name $s]
  rect metal1 [col $name 0] [expr {$gy-0.105}] [col $name $nf] [expr {$gy+0.105}]
  rect via1 [expr {[col $name 0]+0.05}] [expr {$gy-0.1}] [expr {[col $name $nf]-0.05}] [expr {$gy+0.1}]
  rect metal2 [col $name 0] [expr {$gy-0.145}] [col $name $nf] [expr {$gy+0.145}]
}
# via span of a column, clear of the gate bar on side s
proc span {name s} {
  lassign $::dev($name) x y w
  if {$s > 0} {return [list [expr {$y - $w/2. + 0.12}] [expr {$y + $w/2. - 0.185}]]}
  list [expr {$y - $w/2. + 0.185}] [expr {$y + $w/2. - 0.12}]
}

# mcg: sources through four via1 cuts down on 0.2 um metal2 to the x bar, drains through two via1
# and via2 cuts up on metal3 to the cgd bar
gatecut MCG 1
rect metal2 259 [expr {[gaterow MCG 1]-0.145}] [col MCG 36] 31.4
vias 2 5 259 30.9 262 32
lassign [span MCG 1] v1 v2
for {set k 0} {$k <= 36} {incr k} {
  set cx [col MCG $k]
  if {$k % 2 == 0} {
    cut MCG $k $v1 $v2 2
    rect metal2 [expr {$cx-0.1}] 27.3 [expr {$cx+0.1}] [expr {$v2+0.05}]
  } else {
    cut MCG $k [expr {$v2-0.7}] $v2 3
    rect metal3 [expr {$cx-0.15}] [expr {$v2-0.75}] [expr {$cx+0.15}] 31.6
  }
}

# wide resistor head s: metal1 over the body for two rows of via1 cuts, and via2 when up is 3
proc headrows {name s {up 2}} {
  lassign $::dev($name) x y w
  set hy [hy $name $s]
  set y1 [expr {$s > 0 ? $hy - 0.48 : $hy - 0.12}]
  set y2 [expr {$y1 + 0.65}]
  set x1 [expr {$x - $w/2. + 0.4}]
  set x2 [expr {$x + $w/2. - 0.4}]
  rect metal1 [expr {$x1-0.1}] [expr {$y1-0.05}] [expr {$x2+0.1}] [expr {$y2+0.05}]
  rect metal2 [expr {$x1-0.1}] [expr {$y1-0.05}] [expr {$x2+0.1}] [expr {$y2+0.05}]
  rect via1 $x1 $y1 $x2 $y2
  if {$up > 2} {rect via2 $x1 $y1 $x2 $y2}
}
# msrc: sources through five via1 and four via2 cuts to a metal3 and metal4 plate over the device
# and rsrc's top head; drains through one cut to the x bar on metal3 below it
gatecut MSRC 1
rect metal2 234 [expr {[gaterow MSRC 1]-0.145}] [col MSRC 32] 31.75
lassign [span MSRC 1] v1 v2
for {set k 0} {$k <= 32} {incr k} {
  set cx [col MSRC $k]
  if {$k % 2 == 0} {
    cut MSRC $k $v1 $v2 2
    rect metal2 [expr {$cx-0.15}] [expr {$v1-0.05}] [expr {$cx+0.15}] [expr {$v2+0.05}]
    rect via2 [expr {$cx-0.1}] 28.99 [expr {$cx+0.1}] $v2
    rect metal3 [expr {$cx-0.15}] 28.94 [expr {$cx+0.15}] 29.3
  } else {
    cut MSRC $k $v1 28.65 3
    rect metal2 [expr {$cx-0.1}] [expr {$v1-0.05}] [expr {$cx+0.1}] 29.05
  }
}
rect metal3 214.3 29.2 258.2 30.65
vias 3 4 236 29.3 258 30.55
vias 3 4 214.4 29.3 229.6 31.4
rect metal4 229.6 29.2 236.1 30.65
headrows RSRC 1 3

# x: mcg sources on a metal2 to topmetal1 bar under the device, msrc drains on their metal3 bar;
# topmetal1 from the bar into the cin top plate, and down into the ccn and ccp top plates
vias 2 5 259.3 25.3 284.3 27.3
vias 5 6 263.3 25.3 276 27.3
rect metal3 [expr {[col MSRC 1]-0.15}] 28.3 262.2 28.7
rect metal3 259.5 27.0 262.2 29.05
rect metal6 263 23 269.5 43.5
rect metal6 263 -10 267.5 23

# cgd: mcg drains on a metal3 to topmetal1 bar over the device, mbld drains on their bar to the
# cgd block beside rbld; topmetal1 joins both and runs into the ca top plate
set xd 316
rect metal3 [expr {[col MCG 1]-0.15}] 31.5 [expr {[col MCG 35]+0.15}] 33.5
vias 3 6 271.7 31.7 [expr {[col MCG 35]}] 33.3
set yd [sdbar MBLD 1 1 320.3]
rect metal3 313.6 [expr {$yd-0.4}] 320.5 32.1
vias 3 6 314.2 29.8 320 31.9
rect metal6 271.25 31.25 322 33.75
rect metal6 314 31.25 322 43.5

# mcsn: gate bar on top; sources through four via1 cuts down on metal2 to the vss plate under the
# device, drains through three via1 and via2 cuts up on metal3 to the csd bar
gatecut MCSN 1
lassign [span MCSN 1] v1 v2
for {set k 0} {$k <= 24} {incr k} {
  set cx [col MCSN $k]
  if {$k % 2 == 0} {
    cut MCSN $k $v1 $v2 2
    rect metal2 [expr {$cx-0.15}] 8.6 [expr {$cx+0.15}] [expr {$v2+0.05}]
  } else {
    cut MCSN $k [expr {$v2-0.7}] $v2 3
    rect metal3 [expr {$cx-0.15}] [expr {$v2-0.75}] [expr {$cx+0.15}] 13.6
  }
}
rect metal2 [col MCSN 0] [expr {[gaterow MCSN 1]-0.145}] 256.7 [expr {[gaterow MCSN 1]+0.25}]
# mcsp: gate bar below; sources up on metal2 to the vdd plate over the device, drains up on metal3
gatecut MCSP -1
lassign [span MCSP -1] v1 v2
for {set k 0} {$k <= 24} {incr k} {
  set cx [col MCSP $k]
  if {$k % 2 == 0} {
    cut MCSP $k $v1 $v2 2
    rect metal2 [expr {$cx-0.15}] [expr {$v1-0.05}] [expr {$cx+0.15}] 16.5
  } else {
    cut MCSP $k [expr {$v2-0.7}] $v2 3
    rect metal3 [expr {$cx-0.15}] [expr {$v2-0.75}] [expr {$cx+0.15}] 13.6
  }
}
rect metal2 [col MCSP 0] 8.3 [col MCSP 24] [expr {[gaterow MCSP -1]+0.145}]

# csd: a metal3 to metal5 bar over both devices (metal3 alone under the x strip), rfp's top head
# on it, topmetal1 from its end into the cb top plate
rect metal3 [expr {[col MCSN 1]-0.15}] 13.5 300 14.5
vias 3 5 [expr {[col MCSN 1]}] 13.6 261.5 14.4
vias 3 5 269 13.6 295 14.4
vias 3 6 295.5 13.7 299.6 15.45
rect metal6 295 12.5 318 14.2
rect metal6 314 -4 318 14.2

# mcsn sources to vss: metal2 and metal3 plate under the device, out to a stack into the vss bus
rect metal2 241.3 0 254.7 8.7
rect metal2 228 0 241.3 5
vias 2 3 241.6 0.3 254.4 8.4
vias 2 3 228.3 0.3 241.7 4.7
vias 3 6 228.5 0.5 236.3 4.6
rect metal6 227 4 236.75 15.9
# mcsp sources to vdd: metal2 strips up to a plate on the rail, stacked up to the vdd bus
rect metal2 274.5 16.4 287.5 21
vias 2 7 275 17.0 287 20.5

# gn: metal5 column beside mcsn from the ccn bottom plate, stacked down to the gate bar
rect metal5 256.5 -2.2 259.0 11.1
vias 2 5 256.6 4.0 258.9 11.0
rect metal2 256.5 10.9 259.0 [expr {[gaterow MCSN 1]+0.25}]
# gp: metal2 from the gate bar down to a stack, metal5 into the ccp bottom plate
rect metal2 278.4 3.2 283.6 8.4
vias 2 5 278.5 3.3 283.5 7.9
rect metal5 278.4 -2.2 283.6 8.0

# rsrc bottom head to vss: metal2 to topmetal1 down to the vss bus
headrows RSRC -1 3
rect metal2 214.3 21.3 229.7 28.3
vias 2 6 214.6 21.4 229.4 27.2
rect metal6 213 13 231 30.3
rect metal3 209.5 22.5 214.6 26.7
rect metal3 209.5 22.5 213.5 40
vias 2 3 209.5 38.2 213.5 39.8
rtie RSRC 1 $ytop 0
tie MSRC 1 $ytop
tie MSRC 1 $ytop -8
tie MSRC 1 $ytop 8

# gates vb_cs, vg_cg and vb_bld, lines stacked on metal4, metal5 and topmetal1 to the left edge
gatebar MSRC 1 234
gatebar MCG 1 259
gatebar MBLD 1 287.5
tie MCG 1 $ytop
tie MCG 1 $ytop -7
tie MCG 1 $ytop 7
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

# bleed sources through six via2 cuts a column to a metal3 bar under the drain bar, a via2 array
# beside the device onto the metal2 at rbld's top head; rbld bottom to vdd
for {set k 0} {$k <= 16} {incr k 2} {
  set cx [col MBLD $k]
  rect via2 [expr {$cx-0.1}] 26.785 [expr {$cx+0.1}] 29.365
}
rect metal3 [expr {[col MBLD 0]-0.3}] 26.7 312 29.37
rect metal2 302 26.7 308.2 29.4
rect via2 302.1 26.8 307.9 29.3
rect metal2 308.2 28.7 311.8 [expr {[hy RBLD 1] + 0.2}]
vias 2 3 308.4 28.8 311.6 29.2
headrows RBLD 1
headrows RBLD -1
rect metal2 310.9 [expr {$ymid - 0.5}] 326.1 [expr {[hy RBLD -1] + 0.6}]
rtie RBLD 1 $ytop 0

# r1 (a), r2 (b) and dummies (d) in one array, units 0 to 9 as d a a a b a a a d d
foreach k {0 8 9} {
  foreach s {1 -1} {strap [hx RU $s $k] [hy RU $s $k] [expr {[hy RU $s $k] + $s*1.0}]}
}
rtie RU 1 $ytop -10
# r1 heads: metal1 widened to a via1 row of four cuts where a via is needed, links as wide strips
proc ruvia {k s {x1 -0.88} {x2 0.88}} {
  set x [hx RU $s $k]
  set y [hy RU $s $k]
  set y1 [expr {$s > 0 ? $y - 0.55 : $y - 0.1}]
  set y2 [expr {$y1 + 0.65}]
  rect metal1 [expr {$x-0.98}] [expr {$y1-0.05}] [expr {$x+0.98}] [expr {$y2+0.05}]
  rect via1 [expr {$x+$x1}] $y1 [expr {$x+$x2}] $y2
  rect metal2 [expr {$x+$x1-0.05}] [expr {$y1-0.05}] [expr {$x+$x2+0.05}] [expr {$y2+0.05}]
}
proc rulink {a b s} {
  set y [hy RU $s $a]
  rect metal1 [expr {[hx RU $s $a]-0.98}] [expr {$y-0.15}] [expr {[hx RU $s $b]+0.98}] [expr {$y+0.15}]
}
ruvia 1 -1
rect metal2 [expr {[hx RU -1 1]-0.93}] $ymid [expr {[hx RU -1 1]+0.93}] [expr {[hy RU -1 1]+0.15}]
rulink 1 2 1
rulink 2 3 -1
ruvia 3 1 -0.88 0.82
ruvia 5 1 -0.82 0.88
rect metal2 [expr {[hx RU 1 3]-0.93}] [hy RU 1 3] [expr {[hx RU 1 3]+0.87}] 32.5
rect metal2 [expr {[hx RU 1 5]-0.87}] [hy RU 1 5] [expr {[hx RU 1 5]+0.93}] 32.5
rect metal2 [expr {[hx RU 1 3]-0.93}] 31.68 [expr {[hx RU 1 5]+0.93}] 32.5
rulink 5 6 -1
rulink 6 7 1
# r1 bottom of unit 7 to cgd: via1 row, via2 and via3 arrays, metal4 to the cgd block
set x7 [hx RU -1 7]
ruvia 7 -1
rect metal2 [expr {$x7-0.93}] 27.5 [expr {$x7+0.93}] 29.07
rect via2 [expr {$x7-0.88}] 27.55 [expr {$x7+0.88}] 29.02
rect metal3 [expr {$x7-0.98}] 27.45 [expr {$x7+0.98}] 29.3
rect via3 [expr {$x7-0.88}] 27.7 [expr {$x7+0.88}] 29.1
rect metal4 313.6 27.6 340 29.2
rect metal4 340 27.6 343.5 28.4
rect metal4 343.5 27.6 [expr {$x7+0.98}] 29.2
rect metal4 313.6 27.6 320.5 30.0

# r2 (unit 4): both heads cut through six via1 and twelve via2 cuts; the top head on metal3 to
# topmetal1, topmetal1 into the cr2a and cr2b top plates; the bottom head on metal3 down to the
# cb bottom plate (outn), r4 on it
set xo [hx RU -1 4]
foreach s {1 -1} {
  set hy [hy RU $s 4]
  rect metal1 [expr {$xo-1.31}] [expr {$hy-0.105}] [expr {$xo+1.31}] [expr {$hy+0.105}]
  rect via1 [expr {$xo-1.26}] [expr {$hy-0.1}] [expr {$xo+1.26}] [expr {$hy+0.1}]
  set y1 [expr {$s > 0 ? $hy - 0.1 : $hy - 0.87}]
  set y2 [expr {$s > 0 ? $hy + 0.82 : $hy + 0.1}]
  rect metal2 [expr {$xo-1.36}] [expr {$y1-0.05}] [expr {$xo+1.36}] [expr {$y2+0.05}]
  rect via2 [expr {$xo-1.26}] $y1 [expr {$xo+1.26}] $y2
}
rect metal3 [expr {$xo-1.36}] 30.33 [expr {$xo+1.36}] 35.6
vias 3 6 [expr {$xo-1.26}] 32.2 [expr {$xo+1.26}] 35.2
rect metal6 [expr {$xo-1.71}] 31.75 380 35.65
rect metal6 374 -4 380 43.5
rect metal3 [expr {$xo-1.36}] 27.45 [expr {$xo+1.36}] 28.62
rect metal3 [expr {$xo-0.56}] 2.5 [expr {$xo+1.74}] 28.62
vias 3 5 [expr {$xo-0.46}] 2.6 [expr {$xo+1.64}] 6.5
rect metal5 [expr {$xo-0.56}] -2.2 [expr {$xo+1.74}] 6.6
lassign [head R4 1] ax ay
hvia $ax $ay
stack $ax $ay 2 3
wire metal3 0.4 $ax $ay $xo $ay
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
rect metal5 336 [expr {$y + $h - 0.3}] 340 $ycell1
pin OUTP metal5 338 [expr {$ycell1 - 0.5}]
lassign $mim(CB) x y h
rect metal5 336 $ycell0 340 [expr {$y - $h + 0.3}]
pin OUTN metal5 338 [expr {$ycell0 + 0.5}]

# cs ring ties
tie MCSN -1 $ybot -4
tie MCSP 1 $ymid

# rbn: bottom head to the mcsn gate bar, top head to the vb_csn line
hvia {*}[head RBN -1]
wire metal2 0.3 {*}[head RBN -1] 238 [hy RBN -1]
wire metal2 0.3 238 [hy RBN -1] 238 11.9
wire metal2 0.3 238 11.9 [col MCSN 0] 11.9
hvia {*}[head RBN 1]
stack {*}[head RBN 1] 2 4
wire metal4 0.4 [expr {$x0+0.2}] [hy RBN 1] {*}[head RBN 1]
pin VB_CSN metal4 [expr {$x0+0.3}] [hy RBN 1]
rtie RBN -1 $ybot 0

# rfp: bottom head to the gp stack, top head on the csd bar
hvia {*}[head RFP -1]
wire metal2 0.3 {*}[head RFP -1] 283.5 [hy RFP -1]
hvia {*}[head RFP 1]
stack {*}[head RFP 1] 2 3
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
foreach {x1 x2} {-5 371 380 526.4} {rect metal7 $x1 16 $x2 24}
foreach {x1 x2} {-2.4 8 183 197 238 254 294.5 314 318 340.8 480 500} {vias 2 7 $x1 18.07 $x2 21.93}
# vss bus, topmetal1 16 um, and a trunk over the vdd rail to rsrc; joined to the lower rail, the
# upper rail joined beside rsrc and cds; a wide stack at the vss pin
rect metal6 -5 -0.3 228 15.9
rect metal6 20 15.5 30 24.2
rect metal6 20 24.1 213 30.3
rect metal2 -5 0 8.5 12
vias 2 6 -4.5 0.5 8 11.5
foreach {x1 x2} {60 80 130 150 209 228.5} {
  rect metal6 [expr {$x1-0.5}] -0.3 [expr {$x2+0.5}] 4.5
  vias 2 6 $x1 0.2 $x2 1.8
}
rect metal3 202 0 208 40
rect metal3 170 5 173.5 40
vias 2 3 170 38.2 173.5 39.8
vias 3 6 170.2 5.5 173.3 13.8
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
