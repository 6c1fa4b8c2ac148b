# loopmeas.tcl: the loop bench's in-deck measurement of the DCO's free
# frequency and fb's phase at one reference edge (ngspice control lines).
#
#   lm::t_meas    the time of reference edge ks + m_stop (edge 0 at t0,
#                 period Tr)
#   lm::control   the control lines that measure, after `run`:
#     tfb1   fb's first rising crossing of lvl after t_meas - Tr/2
#     tfb0   fb's first rising crossing of lvl after t_meas - (k_free + 1/2) Tr
#     tref1  ref_in's first rising crossing of lvl after t_meas - 1 ns
#     kf     fb periods between tfb0 and tfb1: (tfb1 - tfb0) / Tr rounded,
#            k_free, or one more or less when an edge sits at its window's
#            start (fb within 5 % of the reference)
#     ffree  kf * N / (tfb1 - tfb0), the DCO's frequency (Hz)
#     e1     tfb1 - tref1 (s): negative when fb's edge comes first
#   and print ffree and e1. A crossing that is not found is a failed
#   measure, which bench::check_log takes for an error.
#   lm::correct_fine  the fine code that moves the DCO from a read f_read
#                 to f_target at a fine gain of k_lsb Hz a code:
#                 fine + round((f_target - f_read) / k_lsb) where f_read is
#                 more than tol (relative) from f_target, else fine itself.
#                 Errors (Tcl error, message starting lm::correct_fine) on
#                 a setting that is not a number, a gain that is not
#                 positive, and a corrected code outside 0..1023.
#   lm::track_stop  the control lines of a tracking run that stops on its
#                 own error (they replace `run`): the run pauses a quarter
#                 period into each reference cycle j from TRACK's first
#                 decision (the reference edge at t_first, cycle 0; at the
#                 middle, as before, the pause fell on the reference's
#                 falling edge, and at ss two breakpoints within 1e-20 s
#                 stopped T2 with "Timestep too small" on vref), reads
#                 that cycle's error, fb's first rising crossing of lvl
#                 after t_first + (j - 1/2) Tr less ref_in's, and goes on
#                 until the error has held: each of the n_hold errors up to
#                 cycle j within frac * |e[0] - m| of their mean m
#                 (benches/measure.py hold_cycle, the same rule). From the
#                 hold at cycle j it runs to 0.6 Tr after edge j + n_after,
#                 and stops there. Where no window holds by cycle n_cap it
#                 prints `DAMLOCK_T2 CAP` and stops; where a cycle has no
#                 fb or ref_in edge (the measure fails and keeps its old
#                 value) it prints `DAMLOCK_T2 NOEDGE` and stops. The caller
#                 fails on both.
#                 Prints `DAMLOCK_T2 HOLD cycle J step S spread D` at the
#                 hold and `DAMLOCK_T2 END t T` with the run's last time.
#                 The deck's .tran must reach t_first + (n_cap + n_after +
#                 0.6) Tr (lm::track_tstop).
#   lm::place     the control lines of a run that places its own reference
#                 (they replace `run`; the reference is the PULSE source
#                 `src`, period Tr, edge 0 at t0, rising from 0 to vdd
#                 over `edge`): the run pauses at tk + Tr/2 + 1 ns (tk =
#                 lm::t_meas, where the reference is low), reads ffree and
#                 e1 as lm::control does, and where ffree is within guard
#                 (relative) of N / Tr moves the reference: from edge
#                 ks + m_stop + 1 on its period is Tn = N / ffree and its
#                 edges are shifted by sh = e1 - e0, wrapped into
#                 [-Tn/2 + 3.5 ns, Tn/2 + 3.5 ns), so that a DCO that keeps
#                 ffree has fb - ref_in = e0 at edge ks + m_stop + n_first
#                 (t_first = tk + n_first Tn + sh, the source's edge).
#                 Where `reltol` is not empty it sets ngspice's reltol there
#                 (a tolerance set in a paused run acts on resume; a step
#                 limit does not: docs/notes/loop-step-limit.md). The run
#                 then stops n_end periods after t_first. Prints
#                 `DAMLOCK_PLACE per Tn first t_first shift sh`, or
#                 `DAMLOCK_PLACE GUARD ffree F` (and ends at the pause)
#                 where the read is outside the guard; a failed measure
#                 leaves ffree undefined and ends the run there too. The
#                 deck's .tran must reach lm::place_tstop.
#                 e0 may also be `@FILE`: the run then waits at its pause
#                 for FILE, an ngspice ASCII rawfile holding one real
#                 vector e0p (lm::place_file writes it), at most wait_s
#                 seconds, and takes e0 from it. A value of 1 us or more
#                 (lm::place_fail writes 1 s; the wait writes it when
#                 wait_s runs out) or a file that does not load moves
#                 nothing: it prints `DAMLOCK_PLACE NOE0` and ends at the
#                 pause. So the run's lead-in can go on while the value it
#                 needs is still being made.
#   lm::place_file FILE e0  writes FILE (atomically: a temporary file,
#                 then renamed) for lm::place.
#   lm::place_fail FILE  writes FILE with the value that moves nothing.
# Known-answer tests: tests/test_loopmeas.py.

