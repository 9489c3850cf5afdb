source [file join [file dirname [info script]] .. tcl bench.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

# operating-point figures, echoed as "OPFIG name value"
proc op_lines {} {
    set n {@n.xdut.xcore.xcg.xmcg.nsg13_lv_nmos}
    set s {@n.xdut.xcore.xcg.xmsrc.nsg13_lv_nmos}
    set b {@n.xdut.xcore.xcg.xmbld.nsg13_lv_pmos}
    set cn {@n.xdut.xcore.xcs.xmcsn.nsg13_lv_nmos}
    set cp {@n.xdut.xcore.xcs.xmcsp.nsg13_lv_pmos}
    set k {@n.xdut.xbias.xmbsk.nsg13_lv_nmos}
    set lets [list \
        "gm_cg_ms = 1e3*(${n}\[gm\]+${n}\[gmb\])" \
        "gm_cs_ms = 1e3*(${cn}\[gm\]+${cp}\[gm\])" \
        "i_cg_ma = 1e3*${n}\[ids\]" \
        "i_cs_ma = 1e3*${cn}\[ids\]" \
        "i_bld_ma = 1e3*abs(${b}\[ids\])" \
        "idd_ma = -1e3*i(vsup)" \
        "v_x = v(xdut.xcore.x)" \
        "v_cgd = v(xdut.xcore.cgd)" \
        "v_csd = v(xdut.xcore.csd)" \
        "vg_cg = v(xdut.vg_cg)" \
        "vdd_minus_vg_cg = v(vdd)-v(xdut.vg_cg)" \
        "r1_drop_v = v(vdd)-v(xdut.xcore.cgd)" \
        "margin_cg_v = ${n}\[vds\]-${n}\[vdss\]" \
        "margin_src_v = ${s}\[vds\]-${s}\[vdss\]" \
        "margin_bld_v = abs(${b}\[vds\])-abs(${b}\[vdss\])" \
        "margin_csn_v = ${cn}\[vds\]-${cn}\[vdss\]" \
        "margin_csp_v = abs(${cp}\[vds\])-abs(${cp}\[vdss\])" \
        "margin_bsk_v = ${k}\[vds\]-${k}\[vdss\]"]
    set out {}
    set ::opnames {}
    foreach l $lets {
        set name [string trim [lindex [split $l =] 0]]
        lappend ::opnames $name
        lappend out "let $l" "echo \"OPFIG $name \$&$name\""
    }
    return $out
}

::bench::setup
set f0 $::bench::f0
set drawn [::bench::core_drawn $::env(SIGNOFF_NETLIST)]

# trim at this corner
set untrimmed [::bench::rezin_at 14]
set trim [::bench::trim]
set code [dict get $trim code]

# the amplifier at that code; device probes only on the schematic because
# extraction renumbers devices
set cg {onoise_n.xdut.xcore.xcg.xmcg.nsg13_lv_nmos}
set control [list "op"]
if {!$drawn} { lappend control {*}[op_lines] }
lappend control "ac lin 9 2.40e9 2.48e9" "let iin = -i(vsrc)" \
    "wrdata rf_ac.txt v(rfin) v(ant) iin v(outp) v(outn)" \
    "noise v(outp,outn) vsrc lin 1 $f0 $f0 1"
if {$drawn} {
    lappend control "wrdata rf_noise_diff.txt inoise_spectrum onoise_spectrum"
} else {
    lappend control "wrdata rf_noise_diff.txt inoise_spectrum onoise_spectrum $cg" \
        "noise v(outp) vsrc lin 1 $f0 $f0 1" \
        "wrdata rf_noise_p.txt onoise_spectrum $cg"
}
set dir [::bench::run rf_main [::bench::deck_text "lentacal rf bench at code $code" $code [::bench::ac_sources] $control]]

set ac [::measure::read_wrdata [file join $dir rf_ac.txt]]
set freqs [dict get $ac scale_values]
set i0 [lsearch -real -exact $freqs $f0]
if {$i0 < 0} { error "2.44 GHz is not among the .ac points: $freqs" }
set s11 {}
foreach va [::measure::vec $ac v(ant)] i [::measure::vec $ac iin] {
    lappend s11 [::measure::s11_db [::measure::zin $va $i]]
}
set vin [lindex [::measure::vec $ac v(rfin)] $i0]
set iin [lindex [::measure::vec $ac iin] $i0]
set vp [lindex [::measure::vec $ac v(outp)] $i0]
set vn [lindex [::measure::vec $ac v(outn)] $i0]
set zin [::measure::zin $vin $iin]
set yin [::measure::cdiv {1 0} $zin]
set vdiff [list [expr {[lindex $vp 0] - [lindex $vn 0]}] [expr {[lindex $vp 1] - [lindex $vn 1]}]]
set bal [::measure::balance $vp $vn]
set nd [::measure::read_wrdata [file join $dir rf_noise_diff.txt]]
set nf [::measure::nf_db [lindex [::measure::vec $nd inoise_spectrum] 0] 50.0]

::bench::figure code $code
::bench::figure rezin_untrimmed_ohm $untrimmed
::bench::figure rezin_ohm [lindex $zin 0]
::bench::figure s11_max_db [::measure::worst_max $s11]
::bench::figure av_db [expr {20*log10([::measure::cabs $vdiff]/[::measure::cabs $vin])}]
::bench::figure bal_amp_db [dict get $bal amp_db]
::bench::figure bal_phase_deg [dict get $bal phase_deg]
::bench::figure nf_db $nf
::bench::figure c_rfin_ff [expr {[lindex $yin 1]/(2*$::measure::pi*$f0)*1e15}]
if {!$drawn} {
    # cg noise at the difference against outp alone
    set np [::measure::read_wrdata [file join $dir rf_noise_p.txt]]
    set cg_diff [lindex [::measure::vec $nd $cg] 0]
    set cg_p [lindex [::measure::vec $np $cg] 0]
    ::bench::figure cancel_db [expr {20*log10($cg_diff/$cg_p)}]
    dict for {name value} [::bench::read_tagged [file join $dir rf_main.log] OPFIG $::opnames] {
        ::bench::figure $name $value
    }
}
::bench::figure sim_runs $::bench::runs
