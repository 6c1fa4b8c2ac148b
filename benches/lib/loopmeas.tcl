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