namespace eval lm {}

proc lm::t_meas {t0 ks m_stop Tr} {
    return [expr {$t0 + ($ks + $m_stop) * $Tr}]
}

proc lm::control {t0 ks m_stop k_free N lvl Tr} {
    foreach {name v} [list t0 $t0 m_stop $m_stop k_free $k_free N $N lvl $lvl Tr $Tr] {
        if {![string is double -strict $v]} { error "lm::control: $name '$v' is not a number" }
    }
    if {!($Tr > 0) || $k_free < 1 || $N < 1} { error "lm::control: period $Tr, k_free $k_free, N $N" }
    set tk [lm::t_meas $t0 $ks $m_stop $Tr]
    return [join [list \
        "let tk = $tk" \
        "let tlo0 = tk - [expr {$k_free * $Tr + $Tr / 2.0}]" \
        "let tlo1 = tk - [expr {$Tr / 2.0}]" \
        "meas tran tfb0 when v(fb)=$lvl rise=1 from=\$&tlo0" \
        "meas tran tfb1 when v(fb)=$lvl rise=1 from=\$&tlo1" \
        "let tlr = tk - 1e-9" \
        "meas tran tref1 when v(ref_in)=$lvl rise=1 from=\$&tlr" \
        "* fb periods between the two edges: k_free, or one more or less when" \
        "* an edge sits at its window's start (the DCO is within 5 % of its target)" \
        "let kf = floor((tfb1 - tfb0) / $Tr + 0.5)" \
        "let ffree = kf * $N / (tfb1 - tfb0)" \
        "* fb's phase at the pins: its edge less ref_in's crossing" \
        "let e1 = tfb1 - tref1" \
        "print ffree e1"] "\n"]
}

proc lm::correct_fine {fine f_read f_target k_lsb tol} {
    foreach {name v} [list fine $fine f_read $f_read f_target $f_target k_lsb $k_lsb tol $tol] {
        if {![string is double -strict $v]} { error "lm::correct_fine: $name '$v' is not a number" }
    }
    if {![string is integer -strict $fine]} { error "lm::correct_fine: fine code '$fine' is not an integer" }
    if {!($f_read > 0) || !($f_target > 0) || !($k_lsb > 0) || !($tol >= 0)} {
        error "lm::correct_fine: read $f_read Hz, target $f_target Hz, gain $k_lsb Hz a code, tolerance $tol"
    }
    if {abs($f_read / $f_target - 1.0) <= $tol} { return $fine }
    set new [expr {$fine + int(round(($f_target - $f_read) / $k_lsb))}]
    if {$new < 0 || $new > 1023} {
        error "lm::correct_fine: the read [format %.7g $f_read] Hz at fine $fine needs fine $new at\
 [format %.4g $k_lsb] Hz a code for [format %.7g $f_target] Hz, outside the fine range 0..1023"
    }
    return $new
}

proc lm::track_tstop {t_first Tr n_cap n_after} {
    return [expr {$t_first + ($n_cap + $n_after + 0.6) * $Tr}]
}

