# profile_table.tcl: the table of benches/dev/profile.tcl's runs of one
# netlist folder at one corner (their results.txt under build/dev/profile/,
# or DEV_DIR), in Markdown: each variant's cost and what leaving its block
# out took off the base run (base less variant: points, iterations,
# analysis seconds). A variant that was not run is listed as not run.
# Usage: tclsh benches/dev/profile_table.tcl CORNER IPDIR
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
lassign $argv c ipdir
if {$c eq "" || $ipdir eq ""} { dev::fail "usage: tclsh benches/dev/profile_table.tcl CORNER IPDIR" }
set key [string tolower [regsub -all {[^A-Za-z0-9]+} [file tail [file dirname [file normalize $ipdir]]] _]]
set base [expr {[info exists ::env(DEV_DIR)] ? $::env(DEV_DIR) : [file join $dev::root build dev]}]
set top [file join $base profile ${key}_$c]
proc res {path} {
    set f [open $path]; set t [read $f]; close $f
    set d [dict create]
    foreach l [split [string trim $t] "\n"] { dict set d [lindex $l 0] [lrange $l 1 end] }
    return $d
}
# kit MOSFET instances of a subckt in a file of IPDIR
proc nmos {cell file} {
    global ipdir
    set f [open [file join $ipdir $file.spice]]; set t [read $f]; close $f
    if {![regexp -nocase "(?s)\n\\.subckt\\s+$cell\\s.*?\n\\.ends" "\n$t" body]} { dev::fail "no subckt $cell in $file.spice" }
    return [regexp -all -nocase -line {^X\S+\s+(?:\S+\s+){4}sky130_fd_pr__[np]fet} $body]
}
# MOSFETs each variant leaves out (its instances in damlock_core)
set out [dict create base 0 logic 0 \
    bias [nmos bias bias] ring [expr {3 * [nmos dco_stage dco_stage] + 3 * [nmos dco_bank dco_bank]}] \
    dac [nmos dco_dac dco_dac] rx [expr {3 * [nmos dco_rx dco_rx]}] \
    cml [expr {2 * [nmos cml_latch cml_latch] + [nmos cml_div2 cml_div2]}] c2c [nmos cml2cmos cml2cmos] \
    mux [nmos clkmux clkmux] tspc [expr {2 * [nmos tspc_div2 tspc_div2]}] div [nmos div456 div456] \
    bbpd [nmos bbpd bbpd] outbuf [nmos outbuf outbuf]]
set bp [file join $top base results.txt]
if {![file readable $bp]} { dev::fail "no base run at $top" }
set B [res $bp]
puts "| variant (block left out) | MOSFETs out | accepted | rejected | tran. iterations | it./point | op it. | load s | analysis s | elapsed s | CPU s | f_dco GHz | fb edges | -points | -iterations | -analysis s |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach v {base bias ring dac rx cml c2c mux tspc div bbpd outbuf logic} {
    set p [file join $top $v results.txt]
    if {![file readable $p]} { puts "| $v | [dict get $out $v] | not run | | | | | | | | | | | | | |"; continue }
    set R [res $p]
    set dp [expr {[dict get $B accepted] - [dict get $R accepted]}]
    set di [expr {[dict get $B tran_iter] - [dict get $R tran_iter]}]
    set da [expr {[dict get $B analysis_s] - [dict get $R analysis_s]}]
    set cpu [expr {[dict exists $R cpu_s] && [dict get $R cpu_s] >= 0 ? [format %.1f [dict get $R cpu_s]] : "-"}]
    puts [format "| %s | %d | %d | %d | %d | %.2f | %d | %.1f | %.1f | %.1f | %s | %.4f | %d | %s | %s | %s |" $v [dict get $out $v] \
        [dict get $R accepted] [dict get $R rejected] [dict get $R tran_iter] [dict get $R iter_per_point] \
        [dict get $R op_iter] [dict get $R load_s] [dict get $R analysis_s] [dict get $R elapsed_s] $cpu \
        [dict get $R f_dco_ghz] [dict get $R fb_edges] \
        [expr {$v eq "base" ? "" : $dp}] [expr {$v eq "base" ? "" : $di}] [expr {$v eq "base" ? "" : [format %.1f $da]}]]
}
