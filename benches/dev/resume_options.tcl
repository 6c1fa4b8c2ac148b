#!/usr/bin/env tclsh
# resume_options.tcl: does an option set while a transient is paused act
# when it resumes? A question for a deck of the loop's kind that would run
# its lead-in at one tolerance and its tracking cycles at another
# (docs/notes/loop-step-limit.md, "Changing the tolerance in a paused run").
#
# One RC low-pass (1 kOhm, 1 pF) driven by a 1 GHz sine, `.tran 1p 20n 0
# 40p`, paused at 10 ns by `stop when`, the stop deleted, then resumed to
# 20 ns: once with no option between, and once with each option of
# CASES given in the pause. Prints the time points before the pause and at
# the end of each run. Runs under build/dev/resume/ (from the project's
# root); one ngspice process at a time, one thread.
#
# Usage: tclsh benches/dev/resume_options.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set dir [file join $root build dev resume]
file mkdir $dir
cd $dir

# each case: a name and the control line given in the pause ("" for none)
set CASES {
    none     ""
    reltol6  "option reltol=1e-6"
    maxstep  "option maxstep=8p"
    tmax     "option tmax=8p"
}

proc deck {line} {
    return [join [list \
        "* resume_options.tcl: RC low-pass, paused at 10 ns" \
        "V1 in 0 SIN(0 1 1e9)" \
        "R1 in out 1k" \
        "C1 out 0 1p" \
        ".tran 1p 20n 0 40p" \
        ".control" \
        "set num_threads=1" \
        "stop when time > 10n" \
        "run" \
        "let n1 = length(time)" \
        $line \
        "delete all" \
        "resume" \
        "let n2 = length(time)" \
        "echo RESUME n1 \$&n1 n2 \$&n2" \
        ".endc" \
        ".end"] "\n"]
}

foreach {name line} $CASES {
    set f [open $name.sp w]; puts $f [deck $line]; close $f
    if {[catch {exec ngspice -b $name.sp 2>@1} out]} {
        puts stderr "resume_options: ngspice failed on $name.sp:\n$out"
        exit 1
    }
    if {![regexp -line {^RESUME n1 (\d+) n2 (\d+)} $out -> n1 n2]} {
        puts stderr "resume_options: no point counts in the log of $name.sp:\n$out"
        exit 1
    }
    puts [format "%-8s %-22s points to the pause %4d, at the end %5d" $name [expr {$line eq "" ? "(none)" : $line}] $n1 $n2]
}
