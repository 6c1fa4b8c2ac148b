# cml_sens: how each device's mismatch moves the CML divider's
# self-oscillation and its swept fmax (schematic with wire loads; tt unless
# CML_SENS_CORNER says ss or ff).
#
# A design tool beside benches/fit_k.tcl, not a sign-off bench. For each
# device of ip/cml_latch.spice (in the master latch, and as a check in the
# slave) and each mismatch-bearing device of ip/cml_div2.spice, it gives
# that one device an offset of +a and -a times the kit's sigma and runs
# cmldiv's own decks on a perturbed copy:
#   MOSFET    a DC source in series with its gate (a threshold shift:
#             Vt + a*sigma(VT) for the + run);
#   resistor  +a*sigma(R) in series with it; -a*sigma(R) by a resistor
#             across it.
# The kit's sigma comes from $PDK_ROOT's mismatch model
# (continuous/models_global.spice: sw_mm_vth0_<device> for a MOSFET,
# sw_mm_sky130_fd_pr__res_<type> for a resistor body and
# sw_mm_sky130_fd_pr__res_generic_po_head for its heads; the formulas of
# continuous/models_fet.spice and models_resistors.spice, restated below,
# with tt's sheet resistances). The MIM capacitors (sw_mm_cmim 0.47 %
# um, 0.1 % for 5x5 um) and the bias cell are not perturbed here.
#
# f_osc: the self-oscillation deck of benches/cmldiv.tcl (hold after 4 ns
#   of a 1.2 GHz tap), cut to CML_SENS_TSTOP (default 60 ns), the CML
#   output's frequency from its rising zero crossings after 20 ns; its
#   differential peak-to-peak swing is printed with the nominal.
# fmax (CML_SENS_FMAX=1): cmldiv's pass test (benches/cmldiv.tcl,
#   cmldiv::try_f) bisected between 0.85 and 1.15 of the unperturbed fmax
#   in CML_SENS_NBIS steps (default 9, 0.06 %).
#
# Per device it prints the change at +a and -a, the linear sensitivity
# s = (f+ - f-) / 2a and curvature c = (f+ + f- - 2 f0) / 2a^2 (per sigma),
# the variance one instance adds, s^2 + 2 c^2 (a normal draw), times the
# instances that share it (both devices of a mirror-image pair, both
# latches), and its share of the sum. The sum in squares is a first- and
# second-order estimate; cross terms are left out.
#
# CML_SENS_MC=N instead draws mismatch samples 1 to N of the whole deck
# (every device, the bias cell too, as the kit draws them: MC_MM_SWITCH=1,
# .option seed=n) and prints f_osc of each, with CML_SENS_FMAX=1 also
# fmax (bisection between 0.8 and 1.2 of the nominal) and the ratio
# fmax / (2 f_osc), and the spread of each: a cross-check of the sum in
# squares on short decks, not the sign-off row.
#
# Usage, from the project root:
#   tclsh benches/cml_sens.tcl            f_osc, every device, a = 1, tt
# Environment: CML_SENS_DIR (default build/cml_sens), CML_SENS_CORNER
#   (tt, ss, ff), CML_SENS_TEMP (C), CML_SENS_A (a), CML_SENS_FMAX=1,
#   CML_SENS_ONLY (device labels, space-separated), CML_SENS_MC (N),
#   CML_SENS_TSTOP (s), CML_SENS_NBIS, CML_SENS_JOBS (ngspice runs at once,
#   at most 2).
# Exits 1 if any run fails.

set ::cmldiv_no_main 1
source [file join [file dirname [file normalize [info script]]] cmldiv.tcl]

namespace eval sens {
    variable root $bench::root
    variable a 1.0
    variable tstop 60e-9
    variable tmeas 20e-9
    variable nbis 9
    variable jobs 2
    variable kit
}

