package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] plot.tcl]
source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] document.tcl]

namespace eval ::datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt slow_cold slow_hot fast_hot}
    variable colours {tt black slow_cold blue slow_hot red fast_hot orange}
    variable sheet [file join $root doc datasheet.md]
    variable plots [file join $root doc plots]
    # row, what, where it was simulated
    variable rows {
        nf "noise figure at 2.44 GHz" extracted
        nf_typical "noise figure at 2.44 GHz, tt (stretch)" extracted
        s11 "S11, 2.40 to 2.48 GHz, worst" extracted
        gain "voltage gain, die pad to mixer, 2.44 GHz" extracted
        function "gain of a -30 dBm tone, transient" extracted
        balance_amp_corners "output amplitude balance" extracted
        balance_phase_corners "output phase balance" extracted
        balance_amp "amplitude balance, 30 mismatch samples, tt" extracted
        balance_phase "phase balance, 30 mismatch samples, tt" extracted
        balance_amp_samples_corners "amplitude balance, 30 mismatch samples at slow_cold, slow_hot, fast_hot" extracted
        balance_phase_samples_corners "phase balance, 30 mismatch samples at slow_cold, slow_hot, fast_hot" extracted
        nf_samples_corners "noise figure, 30 mismatch samples at slow_cold, slow_hot, fast_hot" extracted
        trim "Re(Zin) after trim" extracted
        trim_schematic "Re(Zin) after trim" schematic
        held_trim "Re(Zin), code found at 27 C and 1.2 V held at slow_cold, slow_hot, fast_hot" extracted
        held_nf "noise figure, held code" extracted
        held_balance_amp "amplitude balance, held code" extracted
        held_balance_phase "phase balance, held code" extracted
        wires_trim "Re(Zin) after trim, drawn bias lines' resistance" extracted
        wires_nf "noise figure, drawn bias lines' resistance" extracted
        wires_balance_amp "amplitude balance, drawn bias lines' resistance" extracted
        wires_balance_phase "phase balance, drawn bias lines' resistance" extracted
        idd "supply current, tt" extracted
        startup "start-up, 100 ns and 10 us ramps, codes 0 and 31" schematic
        startup_late "start-up with IREF 2 us late" schematic
        startup_iref "start-up at IREF 5 and 20 uA" schematic
        startup_late_iref "start-up at IREF 5 and 20 uA, 2 us late" schematic
        trim_step_up "current after the code steps 0 to 31, against its operating point" schematic
        trim_step_back "current after the code steps 31 to 0, against its operating point" schematic
        iref_shift "core current change, IREF 5 to 20 uA" schematic
        out_dc_p "DC drawn by OUTP from a 0.6 V mixer" schematic
        out_dc_n "DC drawn by OUTN from a 0.6 V mixer" schematic
        model_gain "model gain less the transistors' gain, tt" model
        iip3 "input IP3 per tone, available power (stretch)" model
    }
}

proc ::datasheet::slurp {path} {
    if {![file isfile $path]} { error "not found: $path" }
    set f [open $path r]; set text [read $f]; close $f
    return $text
}

proc ::datasheet::spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# a whitespace table with a header line, as columns by name
# a "-" field stands for no value where blanks are allowed
proc ::datasheet::columns {path {blanks 0}} {
    set lines [lmap line [split [string trim [slurp $path]] \n] {string trim $line}]
    set names [lindex $lines 0]
    set data [dict create]
    foreach name $names { dict set data $name {} }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} { error "$path: '$line' has [llength $line] fields, not [llength $names]" }
        foreach name $names value $line {
            if {$blanks && $value eq "-"} { dict lappend data $name - ; continue }
            dict lappend data $name [::measure::num $value "$path $name"]
        }
    }
    return $data
}

# figures printed by signoff sim, as "corner,bench.name"; the corner may carry
# its at-values ("tt temp=-20.0")
proc ::datasheet::figures {log} {
    set got [dict create]
    foreach line [split $log \n] {
        if {![regexp {^([a-z_]+) ([a-z_]+(?: [a-z]+=[^:]+)?): (.*)$} $line -> bench corner rest]} continue
        if {[string match "*mismatch*" $corner]} continue
        foreach pair [split $rest ,] {
            if {![regexp {^\s*(\S+)=(\S+)\s*$} $pair -> k v]} { error "garbled figure in '$line'" }
            dict set got $corner,$bench.$k [::measure::num $v "$bench $k at $corner"]
        }
    }
    return $got
}

