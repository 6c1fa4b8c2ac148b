#!/usr/bin/env tclsh
# logic: the logic's self-checking bench in cocotb on Icarus, its loops
# closed around the model's analog side in Python (tests/cocotb: the DCO
# from the figures file's band table and gains, the CML self-oscillation,
# the dividers with stall, the detector and the reference).
#
# Runs tests/cocotb/run.py: it builds tb_logic with iverilog -g2012, runs
# every case in its own vvp process (two at once), reads each case's
# results file and the listed misses (tests/cases/logic_listed_misses.txt).
# Figures, as signoff reads them:
#   failures       failed checks not on the list of listed misses
#   reset_unknown  X or Z output bits of damlock_logic read during and
#                  after each reset
#   cases, checks, listed_misses, listed_now_pass
# Exits 1 and prints no figure when python3, cocotb, iverilog or vvp is
# missing, a build fails, a case crashes or runs past its budget of
# reference periods, or a results or listed-misses file is missing or
# garbled. No transistor corner bears on it: it runs once, at the figures
# of model/corners/tt.toml.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic-bench]
}
file mkdir $dir

proc fail {msg} {
    puts stderr "bench failed: $msg"
    exit 1
}

if {[auto_execok python3] eq ""} { fail "missing tool: python3" }
if {[catch {exec python3 [file join $root tests cocotb run.py] --out $dir --jobs 2 2>@1} out opts]} {
    puts stderr $out
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        fail "tests/cocotb/run.py exited [lindex $code 2] (logs in $dir)"
    }
    fail "tests/cocotb/run.py could not run: $out"
}

set want {cases checks failures listed_misses listed_now_pass reset_unknown}
set fig [dict create]
foreach line [split $out "\n"] {
    if {[regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
        if {$name ni $want} { fail "unexpected figure line: $line" }
        if {[dict exists $fig $name]} { fail "figure $name printed twice" }
        if {![string is integer -strict $value] || $value < 0} { fail "figure $name is not a count: '$value'" }
        dict set fig $name $value
    } elseif {$line ne ""} {
        # pass every other line on, with no ' = ' in it
        puts [string map {" = " "="} $line]
    }
}
foreach name $want {
    if {![dict exists $fig $name]} { fail "no figure $name in the bench's output" }
}
if {[dict get $fig cases] == 0 || [dict get $fig checks] == 0} { fail "no case or no check ran" }
foreach name $want {
    puts "$name = [dict get $fig $name]"
}
