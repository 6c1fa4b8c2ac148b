# logic.tcl: the damlock logic (rtl/*.sv, top damlock_logic) in an ngspice
# deck through d_cosim and Icarus Verilog.
#
#   logic::build dir overrides
#       Compiles rtl/*.sv with iverilog -g2012 into dir/damlock_logic.vvp and
#       returns that path; errors if the compile fails or a name in overrides
#       is not a parameter of damlock_logic. overrides is a list of
#       name value pairs, e.g. {P_RUN 1 P_START 1 P_PBAND 41 P_PFINE 456},
#       passed as -Pdamlock_logic.NAME=VALUE (register reset values stand in
#       for register writes, docs/logic.md).
#   logic::deck vvp ?-vdd NET? ?-vss NET? ?-preload BITS? ?-release T? ?-clk_q 0|1?
#       Returns SPICE text that instances the logic: adc_bridges (threshold
#       vdd/2) from the analog nets ref_clk early fb clk_q rst_n, d_cosim, and
#       per control output a dac_bridge (50 ps edges) followed by logic_drv (a
#       kit inverter pair sized like a small standard-cell buffer) onto the
#       nets named as damlock_core's ports: band0..band5 fine0..fine5
#       seg1..seg15 (the DAC's thermometer selects, decoded in the logic) up
#       dn gear0 gear1 dco_en hold tspc_en sel_tspc cml_pd mux_rst_n msel0 msel1
#       stall bias_en. Status outputs reach analog nets logic_lock,
#       logic_cal_fail, logic_mode_tspc and logic_lor through dac_bridges
#       only.
#       The deck names the compiled logic by its path relative to the
#       current folder, where ngspice must then run (ngspice lower-cases
#       the netlist; a path with a capital letter is refused).
#       -clk_q 0 ties the logic's clk_q input low (for a deck whose logic
#       has nothing on clk_q).
#       -preload BITS (names of drive bits, e.g. {bias_en band5 seg8}): the
#       logic's outputs are 0 at ngspice's DC operating point (d_cosim runs
#       no Icarus step there), so a run that must start from the operating
#       point of a later state names the bits that are 1 in that state; each
#       is ORed (XSPICE d_or) with a preload that is 1 at the operating point
#       and falls at T seconds (-release), after the logic's own outputs have
#       reached that state. The preload acts only on the logic's digital
#       outputs, before their drivers. The
#       register write port is tied low. The deck needs .param vdd and the
#       kit models (the corner header) and supply nets VDD and VSS (or those
#       given). Every bridge and the d_cosim instance carry explicit delays.
#       The bench holds rst_n low for at least 3 reference cycles with
#       ref_clk running; the logic sees rst_n high for its first 1 ns (a
#       power-on edge, see the deck text). Use a .tran maximum step of at
#       most 1 ns: with ngspice's default (tstop/50) the d_cosim output
#       truncation fails with "Timestep too small" (docs/notes/logic-dcosim.md).
#   logic::include_dirs
#       Extra include directories searched after rtl/ (rtl/damlock_k.svh is
#       generated; a run may point here at a stand-in copy).

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable include_dirs {}
}

# Parameter names of damlock_logic, read from its source.
proc logic::params {} {
    variable root
    set f [open [file join $root rtl damlock_logic.sv] r]
    set text [read $f]
    close $f
    set names {}
    foreach {- name} [regexp -all -inline {parameter\s+int\s+([A-Za-z_][A-Za-z0-9_]*)} $text] {
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "logic::params: no parameters found in rtl/damlock_logic.sv"
    }
    return $names
}

proc logic::build {dir overrides} {
    variable root
    variable include_dirs
    if {[llength $overrides] % 2 != 0} {
        error "logic::build: overrides must be name value pairs: $overrides"
    }
    set known [logic::params]
    file mkdir $dir
    set vvp [file normalize [file join $dir damlock_logic.vvp]]
    file delete -force $vvp
    set cmd [list iverilog -g2012 -s damlock_logic -o $vvp -I [file join $root rtl]]
    foreach d $include_dirs {
        lappend cmd -I $d
    }
    foreach {name value} $overrides {
        if {[lsearch -exact $known $name] < 0} {
            error "logic::build: $name is not a parameter of damlock_logic"
        }
        if {![string is integer -strict $value]} {
            error "logic::build: $name value '$value' is not an integer"
        }
        lappend cmd -Pdamlock_logic.$name=$value
    }
    set srcs [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $srcs] == 0} {
        error "logic::build: no rtl/*.sv"
    }
    lappend cmd {*}$srcs
    if {[catch {exec {*}$cmd 2>@1} out]} {
        error "logic::build: iverilog failed:\n$out"
    }
    if {![file exists $vvp]} {
        error "logic::build: iverilog made no $vvp:\n$out"
    }
    return $vvp
}