proc sens::env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc sens::read_file {path} {
    if {![file readable $path]} { bench::fail "cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# .param NAME = VALUE (or a braced expression) from a kit file: its leading number.
proc sens::kit_param {text name} {
    if {![regexp -line "^\\+?\\s*(?:\\.param\\s+)?$name\\s*=\\s*\\u007b?\\s*(\[-+\]?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)" $text -> v]} {
        bench::fail "kit parameter $name not found"
    }
    return $v
}

proc sens::load_kit {} {
    variable kit
    set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set g [sens::read_file [file join $pdk models_global.spice]]
    set r [sens::read_file [file join $pdk parameters_res_nom.spice]]
    set kit [dict create]
    foreach d {nfet_01v8 nfet_01v8_lvt pfet_01v8} {
        dict set kit vt_$d [sens::kit_param $g sw_mm_vth0_sky130_fd_pr__$d]
    }
    foreach d {res_high_po res_xhigh_po res_generic_po_head} {
        dict set kit $d [sens::kit_param $g sw_mm_sky130_fd_pr__$d]
    }
    foreach d {sw_sky130_fd_pr__res_high_po_rs sw_sky130_fd_pr__res_xhigh_po_rs sw_poly_head_res} {
        dict set kit $d [sens::kit_param $r $d]
    }
}

# name=value pairs of an instance line.
proc sens::params {tokens} {
    set p [dict create mult 1]
    foreach t $tokens {
        if {[regexp {^([a-zA-Z]+)=([-+0-9.eE]+)$} $t -> k v]} { dict set p [string tolower $k] $v }
    }
    return $p
}

# sigma of one device from its instance line: {kind sigma nominal_R}, kind
# vt (sigma in V) or r (sigma in Ohm, nominal R in Ohm). Formulas of the
# kit (models_fet.spice, models_resistors.spice, at tt, nominal sheet
# resistance):
#   nfet_01v8_lvt, pfet_01v8: sw_mm_vth0 / sqrt(W L mult)
#   nfet_01v8: the same times (0.064/L+0.992)(0.245/W+0.965)(0.056/(WL)+0.999)
#   res_high_po: body rs (l+0.247)/w, sigma rs*sw_mm/sqrt(w l mult); one head
#     345.83/(w+0.1558), sigma 6.3 %/sqrt(w mult) of it
#   res_xhigh_po: body rs (l-0.0592)/(w-0.056-0.0672 max(0.69-w,0)),
#     sigma sw_mm/sqrt(w l mult); two heads of 188.2/(that width + 1.41),
#     one draw for both, sigma 6.3 %/sqrt(w mult)
proc sens::sigma {line} {
    variable kit
    set tok [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -glob $tok sky130_fd_pr__*]
    set p [sens::params $tok]
    set m [dict get $p mult]
    switch -glob -- $model {
        *nfet_01v8_lvt - *pfet_01v8 {
            set d [string range $model 14 end]
            set w [dict get $p w]; set l [dict get $p l]
            return [list vt [expr {[dict get $kit vt_$d] / sqrt($w * $l * $m)}] 0]
        }
        *nfet_01v8 {
            set w [dict get $p w]; set l [dict get $p l]
            set geo [expr {(0.064 / $l + 0.992) * (0.245 / $w + 0.965) * (0.056 / ($w * $l) + 0.999)}]
            return [list vt [expr {[dict get $kit vt_nfet_01v8] * $geo / sqrt($w * $l * $m)}] 0]
        }
        *res_high_po {
            set w [dict get $p w]; set l [dict get $p l]
            set rs [dict get $kit sw_sky130_fd_pr__res_high_po_rs]
            set rb [expr {$rs * ($l + 0.247) / $w}]
            set rh [expr {345.8312 * [dict get $kit sw_poly_head_res] / ($w + 0.1558)}]
            set sb [expr {$rb * [dict get $kit res_high_po] / sqrt($w * $l * $m)}]
            set sh [expr {$rh * [dict get $kit res_generic_po_head] / sqrt($w * $m)}]
            return [list r [expr {hypot($sb, $sh)}] [expr {$rb + $rh}]]
        }
        *res_xhigh_po {
            set w [dict get $p w]; set l [dict get $p l]
            set rs [dict get $kit sw_sky130_fd_pr__res_xhigh_po_rs]
            set we [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0.0)}]
            set rb [expr {$rs * ($l - 0.0592) / $we}]
            set rh [expr {2.0 * 188.2 * [dict get $kit sw_poly_head_res] / ($we + 1.41)}]
            set sb [expr {$rb * [dict get $kit res_xhigh_po] / sqrt($w * $l * $m)}]
            set sh [expr {$rh * [dict get $kit res_generic_po_head] / sqrt($w * $m)}]
            return [list r [expr {hypot($sb, $sh)}] [expr {$rb + $rh}]]
        }
    }
    bench::fail "no mismatch formula for $model in: $line"
}

