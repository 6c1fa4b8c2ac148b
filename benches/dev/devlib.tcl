# devlib.tcl: what the development scripts in benches/dev share. Not run by
# CI and not benches of signoff: each writes its decks and waveforms under
# build/dev/ (or the folder given in DEV_DIR), runs one ngspice process at
# a time (one thread) and prints a table. They need $PDK_ROOT; each names
# the note its figures stand in.

namespace eval dev {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
    # the locked corners' process, supply and resistor/capacitor corners
    # (signoff/damlock.limits.toml)
    variable corners {
        tt {proc tt vdd 1.8  temp 25  rc typical}
        ss {proc ss vdd 1.71 temp 125 rc high}
        ff {proc ff vdd 1.89 temp -40 rc low}
    }
    variable dir
}

proc dev::fail {msg} { puts stderr "dev: $msg"; exit 1 }

# The run folder (created).
proc dev::dir {name} {
    variable root
    variable dir
    set base [expr {[info exists ::env(DEV_DIR)] ? $::env(DEV_DIR) : [file join $root build dev]}]
    set dir [file join $base $name]
    file mkdir $dir
    return $dir
}

# Write the model header for corner c at temperature temp (supply vdd, or
# the corner's) into file path, as signoff writes it; returns path. With
# mc = 1 the kit's mismatch is on and no seed is set (a deck sets its own).
proc dev::header {path c temp {vdd {}} {mc 0}} {
    variable corners
    if {![dict exists $corners $c]} { dev::fail "unknown corner $c" }
    if {![info exists ::env(PDK_ROOT)]} { dev::fail "PDK_ROOT is not set" }
    set d [dict get $corners $c]
    set p [dict get $d proc]; set rc [dict get $d rc]
    if {$vdd eq ""} { set vdd [dict get $d vdd] }
    set k $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set rp [expr {$rc eq "typical" ? "nom" : $rc}]
    set L [list "* $c temp=$temp" ".param MC_MM_SWITCH=$mc" {.param MC_PR_SWITCH=0} \
        {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}]
    foreach f [list continuous/parameters_fet_$p.spice continuous/parameters_res_$rp.spice \
        continuous/parameters_cap_$rp.spice continuous/models_global.spice \
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
        continuous/models_resistors.spice continuous/models_capacitors.spice \
        corners/$p.spice corners/$p/specialized_cells.spice \
        rescap/res_${rc}__cap_${rc}.spice rescap/res_${rc}__cap_${rc}__lin.spice] {
        if {![file readable $k/$f]} { dev::fail "missing model file $k/$f" }
        lappend L ".include $k/$f"
    }
    lappend L [expr {$mc ? ".option method=trap" : ".option seed=1 method=trap"}] ".temp $temp" ".param vdd=$vdd"
    set f [open $path w]; puts $f [join $L "\n"]; close $f
    return $path
}

# Concatenate the leaf cells' schematics (ip/) into file path; returns it.
proc dev::cells {path cells} {
    variable root
    set f [open $path w]
    foreach c $cells {
        set g [open [file join $root ip $c.spice]]; puts $f [read $g]; close $g
    }
    close $f
    return $path
}

# Run one deck (batch); fail on a non-zero exit or an error in its log.
proc dev::ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log}]} { dev::fail "ngspice failed on $deck (see $log)" }
    set f [open $log]; set t [read $f]; close $f
    foreach pat {{(?i)\merror\M} {Timestep too small} {(?i)no such vector}} {
        if {[regexp -line -- $pat $t line]} { dev::fail "'$line' in $log" }
    }
    return $t
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames:
# a dict name -> list of values.
proc dev::read_cols {path} {
    set f [open $path]; set lines [split [string trim [read $f]] "\n"]; close $f
    set names [lindex $lines 0]
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != [llength $names]} { dev::fail "$path: a line of [llength $l] values for [llength $names] names" }
        foreach n $names v $l { dict lappend cols $n $v }
    }
    return $cols
}