# The logic's ports in d_cosim order (inputs, then outputs; vectors MSB first).
proc logic::in_bits {} {
    set l {ref_clk early fb_clk clk_q rst_n wr_en}
    foreach i {3 2 1 0} { lappend l wr_addr$i }
    foreach i {7 6 5 4 3 2 1 0} { lappend l wr_data$i }
    return $l
}

proc logic::out_bits {} {
    set l {}
    foreach i {5 4 3 2 1 0} { lappend l band$i }
    foreach i {5 4 3 2 1 0} { lappend l fine$i }
    foreach i {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1} { lappend l seg$i }
    lappend l up dn gear1 gear0 dco_en hold tspc_en sel_tspc cml_pd mux_rst_n \
        msel1 msel0 stall bias_en lock cal_fail mode_tspc
    foreach i {9 8 7 6 5 4 3 2 1 0} { lappend l selfosc_count$i }
    foreach i {7 6 5 4 3 2 1 0} { lappend l rd_data$i }
    lappend l lor
    return $l
}

# Outputs that drive damlock_core through a logic_drv.
proc logic::drive_bits {} {
    set l {}
    foreach b [logic::out_bits] {
        if {[regexp {^(band|fine|seg|up$|dn$|gear|dco_en|hold|tspc_en|sel_tspc|cml_pd|mux_rst_n|msel|stall|bias_en)} $b]} {
            lappend l $b
        }
    }
    return $l
}

# path of file `target` relative to folder `base` (both absolute)
proc logic::relpath {target base} {
    set t [file split $target]
    set b [file split $base]
    set i 0
    while {$i < [llength $t] && $i < [llength $b] && [lindex $t $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $b] - $i}] ..]
    set rest [lrange $t $i end]
    if {[llength $up] + [llength $rest] == 0} { return . }
    return [file join {*}$up {*}$rest]
}