# The instance line of `name` in a netlist text (one line, no continuation).
proc sens::line_of {text name} {
    set n [regexp -all -line "^$name\\s.*$" $text]
    if {$n != 1} { bench::fail "expected one line for $name, found $n" }
    regexp -line "^$name\\s.*$" $text line
    return $line
}

# The text with device `name` offset by `off` (V for vt, Ohm for r of
# nominal rnom: in series to raise it, across it to lower it).
proc sens::perturb {text name kind off {rnom 0}} {
    set line [sens::line_of $text $name]
    set tok [regexp -all -inline {\S+} $line]
    if {$kind eq "vt"} {
        set g [lindex $tok 2]
        set new [lreplace $tok 2 2 ${g}__off_$name]
        set add "Voff_$name $g ${g}__off_$name DC [format %.6e $off]"
    } elseif {$off >= 0} {
        set b [lindex $tok 2]
        set new [lreplace $tok 2 2 ${b}__off_$name]
        set add "Roff_$name ${b}__off_$name $b [format %.6e $off]"
    } else {
        # lower by a resistor across it (a negative one in series upsets
        # the kit's nonlinear res_xhigh_po): R || Rp = R + off
        set new $tok
        set rp [expr {$rnom * ($rnom + $off) / (-$off)}]
        set add "Roff_$name [lindex $tok 1] [lindex $tok 2] [format %.6e $rp]"
    }
    set idx [string first $line $text]
    return [string replace $text $idx [expr {$idx + [string length $line] - 1}] "[join $new " "]\n$add"]
}

# Devices: label, where (latch or div2), instance, instances sharing the
# sensitivity. The two loads, the two tracking and the two latching devices
# are mirror images in the ring (so one of each pair is run, counted twice);
# the clock pair's two devices feed different pairs, so both are run; the
# master and slave latches are alike in hold (each counted twice, the
# slave's run as a check).
proc sens::devices {latch div2} {
    set out {}
    foreach {name count} {XRL1 4 XMD1 4 XMX1 4 XMC1 2 XMC2 2 XMT 2} {
        if {[regexp -line "^$name\\s" $latch]} { lappend out [list M.$name latch_m $name $count] }
    }
    foreach {name count} {XMEQ 1 XRBP 2 XRV1 1 XRV2 1} {
        if {[regexp -line "^$name\\s" $div2]} { lappend out [list $name div2 $name $count] }
    }
    # the slave's devices, to check the symmetry (count 0: not summed)
    foreach {name} {XRL1 XMD1 XMX1 XMC1 XMC2 XMT} {
        if {[regexp -line "^$name\\s" $latch]} { lappend out [list S.$name latch_s $name 0] }
    }
    return $out
}

# Write the perturbed netlist and cml_div2 copy for one case into dir;
# returns a cfg for cmldiv's decks.
proc sens::case_cfg {base dir latch div2 where name kind off {rnom 0}} {
    variable root
    file mkdir $dir
    set lt $latch
    set dt $div2
    if {$where eq "latch_m" || $where eq "latch_s"} {
        # a second latch subcircuit, perturbed, for one of the two instances
        set p [sens::perturb $latch $name $kind $off $rnom]
        regsub -line {^\.subckt cml_latch } $p ".subckt cml_latch_p " p
        regsub -line {^\.ends cml_latch\s*$} $p ".ends cml_latch_p" p
        append lt "\n$p"
        set inst [expr {$where eq "latch_m" ? "XLM" : "XLS"}]
        set line [sens::line_of $dt $inst]
        regsub {\ycml_latch\s*$} $line "cml_latch_p" nl
        set idx [string first $line $dt]
        set dt [string replace $dt $idx [expr {$idx + [string length $line] - 1}] $nl]
    } elseif {$where eq "div2"} {
        set dt [sens::perturb $div2 $name $kind $off $rnom]
    }
    set lp [file join $dir cml_latch.spice]
    set fh [open $lp w]; puts $fh $lt; close $fh
    set dp [file join $dir cml_div2.spice]
    set fh [open $dp w]; puts $fh $dt; close $fh
    set net [file join $dir netlist.spice]
    set fh [open $net w]
    foreach c {bias cml2cmos clkmux tspc_div2 div456} {
        puts $fh ".include [file join $root ip $c.spice]"
    }
    puts $fh ".include $lp"
    close $fh
    return [dict merge $base [dict create net $net dir $dir div2 $dp]]
}

