# find_codes.tcl: the band and fine codes for a frequency at one corner and
# temperature, as the loop bench finds them (dco::find_codes of
# benches/lib/dco.tcl: the core's tap loads, the bias cell and the dco of
# ip/, every run at the given step limit; the loop bench uses 40 ps).
# Usage: tclsh benches/dev/find_codes.tcl CORNER TEMP F_HZ [STEP_S]
# Figures: docs/notes/dco-header-tc.md, docs/notes/dco-range.md.
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join $dev::root benches lib dco.tcl]
lassign $argv c temp ftarget step
if {$step eq ""} { set step 40e-12 }
set dir [dev::dir find_codes_${c}_$temp]
set hdr [dev::header [file join $dir hdr.spice] $c $temp]
set net [dev::cells [file join $dir cells.spice] {bias dco_stage dco_bank dco_dac dco_rx cml_latch cml2cmos tspc_div2 outbuf}]
set r [dco::find_codes $hdr $net $dev::root $dir $ftarget {} $step]
puts [format "corner %s, %s C: band %d, fine %d, %.1f kHz a fine LSB, measured %.5f GHz at those codes" \
    $c $temp [dict get $r band] [dict get $r fine] [expr {[dict get $r hz_per_lsb] / 1e3}] [expr {[dict get $r f_meas] / 1e9}]]
