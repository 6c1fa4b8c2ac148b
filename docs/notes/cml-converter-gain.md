# cml2cmos: two first cuts did not pass the self-oscillation

What failed, first: an lvt pair into a PMOS mirror (W 2) then an inverter
did not pass the 1.25 GHz self-oscillation at tt: node y swung 0.69 to
0.98 V, the inverter (threshold near 0.9 V) never switched, out stayed low.
Cause: the mirror's balanced output sits at VDD minus the PMOS's
source-gate drop (0.76 V at tt), not at the inverter's threshold, and the
self-oscillation's input swing is only about 0.2 V a side.

Fix: a push-pull second stage (PMOS on y against an NMOS mirrored from the
diode node x through a copy of the mirror), whose currents match at
balance, so its switching point follows stage 1 over corners.

What failed, second: with PMOS mirror devices of W = 1 um the converter
passed at tt and ss but not at ff (-40 C): y moved 45 mV at 1.44 GHz.
Cause: the W = 1 diode dropped 1.1 V at -40 C, so x sat at 0.8 V, below
the input pair's sources: the pair ran in triode with no gain.
Fix: PMOS mirror W = 3 um (push-pull PMOS W = 6 um).

After the fixes, a sine of 0.14 V peak to peak a side (70 % of the
self-oscillation's swing) at 1.3 x f_osc passes at every corner
(1.59 GHz tt, 1.34 GHz ss, 1.83 GHz ff; duty 42 to 48 %, 0.18 to 0.20 mA
with the bias cell).

Runs: dev decks h3.sp (cml_div2 in hold with the converter) at tt and
ff, and c2c.sp (converter alone, sine drive) at tt, ss, ff, in the run
folder.

A third failure, at slow and cold (the input pair without headroom under
the PMOS diode, so no count at ss, -40 C), and its fix, an AC-coupled
input pair: docs/notes/cml-converter-cold.md.