# steps of re(zin) between neighbouring codes from lo to hi
proc ::datasheet::trim_steps {codes rezin lo hi} {
    set steps {}
    foreach c $codes r $rezin { dict set by [expr {int($c)}] $r }
    for {set c $lo} {$c < $hi} {incr c} {
        if {![dict exists $by $c] || ![dict exists $by [expr {$c + 1}]]} { error "no Re(Zin) at code $c or [expr {$c + 1}]" }
        set step [expr {[dict get $by $c] - [dict get $by [expr {$c + 1}]]}]
        if {$step <= 0} { error "Re(Zin) does not fall from code $c to [expr {$c + 1}]" }
        lappend steps $step
    }
    return $steps
}

proc ::datasheet::pairs {xs ys {scale 1.0}} {
    set out {}
    foreach x $xs y $ys { lappend out [expr {$x * $scale}] $y }
    return $out
}

# limits of each [[spec]] row, from the configuration and the file it includes
proc ::datasheet::limits {} {
    variable root
    set text [slurp [file join $root signoff lentacal.limits.toml]][slurp [file join $root signoff lentacal.toml]]
    set limits [dict create]
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([^"]+)"} $block -> name]} { error "a spec row without a name" }
        set limit {}
        foreach key {min max unit} { if {[regexp -line "^$key = \"?(\[^\"\\n]+)\"?" $block -> value]} { dict set limit $key $value } }
        dict set limits $name $limit
    }
    return $limits
}

proc ::datasheet::limit_text {limit} {
    set unit [expr {[dict exists $limit unit] ? " [dict get $limit unit]" : ""}]
    if {[dict exists $limit min] && [dict exists $limit max]} {
        return "[dict get $limit min] to [dict get $limit max]$unit"
    }
    if {[dict exists $limit min]} { return ">= [dict get $limit min]$unit" }
    if {[dict exists $limit max]} { return "<= [dict get $limit max]$unit" }
    return ""
}

# min, tt and max of each row from a run's values.csv
proc ::datasheet::table {csv run {rows ""}} {
    if {$rows eq ""} { set rows $::datasheet::rows }
    set values [dict create]
    foreach line [lrange [split [string trim [slurp $csv]] \n] 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "$csv: '$line' does not have five fields" }
        lassign $fields row where value
        if {$value eq ""} continue
        dict lappend values $row [list $where [::measure::num $value "$row at $where"]]
    }
    set limits [limits]
    set text "| parameter | min | typ | max | limit | source |\n|---|---|---|---|---|---|\n"
    foreach {row what source} $rows {
        if {![dict exists $values $row]} { error "$csv holds no value of row $row" }
        set numbers [lmap pair [dict get $values $row] {lindex $pair 1}]
        set typical [lmap pair [dict get $values $row] {if {[lindex $pair 0] ne "tt"} continue; lindex $pair 1}]
        set limit [dict get $limits $row]
        set unit [expr {[dict exists $limit unit] ? " [dict get $limit unit]" : ""}]
        set cells {}
        foreach value [list [::tcl::mathfunc::min {*}$numbers] [lindex $typical 0] [::tcl::mathfunc::max {*}$numbers]] {
            lappend cells [expr {$value eq "" ? "" : "[format %.3g $value]$unit"}]
        }
        append text "| $what | [join $cells { | }] | [limit_text $limit] | $source, $run |\n"
    }
    return $text
}

proc ::datasheet::scratch_config {} {
    variable root
    set out [file join $root build datasheet]
    file mkdir $out
    set config [slurp [file join $root signoff lentacal.toml]]
    regsub -all {\n\[\[fault\]\]\n(?:[a-z]+ = [^\n]*\n)+} $config "\n" config
    append config "\n\[\[bench\]\]\nname = \"sweep\"\ncommand = \"tclsh benches/sweep.tcl\"\ncell = \[\"lentacal_bias\", \"lentacal_core\"\]\n"
    append config "\n\[\[bench\]\]\nname = \"window\"\ncommand = \"tclsh benches/window.tcl\"\ncell = \[\"lentacal_bias\", \"lentacal_core\"\]\n"
    append config "\n\[\[bench\]\]\nname = \"gamma\"\ndeck = \"benches/gamma.sp\"\n"
    append config "\n\[\[bench\]\]\nname = \"resistors\"\ndeck = \"benches/resistors.sp\"\n"
    spit [file join $out lentacal.toml] $config
    return build/datasheet/lentacal.toml
}

