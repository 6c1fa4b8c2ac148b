# A figures file for the model's tests (not a corner): band centres
# 0.6e9 * (1.75 / 0.6) ** (b / 63), fine 0 and fine 1023 at -5 % and +5 %
# of the centre; round figures elsewhere.
corner = "test"

[reference]
f_ref_hz = 50.0e6

[dco]
f_fine0_hz = [
    5.700000e+08, 5.797677e+08, 5.897028e+08, 5.998081e+08,
    6.100866e+08, 6.205412e+08, 6.311750e+08, 6.419910e+08,
    6.529924e+08, 6.641822e+08, 6.755639e+08, 6.871405e+08,
    6.989156e+08, 7.108924e+08, 7.230745e+08, 7.354653e+08,
    7.480685e+08, 7.608876e+08, 7.739264e+08, 7.871886e+08,
    8.006781e+08, 8.143988e+08, 8.283546e+08, 8.425495e+08,
    8.569877e+08, 8.716733e+08, 8.866106e+08, 9.018038e+08,
    9.172574e+08, 9.329758e+08, 9.489635e+08, 9.652253e+08,
    9.817656e+08, 9.985895e+08, 1.015702e+09, 1.033107e+09,
    1.050811e+09, 1.068818e+09, 1.087133e+09, 1.105763e+09,
    1.124711e+09, 1.143985e+09, 1.163588e+09, 1.183528e+09,
    1.203809e+09, 1.224438e+09, 1.245420e+09, 1.266762e+09,
    1.288470e+09, 1.310550e+09, 1.333008e+09, 1.355850e+09,
    1.379085e+09, 1.402717e+09, 1.426755e+09, 1.451204e+09,
    1.476072e+09, 1.501366e+09, 1.527094e+09, 1.553263e+09,
    1.579880e+09, 1.606954e+09, 1.634491e+09, 1.662500e+09,
]
f_fine1023_hz = [
    6.300000e+08, 6.407959e+08, 6.517767e+08, 6.629458e+08,
    6.743062e+08, 6.858613e+08, 6.976145e+08, 7.095690e+08,
    7.217284e+08, 7.340962e+08, 7.466758e+08, 7.594711e+08,
    7.724856e+08, 7.857232e+08, 7.991876e+08, 8.128827e+08,
    8.268125e+08, 8.409810e+08, 8.553923e+08, 8.700506e+08,
    8.849600e+08, 9.001250e+08, 9.155498e+08, 9.312389e+08,
    9.471969e+08, 9.634284e+08, 9.799380e+08, 9.967305e+08,
    1.013811e+09, 1.031184e+09, 1.048854e+09, 1.066828e+09,
    1.085109e+09, 1.103704e+09, 1.122618e+09, 1.141855e+09,
    1.161422e+09, 1.181325e+09, 1.201568e+09, 1.222159e+09,
    1.243102e+09, 1.264404e+09, 1.286071e+09, 1.308110e+09,
    1.330526e+09, 1.353326e+09, 1.376517e+09, 1.400106e+09,
    1.424098e+09, 1.448502e+09, 1.473324e+09, 1.498572e+09,
    1.524252e+09, 1.550372e+09, 1.576939e+09, 1.603962e+09,
    1.631448e+09, 1.659405e+09, 1.687841e+09, 1.716765e+09,
    1.746184e+09, 1.776107e+09, 1.806543e+09, 1.837500e+09,
]
prop_step = [1.25e-4, 1.25e-3, 1.25e-2, 2.5e-2]

[detector]
offset_s = 0.0
decision_delay_s = 0.5e-9
jitter_rms_s = 0.0

[dividers]
delay_s = 0.0

[logic]
ctrl_delay_s = 0.0
k_q26 = 106

[selfosc]
f_osc_hz = 1.2e9