# Self-oscillation decks for a list of {tag cfg}, `jobs` at a time;
# returns a dict tag -> f_osc (Hz).
proc sens::fosc_all {cases} {
    variable tstop; variable tmeas; variable jobs
    set res [dict create]
    set running {}
    set queue $cases
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            lassign [lindex $queue 0] tag cfg
            set queue [lrange $queue 1 end]
            set dir [dict get $cfg dir]
            set sp [file join $dir selfosc.sp]
            set wr [file join $dir selfosc.txt]
            set fh [open $sp w]
            puts $fh [cmldiv::deck $cfg selfosc 0 $tstop 10e-12 $wr {v(cp) v(cn)} 0]
            close $fh
            file delete -force $wr
            lappend running [list $tag $wr [bench::ngspice_start $sp [file join $dir selfosc.log]]]
        }
        set job [lindex $running 0]
        set running [lrange $running 1 end]
        lassign $job tag wr nj
        bench::ngspice_wait $nj
        if {![file readable $wr]} { bench::fail "$tag wrote no waveform" }
        set py {
import sys
sys.path.insert(0, sys.argv[1])
import measure as m
c = m.read_wrdata(sys.argv[2])
t = c["time"]
v = m.column(c, "v(cp)") - m.column(c, "v(cn)")
d = m.crossings(t, v, 0.0, "rise")
w = v[t >= float(sys.argv[3])]
print(repr(float(m.frequency(d, float(sys.argv[3])))), repr(float(w.max() - w.min())))
}
        lassign [cmldiv::py $py $wr $tmeas] fo pp
        dict set res $tag $fo
        dict set res $tag.pp $pp
    }
    return $res
}

# fmax by bisection between lo and hi (Hz), nbis steps, cmldiv's test, for
# a list of cfgs at once (`jobs` ngspice runs at a time); returns the list.
proc sens::fmax_all {cfgs lo hi} {
    variable nbis; variable jobs
    set n [llength $cfgs]
    set los [lrepeat $n $lo]; set his [lrepeat $n $hi]
    for {set s 0} {$s < $nbis} {incr s} {
        for {set i0 0} {$i0 < $n} {incr i0 $jobs} {
            set started {}
            for {set i $i0} {$i < min($n, $i0 + $jobs)} {incr i} {
                set mid [expr {([lindex $los $i] + [lindex $his $i]) / 2.0}]
                lappend started [list $i $mid [cmldiv::try_f_start [lindex $cfgs $i] b$s $mid]]
            }
            foreach st $started {
                lassign $st i mid job
                if {[lindex [cmldiv::try_f_end $job] 0]} { lset los $i $mid } else { lset his $i $mid }
            }
        }
    }
    return $los
}