proc logic::deck {vvp args} {
    array set opt {-vdd VDD -vss VSS -preload {} -release {} -clk_q 1}
    if {[llength $args] % 2 != 0} {
        error "logic::deck: options come in pairs: $args"
    }
    foreach {k v} $args {
        if {![info exists opt($k)]} {
            error "logic::deck: unknown option $k"
        }
        set opt($k) $v
    }
    if {![file exists $vvp]} {
        error "logic::deck: no compiled logic at $vvp"
    }
    # ngspice lower-cases the netlist, the path in sim_args too, so the deck
    # names the compiled logic relative to the folder ngspice runs in (the
    # current one), and a path with a capital letter is refused
    set vvp [logic::relpath [file normalize $vvp] [file normalize [pwd]]]
    if {[string tolower $vvp] ne $vvp} {
        error "logic::deck: the logic's path '$vvp' (from [pwd], where ngspice must run) has a capital letter, which ngspice would lower-case"
    }
    set vdd $opt(-vdd)
    set vss $opt(-vss)
    set drive [logic::drive_bits]
    foreach b $opt(-preload) {
        if {[lsearch -exact $drive $b] < 0} {
            error "logic::deck: -preload names $b, which is not a drive bit"
        }
    }
    if {[llength $opt(-preload)] > 0 && ![string is double -strict $opt(-release)]} {
        error "logic::deck: -preload needs -release TIME"
    }

    # analog input net of each digital input (-clk_q 0 ties the logic's
    # clk_q input low instead)
    array set ain {ref_clk ref_clk early early fb_clk fb clk_q clk_q rst_n rst_n}
    if {!$opt(-clk_q)} { unset ain(clk_q) }
    set d_in {}
    set a_in {}
    set d_br {}
    set d_tie {}
    foreach b [logic::in_bits] {
        lappend d_in lg_d_$b
        if {$b eq "rst_n"} {
            lappend a_in rst_n
            lappend d_br lg_d_rst_bench
        } elseif {[info exists ain($b)]} {
            lappend a_in $ain($b)
            lappend d_br lg_d_$b
        } else {
            lappend d_tie lg_d_$b
        }
    }
    set d_out {}
    foreach b [logic::out_bits] {
        lappend d_out lg_d_$b
    }

    set t {}
    lappend t "* damlock_logic through d_cosim (benches/lib/logic.tcl)"
    lappend t "* inputs: analog nets -> adc_bridge (threshold vdd/2, 10 ps)"
    lappend t "alg_in \[[join $a_in] lg_por\] \[[join $d_br] lg_d_por\] lg_adc"
    lappend t "* power-on: the logic sees rst_n high for its first 20 ps, so that the"
    lappend t "* bench's low rst_n reaches it as a falling edge (d_cosim starts every"
    lappend t "* input at 0 with no event, and a clock that is stopped in reset would"
    lappend t "* leave its domain unreset in Icarus); its outputs are unknown only"
    lappend t "* until then, shorter than the output bridges' 50 ps edges"
    lappend t "Vlg_por lg_por 0 PWL(0 \{vdd\} 20p \{vdd\} 25p 0)"
    lappend t "alg_rst \[lg_d_rst_bench lg_d_por\] lg_d_rst_n lg_or"
    lappend t ".model lg_or d_or(rise_delay=1e-12 fall_delay=1e-12)"
    lappend t "* register write port tied low"
    lappend t "alg_tie \[[join [lrepeat [llength $d_tie] 0]]\] \[[join $d_tie]\] lg_adc"
    lappend t ".model lg_adc adc_bridge(in_low=\{vdd/2\} in_high=\{vdd/2\} rise_delay=1e-11 fall_delay=1e-11)"
    lappend t "* the logic's clock-to-output, 100 ps (a kit flop's is about 0.3 ns): longer"
    lappend t "* than the loop's 40 ps step limit, so that d_cosim never has to cut an"
    lappend t "* accepted step for an output already made (which ngspice may then back"
    lappend t "* up behind Icarus's time: 'time reversal', docs/notes/loop-runtime.md)"
    lappend t "alg_logic \[[join $d_in]\] \[[join $d_out]\] lg_cosim"
    lappend t ".model lg_cosim d_cosim(simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1e-10 queue_size=1024)"
    lappend t "* control outputs: dac_bridge (50 ps edges) -> logic_drv -> damlock_core nets"
    lappend t ".model lg_dac dac_bridge(out_low=0 out_high=\{vdd\} out_undef=\{vdd/2\} input_load=1e-15 t_rise=5e-11 t_fall=5e-11)"
    if {[llength $opt(-preload)] > 0} {
        set trel $opt(-release)
        lappend t "* operating-point preload: 1 at the operating point, falls at [format %.4g $trel] s"
        lappend t "Vlg_pre lg_pre 0 PWL(0 \{vdd\} [format %.6e $trel] \{vdd\} [format %.6e [expr {$trel + 50e-12}]] 0)"
        lappend t "alg_pre \[lg_pre\] \[lg_d_pre\] lg_adc"
    }
    foreach b $drive {
        if {[lsearch -exact $opt(-preload) $b] >= 0} {
            lappend t "alg_pl_$b \[lg_d_$b lg_d_pre\] lg_d_${b}_pl lg_or"
            lappend t "alg_o_$b \[lg_d_${b}_pl\] \[lg_p_$b\] lg_dac"
        } else {
            lappend t "alg_o_$b \[lg_d_$b\] \[lg_p_$b\] lg_dac"
        }
        lappend t "xlg_drv_$b $vdd $vss lg_p_$b $b logic_drv"
    }
    lappend t "* status outputs: dac_bridge only"
    foreach b {lock cal_fail mode_tspc lor} {
        lappend t "alg_o_$b \[lg_d_$b\] \[logic_$b\] lg_dac"
    }
    lappend t ""
    lappend t {*}[logic::drv_lines]
    return "[join $t \n]\n"
}

# The subcircuit logic_drv (the lines of its definition): the logic's
# output driver that logic::deck puts after each control output's
# dac_bridge. A deck that drives damlock_core's control nets from sources
# (benches/dev/replay.tcl) puts the same driver after each source.
proc logic::drv_lines {} {
    set t {}
    lappend t "* logic_drv: the logic's output driver, an inverter pair like a small"
    lappend t "* standard-cell buffer (about 1 kOhm out)."
    lappend t ".subckt logic_drv VDD VSS in out"
    lappend t "* first inverter: minimum n, p twice for a balanced threshold"
    lappend t "Xn1 mid in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    lappend t "Xp1 mid in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
    lappend t "* output inverter: 2 x 0.65 um n and 2 x 1.0 um p, about 1 kOhm either way"
    lappend t "Xn2 out mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
    lappend t "Xp2 out mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    lappend t ".ends logic_drv"
    return $t
}
