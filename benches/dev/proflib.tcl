# proflib.tcl: what benches/dev/profile.tcl reads and edits: subcircuit
# text (instances left out or added, a cell's port list, the gate
# capacitance on a port), ngspice's `rusage all` figures and rising
# crossings. Tests: tests/test_proflib.py.

# the lines of subckt `name` in text (start, end indices of .subckt and .ends)
proc sub_range {lines name} {
    set s -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [string tolower [string trim [lindex $lines $i]]]
        if {$s < 0 && [regexp "^\\.subckt\\s+[string tolower $name]\\M" $l]} { set s $i }
        if {$s >= 0 && [regexp {^\.ends} $l]} { return [list $s $i] }
    }
    error "no subckt $name"
}
# drop instance `inst` (and its continuation lines) from subckt `sub`
proc drop {text sub inst} {
    set L [split $text "\n"]
    lassign [sub_range $L $sub] s e
    for {set i $s} {$i < $e} {incr i} {
        if {[regexp -nocase "^[string tolower $inst]\\s" [string tolower [lindex $L $i]]]} {
            set j [expr {$i + 1}]
            while {$j < $e && [string match "+*" [string trim [lindex $L $j]]]} { incr j }
            return [join [lreplace $L $i [expr {$j - 1}] "* profile: $inst left out"] "\n"]
        }
    }
    error "no instance $inst in $sub"
}
# add lines at the end of subckt `sub`
proc add {text sub lines} {
    set L [split $text "\n"]
    lassign [sub_range $L $sub] s e
    return [join [linsert $L $e {*}$lines] "\n"]
}
# a subckt's port list from text
proc ports_of {text name} {
    set L [split $text "\n"]
    lassign [sub_range $L $name] s e
    set hdrline [lindex $L $s]
    for {set i [expr {$s + 1}]} {[string match "+*" [string trim [lindex $L $i]]]} {incr i} {
        append hdrline " " [string range [string trim [lindex $L $i]] 1 end]
    }
    return [lrange [regsub -all {\s+} [string trim $hdrline] " "] 2 end]
}
# gate capacitance (F) on port `port` of leaf cell `name`: every kit MOSFET
# whose gate is that port, m * (W L 8.4 fF/um2 + W 0.6 fF/um)
proc gate_cap {text name port} {
    set L [split $text "\n"]
    lassign [sub_range $L $name] s e
    set cf 0.0
    foreach l [lrange $L $s $e] {
        set l [string trim [lindex [split $l ";"] 0]]
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)(.*)$} $l -> d g so b model pars]} continue
        if {[string tolower $g] ne [string tolower $port]} continue
        set w [expr {[regexp -nocase {\mw=(\S+)} $pars -> w] ? $w : [error "no w in: $l"]}]
        set ll [expr {[regexp -nocase {\ml=(\S+)} $pars -> ll] ? $ll : [error "no l in: $l"]}]
        set m [expr {[regexp -nocase {\mm=(\S+)} $pars -> m] ? $m : 1}]
        set cf [expr {$cf + $m * ($w * $ll * 8.4 + $w * 0.6)}]
    }
    return [expr {$cf * 1e-15}]
}

# rising crossings of lvl in the samples (ts, vs) at or after `from`,
# linearly interpolated between samples
proc rises {ts vs lvl {from 0}} {
    set r {}
    set pv {}; set pt {}
    foreach t $ts v $vs {
        if {$pv ne "" && $pv < $lvl && $v >= $lvl} {
            set tc [expr {$pt + ($lvl - $pv) * ($t - $pt) / ($v - $pv)}]
            if {$tc >= $from} { lappend r $tc }
        }
        set pv $v; set pt $t
    }
    return $r
}

# the cost figures of `rusage all` in an ngspice log, as a dict; an error
# when one is missing or not a number
proc rusage_figures {log} {
    set R [dict create]
    foreach {name pat} {
        tran_points {Transient timepoints} accepted {Accepted timepoints} rejected {Rejected timepoints}
        total_iter {Total iterations} tran_iter {Transient iterations}
        load_s {Transient load time} analysis_s {Total analysis time \(seconds\)} elapsed_s {Total elapsed time \(seconds\)}
        netlist_s {Netlist loading time} expand_s {Subckt and Param expansion time} parse_s {Netlist parsing time}
    } {
        if {![regexp -line "^$pat = (\\S+)" $log -> v] || ![string is double -strict $v]} { error "no '$pat' in the rusage figures" }
        dict set R $name $v
    }
    dict set R op_iter [expr {[dict get $R total_iter] - [dict get $R tran_iter]}]
    return $R
}

# text with a 1 GOhm resistor to VSS on nodes of subckt `cell` (for a
# diagnosis only, never in the product): on the nodes listed, or with no
# list on every internal node (a MOSFET's drain, gate or source that is not
# a port)
proc shunt_cell {text cell {nodes {}}} {
    set L [split $text "\n"]
    lassign [sub_range $L $cell] s e
    set ports [string tolower [ports_of $text $cell]]
    if {[llength $nodes] == 0} {
        foreach l [lrange $L $s $e] {
            if {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet} $l -> d g so b]} {
                foreach n [list $d $g $so] {
                    set n [string tolower $n]
                    if {[lsearch -exact $ports $n] < 0} { lappend nodes $n }
                }
            }
        }
    }
    set add {}
    set i 0
    foreach n [lsort -unique $nodes] { lappend add "Rshunt[incr i] $n VSS 1e9" }
    return [add $text $cell $add]
}