# Mismatch samples of the whole deck (every device's mismatch as the kit
# draws it, seeds 1 to n as signoff numbers its samples at --seed 0): f_osc
# of each, and with fmax its fmax (bisection between 0.8 and 1.2 of the
# nominal in nbis steps) and the ratio fmax / (2 f_osc). A cross-check of
# the sum in squares, not the sign-off row (that is cmldiv's, over
# signoff's own samples).
proc sens::mc {base dir latch div2 corner temp n do_fmax} {
    set cases {}
    set cfgs {}
    for {set s 0} {$s <= $n} {incr s} {
        set hdr [cmldiv::kit_header [file join $dir header_$s.spice] $corner $temp [expr {$s ? $s : ""}]]
        set c [sens::case_cfg [dict merge $base [dict create hdr $hdr]] [file join $dir mc_$s] $latch $div2 none {} vt 0]
        lappend cases [list $s $c]
        lappend cfgs $c
    }
    set f [sens::fosc_all $cases]
    set fm {}
    if {$do_fmax} {
        set c0 [lindex $cfgs 0]
        set m0 [cmldiv::fmax $c0 coarse]
        set fm [sens::fmax_all $cfgs [expr {0.8 * $m0}] [expr {1.2 * $m0}]]
    }
    puts [format "%-6s %-10s %-10s %s" sample f_osc_GHz fmax_GHz fmax/(2f_osc)]
    set xs {}; set ys {}; set rs {}
    for {set s 0} {$s <= $n} {incr s} {
        set fo [dict get $f $s]
        set line [format "%-6s %-10.5f" [expr {$s ? $s : "nom"}] [expr {$fo / 1e9}]]
        if {$do_fmax} {
            set m [lindex $fm $s]
            append line [format " %-10.5f %.4f" [expr {$m / 1e9}] [expr {$m / (2.0 * $fo)}]]
            if {$s} { lappend ys $m; lappend rs [expr {$m / (2.0 * $fo)}] }
        }
        if {$s} { lappend xs $fo }
        puts $line
    }
    foreach {name v} [list f_osc $xs fmax $ys ratio $rs] {
        if {![llength $v]} { continue }
        set mu 0.0; foreach x $v { set mu [expr {$mu + $x}] }; set mu [expr {$mu / [llength $v]}]
        set ss 0.0; foreach x $v { set ss [expr {$ss + ($x - $mu) ** 2}] }
        set sd [expr {sqrt($ss / max(1, [llength $v] - 1))}]
        puts [format "cml_sens: %s over %d samples: mean %.5g, sigma/mean %.2f %%, from %.5g to %.5g" \
            $name [llength $v] $mu [expr {100.0 * $sd / $mu}] [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]]
    }
}