# signoff sim exits 1 when a row is missed; with missed_ok that passes as long
# as the run came to its end, and the figures are checked where they are used
proc ::datasheet::run {command {missed_ok 0}} {
    puts "== $command"
    if {[catch {exec {*}$command 2>@1} log]} {
        puts $log
        if {!($missed_ok && [string match "*\nNot a sign-off.*" $log])} { error "failed: $command" }
    }
    puts $log
    return $log
}

proc ::datasheet::main {} {
    variable root
    variable corners
    variable colours
    variable plots
    variable sheet
    cd $root
    set config [scratch_config]
    run "signoff sim $config sweep --corner [join $corners ,] --samples 0"
    set gamma [run "signoff sim $config gamma --corner tt --samples 0"]
    set held [figures [run "signoff sim $config rf rf_held --corner [join $corners ,] --samples 0" 1]]
    run "signoff sim $config window --corner tt,slow_hot --samples 0" 1
    set resistors [figures [run "signoff sim $config resistors --corner tt --at temp=-20,27,85 --samples 0" 1]]

    # curves at the corners
    foreach name {s11 nf gain codes} { set series($name) {} }
    foreach corner $corners {
        set dir [file join build signoff lentacal.sim.sweep spec sweep $corner]
        set sweep [columns [file join $dir sweep.txt]]
        set codes [columns [file join $dir sweep_codes.txt]]
        set colour [dict get $colours $corner]
        set f [dict get $sweep freq_hz]
        lappend series(s11) [list $corner $colour [pairs $f [dict get $sweep s11_db] 1e-9]]
        lappend series(nf) [list $corner $colour [pairs $f [dict get $sweep nf_db] 1e-9]]
        lappend series(gain) [list $corner $colour [pairs $f [dict get $sweep av_db] 1e-9]]
        lappend series(codes) [list $corner $colour [pairs [dict get $codes code] [dict get $codes rezin_ohm]] both]
    }
    set band {{2.40 "" grey} {2.48 "" grey}}
    ::plot::chart [file join $plots s11.png] -title "S11 after trim" -xlabel "frequency (GHz)" -ylabel "S11 (dB)" \
        -xrange {1.5 3.5} -yrange {-20 -6} -hlines {{-8 "limit" red}} -vlines $band -series $series(s11)
    ::plot::chart [file join $plots nf.png] -title "Noise figure after trim" -xlabel "frequency (GHz)" -ylabel "NF (dB)" \
        -xrange {1.5 3.5} -hlines {{5.5 "limit" red}} -vlines $band -series $series(nf)
    ::plot::chart [file join $plots gain.png] -title "Gain, die pad to mixer, after trim" -xlabel "frequency (GHz)" \
        -ylabel "gain (dB)" -xrange {1.5 3.5} -hlines {{10 "limit" red}} -vlines $band -series $series(gain)
    ::plot::chart [file join $plots rezin_code.png] -title "Re(Zin) at 2.44 GHz against trim code" -xlabel "code" \
        -ylabel "Re(Zin) (ohm)" -xrange {0 31} -hlines {{45 "" red} {55 "" red} {46 "target" grey}} -series $series(codes)

    # mismatch samples of the last whole run
    set csv [file join build signoff lentacal spec values.csv]
    set samples {}
    foreach line [split [slurp $csv] \n] {
        if {[regexp {^balance_amp,tt sample \d+,([^,]+),} $line -> value]} { lappend samples [::measure::num $value balance] }
    }
    if {[llength $samples] != 30} { error "$csv holds [llength $samples] balance samples, not 30: run `make signoff` first" }
    ::plot::chart [file join $plots balance_samples.png] -title "Amplitude balance, 30 mismatch samples, tt" \
        -xlabel "20 log |v(OUTP)/v(OUTN)| (dB)" -ylabel "samples" -xrange {-1.2 1.2} \
        -vlines {{-1 "limit" red} {1 "limit" red}} -series [list [list samples blue [::plot::histogram $samples 0.1] bar]]

    # output against input from the model at tt
    set line [columns [file join build linearity tt.txt]]
    set pin [dict get $line pin_dbm]
    set im3 [dict get $line im3_dbm]
    set ip3 [lindex [dict get $line iip3_dbm] [lsearch -exact -real $pin -30]]
    set p0 [lindex $pin 0]
    set p1 [::linearity::p1db [lmap a $pin b [dict get $line pout_dbm] c [dict get $line gain_db] d $im3 {list $a $b $c $d}]]
    set marks [list [list $ip3 [format "IIP3 %.1f dBm" $ip3] purple]]
    if {$p1 ne ""} { lappend marks [list $p1 [format "P1dB %.1f dBm" $p1] red] }
    set offset [expr {[lindex [dict get $line pout_dbm] 0] - $p0}]
    set linear [list $p0 [expr {$p0 + $offset}] 10 [expr {10 + $offset}]]
    set third [list $p0 [expr {$ip3 + $offset + 3 * ($p0 - $ip3)}] 10 [expr {$ip3 + $offset + 3 * (10 - $ip3)}]]
    ::plot::chart [file join $plots pout_pin.png] -title "Output against input power, model, tt" \
        -xlabel "input power available per tone (dBm)" -ylabel "output power into 300 ohm (dBm)" -xrange {-50 10} \
        -vlines $marks \
        -series [list [list fundamental black [pairs $pin [dict get $line pout_dbm]] both] \
                     [list IM3 blue [pairs $pin $im3] both] \
                     [list "fundamental, extrapolated" black $linear dash] [list "IM3, extrapolated" blue $third dash]]
    # the price of the window
    set wtable "| target | corner | code | Re(Zin) | gain | NF | S11, worst | balance |\n|---|---|---|---|---|---|---|---|\n"
    set wseries {}
    foreach corner {tt slow_hot} {
        set w [columns [file join build signoff lentacal.sim.window spec window $corner window.txt] 1]
        set colour [dict get $colours $corner]
        set gain {}; set nf {}
        foreach t [dict get $w target_ohm] c [dict get $w code] r [dict get $w rezin_ohm] g [dict get $w av_db] \
                n [dict get $w nf_db] s11 [dict get $w s11_max_db] b [dict get $w bal_amp_db] {
            set t [expr {int($t)}]
            if {$c eq "-"} {
                append wtable "| $t ohm | $corner | past code 31 | | | | | |\n"
                continue
            }
            append wtable "| $t ohm | $corner | [expr {int($c)}] | [format %.1f $r] ohm | [format %.2f $g] dB | [format %.2f $n] dB | [format %.1f $s11] dB | [format %+.2f $b] dB |\n"
            lappend gain $t $g
            lappend nf $t $n
        }
        lappend wseries [list "gain, $corner" $colour $gain both] [list "NF, $corner" $colour $nf dash]
    }
    ::plot::chart [file join $plots window.png] -title "Gain and NF against the trim target" -xlabel "trim target (ohm)" \
        -ylabel "dB" -xrange {40 50} -yrange {4 11.5} -hlines {{10 "gain limit" red} {5.5 "NF limit" red}} \
        -vlines {{45 "" grey} {46 "target" grey}} -series $wseries
    document_replace $sheet "<!-- window: written by tcl/datasheet.tcl -->" "<!-- end of window -->" $wtable
    puts "wrote the plots in $plots"

    # the held code
    set htable "| corner | Re(Zin) at code 14 | code found there | Re(Zin) trimmed | held code | Re(Zin), held | NF, held | balance, held | S11, held |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        foreach key {rf.rezin_untrimmed_ohm rf.rezin_ohm rf.code rf_held.held_code rf_held.rezin_ohm rf_held.nf_db rf_held.bal_amp_db rf_held.bal_phase_deg rf_held.s11_max_db} {
            if {![dict exists $held $corner,$key]} { error "the rf and rf_held run printed no $key at $corner" }
        }
        append htable "| $corner | [format %.1f [dict get $held $corner,rf.rezin_untrimmed_ohm]] ohm | [expr {int([dict get $held $corner,rf.code])}] |\
            [format %.1f [dict get $held $corner,rf.rezin_ohm]] ohm | [expr {int([dict get $held $corner,rf_held.held_code])}] |\
            [format %.1f [dict get $held $corner,rf_held.rezin_ohm]] ohm | [format %.2f [dict get $held $corner,rf_held.nf_db]] dB |\
            [format %+.2f [dict get $held $corner,rf_held.bal_amp_db]] dB, [format %+.1f [dict get $held $corner,rf_held.bal_phase_deg]] deg |\
            [format %.1f [dict get $held $corner,rf_held.s11_max_db]] dB |\n"
    }
    document_replace $sheet "<!-- held: written by tcl/datasheet.tcl -->" "<!-- end of held -->" $htable

    # trim step over the codes the corners use
    set steps {}
    foreach corner $corners {
        set codes [columns [file join build signoff lentacal.sim.sweep spec sweep $corner sweep_codes.txt]]
        lappend steps {*}[trim_steps [dict get $codes code] [dict get $codes rezin_ohm] 4 27]
    }
    set step_text "Re(Zin) falls by [format %.2f [::tcl::mathfunc::min {*}$steps]] to [format %.2f [::tcl::mathfunc::max {*}$steps]] ohm a code over codes 4 to 27 at the four corners (run D2, extracted core)."
    document_replace $sheet "<!-- step: written by tcl/datasheet.tcl -->" "<!-- end of step -->" $step_text

    # r1 and rv over temperature
    set rtable "| temperature | R1 unit | its contacts | RV | its contacts | R1 unit / RV |\n|---|---|---|---|---|---|\n"
    foreach temp {-20.0 27.0 85.0} {
        set k "tt temp=$temp"
        append rtable "| [expr {int($temp)}] C | [format %.1f [dict get $resistors $k,resistors.r1_unit_ohm]] ohm |\
            [format %.1f [dict get $resistors $k,resistors.r1_contact_pct]] % | [format %.2f [dict get $resistors $k,resistors.rv_kohm]] kohm |\
            [format %.2f [dict get $resistors $k,resistors.rv_contact_pct]] % | [format %.1f [dict get $resistors $k,resistors.r1_over_rv_ppm]] ppm |\n"
    }
    document_replace $sheet "<!-- resistors: written by tcl/datasheet.tcl -->" "<!-- end of resistors -->" $rtable

    # linearity at each corner
    set table "| corner | P1dB, input | IIP3, input per tone |\n|---|---|---|\n"
    foreach corner $corners {
        set data [columns [file join build linearity $corner.txt]]
        set pins [dict get $data pin_dbm]
        set rows [lmap a $pins b [dict get $data pout_dbm] c [dict get $data gain_db] d [dict get $data im3_dbm] {list $a $b $c $d}]
        set p1 [::linearity::p1db $rows]
        set value [lindex [dict get $data iip3_dbm] [lsearch -exact -real $pins -30]]
        append table "| $corner | [expr {$p1 eq "" ? "above -5 dBm" : [format "%.1f dBm" $p1]}] | [format "%.1f dBm" $value] |\n"
    }
    document_replace $sheet "<!-- linearity: written by tcl/datasheet.tcl -->" "<!-- end of linearity -->" $table

    # electrical characteristics
    set stamp "Run S4: `signoff run signoff/lentacal.toml` ([clock format [file mtime $csv] -format %Y-%m-%d -gmt 1]); the curves and the tables below it are from run D2 (`make datasheet`)."
    document_replace $sheet "<!-- characteristics: written by tcl/datasheet.tcl -->" "<!-- end of characteristics -->" \
        "$stamp\n\n[table $csv S4]"
    set figures {}
    foreach name {gamma_csn gamma_csp gamma_cg} {
        if {![regexp "$name=(\[-0-9.eE+]+)" $gamma -> value]} { error "the gamma bench printed no $name" }
        lappend figures [format %.2f $value]
    }
    document_replace $sheet "<!-- gamma: written by tcl/datasheet.tcl -->" "<!-- end of gamma -->" \
        "| device | bias at tt | gamma, kit | gamma, published design |\n|---|---|---|---|\n| M_CSN, 48/0.13 um | V_GS 0.65 V, V_DS 0.49 V | [lindex $figures 0] | 1.35 |\n| M_CSP, 48/0.13 um | V_SG = V_SD = 0.71 V | [lindex $figures 1] | 1 |\n| M_CG, 72/0.13 um | V_GS 0.68 V, V_DS 0.26 V, V_SB 0.47 V | [lindex $figures 2] | 1.35 |\n"
    puts "wrote $sheet"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "datasheet.tcl"} { ::datasheet::main }
