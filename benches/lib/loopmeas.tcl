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
