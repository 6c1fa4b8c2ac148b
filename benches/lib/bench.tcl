# bench.tcl: what every damlock command bench shares: the corner from
# signoff's environment, running ngspice with its errors caught, calling the
# measurement module, and printing figures. A bench that cannot make a figure
# fails (exit 1); nothing here prints a default value.

namespace eval bench {
    variable env
    variable root [file normalize [pwd]]
    variable running {}       ;# rc files of the runs started and not yet ended
}

# How many ngspice processes this bench may run at once: DAMLOCK_SPICE_JOBS
# from the environment (signoff/damlock.toml sets it in each bench's
# command), 2 where it is not set. signoff runs up to `make test`'s
# SIGNOFF_JOBS benches at once; with one process a bench the machine's
# cores are not oversubscribed (docs/notes/ci-budget.md). Fails on a value
# that is not a positive integer.
proc bench::spice_jobs {} {
    if {![info exists ::env(DAMLOCK_SPICE_JOBS)] || $::env(DAMLOCK_SPICE_JOBS) eq ""} { return 2 }
    set n $::env(DAMLOCK_SPICE_JOBS)
    if {![string is integer -strict $n] || $n < 1} {
        bench::fail "DAMLOCK_SPICE_JOBS is '$n', not a positive integer"
    }
    return $n
}

# Wait until fewer than `bench::spice_jobs` of this bench's runs are going.
proc bench::slot {} {
    variable running
    set n [bench::spice_jobs]
    while 1 {
        set still {}
        foreach rc $running {
            if {![file exists $rc] || [file size $rc] == 0} { lappend still $rc }
        }
        set running $still
        if {[llength $running] < $n} return
        after 1000
    }
}

# Read the corner signoff gives; fail if any of it is missing.
proc bench::corner {} {
    variable env
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($k)] || $::env($k) eq ""} {
            bench::fail "environment variable $k is not set: run this bench through signoff"
        }
    }
    foreach k {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($k)]} { bench::fail "$k names an unreadable file: $::env($k)" }
    }
    set env [dict create \
        hdr $::env(SIGNOFF_HEADER) net $::env(SIGNOFF_NETLIST) dir $::env(SIGNOFF_DIR) \
        corner $::env(SIGNOFF_CORNER) vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP)]
    return $env
}

proc bench::fail {msg} {
    puts stderr "bench failed: $msg"
    exit 1
}

# Run one ngspice deck in batch mode; fail on a non-zero exit or on any
# error, a failed measure or a time-step failure in its log.
proc bench::ngspice {deck log} {
    bench::slot
    if {[catch {exec ngspice -b $deck >& $log} err opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            bench::fail "ngspice exited [lindex $code 2] on $deck (see $log)"
        }
        bench::fail "ngspice could not run on $deck: $err"
    }
    return [bench::check_log $deck $log]
}

# Call benches/measure.py; its errors fail the bench.
proc bench::measure {args} {
    variable root
    if {[catch {exec python3 [file join $root benches measure.py] {*}$args 2>@1} out]} {
        bench::fail "measure $args: $out"
    }
    return [string trim $out]
}

# Print one figure, as signoff reads it.
proc bench::figure {name value} {
    if {![string is double -strict $value]} { bench::fail "figure $name is not a number: '$value'" }
    puts [format "%s = %.6g" $name $value]
}

# A PWL clock: edges of `edge` seconds (0-100 %) at the given rising-edge
# times, falling half a period later, 0 to vdd. Returns the PWL point list.
proc bench::pwl_clock {rises period edge vdd} {
    set pts [list 0 0]
    foreach r $rises {
        set f [expr {$r + $period / 2.0}]
        lappend pts [expr {$r}] 0 [expr {$r + $edge}] $vdd [expr {$f}] $vdd [expr {$f + $edge}] 0
    }
    return $pts
}

