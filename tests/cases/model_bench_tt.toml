# A copy of the figures file that benches/model.tcl wrote (`signoff sim
# signoff/damlock.toml model --corner tt`, commit 1a77ff7), kept unchanged
# below as the input of the relock runs of docs/notes/logic-relock-ss.md.
# damlock loop model: input figures at corner tt (process tt, 1.8 V, 25 C),
# schematic with the core's estimated wire loads, measured on transistors by
# benches/model.tcl (`signoff sim signoff/damlock.toml model --corner tt`);
# generated, do not edit. Units: Hz and s.
corner = "tt"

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
# its last: 1.132 %.
f_fine0_hz = [
    5.537652e+08, 5.622380e+08, 5.681519e+08, 5.742328e+08,
    5.802986e+08, 5.866734e+08, 5.930648e+08, 5.997059e+08,
    6.055396e+08, 6.133524e+08, 6.202195e+08, 6.275968e+08,
    6.347129e+08, 6.425452e+08, 6.501936e+08, 6.581953e+08,
    6.643807e+08, 6.738651e+08, 6.818582e+08, 6.901580e+08,
    6.984516e+08, 7.071969e+08, 7.159699e+08, 7.251049e+08,
    7.342806e+08, 7.439873e+08, 7.538238e+08, 7.638982e+08,
    7.740978e+08, 7.848439e+08, 7.958135e+08, 8.071262e+08,
    8.179159e+08, 8.300639e+08, 8.423009e+08, 8.551425e+08,
    8.680046e+08, 8.816523e+08, 8.955485e+08, 9.100528e+08,
    9.239455e+08, 9.401338e+08, 9.557463e+08, 9.724937e+08,
    9.892117e+08, 1.007057e+09, 1.025087e+09, 1.044163e+09,
    1.064863e+09, 1.083978e+09, 1.104925e+09, 1.127204e+09,
    1.149325e+09, 1.174070e+09, 1.198673e+09, 1.224745e+09,
    1.249264e+09, 1.279873e+09, 1.309201e+09, 1.340293e+09,
    1.371379e+09, 1.406547e+09, 1.441836e+09, 1.479631e+09,
]
# Run sweep_f1023, as above.
f_fine1023_hz = [
    6.044947e+08, 6.166363e+08, 6.227244e+08, 6.293142e+08,
    6.353983e+08, 6.425064e+08, 6.490984e+08, 6.563700e+08,
    6.625308e+08, 6.709480e+08, 6.784353e+08, 6.862262e+08,
    6.939922e+08, 7.022258e+08, 7.104051e+08, 7.189919e+08,
    7.234610e+08, 7.368950e+08, 7.460621e+08, 7.556939e+08,
    7.650021e+08, 7.754548e+08, 7.855929e+08, 7.961789e+08,
    8.065318e+08, 8.178935e+08, 8.291619e+08, 8.408520e+08,
    8.526321e+08, 8.651867e+08, 8.777548e+08, 8.908841e+08,
    9.036400e+08, 9.166075e+08, 9.298970e+08, 9.437655e+08,
    9.573749e+08, 9.724312e+08, 9.873369e+08, 1.002950e+09,
    1.017873e+09, 1.035281e+09, 1.052166e+09, 1.070061e+09,
    1.087850e+09, 1.107142e+09, 1.126565e+09, 1.147079e+09,
    1.168924e+09, 1.190230e+09, 1.213097e+09, 1.237555e+09,
    1.261853e+09, 1.288685e+09, 1.315496e+09, 1.344239e+09,
    1.372012e+09, 1.404602e+09, 1.436761e+09, 1.470810e+09,
    1.505432e+09, 1.543330e+09, 1.581868e+09, 1.623156e+09,
]
# Proportional step of up (dn the same, negative) as a share of f, gears 00,
# 01, 10, 11: (f_up - f_dn) / (f_up + f_dn) at band 52 (its fine range
# centre nearest 1.2 GHz), fine 512, read 8 to 21 ns after up (or dn) rose
# from rest, the step within the reference period that holds it: run pairs
# prop_gG_up and prop_gG_dn (G = 0 to 3), one timeline a pair.
prop_step = [
    1.095974e-04, 1.076174e-03, 1.061095e-02, 2.113569e-02,
]

[detector]
# fb minus ref_in at the detector's pins (VDD/2) where the decision flips,
# fb from its real driver (div456 after the TSPC /2, the core's 25 fF; its
# own slow edge) and ref_in with 100 ps edges behind 50 Ohm: runs det_cal,
# det_1 to det_5 (the bracket under 1 ps, the flip point its centre).
offset_s = -4.396948e-11
# Reference edge to early settled (within 10 % of the rail), worst over the
# cycles of runs det_1 to det_5 whose decision changed and whose offset lies
# 1 ps or more from the flip point (det_5 places two 2 ps either side of its
# bracket's centre).
decision_delay_s = 6.311630e-10
# rms of fb - ref at the detector, a cycle, white: assumed, an input
# estimate and not a simulation. The plan sets the tracking step (about 1
# ps) to half the detector's rms, so 2 ps; the detector's noise (ISF,
# .noise) is not simulated yet.
jitter_rms_s = 2.000000e-12

[dividers]
# DCO edge (t1, falling) to fb rising at the detector through the CML /2,
# cml2cmos, clkmux, TSPC /2 and div456: run dividers, damlock_core whole at
# band 52, fine 512, N = 24, each fb edge after 15 ns traced back stage by
# stage (div456, TSPC /2, clkmux, cml2cmos, CML /2: 353.7, 211.1, 77.0,
# 270.3, 93.9 ps).
delay_s = 1.005844e-09

[logic]
# The logic's output (its driver's input crossing VDD/2) to the DCO's new
# frequency: the pure delay that leaves the same phase as the measured step
# (up or dn at gear 11, through the driver, the DAC and vtop's pole), fitted
# from 8 ns after the step to the next reference edge, 20 ns after it
# (slopes of the fit's two halves 1.9 % apart), runs prop_g3_up and
# prop_g3_dn. The logic's own clock-to-output (ref_clk edge to its output
# flop) is not in it: the logic has no transistor netlist yet.
ctrl_delay_s = 2.202107e-09
# k, Q2.6: the register's reset value K_RESET in rtl/damlock_k.svh (fitted
# at tt by benches/fit_k.tcl).
k_q26 = 106

[selfosc]
# CML self-oscillation, its output (cp - cn), 15 to 45 ns after hold rises:
# run selfosc, damlock_core whole in SELFOSC (DCO stopped, hold = 1, M = 6).
f_osc_hz = 1.217301e+09
