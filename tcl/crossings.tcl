package require Tcl 8.6
source [file join [file dirname [info script]] document.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build crossings]
set notes [file join $root doc design-notes.md]
set benches {rf_schematic rf_held startup outdc bias}

# name process vdd temp passives
set crossings {
    ss_lowres_hot  ss 1.08  85 bcs
    ss_lowres_cold ss 1.08 -20 bcs
    ff_lowvdd_hot  ff 1.08  85 bcs
    ff_highres_hot ff 1.32  85 wcs
    ff_highres_cold ff 1.32 -20 wcs
    ss_highvdd_cold ss 1.32 -20 wcs
    tt_lowvdd_hot  tt 1.08  85 typ
}

proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# limits and config with the crossings as corners, faults left out
file mkdir $out
set limits [slurp [file join $root signoff lentacal.limits.toml]]
regsub -all {\[\[corner\]\]\n(?:[a-z]+ = [^\n]*\n)+\n?} $limits {} limits
set corners {}
foreach {name process vdd temp passives} $crossings {
    append corners "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    if {$passives ne "typ"} { append corners "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n" }
    append corners "\n"
}
regsub {\n\[models\]} $limits "\n$corners\[models\]" limits
spit [file join $out lentacal.limits.toml] $limits
set config [slurp [file join $root signoff lentacal.toml]]
regsub {include = "signoff/lentacal.limits.toml"} $config {include = "build/crossings/lentacal.limits.toml"} config
regsub -all {\n\[\[fault\]\]\n(?:[a-z]+ = [^\n]*\n)+} $config "\n" config
spit [file join $out lentacal.toml] $config

cd $root
set run "signoff sim build/crossings/lentacal.toml $benches --corner [join [lmap {n p v t r} $crossings {set n}] ,] --samples 0"
puts "== $run"
set rc [catch {exec {*}$run 2>@1} log]
spit [file join $out run.log] $log
puts $log

# figures by crossing
set csv [file join $root build signoff lentacal.sim.[join $benches +] spec values.csv]
if {![file isfile $csv]} { error "no values.csv from the crossings run: $csv" }
set figures {
    rf_schematic.code rf_schematic.av_db rf_schematic.nf_db rf_schematic.bal_amp_db rf_schematic.rezin_ohm rf_schematic.margin_cg_v rf_schematic.margin_src_v
    rf_schematic.margin_bld_v rf_schematic.margin_csn_v rf_schematic.margin_bsk_v bias.iref_shift_pct startup.settle_us
    outdc.iout_p_ua rf_held.held_code rf_held.rezin_ohm rf_held.nf_db rf_held.bal_amp_db
}
set got [dict create]
foreach line [split $log \n] {
    if {![regexp {^(rf_schematic|rf_held|startup|outdc|bias) (\S+?)(?: [^:]*)?: (.*)$} $line -> bench corner rest]} continue
    foreach pair [split $rest ,] {
        if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> k v]} {
            set key $corner,$bench.$k
            # the worst start-up of the four runs at a corner
            if {[dict exists $got $key] && $bench eq "startup"} {
                if {$v > [dict get $got $key]} { dict set got $key $v }
            } else {
                dict set got $key $v
            }
        } elseif {[string match "*exited*" $pair] || [string match "*failed*" $pair]} {
            dict set got $corner,$bench.error 1
        }
    }
}
set table "| crossing | [join [lmap f $figures {string map {rf_held.held_code held_code rf_held. held_} [expr {[string match rf_held.* $f] ? $f : [lindex [split $f .] 1]}]}] { | }] |\n"
append table "|---|[string repeat ---| [llength $figures]]\n"
foreach {name process vdd temp passives} $crossings {
    set row "| $name ($process, $vdd V, $temp C, $passives) |"
    foreach f $figures {
        set key $name,$f
        if {[dict exists $got $key]} {
            append row " [format %.4g [dict get $got $key]] |"
        } elseif {[dict exists $got $name,[lindex [split $f .] 0].error]} {
            append row " failed |"
        } else {
            append row " none |"
        }
    }
    append table $row\n
}

# table into the design notes
set stamp "Run X2: `make crossings` ([clock format [clock seconds] -format %Y-%m-%d -gmt 1], schematic, exit $rc)."
document_replace $notes "<!-- crossings table: written by tcl/crossings.tcl -->" "<!-- end of crossings table -->" "$stamp\n\n$table"
puts $table