proc lm::track_stop {t_first Tr lvl n_hold frac n_after n_cap} {
    foreach {name v} [list t_first $t_first Tr $Tr lvl $lvl frac $frac] {
        if {![string is double -strict $v]} { error "lm::track_stop: $name '$v' is not a number" }
    }
    foreach {name v} [list n_hold $n_hold n_after $n_after n_cap $n_cap] {
        if {![string is integer -strict $v] || $v < 1} { error "lm::track_stop: $name '$v' is not a positive integer" }
    }
    if {!($Tr > 0) || $n_hold < 2 || !($frac > 0 && $frac < 1) || $n_cap < $n_hold - 1} {
        error "lm::track_stop: period $Tr, n_hold $n_hold, frac $frac, n_cap $n_cap"
    }
    return [join [list \
        "* the tracking run stops on its own error (benches/lib/loopmeas.tcl lm::track_stop)" \
        "let lm_tf = $t_first" \
        "let lm_tr = $Tr" \
        "let lm_j = 0" \
        "let lm_hold = -1" \
        "let lm_cap = 0" \
        "let lm_ev = vector([expr {$n_cap + 1}]) * 0" \
        "let lm_ts = lm_tf + 0.25 * lm_tr" \
        "stop when time > \$&lm_ts" \
        "run" \
        "while lm_hold lt 0" \
        "  let lm_lo = lm_tf + (lm_j - 0.5) * lm_tr" \
        "  meas tran lm_tref when v(ref_in)=$lvl rise=1 from=\$&lm_lo" \
        "  meas tran lm_tfb when v(fb)=$lvl rise=1 from=\$&lm_lo" \
        "  let lm_ev\[lm_j\] = lm_tfb - lm_tref" \
        "  * a failed measure keeps its old value, from before this cycle" \
        "  if lm_tfb lt lm_lo" \
        "    let lm_cap = 2" \
        "  end" \
        "  if lm_tref lt lm_lo" \
        "    let lm_cap = 2" \
        "  end" \
        "  if lm_cap eq 2" \
        "    echo \"DAMLOCK_T2 NOEDGE cycle \$&lm_j\"" \
        "    let lm_hold = lm_j" \
        "  end" \
        "  if lm_j ge [expr {$n_hold - 1}]" \
        "    let lm_ja = lm_j - [expr {$n_hold - 1}]" \
        "    let lm_w = lm_ev\[lm_ja,lm_j\]" \
        "    let lm_m = mean(lm_w)" \
        "    let lm_d = vecmax(abs(lm_w - lm_m))" \
        "    let lm_s = abs(lm_ev\[0\] - lm_m)" \
        "    if lm_d le $frac * lm_s" \
        "      if lm_cap eq 0" \
        "        let lm_hold = lm_j" \
        "      end" \
        "    end" \
        "  end" \
        "  if lm_hold lt 0" \
        "    if lm_j ge $n_cap" \
        "      echo \"DAMLOCK_T2 CAP cycle \$&lm_j\"" \
        "      let lm_cap = 1" \
        "      let lm_hold = lm_j" \
        "    else" \
        "      let lm_j = lm_j + 1" \
        "      let lm_ts = lm_tf + (lm_j + 0.25) * lm_tr" \
        "      delete all" \
        "      stop when time > \$&lm_ts" \
        "      resume" \
        "    end" \
        "  end" \
        "end" \
        "if lm_cap eq 0" \
        "  echo \"DAMLOCK_T2 HOLD cycle \$&lm_hold step \$&lm_s spread \$&lm_d\"" \
        "  let lm_ts = lm_tf + (lm_hold + [expr {$n_after + 0.6}]) * lm_tr" \
        "  delete all" \
        "  stop when time > \$&lm_ts" \
        "  resume" \
        "end" \
        "delete all" \
        "let lm_tl = time\[length(time) - 1\]" \
        "echo \"DAMLOCK_T2 END t \$&lm_tl\""] "\n"]
}

proc lm::place_tstop {t0 ks m_stop Tr guard n_first n_end} {
    set tmax [expr {$Tr * (1.0 + 2.0 * $guard)}]
    return [expr {[lm::t_meas $t0 $ks $m_stop $Tr] + ($n_first + $n_end + 0.5) * $tmax + 3.5e-9}]
}

proc lm::place_file {path e0} {
    if {![string is double -strict $e0]} { error "lm::place_file: e0 '$e0' is not a number" }
    if {$path eq ""} { error "lm::place_file: no file" }
    set tmp $path.tmp
    set f [open $tmp w]
    puts $f "Title: placement"
    puts $f "Date: -"
    puts $f "Plotname: placement"
    puts $f "Flags: real"
    puts $f "No. Variables: 1"
    puts $f "No. Points: 1"
    puts $f "Variables:"
    puts $f "\t0\te0p\tnotype"
    puts $f "Values:"
    puts $f " 0\t[format %.15g $e0]"
    close $f
    file rename -force $tmp $path
}

proc lm::place_fail {path} {
    lm::place_file $path 1.0
}