proc sens::main {} {
    variable root; variable a; variable tstop; variable nbis; variable jobs
    set a [sens::env CML_SENS_A 1.0]
    set tstop [sens::env CML_SENS_TSTOP 60e-9]
    set nbis [sens::env CML_SENS_NBIS 9]
    set jobs [expr {min(2, max(1, [sens::env CML_SENS_JOBS 2]))}]
    set do_fmax [expr {[sens::env CML_SENS_FMAX 0] eq "1"}]
    set only [sens::env CML_SENS_ONLY ""]
    set dir [file normalize [sens::env CML_SENS_DIR [file join $root build cml_sens]]]
    file mkdir $dir
    sens::load_kit
    set corner [sens::env CML_SENS_CORNER tt]
    set temp [sens::env CML_SENS_TEMP ""]
    set hdr [cmldiv::kit_header [file join $dir header.spice] $corner $temp]
    set vdd [dict get {tt 1.8 ss 1.71 ff 1.89} $corner]
    set base [dict create hdr $hdr vdd $vdd corner $corner]
    set latch [sens::read_file [file join $root ip cml_latch.spice]]
    set div2 [sens::read_file [file join $root ip cml_div2.spice]]

    set nmc [sens::env CML_SENS_MC 0]
    if {$nmc > 0} {
        sens::mc $base $dir $latch $div2 $corner $temp $nmc $do_fmax
        return
    }

    set devs {}
    foreach d [sens::devices $latch $div2] {
        if {$only ne "" && [lsearch -exact $only [lindex $d 0]] < 0} { continue }
        lassign $d label where name count
        set text [expr {$where eq "div2" ? $div2 : $latch}]
        lassign [sens::sigma [sens::line_of $text $name]] kind sig rnom
        lappend devs [list $label $where $name $count $kind $sig $rnom]
    }

    # f_osc: nominal, then +a and -a for each device
    set cases [list [list nom [sens::case_cfg $base [file join $dir nom] $latch $div2 none {} vt 0]]]
    foreach d $devs {
        lassign $d label where name count kind sig rnom
        foreach sg {p m} k {1 -1} {
            set off [expr {$k * $a * $sig}]
            lappend cases [list $label.$sg [sens::case_cfg $base [file join $dir $label.$sg] $latch $div2 $where $name $kind $off $rnom]]
        }
    }
    set f [sens::fosc_all $cases]
    set f0 [dict get $f nom]
    puts [format "cml_sens: %s%s, a = %g sigma, f_osc nominal %.5f GHz (CML output, %g to %g ns), %.3f V differential peak to peak" \
        $corner [expr {$temp eq "" ? "" : " $temp C"}] $a [expr {$f0 / 1e9}] 20 [expr {$tstop * 1e9}] [dict get $f nom.pp]]

    set fm [dict create]
    if {$do_fmax} {
        set c0 [sens::case_cfg $base [file join $dir fmax_nom] $latch $div2 none {} vt 0]
        # the nominal fmax on cmldiv's own bounds, then finely
        set fm0 [cmldiv::fmax $c0 coarse]
        set fm0 [lindex [sens::fmax_all [list $c0] [expr {0.95 * $fm0}] [expr {1.05 * $fm0 + 60e6}]] 0]
        dict set fm nom $fm0
        puts [format "cml_sens: fmax nominal %.5f GHz" [expr {$fm0 / 1e9}]]
        set cfgs {}; set tags {}
        foreach d $devs {
            lassign $d label where name count kind sig rnom
            foreach sg {p m} k {1 -1} {
                set off [expr {$k * $a * $sig}]
                lappend cfgs [sens::case_cfg $base [file join $dir fmax_$label.$sg] $latch $div2 $where $name $kind $off $rnom]
                lappend tags $label.$sg
            }
        }
        if {[llength $cfgs]} {
            foreach tag $tags v [sens::fmax_all $cfgs [expr {0.85 * $fm0}] [expr {1.15 * $fm0}]] { dict set fm $tag $v }
        }
    }

    # the table
    set rows {}
    set vf 0.0; set vm 0.0
    foreach d $devs {
        lassign $d label where name count kind sig rnom
        set fp [dict get $f $label.p]; set fn [dict get $f $label.m]
        set s [expr {($fp - $fn) / (2.0 * $a) / $f0 * 100.0}]
        set c [expr {($fp + $fn - 2.0 * $f0) / (2.0 * $a * $a) / $f0 * 100.0}]
        set v [expr {$count * ($s * $s + 2.0 * $c * $c)}]
        set vf [expr {$vf + $v}]
        set ms "-"; set vmx 0.0
        if {$do_fmax} {
            set mp [dict get $fm $label.p]; set mn [dict get $fm $label.m]; set m0 [dict get $fm nom]
            set sm [expr {($mp - $mn) / (2.0 * $a) / $m0 * 100.0}]
            set cm [expr {($mp + $mn - 2.0 * $m0) / (2.0 * $a * $a) / $m0 * 100.0}]
            set vmx [expr {$count * ($sm * $sm + 2.0 * $cm * $cm)}]
            set vm [expr {$vm + $vmx}]
            set ms [format "%+.3f %+.3f" $sm $cm]
        }
        set sigtxt [expr {$kind eq "vt" ? [format "%.2f mV" [expr {$sig * 1e3}]] : [format "%.0f Ohm (%.2f %%)" $sig [expr {$sig / $rnom * 100.0}]]}]
        lappend rows [list $label $count $sigtxt [expr {($fp / $f0 - 1.0) * 100.0}] [expr {($fn / $f0 - 1.0) * 100.0}] $s $c $v $ms $vmx]
    }
    puts [format "%-8s %-5s %-18s %-8s %-8s %-8s %-8s %-8s %-8s %-16s %s" device count sigma \
        fosc+% fosc-% s%/sig c%/sig2 var_pct2 share fmax_s,c%/sig fmax_share]
    foreach r $rows {
        lassign $r label count sigtxt dp dn s c v ms vmx
        puts [format "%-8s %-5d %-18s %+8.3f %+8.3f %+8.3f %+8.3f %8.3f %7.1f%% %-16s %s" \
            $label $count $sigtxt $dp $dn $s $c $v [expr {$vf > 0 ? 100.0 * $v / $vf : 0.0}] $ms \
            [expr {$do_fmax && $vm > 0 ? [format "%.1f%%" [expr {100.0 * $vmx / $vm}]] : "-"}]]
    }
    puts [format "cml_sens: sigma(f_osc) estimate %.2f %% (sum in squares of the counted instances)" [expr {sqrt($vf)}]]
    if {$do_fmax} {
        puts [format "cml_sens: sigma(fmax) estimate %.2f %%" [expr {sqrt($vm)}]]
    }
}

sens::main
