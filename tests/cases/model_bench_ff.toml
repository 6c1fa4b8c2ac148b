# A copy of the figures file that benches/model.tcl wrote (`signoff sim
# signoff/damlock.toml model --corner ff`, commit 1a77ff7), kept unchanged
# below as the input of the relock runs of docs/notes/logic-relock-ss.md.
# damlock loop model: input figures at corner ff (process ff, 1.89 V, -40
# C), schematic with the core's estimated wire loads, measured on
# transistors by benches/model.tcl (`signoff sim signoff/damlock.toml model
# --corner ff`); generated, do not edit. Units: Hz and s.
corner = "ff"

[reference]
# The reference the specification sets (50 MHz).
f_ref_hz = 5.000000e+07

[dco]
# Frequency of each band (0 first) at fine 0 and at fine 1023, every band
# measured (no interpolation): runs sweep_f0 and sweep_f1023, the DCO loaded
# by the core's own taps (dco_taps, 500 fF on clk_out), bias from the bias
# cell, controls through the logic's output driver; each band read over 3.1
# periods 0.4 ns after its band change, and divided by the start drift that
# the reference segments (band 32 at the same fine code, first, after every
# 16 bands and last) showed, so the table reads as at the run's end, about
# 0.3 us after the DCO's start. Largest drift of a reference reading from
# its last: 0.760 %.
f_fine0_hz = [
    6.883794e+08, 6.973110e+08, 7.038518e+08, 7.104933e+08,
    7.172114e+08, 7.241685e+08, 7.311580e+08, 7.384009e+08,
    7.455828e+08, 7.531556e+08, 7.607743e+08, 7.686062e+08,
    7.765162e+08, 7.846860e+08, 7.929446e+08, 8.014573e+08,
    8.073199e+08, 8.186069e+08, 8.273981e+08, 8.365266e+08,
    8.455493e+08, 8.552615e+08, 8.647261e+08, 8.748406e+08,
    8.848337e+08, 8.952894e+08, 9.058327e+08, 9.167650e+08,
    9.278026e+08, 9.392706e+08, 9.508499e+08, 9.627958e+08,
    9.749306e+08, 9.876192e+08, 1.000458e+09, 1.013788e+09,
    1.027248e+09, 1.041344e+09, 1.055647e+09, 1.070447e+09,
    1.084326e+09, 1.100980e+09, 1.116986e+09, 1.133593e+09,
    1.150212e+09, 1.168053e+09, 1.185955e+09, 1.204786e+09,
    1.225833e+09, 1.244224e+09, 1.264967e+09, 1.286568e+09,
    1.308060e+09, 1.331395e+09, 1.355051e+09, 1.379915e+09,
    1.404848e+09, 1.431827e+09, 1.459103e+09, 1.487810e+09,
    1.516607e+09, 1.548022e+09, 1.579883e+09, 1.613307e+09,
]
# Run sweep_f1023, as above.
f_fine1023_hz = [
    7.720111e+08, 7.820822e+08, 7.893926e+08, 7.968423e+08,
    8.044018e+08, 8.122408e+08, 8.200671e+08, 8.282774e+08,
    8.361906e+08, 8.448140e+08, 8.533444e+08, 8.621211e+08,
    8.710880e+08, 8.803018e+08, 8.895484e+08, 8.991836e+08,
    9.047785e+08, 9.186133e+08, 9.285364e+08, 9.387645e+08,
    9.488935e+08, 9.596646e+08, 9.704181e+08, 9.816045e+08,
    9.925808e+08, 1.004487e+09, 1.016266e+09, 1.028525e+09,
    1.040607e+09, 1.053703e+09, 1.066711e+09, 1.080195e+09,
    1.093524e+09, 1.107736e+09, 1.122118e+09, 1.137059e+09,
    1.152177e+09, 1.168005e+09, 1.183917e+09, 1.200543e+09,
    1.216432e+09, 1.234959e+09, 1.252790e+09, 1.271407e+09,
    1.290136e+09, 1.309988e+09, 1.330046e+09, 1.351059e+09,
    1.373016e+09, 1.394898e+09, 1.417775e+09, 1.441819e+09,
    1.465815e+09, 1.491727e+09, 1.517964e+09, 1.545397e+09,
    1.571982e+09, 1.602606e+09, 1.632939e+09, 1.664692e+09,
    1.696752e+09, 1.731608e+09, 1.766721e+09, 1.803871e+09,
]
# Proportional step of up (dn the same, negative) as a share of f, gears 00,
# 01, 10, 11: (f_up - f_dn) / (f_up + f_dn) at band 43 (its fine range
# centre nearest 1.2 GHz), fine 512, read 8 to 21 ns after up (or dn) rose
# from rest, the step within the reference period that holds it: run pairs
# prop_gG_up and prop_gG_dn (G = 0 to 3), one timeline a pair.
prop_step = [
    1.412164e-04, 1.424990e-03, 1.417549e-02, 2.831163e-02,
]

[detector]
# fb minus ref_in at the detector's pins (VDD/2) where the decision flips,
# fb from its real driver (div456 after the TSPC /2, the core's 25 fF; its
# own slow edge) and ref_in with 100 ps edges behind 50 Ohm: runs det_cal,
# det_1 to det_5 (the bracket under 1 ps, the flip point its centre).
offset_s = -2.984835e-11
# Reference edge to early settled (within 10 % of the rail), worst over the
# cycles of runs det_1 to det_5 whose decision changed and whose offset lies
# 1 ps or more from the flip point (det_5 places two 2 ps either side of its
# bracket's centre).
decision_delay_s = 4.690933e-10
# rms of fb - ref at the detector, a cycle, white: assumed, an input
# estimate and not a simulation. The plan sets the tracking step (about 1
# ps) to half the detector's rms, so 2 ps; the detector's noise (ISF,
# .noise) is not simulated yet.
jitter_rms_s = 2.000000e-12

[dividers]
# DCO edge (t1, falling) to fb rising at the detector through the CML /2,
# cml2cmos, clkmux, TSPC /2 and div456: run dividers, damlock_core whole at
# band 43, fine 512, N = 24, each fb edge after 15 ns traced back stage by
# stage (div456, TSPC /2, clkmux, cml2cmos, CML /2: 291.0, 167.7, 59.7,
# 199.9, 79.5 ps).
delay_s = 7.977924e-10

[logic]
# The logic's output (its driver's input crossing VDD/2) to the DCO's new
# frequency: the pure delay that leaves the same phase as the measured step
# (up or dn at gear 11, through the driver, the DAC and vtop's pole), fitted
# from 8 ns after the step to the next reference edge, 20 ns after it
# (slopes of the fit's two halves 0.8 % apart), runs prop_g3_up and
# prop_g3_dn. The logic's own clock-to-output (ref_clk edge to its output
# flop) is not in it: the logic has no transistor netlist yet.
ctrl_delay_s = 1.393683e-09
# k, Q2.6: the register's reset value K_RESET in rtl/damlock_k.svh (fitted
# at tt by benches/fit_k.tcl).
k_q26 = 106

[selfosc]
# CML self-oscillation, its output (cp - cn), 15 to 45 ns after hold rises:
# run selfosc, damlock_core whole in SELFOSC (DCO stopped, hold = 1, M = 6).
f_osc_hz = 1.405352e+09
