# A copy of the figures file that benches/model.tcl wrote (`signoff sim
# signoff/damlock.toml model --corner ss`, commit 1a77ff7), kept unchanged
# below as the input of the relock runs of docs/notes/logic-relock-ss.md.
# damlock loop model: input figures at corner ss (process ss, 1.71 V, 125
# C), schematic with the core's estimated wire loads, measured on
# transistors by benches/model.tcl (`signoff sim signoff/damlock.toml model
# --corner ss`); generated, do not edit. Units: Hz and s.
corner = "ss"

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
# its last: 2.830 %.
f_fine0_hz = [
    4.679051e+08, 4.805433e+08, 4.857577e+08, 4.909995e+08,
    4.963408e+08, 5.018959e+08, 5.075834e+08, 5.133498e+08,
    5.193293e+08, 5.255048e+08, 5.318460e+08, 5.383207e+08,
    5.449449e+08, 5.518209e+08, 5.588349e+08, 5.660475e+08,
    5.681969e+08, 5.820873e+08, 5.904280e+08, 5.991232e+08,
    6.077550e+08, 6.170406e+08, 6.263013e+08, 6.359996e+08,
    6.452311e+08, 6.559994e+08, 6.663516e+08, 6.772853e+08,
    6.879355e+08, 6.998703e+08, 7.114608e+08, 7.239438e+08,
    7.352982e+08, 7.467000e+08, 7.584422e+08, 7.704984e+08,
    7.829815e+08, 7.962099e+08, 8.095124e+08, 8.235883e+08,
    8.360510e+08, 8.528738e+08, 8.682822e+08, 8.845566e+08,
    9.008286e+08, 9.184614e+08, 9.366463e+08, 9.556899e+08,
    9.765543e+08, 9.959705e+08, 1.018224e+09, 1.041821e+09,
    1.065633e+09, 1.091597e+09, 1.118104e+09, 1.146399e+09,
    1.172512e+09, 1.206421e+09, 1.238789e+09, 1.273352e+09,
    1.307923e+09, 1.347372e+09, 1.387269e+09, 1.430280e+09,
]
# Run sweep_f1023, as above.
f_fine1023_hz = [
    5.000813e+08, 5.078022e+08, 5.132954e+08, 5.191958e+08,
    5.249135e+08, 5.310741e+08, 5.373588e+08, 5.437199e+08,
    5.502507e+08, 5.572353e+08, 5.642600e+08, 5.716260e+08,
    5.789361e+08, 5.867672e+08, 5.944743e+08, 6.028119e+08,
    6.089075e+08, 6.183880e+08, 6.261018e+08, 6.346155e+08,
    6.427360e+08, 6.515884e+08, 6.604203e+08, 6.695947e+08,
    6.787043e+08, 6.884442e+08, 6.985553e+08, 7.088093e+08,
    7.193057e+08, 7.303573e+08, 7.415965e+08, 7.533113e+08,
    7.643651e+08, 7.769353e+08, 7.900728e+08, 8.033915e+08,
    8.172304e+08, 8.315764e+08, 8.465272e+08, 8.617828e+08,
    8.771625e+08, 8.939572e+08, 9.112941e+08, 9.289928e+08,
    9.474082e+08, 9.669078e+08, 9.868142e+08, 1.007796e+09,
    1.030067e+09, 1.052033e+09, 1.075552e+09, 1.100264e+09,
    1.126021e+09, 1.153622e+09, 1.181764e+09, 1.211976e+09,
    1.241761e+09, 1.275522e+09, 1.310092e+09, 1.346786e+09,
    1.383604e+09, 1.425281e+09, 1.467674e+09, 1.513009e+09,
]
# Proportional step of up (dn the same, negative) as a share of f, gears 00,
# 01, 10, 11: (f_up - f_dn) / (f_up + f_dn) at band 56 (its fine range
# centre nearest 1.2 GHz), fine 512, read 8 to 21 ns after up (or dn) rose
# from rest, the step within the reference period that holds it: run pairs
# prop_gG_up and prop_gG_dn (G = 0 to 3), one timeline a pair.
prop_step = [
    4.947196e-05, 4.667386e-04, 4.252171e-03, 8.370381e-03,
]

[detector]
# fb minus ref_in at the detector's pins (VDD/2) where the decision flips,
# fb from its real driver (div456 after the TSPC /2, the core's 25 fF; its
# own slow edge) and ref_in with 100 ps edges behind 50 Ohm: runs det_cal,
# det_1 to det_5 (the bracket under 1 ps, the flip point its centre).
offset_s = -6.344072e-11
# Reference edge to early settled (within 10 % of the rail), worst over the
# cycles of runs det_1 to det_5 whose decision changed and whose offset lies
# 1 ps or more from the flip point (det_5 places two 2 ps either side of its
# bracket's centre).
decision_delay_s = 8.441217e-10
# rms of fb - ref at the detector, a cycle, white: assumed, an input
# estimate and not a simulation. The plan sets the tracking step (about 1
# ps) to half the detector's rms, so 2 ps; the detector's noise (ISF,
# .noise) is not simulated yet.
jitter_rms_s = 2.000000e-12

[dividers]
# DCO edge (t1, falling) to fb rising at the detector through the CML /2,
# cml2cmos, clkmux, TSPC /2 and div456: run dividers, damlock_core whole at
# band 56, fine 512, N = 24, each fb edge after 15 ns traced back stage by
# stage (div456, TSPC /2, clkmux, cml2cmos, CML /2: 441.0, 276.1, 102.7,
# 320.7, 115.5 ps).
delay_s = 1.256063e-09

[logic]
# The logic's output (its driver's input crossing VDD/2) to the DCO's new
# frequency: the pure delay that leaves the same phase as the measured step
# (up or dn at gear 11, through the driver, the DAC and vtop's pole), fitted
# from 8 ns after the step to the next reference edge, 20 ns after it
# (slopes of the fit's two halves 9.5 % apart), runs prop_g3_up and
# prop_g3_dn. The logic's own clock-to-output (ref_clk edge to its output
# flop) is not in it: the logic has no transistor netlist yet.
ctrl_delay_s = 5.155769e-09
# k, Q2.6: the register's reset value K_RESET in rtl/damlock_k.svh (fitted
# at tt by benches/fit_k.tcl).
k_q26 = 106

[selfosc]
# CML self-oscillation, its output (cp - cn), 15 to 45 ns after hold rises:
# run selfosc, damlock_core whole in SELFOSC (DCO stopped, hold = 1, M = 6).
f_osc_hz = 1.030351e+09