# Format a PWL point list as continuation lines. With `fine`, times to
# 0.001 ps (the detector's offsets are placed to a fraction of a ps).
proc bench::pwl_text {pts {res coarse}} {
    set fmt [expr {$res eq "fine" ? " %.12e %.6g" : " %.6e %.4g"}]
    set out ""
    set i 0
    foreach {t v} $pts {
        if {$i % 4 == 0} { append out "\n+" }
        append out [format $fmt $t $v]
        incr i
    }
    return $out
}

# damlock_core's instance, on the nets its ports are named for, with the
# output's load (the link's clock receiver): the lines every deck of the
# whole core carries.
proc bench::core_lines {} {
    return [list \
        "xcore VDD 0 ref_in clk_out ref_clk early fb clk_q" \
        "+ band0 band1 band2 band3 band4 band5" \
        "+ fine0 fine1 fine2 fine3 fine4 fine5" \
        "+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15" \
        "+ up dn gear0 gear1 dco_en hold tspc_en sel_tspc cml_pd mux_rst_n" \
        "+ msel0 msel1 stall bias_en damlock_core" \
        "* the output's load: the link's clock receiver" \
        "Cload clk_out 0 500f"]
}

# Start an ngspice deck in the background (one process, one thread), once
# a slot is free (bench::slot: it may wait for the bench's earlier runs);
# bench::ngspice_wait returns its log's text once it has ended, and fails
# the bench as bench::ngspice does.
proc bench::ngspice_start {deck log} {
    variable running
    bench::slot
    # the log and its rc file by absolute path: a caller that changes folder
    # between start and wait (run S works in settle/) must still find them,
    # and bench::slot must still see a job started in another folder end
    # (a relative rc there never appeared, and the slot never freed)
    set log [file normalize $log]
    set rc $log.rc
    file delete -force $rc
    exec sh -c {ngspice -b "$1" > "$2" 2>&1; echo $? > "$3"} sh $deck $log $rc &
    lappend running $rc
    return [list $deck $log $rc]
}

proc bench::ngspice_wait {job} {
    lassign $job deck log rc
    # signoff's time limit for the bench bounds this wait
    while {![file exists $rc] || [file size $rc] == 0} { after 2000 }
    set f [open $rc]; set code [string trim [read $f]]; close $f
    if {$code ne "0"} { bench::fail "ngspice exited $code on $deck (see $log)" }
    return [bench::check_log $deck $log]
}

# Fail on any error, failed measure, time-step failure, non-converged
# iteration or initial condition on a node the netlist lacks (ngspice
# ignores it with a warning) in an ngspice log.
# A run that pauses (`stop when`, the loop's T2) prints, at each pause,
# "doAnalyses: MESSAGE" between the stop's "condition met" line and
# "simulation interrupted". MESSAGE is "pause requested", or the text of
# the last convergence failure ngspice kept, when one came before that the
# run recovered from (ngspice keeps the operating point's failed Newton
# attempt, "Too many iterations without convergence", when dynamic gmin
# stepping then found the point, and prints it at the first pause). That
# one line of a pause is not a failure; the same words anywhere else are.
# The stop line is "%-2d: condition met: stop ...": a stop numbered under 10
# reads "7 : condition met" (the stop's number counts the deck's saved
# vectors before it). ngspice's progress print (" Reference value : T",
# ended by a carriage return, not a newline) may stand before it on the
# same line.
proc bench::pause_lines {text} {
    return [regexp -all -inline -line -- {^(?: Reference value : +\S+\r)*\d+ ?: condition met: stop[^\n]*\ndoAnalyses: [^\n]*\n\s*\n?(?:run )?simulation interrupted$} $text]
}

proc bench::check_log {deck log} {
    set f [open $log]; set text [read $f]; close $f
    set checked $text
    foreach block [bench::pause_lines $text] {
        set checked [string map [list $block "(a pause)"] $checked]
    }
    foreach pat {{(?i)\merror\M} {Timestep too small} {(?i)measure.*failed} {(?i)no such vector} {Too many iterations} {(?i)on non-existent node}} {
        if {[regexp -line -- $pat $checked line]} {
            bench::fail "ngspice reported '$line' on $deck (see $log)"
        }
    }
    return $text
}
