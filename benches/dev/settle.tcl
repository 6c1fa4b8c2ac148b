# settle.tcl: the loop's settling run (benches/lib/settle.tcl) on its own
# at one corner: the logic through d_cosim and the bbpd on transistors,
# closed around the behavioural DCO and dividers at the parameters given.
#
# Usage: tclsh benches/dev/settle.tcl CORNER BAND FINE F_FREE K_FINE P00 \
#            [E0_PS [FB_RISE_PS FB_FALL_PS [TMAX_PS [TAG]]]]
#   BAND FINE  the preset codes (the logic's P_PBAND, P_PFINE)
#   F_FREE     the DCO's free frequency at them (Hz); the reference's period
#              is 24 / F_FREE, so the loop starts TRACK with no frequency error
#   K_FINE     the fine gain (Hz a code)
#   P00        the tracking gear's proportional gain (fraction of f a unit of
#              up - dn)
#   E0_PS      fb - ref_in at TRACK's first decision (ps), 7 unless given
#              (benches/loop.tcl's e0_ps)
#   FB_RISE_PS FB_FALL_PS  fb's 10-90 % edges (ps); unless given, those read
#              from the core at the corner (docs/notes/loop-two-run.md):
#              tt 298 and 85, ff 270 and 72 (at ss they must be given)
#   TMAX_PS    the step limit (ps), 10 unless given
#   TAG        the run folder's suffix
# The model header is written as signoff writes it (benches/dev/devlib.tcl),
# the leaf netlist is ip/bbpd.spice (the only leaf cell the deck instances;
# the logic's drivers come with logic::deck). The hold rule is the loop
# bench's (10 cycles within 10 % of the step, 20 after, cap 50). Runs under
# build/dev/settle/CORNER_TAG/ (DEV_DIR overrides); two ngspice processes
# one after the other (the placement's pass 1, then the run), one thread.
# Prints the figures (NAME = VALUE). Figures: docs/notes/loop-two-run.md.

set here [file dirname [file normalize [info script]]]
source [file join $here devlib.tcl]
source [file join $dev::root benches lib bench.tcl]
source [file join $dev::root benches lib dco.tcl]
source [file join $dev::root benches lib logic.tcl]
source [file join $dev::root benches lib loopmeas.tcl]
source [file join $dev::root benches lib settle.tcl]
set bench::root $dev::root

lassign $argv c band fine f_free k_fine p00 e0_ps fb_rise_ps fb_fall_ps tmax_ps tag
if {$p00 eq ""} {
    dev::fail "usage: tclsh benches/dev/settle.tcl CORNER BAND FINE F_FREE K_FINE P00 \[E0_PS \[FB_RISE_PS FB_FALL_PS \[TMAX_PS \[TAG\]\]\]\]"
}
if {![dict exists $dev::corners $c]} { dev::fail "unknown corner $c" }
foreach {n v} [list BAND $band FINE $fine] {
    if {![string is integer -strict $v]} { dev::fail "$n '$v' is not an integer" }
}
set fb_edges {tt {298 85} ff {270 72}}
if {$e0_ps eq ""} { set e0_ps 7.0 }
if {$fb_rise_ps eq ""} {
    if {![dict exists $fb_edges $c]} { dev::fail "no fb edges read at $c: give FB_RISE_PS FB_FALL_PS" }
    lassign [dict get $fb_edges $c] fb_rise_ps fb_fall_ps
}
if {$fb_fall_ps eq ""} { set fb_fall_ps $fb_rise_ps }
if {$tmax_ps eq ""} { set tmax_ps 10 }
foreach {n v} [list F_FREE $f_free K_FINE $k_fine P00 $p00 E0_PS $e0_ps FB_RISE_PS $fb_rise_ps FB_FALL_PS $fb_fall_ps TMAX_PS $tmax_ps] {
    if {![string is double -strict $v]} { dev::fail "$n '$v' is not a number" }
}
set name [expr {$tag eq "" ? $c : "${c}_$tag"}]
if {[string tolower $name] ne $name} { dev::fail "TAG '$tag': the run folder's name must be lower case (ngspice lower-cases the logic's path)" }
set dir [dev::dir settle/$name]
set cd [dict get $dev::corners $c]
set vdd [dict get $cd vdd]
set hdr [dev::header [file join $dir hdr.spice] $c [dict get $cd temp]]
set net [dev::cells [file join $dir net.spice] {bbpd}]

set N 24
set t0 10e-9
set ks 2
set start_wait 16
set Tr [expr {$N / double($f_free)}]
set vvp [logic::build [file join $dir logic] [list P_RUN 1 P_NSEL 2 P_MODE 1 P_START 3 \
    P_PBAND $band START_WAIT $start_wait P_PFINE $fine]]
# the bits that are 1 at the preset codes, as benches/loop.tcl preloads them
set pre {bias_en msel1}
foreach b $dco::ctl_names {
    if {[regexp {^(band|fine|seg)[0-9]+$} $b] && [dco::bit $b [list $band $fine 0 0 0]]} { lappend pre $b }
}
set p [dict create hdr $hdr net $net root $dev::root vdd $vdd vvp $vvp preload $pre \
    release [expr {$t0 + ($ks + 0.25) * $Tr}] Tr $Tr fine $fine f_free $f_free k_fine $k_fine p00 $p00 \
    fb_rise [expr {$fb_rise_ps * 1e-12}] fb_fall [expr {$fb_fall_ps * 1e-12}] e0 [expr {$e0_ps * 1e-12}] \
    hold_cycles 10 hold_frac 0.1 after_cycles 20 cap_cycles 50 N $N t0 $t0 ks $ks start_wait $start_wait \
    tmax [expr {$tmax_ps * 1e-12}]]
puts "settling run at $c: band $band, fine $fine, f_free [format %.7g $f_free] Hz, k_fine [format %.4g $k_fine] Hz a code,\
 p00 [format %.4g $p00], fb edges $fb_rise_ps / $fb_fall_ps ps, e0 $e0_ps ps, step limit $tmax_ps ps; folder $dir"
set R [settle::run [file join $dir run] $p]
dict for {k v} $R { bench::figure $k $v }