proc lm::place {t0 ks m_stop k_free N lvl Tr src vdd edge e0 guard n_first n_end reltol {wait_s 3600}} {
    set e0file ""
    if {[string index $e0 0] eq "@"} {
        set e0file [file normalize [string range $e0 1 end]]
        if {[string range $e0 1 end] eq "" || [regexp {[\s'"$;]} $e0file]} { error "lm::place: e0 file '$e0'" }
        if {![string is integer -strict $wait_s] || $wait_s < 1} { error "lm::place: wait_s '$wait_s'" }
        set e0 0.0
    }
    foreach {name v} [list t0 $t0 Tr $Tr vdd $vdd edge $edge e0 $e0 guard $guard n_end $n_end] {
        if {![string is double -strict $v]} { error "lm::place: $name '$v' is not a number" }
    }
    if {![string is integer -strict $n_first] || $n_first < 2} { error "lm::place: n_first '$n_first' is not an integer of at least 2" }
    if {!($guard > 0 && $guard < 0.05) || !($n_end > 0) || !($edge > 0 && $edge < 1e-9) || !($vdd > 0)} {
        error "lm::place: guard $guard, n_end $n_end, edge $edge, vdd $vdd"
    }
    if {$reltol ne "" && (![string is double -strict $reltol] || !($reltol > 0 && $reltol <= 1e-3))} {
        error "lm::place: reltol '$reltol' is not a tolerance over 0 and at most 1e-3"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $src]} { error "lm::place: source name '$src'" }
    set read [lm::control $t0 $ks $m_stop $k_free $N $lvl $Tr]
    set tk [lm::t_meas $t0 $ks $m_stop $Tr]
    set L [list \
        "* the run places its own reference (benches/lib/loopmeas.tcl lm::place)" \
        "let lp_tp = [expr {$tk + $Tr / 2.0 + 1e-9}]" \
        "stop when time > \$&lp_tp" \
        "run" \
        $read]
    if {$e0file ne ""} {
        # wait for the file (a shell loop in a script of its own: ngspice's
        # shell command splits a quoted loop), load it as a second plot,
        # take e0p into a variable and return to the transient's plot
        set sh $e0file.wait.sh
        set f [open $sh w]
        puts $f "i=0"
        puts $f "while \[ ! -f '$e0file' \] && \[ \$i -lt $wait_s \]; do sleep 1; i=\$((i+1)); done"
        puts $f "\[ -f '$e0file' \] || printf 'Title: placement\\nDate: -\\nPlotname: placement\\nFlags: real\\nNo. Variables: 1\\nNo. Points: 1\\nVariables:\\n\\t0\\te0p\\tnotype\\nValues:\\n 0\\t1\\n' > '$e0file'"
        close $f
        lappend L \
            "let lp_e0 = 1" \
            "set lp_tran = \"\$curplot\"" \
            "shell sh $sh" \
            "load $e0file" \
            "set lp_e0v = \"\$&e0p\"" \
            "setplot \$lp_tran" \
            "let lp_e0 = \$lp_e0v"
    } else {
        lappend L "let lp_e0 = $e0"
    }
    lappend L \
        "let lp_ok = 0" \
        "if abs(lp_e0) lt 1e-6" \
        "  if abs(ffree * [expr {$Tr / double($N)}] - 1) le $guard" \
        "    let lp_ok = 1" \
        "  else" \
        "    echo \"DAMLOCK_PLACE GUARD ffree \$&ffree\"" \
        "  end" \
        "else" \
        "  echo \"DAMLOCK_PLACE NOE0\"" \
        "end" \
        "if lp_ok eq 1" \
        "  let lp_per = $N / ffree" \
        "  let lp_lo = -lp_per / 2 + 3.5e-9" \
        "  let lp_x = e1 - lp_e0" \
        "  let lp_sh = lp_x - lp_per * floor((lp_x - lp_lo) / lp_per)" \
        "  let lp_tm = $tk + lp_per + lp_sh" \
        "  let lp_pw = lp_per / 2 - $edge" \
        "  let lp_first = $tk + $n_first * lp_per + lp_sh" \
        "  let lp_end = lp_first + $n_end * lp_per" \
        "  alter @$src\[pulse\] = \[ 0 $vdd \$&lp_tm $edge $edge \$&lp_pw \$&lp_per \]"
    if {$reltol ne ""} { lappend L "  option reltol=$reltol" }
    lappend L \
        "  echo \"DAMLOCK_PLACE per \$&lp_per first \$&lp_first shift \$&lp_sh\"" \
        "  delete all" \
        "  stop when time > \$&lp_end" \
        "  resume" \
        "end" \
        "delete all"
    return [join $L "\n"]
}
